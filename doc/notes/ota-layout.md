# OTA layout

`layout/loncaf_ota.tcl` places every matched group as a row of abutting two-finger units from the kit's generators, with the guard rings of neighbours merged and a dummy at each end of a group. Gates are contacted on the top pads only, so every source and drain stripe drops in metal1 through the bottom ring to a channel of metal2 buses under its row. Each bus runs left to a column of metal1 lines, one per net, where the rows join and where the ports are labelled. Only metal1 and metal2 are used.

| Row, top to bottom | Contents and order |
|---|---|
| pmos mirrors | XPA1 XPA2 XPA0 XPA0 XPA2 XPA1, then the same for side B, 2 units each of W 24 L 2 |
| pmos cascodes | XCA1 XCA2 XCB1 XCB2 XCB2 XCB1 XCA2 XCA1, twice, 4 units each of W 37.5 L 2 |
| cascode gate devices | XPI0, XPI1, XPCT, XPCB (8 fingers of 7.5), XNCT, XNCB (4 fingers of 5), each on its own ring |
| input pair | XMA half, both XMB halves, XMA half, in three isolated p-wells, then XRD |
| nmos cascodes | XKA0 XKA1 XKB0 XKB1 XKB1 XKB0 XKA1 XKA0, 2 units each of W 25 L 1 |
| nmos mirrors | XNA0 XNA1 XNA1 XNA0, then the same for side B, W 15 L 3 a unit |
| tails | XMI11 B A B A A XMI01, dummy, XMI02 B B A B A XMI12, W 20 L 2 a unit (A for XMTA, B for XMTB), one dummy each end |

The copies that set the offset (XPA1 against XPA2, XPB1 against XPB2, XNA1 against XNA0, XNB1 against XNB0) share a centroid within their own row.

The tails have five units each, and an odd count cannot mirror onto itself about a centre that lies between two units. The row therefore has 15 places with a dummy at the centre. Each tail takes one unit of each of five mirrored pairs of places (A at 2, 4, 5, 11 and 13, B at 1, 3, 9, 10 and 12), chosen so that both sums are 35. The bias diodes XMI01 and XMI02 take the places next to the centre and XMI11 and XMI12 the two ends. The centre dummy's gate is on vss, so the `isn` strap is split into two groups on either side of it, each with its own drop.

`scripts/centroids.py build/layout/loncaf_ota.gds` reads the unit centres from the instance names in the GDS (each unit of a row is named after its row and drain net). On the drawing of commit `dd28597` (`make layout`) every pair it lists is at 0.000 um: XMTA against XMTB, each tail against the `isn` diodes, the diodes against XMI11 and XMI12, and the mirror and cascode copies of the other rows. The first drawing had the tails 5.72 um apart.

Each pair device is split into two W 8 halves. XMA and XMB have different sources, so each needs its own isolated p-well, and the procedure `pocket` draws the deep n-well, the n-well ring and its n+ tap around each one. The halves sit in one line as A, B B, A, which puts both centroids at the middle of the row. Both XMB halves share one pocket, so the pair takes three pockets rather than the four of a two-dimensional quad, and the pockets are 7 um apart. Each pocket holds a dummy at both ends, shorted to the pocket's source.

## Ports

Every port is a vertical metal1 line on the left edge of the block, 5 um wide for `vdd` and `vss` and 0.3 um for the others. The cell origin is at the top end of the `vdd` line, so the block spans x 0.35 to 135.43 um and y -165.36 to 0.27 um. A port can be reached anywhere along its line.

| Port | x of the line centre, um | Label y, um | Line from y to y, um |
|---|---|---|---|
| `vdd` | 2.85 | 0.00 | -97.69 to 0.19 |
| `vss` | 8.35 | -70.27 | -162.12 to -70.08 |
| `z` | 11.50 | -81.43 | -81.62 to -81.24 |
| `vrz` | 12.30 | -80.63 | -80.82 to -80.44 |
| `xm` | 13.10 | -48.07 | -123.04 to -47.88 |
| `xp` | 13.90 | -49.67 | -121.44 to -49.48 |
| `isn` | 14.70 | -162.77 | -162.96 to -162.58 |
| `isp` | 15.50 | -67.03 | -67.22 to -66.84 |

## Supply rails

