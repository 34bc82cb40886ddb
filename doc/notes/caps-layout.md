# Capacitor array layout

`layout/loncaf_caps.tcl` places 99 cap_mim_m3_1 units of 20 by 20 um: an inner array of 7 rows by 9 columns, with C1 (`f`, 10 units) in point-symmetric pairs among C2 (`z`, 49 units), inside a ring of dummy units. The bottom plates abut along each row and join in a metal3 column on the right, which carries `vss`. The top plates reach their channels in metal4, and `f` runs left and `z` right to their spines (`doc/notes/caps-unit-pitch.md` gives the pitch).

## Fill block

A `fillblock` rectangle covers the whole cell, so chip-level fill stays off the array and adds no capacitance to `f` or `z` that no run sees. Magic writes it as FILLOBSM1 to FILLOBSM5 (62/24, 105/52, 107/24, 112/4 and 117/4). The kit's Magic setup locks the `fillblock` type, and a locked type paints nothing and gives no message, so the script unlocks it around the one rectangle.

`scripts/metal_density.py build/layout/loncaf_caps.gds` gives the density over the cell's 247.96 by 212.40 um (52,667 um2), on the drawing of commit `42f7c08` (`make layout`):

| Layer | Density | Fill blocked over |
|---|---|---|
| metal1 | 0.0% | 100% |
| metal2 | 0.0% | 100% |
| metal3 | 84.2% | 100% |
| metal4 | 77.2% | 100% |
| metal5 | 0.0% | 100% |

Both DRC decks are clean and LVS matches with the fill block in place (`signoff run signoff/loncaf_core.toml -j 2` at commit `dd28597`, which passed). Antenna rules are not run, and wiring resistance is not extracted.

## Extraction with the fill block

Magic reads FILLOBSM3 and FILLOBSM4 back from the GDS as the obstruction types `obsm3` and `obsm4`, and the array's extracted wiring capacitance then falls from 3,063 to 2,498 fF. We extracted the array with and without the fill block (`signoff extract signoff/loncaf_core.toml loncaf_caps` on a copy of the project, and pex of the passing run above):

| Net pair | Without fill block, fF | With fill block, fF |
|---|---|---|
| `f` to `vss` | 388 | 323 |
| `z` to `vss` | 1,896 | 1,587 |
| `f` to `z` | 24 | not extracted |
| `f` to substrate | 15 | 5 |
| `z` to substrate | 43 | 13 |

Most of the drop is in the top-plate contact overlap that Magic already counts in error (`doc/notes/caps-extracted-f0.md`), but the 24 fF from `f` to `z` is real wiring that is now missing. The fill block does not change the silicon, so this is a change in the extraction only. Against the 8.15 pF of C1 and 39.9 pF of C2, the extracted extra is now about 4.0% on each, where it was 5.2% on C1 and 4.9% on C2 counting the `f` to `z` coupling on both. Counting the coupling that way, C1/C2 falls by about 0.3%, which alone lowers Q by about 0.15%, and the lower total raises f0 before trim by about 1%.

## Taps and rails

The array has no diffusion, so there is nothing for `scripts/tap_distance.py` to measure, and no tap. It has no supply current either. Its `vss` column carries only the charging current of C1 and C2, at most the 20 uA of full-scale input. The column is 6.93 um of metal3 and 212.4 um long, 1.44 ohm at 0.047 ohm/sq, so it drops under 0.03 mV at that current. The rows of abutting bottom plates are 20.4 um wide and need nothing more.
