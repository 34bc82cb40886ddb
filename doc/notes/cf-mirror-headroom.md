# Follower mirrors: input cascode runs out of headroom

## What failed

The first cut of `loncaf_cf` fed the drains of M3 and M4 straight into the diode side of low-voltage cascode mirrors (input cascode between the diode node and the mirror device). Two problems showed up in the block testbench.

With 10 uA forced through f the loop goes nearly class B, and the idle side drops to about 0.25 uA while the busy side carries 10 uA. The input cascode must then fit between the diode VSG at 0.25 uA and the cascode bias set for 10 uA, and it was squeezed to 24 mV of VDS at tt. At ff_hot the pfet_01v8_lvt diode VSG (about 0.28 V) is smaller than the two VDSAT values it has to hold even at rest, so no cascode bias can work there.

The loop also idled at 2.4 uA instead of 3.5 uA, which gave Rf = 14.4 kohm. M1 (L 0.5) sat at 1.3 V of VDS and M4 at 0.3 V, and DIBL lowered the VSG of M1 against M4.

## Fix

M3 and M4 now pull from the source of the input cascode (`fold_p`, `fold_n`), and a constant I_B/2 runs through each input cascode into the mirror gate. The cascode sees a constant current, so `fold_p` stays about 0.25 V below vdd and `fold_n` about 0.3 V above vss whatever the signal. The mirror devices can then be regular-Vt, whose VSG no longer costs M3 or M4 any headroom. The I_B/2 also flows in both output legs and cancels at z.

The loop pfets are now L 1, and M1 to M4 were resized (pfets 12/1, nfets 5/2) to bring Rf back to 10.9 kohm at tt.

The nmos cascode bias first scaled too hard with the trim and squeezed XMNCI on the top code at ss_hot. Its replica now runs at 16 times the density of XMNCI over a shorter resistor, so part of the `fold_n` level is a VGS difference that grows more slowly than I_B.

## What is still open

With 10 uA through f on the lowest trim code (I_B x 0.67) the least margin is between -30 and +6 mV at every corner. At rest that code is clean.

All figures in this note are schematic, from the block bench `cf` (`signoff sim benches/blocks/loncaf_cf.toml cf`).
