# Bias bank layout

`layout/loncaf_bias.tcl` draws the bias bank from the kit's generated devices in the manner of the OTA and the follower. Every matched group is a grid of single-finger units, each row ended by a dummy on its rail. The units of a row abut so that their guard rings merge, gates are contacted on the top pads, and source and drain stripes drop in metal1 to a channel of metal2 buses under the row. Each bus runs left to a metal1 spine line of its net, where the rows join and the ports are labelled. Only metal1 and metal2 carry signals, and the MIM caps use metal3 and metal4.

The script places each grid's units point-symmetrically about the grid's centre: every slot is paired with its mirror through the centre, and each pair goes to one device, spread evenly in scan order. A device with an odd count takes the centre slot, or shares the pair nearest the centre with another odd device, which moves its centroid by less than one unit pitch divided by its count (0.11 um for XS2B). Slots left over are dummies. The script prints each grid row as it places it in `build/layout/loncaf_bias.log`.

## Rows

| Rows, top down | Unit, W/L um | Contents |
|---|---|---|
| pmos logic and switches, 2 rows | own ring each | XHEADER (4 cells of 5/0.15), the enable, replica and trim inverters, XSWREF (4 cells of 6/0.35 in their own n-wells on `iref`), the switches, the gate pulls and the vrf and vrz bypass pfets |
| stage 1, 4 rows of 16 | lvt pmos 1/4 | XP1 45, XS1A 15, XS1B 4 |
| stage 1 cascodes, 2 rows of 32 | lvt pmos 4/0.5 | XP1C 45, XS1AC 15, XS1BC 4 |
| pmos master, 4 rows of 17 | lvt pmos 1/4, XOVRZ 1/2 | XPM 8, XOBCF 7, XOSOTA 13, XOBREP 7, XONFEED 4, XOVRF 14, XOVRZ 14, 1 spare |
| pmos master cascodes, 2 rows of 27 | lvt pmos 4/0.5 | XPMC 8, XOBCFC 7, XOSOTAC 13, XOBREPC 7, XONFEEDC 4, XOVRFC 14, 1 spare |
| vrz cascode, 1 row of 28 | lvt pmos 8/0.5 | XOVRZC |
| nmos master cascodes, 2 rows of 16 | nmos 4/1 | XNMC 4, XOBNCFC 7, XOSPOTAC 13, XOBNREPC 7, 1 spare |
| nmos master, 2 rows of 16 | nmos 4/2 | XNM 4, XOBNCF 7, XOSPOTA 13, XOBNREP 7, 1 spare |
| stage 2 cascodes, 4 rows of 33 | nmos 1/1 | XN2C 49, XS2AC 52, XS2BC 31 |
| stage 2, 4 rows of 33 | nmos 1/2 | XN2 49, XS2A 52, XS2B 31 |
| reference cascodes, 2 rows of 29 | nmos 2/2 | XREFC 20, XPEDC 20, XS0AC 16, XS0BC 2 |
| reference, 4 rows of 15 | nmos 2/4 | XREF 20, XPED 20, XS0A 16, XS0B 2, 2 spares |
| nmos logic and switches, 2 rows | own ring each | inverters, the power-down and replica pulls, switches, the lvt bypass nfets |
| resistors, 2 rows | res_high_po 0.35 | XRNM, then XRN2, XRREF, XRPM and XRP1, each one segment lying along its row |
| vrz diodes | lvt nmos 20/0.5 | XDVRZ1 6, XDVRZ2 12, XDVRZ1 6, three pockets with a dummy at each end |
| vrf pair | lvt nmos 5/2, nmos 3.3/1 | XDVRF half, XTVRF between two dummies, XDVRF half, the halves in two pockets |
| filters | res_high_po 0.35, MIM | XRFVRF as 50 segments of 43 um under XCFVRF, XRFVRZ as 72 segments of 75 um under XCFVRZ |

XPED and XREF, and XPEDC and XREFC, share their centroid exactly with each other and with XS0A and XS0B, so the pedestal tracks the reference without a gradient term. XREF's and XPED's units sit on one vss bus per row, and that bus drops 0.03 mV from end to end at full current.

XDVRZ1 and XDVRZ2 lie as A | B | A in three isolated p-wells (XDVRZ2 in its own pocket with its ring on `vss`), and the vrf pair as XDVRF | XTVRF | XDVRF, as the OTA's input pair is drawn. XDVRZ's units are single fingers of 20 um where the schematic has 24 fingers of 10 um a device. The total width is the same, LVS compares it after merging, and both widths fall in the same model bin (7 to 100 um).

