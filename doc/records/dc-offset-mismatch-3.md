# dc_offset_mismatch, attempt 3: larger follower output mirrors

The follower's output mirrors (XMPI/XMPO and XMNI/XMNO) went from 32/2 to 48/3, to take the follower's share of the spread down while the OTA's leg copies stayed at W 48 L 2 and W 30 L 3.

Run: 40-seed runs of each matched pair alone at its tt current with the mismatch models on (one-off ngspice runs outside CI), and the `trim` bench at the five corners, schematic (doc/notes/cf-offset.md, Mismatch).

| Figure | Result | Limit |
|---|---|---|
| follower share of the offset sigma, in quadrature | 105 nA (139 nA at 32/2) | |
| whole-circuit offset sigma | about 443 nA, worked in quadrature from the 452 nA of the same circuit with 32/2 mirrors, not run as a whole | 200 nA |
| mirror pole fitted by `trim` at tt | 5.1 MHz (7.6 MHz at 32/2) | |
| Q after trim at tt, at ff_cold | 0.783, 0.830 | 0.85 |

It meets every limit at the nominal corners, but it takes about 10 nA off a spread of 452 nA, and it raises Q by 0.037 at tt, room that attempts 1 and 2 show the OTA needs for its own copies. Not kept. The offset row is still missed.
