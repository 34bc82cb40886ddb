# Bias trim: gain error and uneven steps

## Gain error from uncascoded stages

The first cut left the three trim stages as plain mirrors with L of 2 to 8 um. Their output devices saw 0.4 to 0.7 V more VDS than the diodes they copied, and the lines came out 12.7% high at tt (3.94 uA for I_B). The VDS difference also follows the supply, so I_B would have moved with vdd.

We gave every stage the same resistor-biased cascode as the masters. The input diode carries its current through a res_high_po, which puts the cascode gate about 0.2 to 0.3 V above the mirror gate. I_B at code 3 is now 3.55 uA at tt and 3.47 to 3.71 uA over the five corners.

## Steps moved by the shared cascode

With one cascode for the fixed and the switched fingers of a stage, switching a bit changed the current in that cascode. Its VGS moved by a few tens of mV, the fixed fingers lost that much VDS, and each ratio came out 0.6 to 1.4% short. The step from code 3 to code 4 stacks all three ratios and reached 15.1%.

Each switched group now has its own cascode at the same current density as the fixed group, so the fixed fingers keep their VDS at every code. The steps at tt now run from 13.8% to 14.9%. The rest of the spread comes from the ratios themselves (12:7 against r^4) and from the single-finger device of stage 0, which runs about 0.4% weak against its 7-finger neighbour.

## Steps too wide for the f0 window

In the whole filter f0 moves as about I^0.77, so the 14.5% current steps gave 10.6 to 11.3% steps of f0. That is wider than the 10.5% window of the trimmed f0 row (0.95 to 1.05 MHz), so some corner could fall between two codes.

We moved to r of about 1.11 with integer unit ratios of 10:9, 21:17 and 32:21 for r, r^2 and r^4. Stage 0 has 9 fixed and 1 switched finger. Stage 1 takes 9 or 10 uA into 45 fingers and gives 17 or 21. Stage 2 takes 49 fingers in and gives 42 or 64, so the pmos master carries 4 uA at code 3.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 2.584 | 2.542 | 2.556 | 2.620 | 2.634 |
| 1 | 2.868 | 2.815 | 2.831 | 2.915 | 2.928 |
| 2 | 3.187 | 3.130 | 3.147 | 3.235 | 3.248 |
| 3 | 3.537 | 3.466 | 3.486 | 3.599 | 3.611 |
| 4 | 3.930 | 3.865 | 3.885 | 3.986 | 4.005 |
| 5 | 4.362 | 4.281 | 4.304 | 4.434 | 4.452 |
| 6 | 4.847 | 4.759 | 4.785 | 4.922 | 4.940 |
| 7 | 5.379 | 5.271 | 5.300 | 5.475 | 5.492 |
| largest step | 11.12% | 11.51% | 11.45% | 11.25% | 11.17% |

Currents are I_B on ibp_cf in uA. The largest step, 11.5% at ss_cold, gives about 8.7% in f0. Note that the range from code 0 to code 7 is now 2.08 times in current, about 1.76 times in f0, against 2.53 and 2.04 before, so the corners' untrimmed f0 must fit inside it.

The ratios were later raised to 9:8, 19:15 and 83:52, when the linearised OTA made f0 less sensitive to the bias (see headroom-corners.md).

All figures in this note are schematic, from the block bench `bias` for the currents, and the whole-circuit `trim` bench for the f0 steps.
