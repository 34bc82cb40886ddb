# Follower layout

`layout/loncaf_cf.tcl` places every device as single-finger units from the kit's generators, in rows on one guard-ring bottom line. Each unit's drain and source stripes rise on met1 to met2 tracks in the channel above its row, and its gate pad drops to a track in the channel below, so no met1 rise ever meets a drop. Every guard ring is contacted to met1 on its left side and rises to its body's track in the same way. Every track runs left to a met1 trunk of its net, and the ports are labelled at the tops of their trunks on the left edge. LVS merges the units of one device and drops the dummies, whose terminals all sit on their ring's net.

| Row | Contents |
|---|---|
| A | XMBP, XMSP, XMNS, XMNRS as 4, 4, 2, 2 units of 12/2, common centroid, one dummy each end |
| C | XMPI and XMPO as 4 units each of 8/2 (I O O I I O O I), one dummy each end |
| E | XMPCO and XMPCI as 6 and 2 units of 4/1 (O O I O O I O O) between two dummies, XMPR, XMNSC, then XM1 and XM4 as 2 units each of 6/1 (1 4 4 1) between two dummies |
| B | XMBN, XMSN, XMPS, XMPRS as 4, 4, 2, 2 units of 4/4, common centroid, one dummy each end |
| D | XMNI and XMNO as row C |
| F | XMNCO and XMNCI as 6 and 2 units of 2/1, ordered as in row E, between two dummies, XMNR, then XM2 and XM3 as 2 units each of 2.5/2 in three deep n-well pockets (2, 3 3, 2) |
| R | XRP and XRN along the row |

XMPS and XMNS sit with the diodes they copy (rows B and A) and not with the output mirrors, because what sets their error is the match to XMBN and XMBP.

## Translinear quad and cascodes

The quad sets Rf, and 1 mV of loop offset moves f0 and Q by about 0.35% each, so each pair is now drawn on one centroid. Each unit of XM1 and XM4 has its own n-well with its ring on its source (`shift_p` for XM1, `f` for XM4), and the two XM4 units abut, so their wells merge. Every well of another net is 2 um away, and a vdd dummy of the same size closes each end. XM2 and XM3 need isolated p-wells on `shift_n` and `f`. The two XM3 units share the middle pocket and each XM2 unit has its own pocket on either side, so the three pockets are mirrored about the middle one. Each pocket holds a dummy at both ends with all its terminals on the pocket's source. A pocket is drawn around every run of items marked `pocket`, with its n+ tap on the left side wired to vdd.

The cascode pairs are split into units of equal width so that the single device can sit twice inside the other: XMPCO and XMPCI as 6 and 2 units of W 4, XMNCO and XMNCI as 6 and 2 units of W 2.

`scripts/centroids.py build/layout/loncaf_cf.gds` reads the unit centres from the instance names that Magic writes into the GDS. On the drawing of commit `dd28597` (`make layout`) it gives:

| Pair | Units | Centroid offset, um |
|---|---|---|
| XM1 / XM4 | 2 / 2 | 0.000 |
| XM2 / XM3 | 2 / 2 | 0.000 |
| XMPCO / XMPCI | 6 / 2 | 0.000 |
| XMNCO / XMNCI | 6 / 2 | 0.000 |
| rows A to D, each copy against its diode | | 0.000 |

The first drawing had XM1 and XM4 4.93 um apart and XM2 and XM3 15.63 um apart, and each cascode pair 1.95 um apart (same script on the drawing before this change).

## Taps

Every ring is contacted on its left side over the middle half of its length only (`viagl 50`), so the gate bars, which run along the bottom of a row, can cross it. A resistor is turned by 90 degrees, so its ring is contacted on the generator's bottom side (`viagb 100`), which becomes the left one. The resistor rings are on vss, as the schematic's body terminal is.

