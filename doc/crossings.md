# Crossings of the specification's ranges

The locked corners pair slow transistors with high passives and fast ones with
low passives, at their own supply. These one-off runs (`make crossings`, from
`benches/crossings.toml`, outside CI) take the other crossings that the ranges
allow. They use the whole-circuit benches with every analog block (follower,
OTA, capacitor array, bias bank, wake-up network and vdd-good detector)
**extracted** from its layout and the wires between blocks as estimated loads,
with the trim search of each bench and no mismatch. They were run on
2026-12-25 on the circuits of the CI run named in the README
(`signoff sim benches/crossings.toml trim headroom thd wake power_on
--samples 0 -j 4`, 16.6 minutes on 4 cores).

| Crossing | Process, supply, temperature, passives | Code | f0 after trim, MHz | Q | Least margin, mV | THD, % | Wake, us | Error after ready, % | Power-on error after ready, % |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 100 C, low | 3 | 0.985 | 0.833 | 51.2 | 0.30 | 4.30 | 0.27 | 0.11 |
| ss_cold_high | ss, 1.98 V, 0 C, high | 5 | 1.016 | 0.728 | 63.9 | 0.14 | 4.30 | 0.18 | 0.11 |
| ss_passives_low | ss, 1.62 V, 100 C, low | 3 | 0.967 | 0.835 | 52.6 | 0.29 | 4.30 | 0.09 | 0.06 |
| ff_passives_high | ff, 1.98 V, 0 C, high | 5 | 1.034 | 0.724 | 54.3 | 0.14 | 4.30 | 0.05 | 0.02 |

Every limit holds at every crossing. The least margins are the follower's
XMNO at code 0 with 10 uA drawn out of `z` (51.2 mV at ff_hot_low), and the
bias master XNM at ss_passives_low (52.6 mV). Q reaches 0.835 at the two
crossings with low passives, against the 0.85 limit, so these two crossings
leave the least room in Q of any case run. The `power_on` bench ramps `vdd`
in 10 us with `pd` low, with `vccd` ramping with it and up first (the same
figures to the printed digits); at every crossing the detector's slope guard
held `vdd_ok` low until the ramp had ended, and `ready` rose 7.2 to 10.6 us
after it.

The run before this one, with only the follower, the OTA and the array
extracted and the older fit without its zero, gave Q of at most 0.828 and a
least margin of 52.1 mV; the fit with its zero reads f0 lower and picks the
codes anew, which moves these figures. A first pass on the drawn core gave
49.0 mV at ss_passives_low on the bias stage 2 input XN2, which a longer XRN2
mended (`doc/notes/bias-stage2-crossing.md`). An earlier pass on the
schematic, with `ready` raised four cycles earlier, gave 0.97% error after
`ready` at ff_hot_low (`doc/notes/wake-ready-count.md`). These runs are not
repeated in CI.
