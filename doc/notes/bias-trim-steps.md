# Bias trim: gain error and uneven steps

## Gain error from uncascoded stages

The first cut left the three trim stages as plain mirrors with L of 2 to 8 um. Their output devices saw 0.4 to 0.7 V more VDS than the diodes they copied, and the lines came out 12.7% high at tt (3.94 uA for I_B). The VDS difference also follows the supply, so I_B would have moved with vdd.

We gave every stage the same resistor-biased cascode as the masters. The input diode carries its current through a res_high_po, which puts the cascode gate about 0.2 to 0.3 V above the mirror gate. I_B at code 3 is now 3.55 uA at tt and 3.47 to 3.71 uA over the five corners.

## Steps moved by the shared cascode

With one cascode for the fixed and the switched fingers of a stage, switching a bit changed the current in that cascode. Its VGS moved by a few tens of mV, the fixed fingers lost that much VDS, and each ratio came out 0.6 to 1.4% short. The step from code 3 to code 4 stacks all three ratios and reached 15.1%.

Each switched group now has its own cascode at the same current density as the fixed group, so the fixed fingers keep their VDS at every code. The steps at tt now run from 13.8% to 14.9%. The rest of the spread comes from the ratios themselves (12:7 against r^4) and from the single-finger device of stage 0, which runs about 0.4% weak against its 7-finger neighbour.
