* Loncaf class-AB translinear current follower

.subckt loncaf_cf f z vrf ibp ibn vdd vss

* bias inputs
* lvt diodes keep ibn near vdd - 0.6 V and ibp near 0.5 V
* 12 um pfet and 4 um nfet fingers, so every copy is a whole number of
* them. The nfets are L 4 for the match of XMPS.
XMBP ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XMBN ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* loop sources
* copies of the diodes, W 48 for 50 mV of margin at ss_cold on code 7
XMSP shift_p ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XMSN shift_n ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* translinear loop, bodies tied to sources
* gm/Id 13 at 3.5 uA, L 1 keeps DIBL low against M4
XM1 vss vrf shift_p shift_p sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/Id 15 at 3.5 uA, sets f within 10 mV of vrf at tt
XM2 vdd vrf shift_n shift_n sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* copy of M2, Rf 10.9 kohm with M4 at tt
XM3 fold_p shift_p f f sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* copy of M1
XM4 fold_n shift_n f f sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos mirror, folded input
* M3 pulls from fold_p, which the cascode holds near vdd - 0.25 V.
* XMPCI carries a constant I_B/2, so the mirror gate can sit a full
* regular-Vt VSG below vdd without costing M3 any headroom.
* regular Vt, vdsat 0.14 V at 12 uA, L 2 for matching and flicker. A
* larger gate pulls the mirror pole under 8 MHz and raises Q.
XMPI fold_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPCI gate_p bias_cp fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPS gate_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPO cas_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* three units of XMPCI, same density at rest (I_B/2 + I_B)
XMPCO z bias_cp cas_p vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* nmos mirror, folded input
* 50 mV past vdsat with 12 uA in XMNO on code 0
XMNI fold_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMNCI gate_n bias_cn fold_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMPS sees gate_p, a regular-Vt VSG below vdd. The cascode holds XMNS
* a regular-Vt VSG above vss, so both copies of I_B/2 move alike with
* vdd and cancel at z.
XMNS ns_d ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMNSC gate_n vss ns_d vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMNO cas_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMNCO z bias_cn cas_n vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* pmos cascode bias
* XMPR runs at 16 times the density of XMPCI over a short resistor, so
* fold_p sits lower on code 0 and rises less on code 7.
XRP vdd replica_p vss sky130_fd_pr__res_high_po w=0.35 l=50
XMPR bias_cp bias_cp replica_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRS bias_cp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* nmos cascode bias
* The replica runs at 24 times the density of XMNCI, so most of the
* fold_n level is a VGS difference that grows slower than I_B. This
* keeps M4 and XMNCI saturated on code 7 and XMNO on code 0.
XMNRS bias_cn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMNR bias_cn bias_cn replica_n vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN replica_n vss vss sky130_fd_pr__res_high_po w=0.35 l=5

.ends loncaf_cf
