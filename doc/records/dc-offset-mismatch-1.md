# dc_offset_mismatch, attempt 1: larger OTA leg copies

The OTA's pmos leg copies (XPA1, XPA2, XPB1, XPB2 against their diodes) went from W 48 L 2 to W 72 L 3, and the nmos leg copies from W 30 L 3 to W 40 L 4. The lvt pmos copies set most of the offset spread (13.9 mV um Vth coefficient against 3.4 mV um for the nfet), so more gate area is the direct cure.

Run: `signoff sim signoff/loncaf.toml dc --samples 20` and `trim --samples 20` at tt, and `trim` and `loop` at the five corners, schematic, whole circuit with the capacitor array extracted (doc/notes/ota-offset-mismatch.md, The trade).

| Figure | Result | Limit |
|---|---|---|
| offset sigma, 20 samples at tt | 327 nA | 200 nA |
| OTA share of it | 284 nA | |
| gm phase at 1 MHz, gm corner | -8.1 deg, 9.6 MHz | |
| Q after trim at ff | 0.886 | 0.85 |
| least phase margin | 56.5 deg | 45 deg |

Not kept, because it fails the Q row at ff. The larger diodes put the mirror pole at 9.6 MHz, inside the gm path, and every degree of extra phase at 1 MHz raises Q by about 1.9%. The offset row is still missed at 327 nA.

## On the shipped circuit

The same sizes, W 72 L 3 for the pmos leg copies and their diodes and W 40 L 4 for the nmos leg copies, in the shipped OTA schematic.

Run of 2026-12-26 on a copy of commit 589240f whose `signoff/loncaf.toml` leaves out the loncaf_ota [[cell]] entry, so that the OTA is simulated from its schematic and every other block extracted: `signoff sim signoff/loncaf.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `signoff sim signoff/loncaf.toml dc --corner tt --samples 20` (signoff's default seed, as in CI). The first column is the same runs with the shipped schematic, which gives 397 nA where CI, with every block extracted, gives 388 nA.

| Figure | Shipped OTA | W 72 L 3, W 40 L 4 | Limit |
|---|---|---|---|
| offset sigma, 20 samples at tt | 397 nA | 276 nA | 200 nA |
| Q after trim at ff_cold, ff_hot | 0.829, 0.825 | 0.901, 0.902 | 0.85 |
| Q after trim over the five corners | 0.728 to 0.829 | 0.772 to 0.902 | 0.6 to 0.85 |
| f0 after trim over the five corners | 0.964 to 1.017 MHz | 0.983 to 1.036 MHz | 0.95 to 1.05 MHz |

The offset falls, but the lower mirror pole lifts Q by 0.07 to 0.08 at ff, past the limit without mismatch. This is the least offset of the attempts, and it is not kept.
