# OTA output resistance

With pmos mirror devices at L 1 and cascodes at L 0.5, the xp leg measured 4.8 Mohm against the 20 Mohm target. The pmos side set it. The pfet_01v8_lvt cascode had an intrinsic gain of only 21, and the mirror device below it, which runs only 0.1 V past vdsat, had an output resistance of 200 kohm.

We moved the pmos mirror devices to L 1.5 and the pmos cascodes to W 90, L 1.5 (weak inversion, gain near 100), and the nmos cascodes to L 1. The legs then measured 24 Mohm at tt. The nmos mirror devices were also moved from L 2 to L 3, which brought the flicker noise at xp from 6.9 to 6.1 nA. The longer mirror devices load their nodes more, so the gm corner fell from 78 MHz to 37 MHz and the phase at 1 MHz went from -0.9 to -2.3 degrees.

When the pair current was raised by a quarter for linearity, the legs fell to 19.9 Mohm at tt and 18.5 Mohm at ss_cold. We moved the pmos cascodes to W 150, L 2, and their replica XPCB to W 60, L 2 so that it keeps the cascode current density. The legs now measure 24 to 29 Mohm over the five corners (25.8 Mohm at tt). The gm corner is 35 MHz at tt and 30 MHz at the hot corners, and the phase at 1 MHz is -2.6 degrees at tt. The pmos copies later went to W 48 L 2 for matching (ota-offset-mismatch.md). The legs then measure 26.7 Mohm at tt, and the gm corner falls to 21 MHz with -4.1 degrees at 1 MHz.

All figures in this note are schematic, from the block bench `ota` (`signoff sim benches/blocks/loncaf_ota.toml ota`).
