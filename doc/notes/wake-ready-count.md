# Ready raised during the release transient

With `ready` 15 cycles after the clamps released (3.8 us from the fall of
`pd`), the output entered its 1% band at 3.6 us at ff_hot, but the overshoot of
the release transient peaked at 0.85 to 0.92% of the final value just as
`ready` rose. The `ready_valid` row held, with almost no margin, and at the
fast, hot, low-supply crossing it reached 0.97%.

The sequencer now counts 19 cycles before `ready` (4.2 us from the fall of
`pd`). The largest error after `ready` is 0.01 to 0.23% over the corners and
the crossings, and the wake-up figure keeps 0.8 us to the 5 us limit.

At the same time the benches stopped returning the sense mirror's 1 Mohm to a
fixed 0.85 V. `in` rests between 0.52 V (ff_hot) and 0.84 V (ss_cold), so the
fixed level put up to 0.3 uA of DC error on the input. Each bench now returns
it to the rest level of `in` that its own trim search finds at the chosen code.

All figures in this note are schematic, from the whole-circuit `wake` bench and `make crossings`.
