# Bias: vrf and vrz noise

The first cut made vrf and vrz from an lvt diode and two res_high_po in one 7 uA branch copied from the trim chain. The branch current carries the noise of the whole chain, and the resistors turned it into 402 nV/rtHz on vrf and 696 nV/rtHz on vrz at 10 kHz. In the whole filter that gave 43.8 nA rms input-referred against a 20 nA limit. vrz reaches the input as v_n s C2 (1 + s Rf C1) and vrf as v_n s C1, so the band from 100 kHz to 1 MHz matters most.

Each reference now has its own source branch and an RC low-pass behind it:

| Node | Source | R (res_high_po) | C (cap_mim_m3_1) | Corner |
|---|---|---|---|---|
| vrf | 2 I_B into XDVRF and XTVRF | 2 Mohm (w 0.35, l 2150) | 3 pF (38 x 38) | 27 kHz |
| vrz | 4 I_B into two lvt diodes | 5 Mohm (w 0.35, l 5400) | 7 pF (59 x 59) | 4.5 kHz |

Above its corner the filter leaves the resistor's own noise, sqrt(4kT/R) / (w C), so R and C were sized together for the 100 kHz figure of vrz at ff_hot (low R, 100 C). kT/C is 37 uV rms on vrf and 24 uV rms on vrz, far below anything the loop sees.

A lvt transmission gate shorts each resistor while `rep_en` is high, so the caps charge at the source current during precharge. The gate opens when `rep_en` falls, with the loop already running. Power-down pulls vrf, vrz and both source nodes to vss through regular-Vt L 0.5 switches, which also empties the caps.

Results from the block bench (code 3, rep_en low):

| Corner | vrf 10 kHz | vrf 100 kHz | vrf 1 MHz | vrz 10 kHz | vrz 100 kHz | vrz 1 MHz |
|---|---|---|---|---|---|---|
| tt | 253 | 49.8 | 4.9 | 122 | 12.6 | 1.25 |
| ss_cold | 243 | 41.0 | 4.0 | 102 | 10.3 | 1.02 |
| ss_hot | 269 | 46.1 | 4.6 | 116 | 11.7 | 1.16 |
| ff_cold | 245 | 57.2 | 5.7 | 135 | 14.5 | 1.44 |
| ff_hot | 271 | 64.3 | 6.5 | 155 | 16.6 | 1.64 |

All figures are in nV/rtHz. The targets are vrz under 5 at 1 MHz and under 20 at 100 kHz, and vrf under 20 at 1 MHz. The 10 kHz figures are still high, but there s C1 and s C2 are small. When the bypass opens, vrf and vrz move by at most 0.21 mV once settled, with a peak of 1.03 mV on vrf at ff_hot.

The whole-filter noise bench now gives 9.3 nA rms at tt (code 3), 11.0 nA at ss_hot (code 6) and 9.6 nA at ff_hot (code 3), from 10 kHz to 1 MHz.

All figures in this note are schematic, from the block bench `bias` for the reference densities, and the whole-circuit `noise` bench (`signoff sim signoff/loncaf.toml noise --samples 0`) for the input-referred figures.
