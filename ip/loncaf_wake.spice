* Loncaf wake-up network: replica followers and clamps for C1 and C2

.subckt loncaf_wake f z vrf vrz ibp ibn rep_en clamp vdd vss

* gate drive, L 1 against leakage at ff_hot
XIRN1 rep_b rep_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP1 rep_b rep_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN2 rep rep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP2 rep rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICN1 clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICP1 clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICN2 clamp_on clamp_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICP2 clamp_on clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* bias inputs
* the diode connections are switched, not the lines, so no line current flows through a switch
XNB ibp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XNBSWN ibp rep nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBSWP ibp rep_b nbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBOFF nbias rep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regular-Vt pmos sources for low leakage, wide for a small VDSAT
XPB ibn pbias rep_vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* lvt switch, because pbias sits near 0.9 V at ss_cold where a regular pair barely conducts
XPBSWN ibn rep pbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBSWP ibn rep_b pbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBOFF pbias rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica header
* wide for the slewing current, it cuts leakage in power-down
XHEAD rep_vdd rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* f replica, input at vrf
* followers copy the loop devices M1 and M2 at I_B, so the output lands where the loop holds f
XFPS f_pgate pbias rep_vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XFP1 f_pgate vrf vss f_pgate sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XFN2 rep_vdd vrf f_ngate f_ngate sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XFNS f_ngate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* output pair four units of M3 and M4, about 14 uA standing
XFN3 rep_vdd f_pgate f_out f_out sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XFP4 vss f_ngate f_out f_out sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XFPOFF f_pgate rep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFOUTOFF f_out rep_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* z replica, input at vrz
XZPS z_pgate pbias rep_vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XZP1 z_pgate vrz vss z_pgate sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XZN2 rep_vdd vrz z_ngate z_ngate sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XZNS z_ngate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XZN3 rep_vdd z_pgate z_out z_out sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XZP4 vss z_ngate z_out z_out sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XZPOFF z_pgate rep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZOUTOFF z_out rep_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamps
* lvt, because a regular gate is open around 0.85 V at ss_cold
* sized for under 1.2 kohm at ss_cold, Ron C2 about 0.05 us
XFCN f_out clamp_on f vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XFCP f_out clamp_b f vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XZCN z_out clamp_on z vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XZCP z_out clamp_b z vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64

.ends loncaf_wake
