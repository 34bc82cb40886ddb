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
