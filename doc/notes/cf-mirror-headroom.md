# Follower mirrors: input cascode runs out of headroom

## What failed

The first cut of `loncaf_cf` fed the drains of M3 and M4 straight into the diode side of low-voltage cascode mirrors (input cascode between the diode node and the mirror device). Two problems showed up in the block testbench.

With 10 uA forced through f the loop goes nearly class B, and the idle side drops to about 0.25 uA while the busy side carries 10 uA. The input cascode must then fit between the diode VSG at 0.25 uA and the cascode bias set for 10 uA, and it was squeezed to 24 mV of VDS at tt. At ff_hot the pfet_01v8_lvt diode VSG (about 0.28 V) is smaller than the two VDSAT values it has to hold even at rest, so no cascode bias can work there.

The loop also idled at 2.4 uA instead of 3.5 uA, which gave Rf = 14.4 kohm. M1 (L 0.5) sat at 1.3 V of VDS and M4 at 0.3 V, and DIBL lowered the VSG of M1 against M4.

## Fix

M3 and M4 now pull from the source of the input cascode (`fold_p`, `fold_n`), and a constant I_B/2 runs through each input cascode into the mirror gate. The cascode sees a constant current, so `fold_p` stays about 0.25 V below vdd and `fold_n` about 0.3 V above vss whatever the signal. The mirror devices can then be regular-Vt, whose VSG no longer costs M3 or M4 any headroom. The I_B/2 also flows in both output legs and cancels at z.

The loop pfets are now L 1, and M1 to M4 were resized (pfets 12/1, nfets 5/2) to bring Rf back to 10.9 kohm at tt.

The nmos cascode bias first scaled too hard with the trim and squeezed XMNCI on the top code at ss_hot. Its replica now runs at 16 times the density of XMNCI over a shorter resistor, so part of the `fold_n` level is a VGS difference that grows more slowly than I_B.

## Code 0 with the full signal

The `headroom` bench later gained code 0 and cases with 10 uA drawn from or pushed into z, so that the follower carries the full signal. On the landed netlist (schematic) XMPO then fell to -23 mV at ff_hot and 2 mV at tt, code 0 with 10 uA drawn from z, and XMNO to 32 to 48 mV the other way. Both replicas set the cascode levels mostly with a resistor, so `fold_p` and `fold_n` followed I_B down on code 0, while the 12 uA in the busy mirror needs the same VDSAT on every code. M4 and XMPCO (38 and 71 mV on code 7) left no room to raise the levels for all codes.

Both replicas now run at 16 to 24 times the density of the input cascode they copy (XMPR 1/2, XMNR 1/6) over much shorter resistors (XRP 50 um, XRN 5 um). Most of each level is then a VGS difference, which grows more slowly with I_B, so it rises on code 0 and falls on code 7. XMNI and XMNO went from 16/2 to 32/2 for a lower VDSAT at 12 uA, and every follower device is now at least 53 mV past VDSAT in every case at all five corners (run `headroom`, schematic, least XMNO at ff_cold on code 0). The misses left in that run were the OTA's, mended since (ota-xm-headroom.md).

The first figures in this note are schematic, from the block bench `cf` (`signoff sim benches/blocks/loncaf_cf.toml cf`). Those of the last section are from the whole-circuit `headroom` bench.
