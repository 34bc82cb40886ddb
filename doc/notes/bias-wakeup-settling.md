# Bias: slow wake-up after the trim and filter changes

After the new trim ratios and the vrz branch went in, the lines took 1.15 us to settle after bias_en instead of 0.76 us, and vrz took 1.5 us. A probe of every gate node showed that the stage gates were settled by 0.45 us, but pmaster_gate needed another 0.6 us. In power-down XPMOFF holds that node at vdd, and at wake-up the 2 uA master current alone pulls its whole gate load down by one VSG.

We made three changes:
- The pmos master runs at 4 uA in 8 fingers, with stage 2 giving 42 or 64 fingers out instead of 21 or 32. The ratio stays 32:21.
- The vrz branch mirror uses 14 fingers of 1/2, one quarter of the gate area of 28 master units.
- Stage 1 and stage 2 use narrower fingers, which halves their gate area for the same ratios.

The lines now settle in 0.80 to 0.92 us and vrf in 0.89 to 1.13 us. vrz takes up to 1.34 us at ss_cold, because 14 uA must slew 7 pF to 0.92 V after the lines are up. The wake bench still brings C2 to within 1% in 1.72 us of bias_en at ss_cold, inside the 2 us budget.

All figures in this note are schematic, from the block benches `bias` and `wake` in `benches/blocks/loncaf_bias.toml`.