The filter resistors are series segments of the kit's generator joined alternately at top and bottom in metal1, an even count so that both ends come out at the bottom. LVS merges them into one resistor of the schematic's length (2150 and 5400 um), so the schematic is not split. Each MIM lies over its own resistor. Its top plate comes down in metal4 to a via3 1.8 um clear of the bottom plate, and both plates reach their buses in metal3 and via2.

## Ports

The ports are labelled on their metal1 spine lines at the top end of each line, on the left edge of the block. The block spans x -0.04 to 193.07 um and y -672.78 to 0.27 um.

| Port | Spine x, um | Label y, um |
|---|---|---|
| `iref` | 0.15 | -24.01 |
| `trim0`, `trim1`, `trim2` | 0.85, 1.55, 2.25 | -17.61, -20.01, -22.41 |
| `bias_en`, `rep_en` | 2.95, 3.65 | -12.81, -15.21 |
| `ibp_cf`, `ibn_cf` | 4.35, 5.05 | -205.53, -47.62 |
| `isn_ota`, `isp_ota` | 5.75, 6.45 | -202.33, -49.22 |
| `ibp_rep`, `ibn_rep` | 7.15, 7.85 | -207.13, -50.02 |
| `ped` | 8.55 | -401.73 |
| `vrf`, `vrz` | 9.25, 9.95 | -51.62, -53.22 |
| `vdd` (4 um wide) | 47.50 | -11.46 |
| `vss` (6 um wide) | 57.30 | -250.15 |

## Taps and wells

Every guard ring is contacted in mcon and metal1 along one side and wired to its rail: the grid rows along their top ring, the single devices and resistors on a side dropped to their body bus, and each pocket's n+ ring in metal1 to `vdd`. `scripts/tap_distance.py` finds all 111 tap islands wired and a largest diffusion-to-wired-tap distance of 0.34 um (`$PYTHON_EXE scripts/tap_distance.py build/layout/loncaf_bias.gds`, on the GDS that `make` builds).

XDVRF, XDVRZ1 and XDVRZ2 sit in isolated p-wells over deep n-well, and the extracted netlist has their bodies on `vrf_low`, `vrz_low` and `vss`. The pfets each have their own ring, XSWREF's on `iref`.

## Supply drop

At code 7 with 20 uA in, the bank draws 73.5 uA from `vdd` (all of it through XHEADER into `vdd_mirror`) and returns 93.4 uA to `vss` (headroom bench operating point, extracted). The replica lines add 5.7 uA on `vss` during wake-up. Metal1 and metal2 are taken at 0.125 ohm/sq.

| Rail | Path to the farthest device | Drop, mV |
|---|---|---|
| `vdd` | port to XHEADER, 30 um of 1.4 um bus and four via1 | 0.28 |
| `vdd_mirror` | XHEADER bus, 4 um spine with the stage 1 and master rows tapping along it, 115 um of 1.4 um row bus | 0.55 |
| `vss` | 6 um spine from the port down 331 um with the rows tapping along it, then 90 um of 1.4 um row bus to XDVRZ2 | 0.58 |

The supply spines lie next to the rows and every channel's supply bus is 1.4 um wide, with four via1 onto the spine. A supply bus along one matched row drops at most 0.07 mV from end to end.

## Extracted figures

The block measures 193.1 by 673.0 um, 129,972 um2 in LVS, and carries 9,349 fF of wiring capacitance in pex. Of that, 4,476 fF is on `vss` and 2,116 fF on `vdd` (1,183 fF between the two). The largest on signal nets are `stage2_gate` 508 fF, `stage1_gate` 456 fF, `vrz` 421 fF, `pmaster_gate` 397 fF and `ref_gate` 383 fF. The 421 fF on `vrz` and 276 fF on `vrf` add 6% and 9% to their filter caps.

The area is about 3.5 times the 36,600 um2 that `scripts/area_estimate.py` gave. Every row has its own channel of buses and every unit its own ring, so channels and rings take most of it. Sharing one channel between two facing rows, and multi-finger units where the counts allow, would be the next steps if the area matters.

