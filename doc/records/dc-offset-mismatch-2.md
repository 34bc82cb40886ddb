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

This is the least offset of the three attempts. Not kept, because two of the 20 samples at ff_hot pass the Q limit, and the drawn block adds about 0.003 to Q. The offset row is still missed at 392 nA.
