# Wake-up network layout

`layout/loncaf_wake.tcl` draws the two replica followers as one matched structure, with the f replica on the left half and the z replica on the right, mirrored about a common vertical axis. The switches and gate drivers are singles in two rows, one pmos and one nmos, and the clamps sit at the bottom corners next to the `f` and `z` ports. As in the OTA, every unit comes from the kit's generators with its gate contacted on the top pads only, so its stripes drop in metal1 through the bottom ring to a channel of metal2 buses under its row. Each bus runs left to a metal1 spine of its net. `f` and `z` have no spine, because only their clamps use them.

| Row, top to bottom | Contents and order |
|---|---|
| pmos singles | XHEAD as 4 units of W 5 L 0.15, XPBOFF, XNBSWP, XPBSWP, XIRP1, XIRP2, XICP1, XICP2 |
| pmos bias sources | dummy, F B Z Z B F Z B F F B Z, dummy, with F = XFPS, B = XPB, Z = XZPS, units of W 4 (2 fingers) L 1 |
| pmos followers | XFP4 (4 units of 12/1), XFP1, then XZP1, XZP4 (4 units), each group in its own n-well with a dummy at both ends |
| nmos followers | XFN3 (4 units of 5/2), XFN2, then XZN2, XZN3 (4 units), each group in its own isolated p-well with a dummy at both ends |
| nmos bias sources | dummy, F B Z Z B F Z B F F B Z, dummy, with F = XFNS, B = XNB, Z = XZNS, units of W 1 L 1 |
| nmos singles | XFPOFF, XFOUTOFF, XNBSWN, XNBOFF, XPBSWN, XIRN1, XIRN2, XICN1, XICN2, XZOUTOFF, XZPOFF |
| clamps | XFCN (4 units of 2/0.15) and XFCP at the left, XZCP and XZCN (4 units) at the right |

The two bias-source rows are common centroid for all three devices of each row, and the f and z copies are mirror images of each other (F at one position, Z at the mirrored one). XPB and XNB, the diodes the replicas copy, sit between them. Each pair of follower groups (XFP1 with XZP1, XFP4 with XZP4, XFN2 with XZN2, XFN3 with XZN3) is drawn in one orientation, at the same distance from the axis and with the same well and dummies around it, so the f and z replicas differ only in their wiring.

The l 0.15 devices (XHEAD and the clamp nfets) are single-finger units. With two or more fingers at that length the kit moves every other gate pad onto the bottom side, where the stripes leave the device.

## Wells and taps

The source-tied nfets (XFN2, XFN3, XZN2, XZN3) sit in four isolated p-wells, each drawn with `sky130::deep_nwell_draw` around the group and 7 um from the next pocket. The n+ tap of each pocket ring is wired on its left side to `vdd`. The p+ ring of each group is its body and is strapped in metal1 along its top side to the group's source through the left dummy. The source-tied pfets (XFP1, XFP4, XZP1, XZP4) each have their own n-well on their source in the same way. The extracted netlist has XFN2's body on `f_ngate`, XFN3's and XFP4's on `f_out`, XFP1's on `f_pgate`, and the same for z, so none of the sources is on the substrate.

Every guard ring is contacted to metal1. In the matched rows a rail on the top side of the ring runs out to the spine, and each single drops the left side of its ring to its body bus. `scripts/tap_distance.py` finds all 46 tap islands wired and a largest diffusion-to-wired-tap distance of 0.34 um (`$PYTHON_EXE scripts/tap_distance.py build/layout/loncaf_wake.gds`, on the GDS that `make` builds).

## Rails

`vdd`, `vss` and the replica supply `rep_vdd` have 3 um metal1 spines and 2 um metal2 buses, and every drop onto them has three via1 cuts. The rest are 0.3 um spines and 0.32 um buses.

We estimated the drop by hand from the drawn lengths at 0.125 ohm/sq for both metals, with the replicas' standing current in the precharge state (the `wake` block bench in `benches/blocks/loncaf_bias.toml`, schematic, tt): 43 uA through XHEAD, of which about 16 uA goes to each replica's output pair and follower and 11 uA to XPB, XFPS and XZPS.

