# Follower layout

`layout/loncaf_cf.tcl` places every device as single-finger units from the kit's generators, in rows on one guard-ring bottom line. Each unit's drain and source stripes rise on met1 to met2 tracks in the channel above its row, and its gate pad drops to a track in the channel below, so no met1 rise ever meets a drop. Every track runs left to a met1 trunk of its net, and the ports are labelled at the tops of their trunks on the left edge. LVS merges the units of one device and drops the dummies, whose terminals all sit on their rail.

| Row | Contents |
|---|---|
| A | XMBP, XMSP, XMNS, XMNRS as 4, 4, 2, 2 units of 12/2, common centroid, one dummy each end |
| C | XMPI and XMPO as 4 units each of 8/2 (I O O I I O O I), one dummy each end |
| E | XMPCO (3 units) around XMPCI, XMPR, XMNSC, then XM1 and XM4, each in its own n-well with its ring on its source |
| B | XMBN, XMSN, XMPS, XMPRS as 4, 4, 2, 2 units of 4/4, common centroid, one dummy each end |
| D | XMNI and XMNO as row C |
| F | XMNCO around XMNCI, XMNR, then XM2 and XM3, each in a deep n-well pocket with its ring on its source |
| R | XRP and XRN along the row |

XMPS and XMNS sit with the diodes they copy (rows B and A) and not with the output mirrors, because what sets their error is the match to XMBN and XMBP. XM1 and XM4, and XM2 and XM3, are single units with the same orientation and the same well and ring around each, so no edge differs between a copy and its original.

## Failures met

The first drawing failed DRC in both decks: 8 hits of KLayout's m2.2 and 16 of Magic's met2.2 at the left dummy of rows A and C. The dummy's guard-ring rise and its drain rise land 0.57 um apart on the same vdd track, and the 0.44 um via pads left a 0.13 um notch beside the 0.3 um track. Both pads are now joined in met1 and met2.

LVS matched on the first run, and the extracted netlist has XM2's body on `shift_n`, XM3's and XM4's on `f` and XM1's on `shift_p`. A pocket left out does not pass here: with XM3 drawn without its deep n-well, LVS reports `f` and `vss` shorted through the substrate, because the block has its own substrate taps on `vss`. That slip is the drawn core's planted fault (`tests/faults/cf_pocket_missing.patch`).

## Extracted figures

The block measures 11,186 um2 in LVS and carries 716 fF of wiring capacitance in pex, most of it on `vss` and `vdd`. `f` gets 35 fF and `z` 29 fF, which C1 and C2 hardly notice.

In the whole-circuit `trim` bench with the follower and the capacitor array extracted and the OTA as schematic, f0 moves by -0.1 to -0.2% and Q by +0.4 to +0.6% against the same run with the follower as schematic (code 3 at tt: 0.9623 against 0.9639 MHz, Q 0.750 against 0.746). At tt the search then picks code 4 (1.0374 MHz) over code 3 (0.9623 MHz), because the two lie within 0.3 kHz of the same distance from 1 MHz.

The `headroom` bench first stopped on this extraction, because it names every extracted device after the schematic device with the same nets and the dummies have none. It now leaves out devices whose drain and source share one net.
