# Vdd-good detector layout

`layout/loncaf_vdet.tcl` draws the detector as two rows of single devices, a row for the slope guard's capacitor and one row for each resistor. Every device comes from the kit's generators with its own guard ring, its gate contacted on the top pads and its ring contacted on its left side. Stripes, gate straps and ring sides drop in metal1 to a channel of metal2 buses under their row, and each bus runs left to one metal1 spine a net. The procedures are the ones of `layout/loncaf_wake.tcl` for its rows of singles. The block uses only metal1 and metal2.

| Row, top to bottom | Contents, left to right |
|---|---|
| pmos | XHEAD, XSD (2 fingers of 5/1), XLOAD (0.42/20), XLOADPD, XPDP, XSLH (2/0.5), XSL (lvt, 4 fingers of 2/1), XS1P, XB1P, XB2P, XB2PS, XB3P |
| nmos | XCMP (4 fingers of 4/1), XHYS (2 fingers of 4/1), XHYSSW, XPDN, XSLD (0.5/20), XS1N, XB1N, XB2N, XB2NS, XB3N |
| capacitor | XCSL (6 fingers of 10/10) |
| sense resistor | XRS as 8 strips of 0.35 by 50 um in one ring, turned to lie along the row |
| slope resistor | XRSL as 20 strips of 0.35 by 77 um in one ring, turned the same way |

The threshold is set by XSD and XCMP, so XCMP sits directly under XSD at the left end, with XHEAD next to XSD to keep `top` and `sense` short. The schematic gives them no matched partner, so there are no dummies. XSD's n-well is on its own source `top` and is 2.7 um from the next ring. XCMP and XHYS have their body on `vss` and sit in the substrate, with no deep n-well.

The slope guard follows the enable devices in both rows (XSLH, XSL and the inverter XS1P, XS1N), and the NAND's second pair sits beside its first (XB2PS next to XB2P, XB2NS next to XB2N). `topsl` and `b2mid` stay within their row on a bus of their own, with no spine, while `slow`, `ramp` and `steady` cross rows and get spines like the other nets. XCSL is 63.3 by 11.7 um with its drain, source and ring on `vss`. It has a row of its own, because in a device row it would set the height of every other single.

## Resistors

Both resistors are drawn by one procedure. The generator's `nx` gives the strips in one guard ring, and metal1 bridges join their ends alternately on the right and on the left, so the strips form one series chain. With an even strip count both ends of the chain come out on the left, the last strip's end straight down to its bus and the first strip's end around the outside of the ring. The ring is contacted on the generator's top side, which is the right side once the cell is turned, and dropped to `vss`. The bridges sit on the contact heads, whose metal1 runs from 0.055 um inside l/2 to 2.05 um beyond it, measured from the ring centre along a strip.

| Resistor | Nets, first strip to last | Strips | Strip l, um | Chain, um |
|---|---|---|---|---|
| XRS | `sense` to `vss` | 8 | 50 | 400 |
| XRSL | `slow` to `vdd` | 20 | 77 | 1540 |

XRSL has 20 strips of 77 um, so its ring (82.7 um over all) is about as long as the pmos row. The 14 strips of 110 um we tried first made the block 130 um wide.

LVS merges the segments of each chain into one device, of l = 400 um and l = 1540 um, so the schematic is unchanged. Run by hand on signoff's extraction, with the strips renamed to the schematic's `sky130_fd_pr__res_high_po` and the kit's setup file, netgen reduces the 28 segments to 2 devices, and with the schematic's l set to 1500 it reports 1540 against 1500, so the merged length is compared. The extracted netlist that the benches simulate keeps every segment, each with its own two contact heads. In the combined models at tt (the ones signoff loads), one strip of 50 um is 50.71 kohm and one of 77 um is 77.57 kohm. XRS is then 405.7 kohm against 398.9 kohm for one l = 400 device, which is 1.7% more, and XRSL 1551.5 kohm against 1533.2 kohm, 1.2% more (ngspice operating points, outside CI).

## Ports

Every port is a vertical metal1 spine on the left edge of the block, 2 um wide for `vdd` and `vss` and 0.3 um for the others. The block spans x 0.50 to 98.15 um and y -86.63 to 0.27 um.

| Port | x of the spine centre, um | Label y, um | Spine from y to y, um |
|---|---|---|---|
| `vdd` | 1.50 | -8.04 | -84.95 to -7.89 |
| `vss` | 4.00 | -26.18 | -86.63 to -26.03 |
| `pd` | 5.65 | -9.72 | -31.23 to -9.57 |
| `vdd_ok` | 6.45 | -17.72 | -36.91 to -17.57 |

The `vdd` spine reaches down to the slope resistor's row and also feeds XSLD's gate in the nmos channel.

## Taps

Every guard ring is contacted to metal1 and dropped to its body's bus, `vdd` for the pmos rings except XSD's (`top`), and `vss` for the nmos rings, XCSL's ring and both resistor rings. `scripts/tap_distance.py` finds all 25 tap islands wired and a largest distance of 0.34 um from any of the 23 diffusions to a wired tap of its own well.

```
$PYTHON_EXE scripts/tap_distance.py build/layout/loncaf_vdet.gds
```

## Rails