The vdd and vss spines are 5 um of metal1 and every vdd and vss bus under a row is 3 um of metal2. Where a bus meets its spine, one via1 area covers the whole crossing. The currents are from `signoff sim benches/blocks/loncaf_rails.toml rails --corner ff_hot` (schematic, code 7, 20 uA in, 1.98 V): the OTA draws 183.8 uA, of which the pmos mirror row sources 150.5 uA, the nmos mirror row sinks 100.0 uA and the tail row 72.5 uA. The estimate takes 0.125 ohm/sq for both metals, puts each bus's whole current at its far end and each spine segment's current at the segment's lower end, so it is pessimistic.

| Path from the port | Spine segments, um (current, uA) | Bus, um long (current, uA) | Drop, mV |
|---|---|---|---|
| vdd to the pmos mirrors | 15.9 (183.8) | 114.8 (150.5) | 0.79 |
| vdd to the bias devices | 15.9 (183.8), 49.2 (33.3) | 49.8 (33.3) | 0.18 |
| vss to the nmos mirrors | 1.3 (183.8), 67.8 (172.5) | 107.4 (100.0) | 0.75 |
| vss to the tails | 1.3 (183.8), 67.8 (172.5), 21.2 (72.5) | 115.0 (72.5) | 0.68 |

The largest drop is 0.79 mV. The old 0.32 um vss spine alone was about 31 ohm over 78.6 um, a few mV at these currents. The ring rails on top of each row carry only junction leakage, so they stay 0.29 um.

## Taps

`scripts/tap_distance.py build/layout/loncaf_ota.gds` finds all 18 tap islands wired to metal1, and the largest edge distance from any of the 89 diffusions to a wired tap of its own well is 0.34 um, because the rings of each row merge around every unit (same drawing).

## Failures met while drawing

| Check | What was seen | Cause | Fix |
|---|---|---|---|
| DRC, both decks | m2.2 / met2.2, 7 in KLayout and 28 in Magic | each row's rail and gate strap left for the column in metal2 0.51 um apart and 0.38 um wide | lines are 0.3 um wide between vias, and gates now drop to their row's channel |
| LVS | 65 nets in the layout against 26 | the buses of the single devices and the pair were drawn only from the column to the row start | each bus is drawn out to its farthest drop |
| LVS and extraction | no deep n-well in the GDS, the pair's bodies on `vss` | `sky130::deep_nwell_draw` reads the box through `magic::i2u`, so under `units microns` it saw a box under 3 um and drew nothing | the script switches to internal units around that call. The extracted bodies are now on `tail_a` and `tail_b` |

## Extracted against schematic

| Corner | Schematic f0, MHz | Extracted f0, MHz | Schematic Q | Extracted Q | Code |
|---|---|---|---|---|---|
| tt | 0.9727 | 0.9638 | 0.7681 | 0.7676 | 3 |
| ss_cold | 1.0095 | 0.9994 | 0.7254 | 0.7233 | 5 |
| ss_hot | 1.0236 | 1.0147 | 0.7154 | 0.7143 | 7 |
| ff_cold | 0.9977 | 0.9884 | 0.8075 | 0.8081 | 1 |
| ff_hot | 1.0185 | 1.0106 | 0.8068 | 0.8093 | 3 |

The extracted OTA lowers f0 by about 0.9% and moves Q by less than 0.003. The block adds 1548 fF of wiring capacitance, of which 70 to 85 fF is on each of `xm`, `xp`, `da` and `db` and about 110 fF on `na` and `nb`. Another 522 fF lies between `vdd` and `vss`. The highest Q is 0.814, at ff_hot on code 0.

These figures are from the first drawing (125.7 by 146.7 um, 18,446 um2 in LVS), before the tails and rails were redrawn. They are from `signoff run` on the drawn-core configuration with the follower at its committed schematic and the capacitor array extracted, and from `signoff sim` of its `trim` bench. The schematic column is the same configuration with the OTA's schematic in place of its layout.

## Current drawing

The block now measures 135.1 by 165.6 um, 22,372 um2 in LVS, and pex gives 1,653 fF of wiring capacitance (`signoff run signoff/loncaf_core.toml -j 2` at commit `dd28597`, which passed). Both DRC decks are clean and LVS matches. Antenna rules are not run, and wiring resistance is not extracted (capacitance only).
