# OTA offset under mismatch

## Where the offset comes from

The loop nulls the current of the x- leg at DC, so a mismatch in the input pair or between the two tails only moves `z` against `vrz`, and the x+ leg follows the x- leg. What reaches `out` is the error in the copy ratios of the output mirrors, each times the pair current I0 (about 16 uA at tt):

    offset = I0 (dA1 - dA2 + dB1 - dB2 - dnA - dnB)

Here dA1 is the error of XPA1 against the diode XPA0, and so on. The diode's own error drops out of dA1 - dA2, so the pmos term is set by XPA1 against XPA2 and XPB1 against XPB2. The nmos term is set by XNA1 against XNA0 and XNB1 against XNB0.

We checked this on the 20 fixed-seed tt samples of the `dc` bench. An operating point of each sample at mid-scale gave the six copy ratios, and the formula above tracked the measured offset with a correlation of 0.92 to 0.95. What it leaves (about 175 nA rms in every run below) comes from outside the OTA, mostly the follower and the pedestal sink, and it did not move with the OTA sizes.

The kit's mismatch models explain why the pmos copies dominate. The Vth coefficient of pfet_01v8_lvt is 13.9 mV um, against 3.4 mV um for nfet_01v8 (plus its voff term). At W 28 L 1.5 and gm/Id 9.7 each pmos copy ratio had a spread of 2.0%, against 0.85% for the nmos copies at W 15 L 3. The regular-Vt pfet_01v8 (5.9 mV um) would help by 2.4 times, but its VSG of 1.18 to 1.23 V would put `da` near 0.39 V at ss_cold, far below what the pair needs.

## The trade

For a fixed gm/Id the spread falls as 1/sqrt(WL), while the gate capacitance on the diode node grows as WL. The offset therefore falls only as the square root of the mirror pole, and gm/Id cannot go down much, because the copies already run at vdsat plus 60 to 70 mV. The pole sits in the gm path, so every degree of extra phase at 1 MHz raises Q by about 1.9%, and Q is highest at ff.

| Sizes (pmos copies, nmos copies) | Offset sigma | OTA share | gm phase at 1 MHz | gm corner | Q after trim, ff | Least phase margin |
|---|---|---|---|---|---|---|
| W 28 L 1.5, W 15 L 3 (before) | 581 nA | 567 nA | -2.6 deg | 35 MHz | 0.775 | 61.4 deg |
| W 72 L 3, W 40 L 4 | 327 nA | 284 nA | -8.1 deg | 9.6 MHz | 0.886 (misses) | 56.5 deg |
| W 56 L 2.5, W 30 L 3 | 392 nA | 360 nA | -5.5 deg | 14.8 MHz | 0.832 | 58.6 deg |
| W 48 L 2, W 30 L 3 (kept) | 452 nA | 430 nA | -4.1 deg | 21 MHz | 0.807 | 59.8 deg |

The third row gave the least offset that meets the Q row at the nominal corners, but it leaves too little room for mismatch. The same 20 seeds run at ff_hot gave Q from 0.815 to 0.854, two samples over 0.85, and the drawn block adds about 0.003 more. At W 48 L 2 the same run gives 0.790 to 0.832. We therefore kept W 48 L 2 for the pmos copies and W 30 L 3 for the nmos copies. The pmos part of the offset fell from 472 to 340 nA and the nmos part from 204 to 179 nA. The nmos copies went wider rather than longer for headroom (see ota-xm-headroom.md).

The row `dc_offset_mismatch` (200 nA) was still missed at 452 nA in these runs. The other blocks alone leave about 175 nA, and within the Q limit the mirrors cannot bring their own share much under 350 nA. The offset at every corner without mismatch did not change (74 to 123 nA, the follower's part). The OTA's own part stays near -12 nA at tt by the same decomposition.

The other rows held at the new sizes: f0 after trim 0.973 to 1.024 MHz, Q 0.715 to 0.807, phase margin 59.8 to 64.3 degrees, noise 9.4 to 13.3 nA and THD 0.11 to 0.48%. Over the 20 samples at tt, f0 after trim stays within 0.965 to 1.039 MHz and Q within 0.746 to 0.790. Active current is 190 uA at tt, power-down current at most 0.23 uA and wake-up 4.2 us.

## Runs

All figures are schematic. Offset and Q spreads are from `signoff sim` of the `dc` and `trim` benches with `--samples 20`, at tt unless stated. The rest are from the `trim`, `loop`, `noise`, `thd`, `supply`, `wake` and `dc` benches at the five corners. All use the whole-circuit configuration with the follower at its committed schematic and the capacitor array extracted. The gm phase and corner come from the block bench `ota` at tt (`benches/blocks/loncaf_ota.toml`).

## The shipped circuit

The table's figures come from the schematic before the follower's later changes (`cf-offset.md`). The shipped circuit, with every block extracted, gives a sample sigma of 388 nA over the same 20 seeds at tt in the CI run named in the README. Earlier CI runs gave 421 nA (core extracted, code 3 at tt) and 460 nA (every block extracted, code 4 at tt, before the detector's slope guard). With 20 samples the sample sigma is itself uncertain by about 16% (one standard error), so these differ by no more than the sampling allows; each is over twice the 200 nA goal. The three attempts are recorded in `doc/records/dc-offset-mismatch-1.md` to `-3.md`, each with a rerun of 2026-12-26 on the shipped circuit. There the OTA's copies at W 72 L 3 and W 40 L 4 give 276 nA but Q 0.902 at ff_hot, and W 56 L 2.5 gives 333 nA and Q 0.853 at ff_cold (schematic OTA, every other block extracted).
