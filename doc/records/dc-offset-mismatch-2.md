# dc_offset_mismatch, attempt 2: OTA leg copies at W 56 L 2.5

The pmos leg copies went to W 56 L 2.5 and the nmos leg copies stayed at W 30 L 3, the largest pmos copies whose mirror pole still met the Q row at the five nominal corners.

Run: as attempt 1, schematic, plus `trim --samples 20` at ff_hot with the same 20 fixed seeds (doc/notes/ota-offset-mismatch.md, The trade).

| Figure | Result | Limit |
|---|---|---|
| offset sigma, 20 samples at tt | 392 nA | 200 nA |
| OTA share of it | 360 nA | |
| gm phase at 1 MHz, gm corner | -5.5 deg, 14.8 MHz | |
| Q after trim at ff, no mismatch | 0.832 | 0.85 |
| Q after trim at ff_hot over the 20 samples | 0.815 to 0.854 | 0.85 |
| least phase margin | 58.6 deg | 45 deg |

This is the least offset of the three attempts that meet Q at the nominal corners. Not kept, because two of the 20 samples at ff_hot pass the Q limit, and the drawn block adds about 0.003 to Q. The offset row is still missed at 392 nA.

## On the shipped circuit

The same size, W 56 L 2.5 for the pmos leg copies and their diodes, in the shipped OTA schematic.

Run of 2026-12-26 on a copy of commit 589240f whose `signoff/loncaf.toml` leaves out the loncaf_ota [[cell]] entry, so that the OTA is simulated from its schematic and every other block extracted: `signoff sim signoff/loncaf.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `signoff sim signoff/loncaf.toml dc --corner tt --samples 20` (signoff's default seed, as in CI). The first column is the same runs with the shipped schematic, which gives 397 nA where CI, with every block extracted, gives 388 nA.

| Figure | Shipped OTA | W 56 L 2.5 | Limit |
|---|---|---|---|
| offset sigma, 20 samples at tt | 397 nA | 333 nA | 200 nA |
| Q after trim at ff_cold, ff_hot | 0.829, 0.825 | 0.853, 0.850 | 0.85 |
| Q after trim over the five corners | 0.728 to 0.829 | 0.743 to 0.853 | 0.6 to 0.85 |
| f0 after trim over the five corners | 0.964 to 1.017 MHz | 0.964 to 1.017 MHz | 0.95 to 1.05 MHz |

On the shipped circuit this size misses Q at ff_cold already without mismatch, because the shipped circuit starts with Q at ff 0.02 higher than the earlier schematic (0.807 in doc/notes/ota-offset-mismatch.md). Not kept.
