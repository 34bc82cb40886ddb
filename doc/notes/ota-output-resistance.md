# OTA output resistance

With pmos mirror devices at L 1 and cascodes at L 0.5, the xp leg measured 4.8 Mohm against the 20 Mohm target. The pmos side set it. The pfet_01v8_lvt cascode had an intrinsic gain of only 21, and the mirror device below it, which runs only 0.1 V past vdsat, had an output resistance of 200 kohm.

We moved the pmos mirror devices to L 1.5 and the pmos cascodes to W 90, L 1.5 (weak inversion, gain near 100), and the nmos cascodes to L 1. The legs now measure 24 Mohm at tt. The nmos mirror devices were also moved from L 2 to L 3, which brought the flicker noise at xp from 6.9 to 6.1 nA. The longer mirror devices load their nodes more, so the gm corner fell from 78 MHz to 37 MHz and the phase at 1 MHz went from -0.9 to -2.3 degrees.
