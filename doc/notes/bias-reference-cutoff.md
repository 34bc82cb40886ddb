# Bias: the reference kept flowing in power-down

The first bias bank pulled the `iref` pin to vss through XREFDUMP while powered down, so the macro kept sinking the whole 10 uA reference. The benches fed `iref` from an ideal source returned to ground, so no row saw it. A real reference is fed from a supply, and it would have added about 10 uA to the power-down current against the 1 uA limit.

The pin is now cut off in power-down by a series pmos (XSWREF), and the nodes behind it (`ref_top`, `ref_gate`) are pulled to vss. The benches feed `iref` from a pmos current source on its own supply `vref` at the level of `vdd` (`bench_reference` in `benches/fixture.spice`), and `idd_pd_ua` counts that supply too. In power-down the source's drain rises to `vref` and its current falls to leakage, and the wake bench starts it from there when `pd` falls.

The first switch had its body on `vdd`. With the pin near 1.0 V the body effect raised its threshold to 1.1 V, and it dropped 215 mV at 10 uA, which takes headroom from whatever source feeds the pin. With its body on the pin side and W/L 24/0.35 it drops 30 mV at tt.

| Figure | Before | After |
|---|---|---|
| `iref` pin at tt, 10 uA | 1.00 V | 1.03 V |
| reference supply in power-down, ff_hot | (10 uA from a real source) | 0.03 nA |
| power-down current, vdd plus vccd plus vref, ff_hot | 0.223 uA | 0.223 uA |
| wake-up, ff_hot | 4.20 us | 4.20 us |

All figures in this note are schematic, from the whole-circuit `supply`, `wake` and `dc` benches (`signoff sim signoff/loncaf.toml BENCH --corner CORNER --samples 0`).
