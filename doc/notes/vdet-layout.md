# Vdd-good detector layout

`layout/loncaf_vdet.tcl` draws the detector as two rows of single devices and one row for the sense resistor. Every device comes from the kit's generators with its own guard ring, its gate contacted on the top pads and its ring contacted on its left side. Stripes, gate straps and ring sides drop in metal1 to a channel of metal2 buses under their row, and each bus runs left to one metal1 spine a net. The procedures are the ones of `layout/loncaf_wake.tcl` for its rows of singles. The block uses only metal1 and metal2.

| Row, top to bottom | Contents, left to right |
|---|---|
| pmos | XHEAD, XSD (2 fingers of 5/1), XLOAD (0.42/20), XLOADPD, XPDP, XB1P, XB2P, XB3P |
| nmos | XCMP (4 fingers of 4/1), XHYS (2 fingers of 4/1), XHYSSW, XPDN, XB1N, XB2N, XB3N |
| resistor | XRS as 8 strips of 0.35 by 50 um in one ring, turned to lie along the row |

The threshold is set by XSD and XCMP, so XCMP sits directly under XSD at the left end, with XHEAD next to XSD to keep `top` and `sense` short. The schematic gives them no matched partner, so there are no dummies. XSD's n-well is on its own source `top` and is 2.7 um from the next ring. XCMP and XHYS have their body on `vss` and sit in the substrate, with no deep n-well.

## Sense resistor

XRS is drawn with the generator's `nx 8` at l = 50 um, which gives eight parallel strips in one guard ring. Metal1 bridges join their ends alternately on the right and on the left, so the strips form one series chain of 400 um. Both ends of the chain come out on the left, `vss` from the bottom strip straight down and `sense` from the top strip around the outside of the ring. The ring is contacted on the generator's top side, which is the right side once the cell is turned, and dropped to `vss`.

LVS merges the eight segments into one device of l = 400 um, so the schematic is unchanged. The extracted netlist that the benches simulate keeps eight segments, each with its own two contact heads and its own 0.247 um of end length in the model. At tt that gives about 400 kohm against about 393 kohm for one l = 400 device, which is 1.7% more, from the model's head and body terms (not simulated apart).

## Ports

Every port is a vertical metal1 spine on the left edge of the block, 2 um wide for `vdd` and `vss` and 0.3 um for the others. The block spans x 0.50 to 71.86 um and y -41.00 to 0.27 um.

| Port | x of the spine centre, um | Label y, um | Spine from y to y, um |
|---|---|---|---|
| `vdd` | 1.50 | -8.04 | -9.09 to -7.89 |
| `vss` | 4.00 | -22.98 | -41.00 to -22.83 |
| `pd` | 5.65 | -9.72 | -28.03 to -9.57 |
| `vdd_ok` | 6.45 | -14.52 | -29.63 to -14.37 |

## Taps

Every guard ring is contacted to metal1 and dropped to its body's bus, `vdd` for the pmos rings except XSD's (`top`), and `vss` for the nmos rings and the resistor ring. `scripts/tap_distance.py` finds all 16 tap islands wired and a largest distance of 0.34 um from any of the 15 diffusions to a wired tap of its own well.

```
$PYTHON_EXE scripts/tap_distance.py build/layout/loncaf_vdet.gds
```

## Rails

`vdd` and `vss` have 2 um metal1 spines and 1.2 um metal2 buses, and every drop onto them has three via1 cuts. The estimate takes 0.125 ohm/sq for both metals and puts the block's whole current of about 3 uA at the far end of each path, so it is pessimistic.

| Path | Squares | Drop at 3 uA, mV |
|---|---|---|
| `vdd` port along the pmos bus to XB3P | 59 | 0.022 |
| `vss` port down the spine and along the resistor bus to the ring drop | 63 | 0.024 |

The sense current, which is most of the total, leaves the resistor at its left end, about 9 um from the `vss` spine, so its real drop is a few microvolts. With 0.3 um rails the worst path would still stay near 0.1 mV. The wider rails cost little area in a block this small.

## Extracted figures

The block measures 71.4 by 41.3 um (2,944.7 um2 in LVS) and carries 146 fF of wiring capacitance in pex. The largest terms are `vdd` to `vss` (20 fF), `pd` to `vdd` (11 fF), `sense` to `vss` (11 fF) and `low` to `vss` (10 fF). Both DRC decks are clean and LVS matches 16 devices and 4 ports (`signoff run signoff/loncaf_core.toml --only drc,lvs,pex -j 2`). Antenna rules are not run, and wiring resistance is not extracted.

With the detector extracted, the whole-circuit benches give these figures (`signoff sim signoff/loncaf.toml BENCH --corner C --samples 0`, the follower, OTA, array, wake network and detector extracted, the bias bank schematic). The schematic column is the same bench with the detector's `[[cell]]` taken out of a copy of the configuration, so only the detector differs.

| Bench, corner | Figure | Detector extracted | Detector schematic |
|---|---|---|---|
| power_on, tt | vdd at the rise of `vdd_ok`, V (vdd and vccd together) | 1.4432 | 1.4317 |
| power_on, tt | vdd at the rise of `vdd_ok`, V (vccd up first) | 1.4432 | 1.4312 |
| power_on, tt | vdd at the rise of `bias_en`, V | 1.4941 | 1.4761 |
| power_on, tt | `ready` after the end of the ramp, us | 2.40 | 2.30 |
| power_on, tt | largest error after `ready`, % | 0.0352 | 0.0349 |
| supply, ff_hot | power-down current, uA | 0.2431 | not run |

The rise of `vdd_ok` comes 11.5 mV later on the 10 us ramp of the bench, although the static threshold is lower. Two standalone runs of the detector alone at tt (schematic and extracted side by side, not a signoff bench) separate the two effects:

| Ramp from 0 to 1.8 V | vdd at the rise of `vdd_ok`, schematic, V | Extracted, V |
|---|---|---|
| DC sweep | 1.4181 | 1.4103 |
| 200 us | 1.4211 | 1.4150 |
| 10 us | 1.4372 | 1.4430 |

The static threshold drops 7.8 mV. Most of it, 6.0 mV, comes from XSD being extracted as two devices of W 5 where the schematic has one of W 10 with nf = 2, which the models do not treat as equal (the schematic with XSD written as two W 5 devices gives 1.4121 V). The other 1.6 mV is the 1.7% higher resistance of the eight segments (the schematic with l = 406.9 gives 1.4165 V). On the 10 us ramp the extracted detector is about 80 ns slower alone and about 100 ns slower in the bench. We think this is the wiring. Near the threshold XCMP pulls `low` down with little more than XLOAD's current, so the 10 fF on `low` and the 11 fF on `sense` each take tens of nanoseconds to move, and at 0.18 V/us 80 ns is worth about 14 mV. We have not checked this by a run without the wiring capacitance. Neither shift changes the order of the wake-up, and `ready` moves by one 100 ns clock period.

## Failures met

The first drawing failed DRC in both decks, with 120 hits of KLayout's m1.2 and 240 of Magic's met1.2 on the `vdd` and `vss` drops. A drop onto a 1.2 um bus carries three cuts 0.44 um apart, and each via pad is 0.26 um wide on a 0.23 um drop, so between the pads the drop leaves notches 0.12 um long. `loncaf_wake` never met this because its 2 um buses put the cuts 0.84 um apart. The drop is now filled 0.26 um wide over the whole run of cuts.
