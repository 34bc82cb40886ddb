* Loncaf class-AB translinear current follower

.subckt loncaf_cf f z vrf ibp ibn vdd vss

* bias inputs
* lvt diodes keep ibn near vdd - 0.6 V and ibp near 0.5 V
XMBP ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
XMBN ibp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* loop sources
* copies of the diodes, W 48 for 50 mV of margin at ss_cold on code 7
XMSP shift_p ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
XMSN shift_n ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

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
* regular Vt, vdsat 0.14 V at 12 uA, L 2 for matching and flicker
XMPI fold_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPCI gate_p bias_cp fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPS gate_p ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO cas_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* three units of XMPCI, same density at rest (I_B/2 + I_B)
XMPCO z bias_cp cas_p vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* nmos mirror, folded input
XMNI fold_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMNCI gate_n bias_cn fold_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS gate_n ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNO cas_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMNCO z bias_cn cas_n vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* pmos cascode bias
* replica of XMPCI over 140 kohm, so fold_p sits about 0.25 V below vdd
XRP vdd replica_p vss sky130_fd_pr__res_high_po w=0.35 l=150
XMPR bias_cp bias_cp replica_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPRS bias_cp ibp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode bias
* The replica runs at 16 times the density of XMNCI, so part of the
* fold_n level is a VGS difference that grows slower than I_B. This
* keeps XMNCI saturated on the top trim code at ss_hot.
XMNRS bias_cn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNR bias_cn bias_cn replica_n vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN replica_n vss vss sky130_fd_pr__res_high_po w=0.35 l=45

.ends loncaf_cf