`scripts/tap_distance.py` reads a GDS and measures, for every diffusion, the edge distance to the nearest tap of its own well (an n-well, an isolated p-well or the substrate) whose island reaches met1 through licon, li and mcon. On the same drawing all 95 tap islands are wired, and the largest distance of the 90 diffusions is 0.34 um. Before, 13 of 70 islands were wired and the largest distance was 72.0 um (row B's right-hand dummy), with 29 diffusions over 15 um.

## Supply rails

The vdd and vss trunks are 2.0 um of met1 and the vdd and vss tracks 1.0 um of met2. The currents come from `signoff sim benches/blocks/loncaf_rails.toml rails --corner ff_hot` (schematic, code 7, 20 uA in, 1.98 V), where the follower draws 43.0 uA from vdd and returns 42.9 uA to vss. The estimate takes 0.125 ohm/sq for both metals and puts each track's whole current at its far end, and each trunk segment carries the whole block current, so it is pessimistic.

| Path from the port | Trunk, um long | Track, um long | Track current, uA | Drop, mV |
|---|---|---|---|---|
| vdd to row A | 0.5 | 74.7 | 17.9 | 0.17 |
| vdd to row C | 20.2 | 58.9 | 16.5 | 0.18 |
| vdd to row F (XM2 drains) | 91.3 | 116.9 | 5.6 | 0.33 |
| vss to row B | 18.4 | 100.2 | 17.4 | 0.27 |
| vss to row D | 30.0 | 56.4 | 16.5 | 0.20 |
| vss to row E (XM1 drains) | 0.5 | 84.9 | 6.1 | 0.07 |

The largest drop is 0.33 mV. At the old 0.3 um, the vdd trunk alone would drop about 2 mV over the same 91 um to row F.

## Failures met

The first drawing failed DRC in both decks: 8 hits of KLayout's m2.2 and 16 of Magic's met2.2 at the left dummy of rows A and C. The dummy's guard-ring rise and its drain rise land 0.57 um apart on the same vdd track, and the 0.44 um via pads left a 0.13 um notch beside the 0.3 um track. Both pads are now joined in met1 and met2.

The first drawing of the matched quad and cascodes failed LVS, with `bias_cp` shorted to vdd and `bias_cn` to vss (`signoff extract signoff/loncaf_core.toml loncaf_cf`). A run of gates on one net shares one bar, and the bar of the cascode group ran on across the right-hand dummy to XMPR (and XMNR), whose gate is on the same net. The dummy's gate pad is strapped to its source in met1 under that bar. A dummy now ends the bar.

A pocket left out does not pass LVS: with XM3's pocket drawn without its deep n-well, LVS reports `f` and `vss` shorted through the substrate, because the block has its own substrate taps on `vss`. That slip is the drawn core's planted fault (`tests/faults/cf_pocket_missing.patch`, which now takes `pocket` off all four items of the middle pocket). In the extracted netlist XM2's bodies are on `shift_n`, XM3's and XM4's on `f` and XM1's on `shift_p`.

## Extracted figures

The block measures 14,265 um2 in LVS (11,186 um2 before) and carries 975 fF of wiring capacitance in pex (716 fF before), most of it on the wider `vss` and `vdd` (`signoff run signoff/loncaf_core.toml -j 2` at commit `dd28597`, which passed).

With the whole drawn core extracted from commit `dd28597` and the bias bank and wake-up network as schematic, the whole-circuit `trim` bench at tt picks code 3 with f0 0.9659 MHz and Q 0.784 (`signoff sim signoff/loncaf.toml trim --corner tt`), against 0.966 MHz and 0.776 in the README's CI run. Q rises by about 0.008 at all five corners of the same passing core run (0.726 to 0.829). The `headroom` bench at tt gives a least margin of 56.8 mV, on XMNO at code 0 with 10 uA in and 10 uA pushed into z (`signoff sim signoff/loncaf.toml headroom --corner tt`), against 58.1 mV in the README.