`vdd` and `vss` have 2 um metal1 spines and 1.2 um metal2 buses, and every drop onto them has three via1 cuts. The estimate takes 0.125 ohm/sq for both metals and puts the block's whole current at the far end of each path, so it is pessimistic. Once `vdd` is steady the block draws about 3 uA, as it did without the guard, because XRSL then carries no current and XSL is off. While `vdd` ramps fast the slope guard adds XSL's current into XSLD and the charge of XCSL, and the block draws up to 7 uA (the standalone 10 us ramp below).

| Path | Squares | Drop at 3 uA, mV | Drop at 7 uA, mV |
|---|---|---|---|
| `vdd` port along the pmos bus to XB3P | 80 | 0.030 | 0.070 |
| `vss` port down the spine and along the slope resistor's bus to its ring drop | 108 | 0.041 | 0.095 |

The sense current, which is most of the steady total, leaves XRS at its left end, about 12 um from the `vss` spine, so its real drop is a few microvolts. When `steady` and the NAND switch, the block draws spikes of up to 25 uA for about 10 ns, which would drop 0.34 mV on the longer path. With 0.3 um rails the worst steady path would still stay near 0.2 mV. The wider rails cost little area.

## Extracted figures

The block measures 97.7 by 86.9 um (8,485.3 um2 in LVS) and carries 332 fF of wiring capacitance in pex. The largest terms are `vdd` to `vss` (55 fF), `slow` to `vss` (50 fF), `low` to `vss` (14 fF), `pd` to `vdd` (13 fF) and `sense` to `vss` (13 fF). The 50 fF on `slow` adds about 1% to XCSL's 5 pF. Both DRC decks are clean and LVS matches 25 devices and 4 ports (`signoff run signoff/loncaf_core.toml --only drc,lvs,pex -j 2`). Antenna rules are not run, and wiring resistance is not extracted.

The whole-circuit figures below come from the previous drawing, which had no slope guard, and have not been rerun with this one. They were taken with `signoff sim signoff/loncaf.toml BENCH --corner C --samples 0`, with the follower, OTA, array, wake network and detector extracted and the bias bank from its schematic. The schematic column is the same bench with the detector's `[[cell]]` taken out of a copy of the configuration, so only the detector differs.

| Bench, corner | Figure | Detector extracted | Detector schematic |
|---|---|---|---|
| power_on, tt | vdd at the rise of `vdd_ok`, V (vdd and vccd together) | 1.4432 | 1.4317 |
| power_on, tt | vdd at the rise of `vdd_ok`, V (vccd up first) | 1.4432 | 1.4312 |
| power_on, tt | vdd at the rise of `bias_en`, V | 1.4941 | 1.4761 |
| power_on, tt | `ready` after the end of the ramp, us | 2.40 | 2.30 |
| power_on, tt | largest error after `ready`, % | 0.0352 | 0.0349 |
| supply, ff_hot | power-down current, uA | 0.2431 | not run |

With the slope guard, two standalone runs compare the detector alone at tt, schematic and extraction side by side (`build/reduced/loncaf_vdet.spice`, ngspice with `pd` low and 5 fF on `vdd_ok`, outside CI). The rise of a node is where it crosses half of `vdd`, and the ramps start at 1 us.

| Ramp from 0 to 1.8 V | Figure | Schematic | Extracted |
|---|---|---|---|
| 200 us | vdd at the rise of `vdd_ok`, V | 1.4149 | 1.4155 |
| 10 us | vdd at the rise of `good`, V | 1.4296 | 1.4422 |
| 10 us | rise of `vdd_ok` after the end of the ramp, us | 3.19 | 3.43 |

On the 200 us ramp the guard stays out of the way, and the static threshold of the extraction is within 1 mV of the schematic's. On the 10 us ramp the comparator's `good` still rises 12.6 mV later in the extraction, from the wiring on `low` and `sense`, but `vdd_ok` now waits for the guard, which releases 0.24 us later. A schematic run with XRSL 2.2% longer (its 1.2% of extra segment resistance and the 50 fF on `slow`) releases at 3.33 us, so the longer time constant accounts for about 0.14 us of that. We have not separated the rest.

Note that these runs must load the combined models (`libs.tech/combined/sky130.lib.spice`) as signoff does. In `libs.tech/ngspice/sky130.lib.spice` the subcircuit `sky130_fd_pr__res_high_po_0p35` reads about 13% above `sky130_fd_pr__res_high_po` with w = 0.35 at every length, so an extraction there looks about 15% higher in XRS and XRSL than its schematic.

## Failures met

The first drawing failed DRC in both decks, with 120 hits of KLayout's m1.2 and 240 of Magic's met1.2 on the `vdd` and `vss` drops. A drop onto a 1.2 um bus carries three cuts 0.44 um apart, and each via pad is 0.26 um wide on a 0.23 um drop, so between the pads the drop leaves notches 0.12 um long. `loncaf_wake` never met this because its 2 um buses put the cuts 0.84 um apart. The drop is now filled 0.26 um wide over the whole run of cuts.

The drawing with the slope guard passed both DRC decks and LVS on its first run, and the resistor procedure draws XRS as the earlier code did, which had its pad offsets worked out for l = 50 (over XRS's ring, metal1 agrees with the previous GDS once shifted to the new place).