| Path | Squares | Drop at tt, mV |
|---|---|---|
| `vdd` port to XHEAD, bus in the pmos singles channel | 19 | 0.10 |
| XHEAD to the spine, `rep_vdd` bus | 15 | 0.08 |
| `rep_vdd` spine down to the nmos follower channel | 22 | 0.10 |
| `rep_vdd` bus to XZN3, the farthest drain | 50 | 0.13 |
| `vdd` port to XZN3's drain, total | | 0.41 |
| `vss` port to XZP4's drain | 40 | 0.14 |

At ff_hot XHEAD carries 44.7 uA standing (same block bench), which puts the worst path at 0.43 mV. While C1 and C2 slew at wake-up XHEAD carries up to 0.49 mA for about 0.1 us (tt), and the drop then reaches about 5 mV on the `rep_vdd` path. That transient ends long before the clamps release, so it does not reach the precharged levels. The mirror sources (XPB against XFPS and XZPS, XNB against XFNS and XZNS) share one bus each within a few micrometres, so the drop along the rails does not enter their ratio.

## Extracted figures

The block measures 126.8 by 124.1 um (15,826 um2 in LVS) and carries 1,094 fF of wiring capacitance in pex, most of it on `vss` and `vdd`. `f` gets 12 fF and `z` 19 fF, against the pF of C1 and C2. `f_out` and `z_out` get about 110 and 150 fF, because the z buses run across the f half to the spines. Both DRC decks are clean and LVS matches (`signoff run signoff/loncaf_core.toml --only drc,lvs,pex -j 2`). Antenna rules are not run, and wiring resistance is not extracted.

With the wake network extracted, the whole-circuit benches give these figures (`signoff sim signoff/loncaf.toml BENCH --corner C --samples 0`, the follower, OTA, array and wake network extracted, the bias bank schematic), next to the extracted column of the README, where the wake network was still a schematic.

| Bench, corner | Figure | Wake extracted | Wake schematic (README) |
|---|---|---|---|
| wake, tt | pd fall to ready and output within 1%, us | 4.20 | 4.20 |
| wake, tt | output within 1% from pd fall, us | 3.49 | 3.49 |
| wake, tt | largest error after ready, % | 0.129 | 0.12 |
| wake, ss_cold | output within 1% from pd fall, us | 3.55 | 3.55 |
| wake, ss_cold | largest error after ready, % | 0.156 | 0.15 |
| wake, ff_hot | output within 1% from pd fall, us | 3.93 | 3.93 |
| wake, ff_hot | largest error after ready, % | 0.169 | 0.15 |
| trim, tt | code, f0, MHz, Q | 3, 0.9658, 0.7763 | 3, 0.966, 0.776 |
| trim, tt | largest f0 step between codes, % | 8.66 | 8.66 |
| supply, tt | power-down current, uA | 0.032 | 0.032 |
| supply, tt | active current on vdd, uA | 189.6 | 190 |
| supply, ff_hot | power-down current, uA | 0.242 | 0.242 |
| headroom, tt | least saturation margin, mV | 58.1 | 58.1 |

The wake network is off once `ready` rises, so its layout can only move the settling and the figures that include its leakage. The settling times move by under 0.01 us, because the wiring adds under 0.2 pF to `f_out` and `z_out` against the tens of pF that the replicas precharge. The error after `ready` rises by 0.01 to 0.02 points (0.169% at ff_hot, against a limit of 1%). We think this comes from the clamps, whose single-finger units put more junction and overlap capacitance on `f` and `z` than the schematic's shared fingers, so the release step is a little larger. We have not checked this by a separate run. The headroom bench names all 102 extracted wake devices that are not dummies after their schematic devices, and its least margin is still the follower's XMNO.

## Failures met

The layout passed both DRC decks and LVS on its first run, so there is no layout failure to record. Two things did go wrong on the way.

The first bench runs stopped with `ModuleNotFoundError: No module named 'scipy'`, because `signoff sim` was called from a shell without the project's environment on its path. The command benches call `python3`, which must be `build/venv/bin/python3` (the Makefile exports that path). Run `signoff sim` with `PATH=$PWD/build/venv/bin:$PATH`.

The first drawing had 1 um buses and 2 um spines for the rails. The hand estimate put the `rep_vdd` path at about 0.75 mV at tt, too close to 1 mV for the larger currents at the fast corners, so the rails were widened to 2 um buses and 3 um spines with three cuts a drop. This took the area from 14,208 to 15,826 um2.
