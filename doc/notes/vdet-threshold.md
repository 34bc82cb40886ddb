# vdd-good detector

The sequencer used to count through its precharge while `vdd` was still ramping, so `ready` could rise with `vrz` far from its level. `loncaf_vdet` now holds the sequencer's reset through `vdd_ok` until `vdd` is up. It is enabled by `pd` low and draws nothing in power-down, where the sequencer is held in reset anyway.

A regular pmos diode (XSD) hangs from `vdd` over a 365 kohm res_high_po, and an lvt nfet (XCMP) on the diode's low end pulls `low` down against a weak long lvt pull-up. `vdd_ok` rises when `vdd` exceeds VSG of the diode plus VGS of the comparator. Once it is high a second lvt nfet joins the comparator for some hysteresis.

## Threshold spread

Every cheap threshold here rests on transistor thresholds, and the spread from ss_cold to ff_hot is the design problem. The top of the window must stay clear of 1.62 V at ss_cold, so the bottom lands where ff_hot puts it. A sweep of `vdd` from 0 to 1.98 V and back over 200 us each way (one-off ngspice runs of the schematic block, outside CI) gave these rising thresholds:

| Version | ss_cold | tt | ff_hot |
|---|---|---|---|
| regular pmos diode, regular nfet comparator, regular pull-up of L 4 | 1.92 | above 1.9 | 1.88 |
| lvt pmos diode, resistive divider of 1.42 on the comparator gate | 1.49 | 1.26 | 0.87 |
| regular pmos diode, lvt nfet comparator 8/1, lvt pull-up (kept, at 16/1) | 1.52 | 1.41 | 1.17 |

The divider multiplies the thresholds' spread along with their sum, so the kept version has none. Its window is 1.17 to 1.52 V rising and 1.14 to 1.49 V falling, with 23 to 35 mV of hysteresis, and it answers the fall of `pd` within 25 ns.

## Failures met

With a regular pmos as the weak pull-up, the detector read "good" at 0.44 V on the way up at tt, ff_cold and ss_cold. In deep subthreshold the 8 um lvt comparator at near zero gate voltage still out-conducted a regular pmos of W/L 0.02, so `low` fell and `vdd_ok` followed `vdd`. An lvt pull-up wins there, and the output stays low until the real threshold.

The first output buffer had L 0.15 and the header L 0.5. In power-down the block then leaked 140 nA at ff_hot, against the macro's 1 uA budget. With L 1 in the buffer and the header it leaks under 1 nA at every corner.

## At power-up

The `power_on` bench (schematic, five corners) ramps `vdd` from 0 in 10 us with `pd` low and `rst_n` high. `vdd_ok` rises at 1.19 V at ff_hot and 1.53 V at ss_cold, `ready` follows 0.4 to 3.8 us after the ramp ends, and the output error after `ready` is at most 0.17%. With every block extracted, ff_hot gave 1.28%, and the detector gained a slope guard (`power-on-ramp-end.md`).

One case still fails, and the datasheet turns it into a rule. With the reference's own supply ramping with `vdd` as well, `iref` is short of its 10 uA while the replicas precharge, and at tt `ready` rose with the output 7.6% off (same bench with the reference on `vccd`, schematic, outside CI). With `iref` up before `vdd` reaches the detector's window the error is 0.04%.
