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

## On the shipped circuit

The shipped follower has regular-Vt output mirrors of W 32 L 2 in four fingers. They went to W 48 L 3 in six fingers (XMPI, XMPO, XMNI, XMNO), with the OTA as shipped.

Run of 2026-12-26 on a copy of commit 589240f whose `signoff/loncaf.toml` leaves out the loncaf_cf [[cell]] entry, so that the follower is simulated from its schematic and every other block extracted: `signoff sim signoff/loncaf.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `signoff sim signoff/loncaf.toml dc --corner tt --samples 20` (signoff's default seed, as in CI). The first column is the same runs with the shipped follower schematic.

| Figure | Shipped follower | W 48 L 3 | Limit |
|---|---|---|---|
| offset sigma, 20 samples at tt | 394 nA | 377 nA | 200 nA |
| Q after trim at ff_cold, ff_hot | 0.816, 0.816 | 0.867, 0.866 | 0.85 |
| Q after trim over the five corners | 0.718 to 0.816 | 0.746 to 0.867 | 0.6 to 0.85 |
| f0 after trim over the five corners | 0.965 to 1.018 MHz | 0.981 to 1.035 MHz | 0.95 to 1.05 MHz |

Worked in quadrature from the two sigmas, the follower's mirrors carry about 155 nA of the 394 nA. The larger mirrors take 17 nA off and lift Q past the limit at ff, where on the earlier schematic they had met it. Not kept.
