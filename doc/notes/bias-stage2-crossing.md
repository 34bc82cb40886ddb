# Bias stage 2: input device at the low-passives crossing

The one-off crossing runs on the drawn core (`make crossings`, follower, OTA and array extracted) gave a least saturation margin of 49.0 mV at ss_passives_low (ss, 1.62 V, 100 C, low passives). The device was XN2, the input of trim stage 2, at code 0 with no input current. XS2A, its copy, had 52 mV in the same case.

XN2 and its copies sit under cascodes whose gate is the top of XRN2, so their VDS is the drop across XRN2 plus the difference of the two VGS. With low passives that drop is smallest, and on code 0 the stage carries its least current.

XRN2 went from l 53 to l 63. XN2 then has 67 mV and XS2A 70 mV at ss_passives_low, and 77 mV at ff_hot_low. The cascodes that lose the same amount keep at least 146 mV (XS1BC at ss_cold). The trim and dc benches at tt and ss_cold moved by less than 0.1% in f0 and 0.1 nA in offset. All figures are from `signoff sim` of the `headroom`, `trim` and `dc` benches with the core extracted and the bias bank as schematic.