The whole-circuit benches at tt were run twice on the same tree, once with the bank extracted (`signoff sim signoff/loncaf.toml trim dc noise wake headroom --corner tt --samples 0`) and once with its schematic in its place (the same configuration without the bank's `layout` key). The follower, the OTA and the capacitor array are extracted in both, and the wake-up network is a schematic. The schematic column reproduces the README's extracted tt column.

| Figure at tt | Bank schematic | Bank extracted |
|---|---|---|
| trim code chosen | 3 | 3 |
| f0 after trim, MHz | 0.9665 | 0.9634 |
| Q | 0.7762 | 0.7785 |
| largest f0 step between codes, % | 8.66 | 8.66 |
| level of `in` at rest, code 0 and code 7, V | 0.685, 0.759 | 0.685, 0.759 |
| input-referred noise, 10 kHz to 1 MHz, nA rms | 10.51 | 10.52 |
| reference to input transfer at 1 MHz | 1.108 | 1.085 |
| wake-up, pd fall to ready, us | 4.20 | 4.20 |
| output within 1% from pd fall, us | 3.49 | 3.52 |
| largest error after ready, % of final | 0.123 | 0.120 |
| output offset, nA | -15.07 | -15.07 |
| DC gain | 0.9990 | 0.9990 |
| level of `iref`, V | 0.970 | 0.970 |
| least saturation margin, mV | 58.1 | 58.1 |

The headroom bench was run again with its idle test fixed (see below) and the bank extracted, and gives the same 58.1 mV.

Every DC current in the bank and the core agrees within 0.01% between the two runs (headroom bench operating points), so what moved is capacitance. The pedestal's output `ped` is the `f` node, and its 66 fF of wiring adds about 0.6% to C1. That lowers f0 by 0.32% at every code and raises Q by 0.3%, as f0 and Q go with C1 to the power -1/2 and +1/2. The wiring on the reference nodes lowers the reference's transfer to the input at 1 MHz from 1.108 to 1.085, and the 397 fF on `pmaster_gate` and the extra load on the references delay the output's settling by 36 ns, well inside the time to `ready`. The least margin is still the follower's XMNO. Inside the bank it is XPM with 84.3 mV at code 0 and no input, in both runs.

## Failures met

| Check | What was seen | Cause | Fix |
|---|---|---|---|
| LVS | 26 pfet_01v8 in the layout against 23, `vdd_mirror` merged into `vdd` | XHEADER (nf 4, l 0.15) was generated with the schematic's total width per finger, and at that length the generator puts the gate pads alternately above and below, so the top strap missed half of them | single devices take W over nf, and the short-channel multi-finger devices are drawn as four one-finger cells |
| DRC, both decks | via.5a (50 in KLayout, 400 in Magic) | via1 metal1 cut to 0.26 um at the l = 0.15 stripes, under the 0.085 um enclosure in one direction | the narrow via keeps 0.38 um of metal1 along the drop |
| DRC, both decks | m1.2 and m2.2 (60 and 30 in KLayout, 270 and 60 in Magic) | in the l = 0.5 rows the gate's via pad sat 0.09 um from the next stripe's drop, and in the diodes and pocket dummies three vias of one bus 0.395 um apart left 0.015 um notches | vias where stripes are closer than 0.9 um keep their metal1 as wide as the cut, and vias of one bus closer than 0.8 um are joined in both metals |
| DRC, both decks | capm.2b_a (2 in KLayout), capm.11 (12 in Magic) | the top plate's via3 pad 0.75 um from the bottom plate | the via3 sits 1.8 um below the bottom plate's edge |
| LVS | `t2` and `t2_b` merged into `vss` | the widest grid rows, once centred further left, put their ring's via onto the spine lines of `t2` and `t2_b` | the grids are centred 62 um right of the spines, and the script stops if a row reaches them |
| headroom bench | same least margin, but 72 devices judged against 92 with the schematic | the idle test compared each unit's current with 0.5 uA, and the bank's single-finger units carry 0.36 uA each in XPM at code 0, so 20 of its devices dropped out without a word | the test now adds up the units of each schematic device first. On the same operating points both runs then judge 92 devices, with equal margins |
| DRC, both decks | m1.3ab / met1.3b (10 and 40) and met1.2 (70) | the 2 by 2 via arrays of the supply buses stood 0.4 um beyond the ends of the wide spines | wide spines run 0.6 um past their last bus |

All DRC and LVS results are from `signoff run signoff/loncaf_core.toml`, whose whole run passes with f0 after trim of 0.963 to 1.020 MHz over the five corners (codes 3, 5, 7, 1 and 3, Q 0.720 to 0.825). Both DRC decks are clean and LVS matches. Antenna rules are not run, and wiring resistance is not extracted (parasitics "c").

The planted fault `tests/faults/vrz_filter_cap_raw.patch` moved XCFVRZ in the schematic only. With the bank simulated from its layout that no longer reached the transistors, so the patch now moves the cap's top plate in the layout script too, and the fault rebuilds the layout. LVS of the patched layout against the patched schematic matches, and the `model` bench at tt on the patched tree gives a model f0 error of 7.6% against the 3% limit, so the fault is still caught.
