# Crossings of the specification's ranges

The locked corners pair slow transistors with high passives and fast ones with
low passives, at their own supply. These one-off runs (`make crossings`, from
`benches/crossings.toml`, outside CI) take the other crossings that the ranges
allow. They use the whole-circuit benches, which hold every block as
transistors, so each block is exercised at each crossing. All figures are
**schematic**, with the trim search of each bench, no mismatch.

| Crossing | Process, supply, temperature, passives | Code | f0 after trim, MHz | Q | Least margin, mV | THD, % | Wake, us | Error after ready, % |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 100 C, low | 3 | 1.039 | 0.786 | 63.0 | 0.30 | 4.20 | 0.05 |
| ss_cold_high | ss, 1.98 V, 0 C, high | 4 | 0.985 | 0.707 | 86.0 | 0.21 | 4.20 | 0.19 |
| ss_passives_low | ss, 1.62 V, 100 C, low | 3 | 1.023 | 0.788 | 50.3 | 0.30 | 4.20 | 0.06 |
| ff_passives_high | ff, 1.98 V, 0 C, high | 4 | 1.000 | 0.702 | 70.2 | 0.21 | 4.20 | 0.004 |

Every limit holds at every crossing. The least saturation margin, 50.3 mV at
ss_passives_low, sits just on its 50 mV limit. A first pass of these runs, with
`ready` raised four cycles earlier, gave 0.97% error after `ready` at
ff_hot_low (see `doc/notes/wake-ready-count.md`). These runs are not repeated
in CI.
