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
| tails | XMI01 XMI11, XMTA and XMTB alternating five times, XMI12 XMI02, W 20 L 2 a unit |

The copies that set the offset (XPA1 against XPA2, XPB1 against XPB2, XNA1 against XNA0, XNB1 against XNB0) share a centroid within their own row. The five A and five B tail units cannot share a centroid in one row of 14, so they only alternate. Tail mismatch does not reach the output anyway, because the loop nulls it.

Each pair device is split into two W 8 halves. XMA and XMB have different sources, so each needs its own isolated p-well, and the procedure `pocket` draws the deep n-well, the n-well ring and its n+ tap around each one. The halves sit in one line as A, B B, A, which puts both centroids at the middle of the row. Both XMB halves share one pocket, so the pair takes three pockets rather than the four of a two-dimensional quad, and the pockets are 7 um apart. Each pocket holds a dummy at both ends, shorted to the pocket's source.

## Ports

Every port is a vertical metal1 line, 0.3 um wide, on the left edge of the block. The cell origin is the top end of the `vdd` line, so the block spans x 0.31 to 126.03 um and y -146.46 to 0.27 um. A port can be reached anywhere along its line.

| Port | x, um | Label y, um | Line from y to y, um |
|---|---|---|---|
| `vdd` | 0.50 | 0.00 | -86.93 to 0.19 |
| `vss` | 1.30 | -64.83 | -143.26 to -64.64 |
| `z` | 2.10 | -73.33 | -73.52 to -73.14 |
| `vrz` | 2.90 | -72.53 | -72.72 to -72.34 |
| `xm` | 3.70 | -45.37 | -109.54 to -45.18 |
| `xp` | 4.50 | -46.97 | -107.94 to -46.78 |
| `isn` | 5.30 | -143.87 | -144.06 to -143.68 |
| `isp` | 6.10 | -61.63 | -61.82 to -61.44 |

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

The layout measures 125.7 by 146.7 um (18,446 um2 in LVS). Both DRC decks are clean and LVS matches. These figures are from `signoff run` on the drawn-core configuration with the follower at its committed schematic and the capacitor array extracted, and from `signoff sim` of its `trim` bench. The schematic column is the same configuration with the OTA's schematic in place of its layout.
