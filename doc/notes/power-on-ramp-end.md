# Ready and the end of a fast supply ramp

With every block extracted, the `power_on` row failed at ff_hot in the clean-clone CI run of 2026-12-25: 1.28% of error after `ready` against 1%, where the schematic had given 0.17%. ss_cold gave 0.08%.

## Cause

At ff_hot the detector passes `vdd_ok` at 1.2 V, so on the bench's 10 us ramp to 1.98 V the whole wake-up runs while `vdd` is still climbing at 0.2 V/us. The clamps release at 9.5 us with `vdd` at 1.68 V, the ramp ends at 10.9 us, and `ready` rises at 11.3 us. The end of the ramp kicks the output down by about 230 nA within 0.3 us, and `ready` falls in that dip. The nmos bias lines (`isn_ota`, `ibp_cf`) sit about 2 mV high while `vdd` climbs and relax within about 0.4 us once it stops.

We reran copies of the CI run's ff_hot deck by hand (ngspice, extracted blocks, outside CI) to find what sets the figure:

| Change to the bench | Error after `ready`, % |
|---|---|
| none (10 us ramp) | 1.28 |
| ADC mid-rail fixed instead of following `vdd`/2 | 1.28 |
| 8 us ramp, which ends before the clamps release | 0.12 |
| 12 us ramp | 1.13 |
| 14 us ramp | 0.98 |
| 20 us ramp | 0.69 |
| 2 pF or 5 pF from each bias line to its own rail, 10 us ramp | 1.26 or 1.20 |

Whenever the ramp ends after the clamps release, the kick lands after `ready`, and it grows with the slope at the end of the ramp (about 7% per V/us). Decoupling the bias lines at the block ports hardly moves it. The sequencer cannot tell a supply that has settled from one that is still rising, and a longer settling count only moves the ramp time at which the kick meets `ready`.

## Fix

The detector now holds `vdd_ok` low while `vdd` rises fast. `slow` follows `vdd` through XRSL and XCSL (about 7 us), and an lvt pmos (XSL) turns on when `vdd` leads `slow` by about 0.5 V, that is, on a ramp faster than about 0.08 V/us at ff_hot and 0.15 V/us at ss_cold. Its output is ANDed with the threshold comparator, so a fast ramp starts the wake-up only after it has ended. Once `vdd` is steady, `slow` equals `vdd` and the guard draws nothing, so the rise of `pd` and the wake-up from power-down are unchanged. XSL sits behind its own header cut by `pd`, because an lvt pmos of this size leaked 240 nA at ff_hot in power-down without it.

The detector alone (schematic, `benches/blocks/vdet.sp`) then holds `vdd_ok` until the end of the ramp for 10 to 25 us ramps at ff_hot and for 10 us ramps at every corner, and lets slower ramps through at the threshold. The same hand-run deck at ff_hot with the new detector as a schematic gave 0.075% of error after `ready` for 10, 14, 20 and 30 us ramps.

## Slow ramps

A ramp slower than the guard's slope passes at the threshold, so `ready` can rise before `vdd` is in range. One such case was run on the circuits of the clean-clone CI run of 2026-12-25, every block extracted, outside CI: `SIGNOFF_RAMP_US=100 signoff sim signoff/loncaf.toml power_on --corner ss_cold` and the same at ff_hot, each with `vccd` ramping with `vdd` and up first.

| Corner | `vdd_ok` rises at, V | `ready` rises at, V | before the ramp ends, us | Error after `ready`, % |
|---|---|---|---|---|
| ss_cold (ramp to 1.62 V) | 1.52 | 1.59 | 0.9 | 0.10 |
| ff_hot (ramp to 1.98 V) | 1.17 | 1.26 | 35.5 | 0.16 |

The output stayed within its 1% there, but these are two points of one slope, and the macro is not characterised below 1.62 V, so the datasheet keeps the rule that a supply slower than 0.15 V/us is held off with `pd` or `rst_n` until it is in range.
