# Crossings of the specification's ranges

The locked corners pair slow transistors with high passives and fast ones with
low passives, at their own supply. These one-off runs (`make crossings`, from
`benches/crossings.toml`, outside CI) take the other crossings that the ranges
allow. They use the whole-circuit benches with the follower, the OTA and the
capacitor array **extracted** from their layouts and the bias bank and the
wake-up network as schematics, with the trim search of each bench and no
mismatch.

| Crossing | Process, supply, temperature, passives | Code | f0 after trim, MHz | Q | Least margin, mV | THD, % | Wake, us | Error after ready, % |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 100 C, low | 3 | 0.998 | 0.828 | 52.1 | 0.30 | 4.20 | 0.15 |
| ss_cold_high | ss, 1.98 V, 0 C, high | 5 | 1.029 | 0.717 | 65.8 | 0.14 | 4.20 | 0.15 |
| ss_passives_low | ss, 1.62 V, 100 C, low | 3 | 0.978 | 0.828 | 52.6 | 0.29 | 4.20 | 0.10 |
| ff_passives_high | ff, 1.98 V, 0 C, high | 4 | 0.974 | 0.724 | 55.8 | 0.20 | 4.20 | 0.03 |

Every limit holds at every crossing. The least margins are the follower's
XMNO at code 0 with 10 uA pushed into `z` (52.1 mV at ff_hot_low), and the bias
master XNM at ss_passives_low (52.6 mV). Q reaches 0.828 at the two crossings
with low passives, against the 0.85 limit.

A first pass on the drawn core gave 49.0 mV at ss_passives_low on the bias
stage 2 input XN2, which a longer XRN2 mended
(`doc/notes/bias-stage2-crossing.md`). An earlier pass on the schematic, with
`ready` raised four cycles earlier, gave 0.97% error after `ready` at
ff_hot_low (`doc/notes/wake-ready-count.md`). These runs are not repeated in CI.
