# Bias: cascode headroom at ff_hot

Every mirror in the bank is a low-voltage cascode whose input diode is tied at the cascode drain, with a res_high_po between the two gates. In such a branch the mirror and its cascode share exactly one VSG, so the mirror VSG must exceed both VDSATs plus the two 50 mV margins. The resistor only decides how that room is split, and its drop follows the trimmed current, which now spans 2.1 times from code 0 to code 7.

With lvt pmos fingers of 2/2 at 0.5 uA, that room at ff_hot was 34 to 61 mV in the pmos master. XPMC had 22.6 mV at code 3, and after the trim change it went to -42 mV at code 7 while XPM fell to 8 mV at code 0. No resistor length could fix both ends.

We tried regular-Vt pmos for the master family first. It gave 0.6 V of room at ff_hot, but its VSG at ss_cold reached 1.17 V, so pmaster_gate fell to 0.43 V and the stage 2 cascode XS2AC ran out of drain voltage (-170 mV). That attempt was dropped.

The fix keeps lvt and changes geometry:
- Mirror fingers of 1/4 instead of 2/2 (same area, four times the density), which raises VSG more than VDSAT.
- Cascode fingers of 4/0.5, at 1/32 of the mirror density. The cascode VSG now sits roughly 0.1 V under the mirror VSG, which gives the mirror its VSD without a large resistor drop.
- XRPM cut from 100 to 15 um and XRP1 from 20 to 2 um, so little of the split scales with the code.

Stage 1 got the same treatment (XP1, XS1A, XS1B in 1/4 fingers, cascodes in 4/0.5). The least margin in the block is now 50.2 mV (XREF at ff_hot, unchanged from the first cut) and at least 71 mV elsewhere, at codes 0, 3 and 7 and every corner.

Note that pfet_01v8_lvt with W = 7 and L = 1 lands in the model bin plowvt_model.13, whose u0 goes negative at some temperatures, so ngspice stops with a fatal parameter check. XOVRZ first used that size and was moved to 14 fingers of 1/2.

All figures in this note are schematic, from the block bench `bias` (`signoff sim benches/blocks/loncaf_bias.toml bias`) at the five corners and codes 0, 3 and 7.
