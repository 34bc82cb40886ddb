* Loncaf bias bank with the 3-bit f0 trim

.subckt loncaf_bias iref trim0 trim1 trim2 bias_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd vss

* enable and trim drivers
* L 1 inverters, because minimum-length ones leak about 60 nA each at ff_hot
XIEN1 en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP1 en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIEN2 en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP2 en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT0N1 t0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0P1 t0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT0N2 t0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0P2 t0 t0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT1N1 t1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1P1 t1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT1N2 t1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1P2 t1 t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2N1 t2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2P1 t2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2N2 t2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2P2 t2 t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pmos mirror header
* lvt pmos sources sit behind a regular-Vt switch to keep power-down leakage low at ff_hot
XHEADER vdd_mirror en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* reference input, 10 uA
* the pin is the cascode gate, and XRREF holds XREF at about 0.3 V VDS
XRREF iref ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=27
XREFC ref_gate iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
* 1 uA a finger, L 8 against flicker noise in the pedestal copy
XREF ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
* the bench keeps pushing 10 uA in power-down, so the pin is dumped to vss
XREFDUMP iref en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pedestal sink
* 1:1 copy of XREF, 2.3 nA rms from 10 kHz to 1 MHz at tt
XPEDC ped iref ped_mid vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
XPED ped_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8

* trim stage 0, ratio 8:7
* same 1 um by 8 um fingers as XREF, switches are minimum size on gate nodes
* the switched fingers get their own cascode, so the fixed fingers keep their VDS at every code
XS0A stage0_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06
XS0AC stage1_cas iref stage0_mid vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06
XS0B stage0_sw sw0_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0BC stage1_cas iref stage0_sw vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0N ref_gate t0 sw0_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0P ref_gate t0_b sw0_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0OFF sw0_gate t0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 1, ratio 17:13
* 34 fingers of 2/2 take 7 or 8 uA, so stage 1 gives 3 to 4 uA
XP1 stage1_mid stage1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=2 nf=34 ad=19.72 as=19.72 pd=155.72 ps=155.72
XP1C stage1_gate stage1_cas stage1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=68 l=1 nf=34 ad=19.72 as=19.72 pd=155.72 ps=155.72
XRP1 stage1_gate stage1_cas vss sky130_fd_pr__res_high_po w=0.35 l=20
XP1OFF stage1_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1A stage1_out stage1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=2 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XS1AC stage2_cas stage1_cas stage1_out vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XS1B stage1_sw sw1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XS1BC stage2_cas stage1_cas stage1_sw vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XSW1N stage1_gate t1 sw1_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P stage1_gate t1_b sw1_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1OFF sw1_gate t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 2, ratio 12:7
* 14 fingers of 2/2 in, 7 or 12 out, about 2 uA at code 3
XN2 stage2_mid stage2_gate vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12
XN2C stage2_gate stage2_cas stage2_mid vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12
XRN2 stage2_cas stage2_gate vss sky130_fd_pr__res_high_po w=0.35 l=53
XN2OFF stage2_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2A stage2_out stage2_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XS2AC pmaster_cas stage2_cas stage2_out vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XS2B stage2_sw sw2_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XS2BC pmaster_cas stage2_cas stage2_sw vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XSW2N stage2_gate t2 sw2_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2P stage2_gate t2_b sw2_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2OFF sw2_gate t2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos master, 2 uA at code 3 in 4 fingers
* RPM sets VSD of the mirror devices (0.22 V at code 3)
XPM pmaster_mid pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XPMC pmaster_gate pmaster_cas pmaster_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XRPM pmaster_gate pmaster_cas vss sky130_fd_pr__res_high_po w=0.35 l=100
XPMOFF pmaster_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced lines, 0.5 uA a finger
XOBCF out_bcf pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOBCFC ibp_cf pmaster_cas out_bcf vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOSOTA out_sota pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=2 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XOSOTAC isn_ota pmaster_cas out_sota vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XOBREP out_brep pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOBREPC ibp_rep pmaster_cas out_brep vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XONFEED out_nfeed pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XONFEEDC nmaster_cas pmaster_cas out_nfeed vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XOREF out_ref pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12
XOREFC vrz pmaster_cas out_ref vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=14 ad=8.12 as=8.12 pd=64.12 ps=64.12

* nmos master, 2 uA at code 3 in 4 fingers
XNM nmaster_mid nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XNMC nmaster_gate nmaster_cas nmaster_mid vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XRNM nmaster_cas nmaster_gate vss sky130_fd_pr__res_high_po w=0.35 l=114
XNMOFF nmaster_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sunk lines, 0.5 uA a finger
XOBNCF out_bncf nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOBNCFC ibn_cf nmaster_cas out_bncf vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOSPOTA out_spota nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XOSPOTAC isp_ota nmaster_cas out_spota vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=13 ad=7.54 as=7.54 pd=59.54 ps=59.54
XOBNREP out_bnrep nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
XOBNREPC ibn_rep nmaster_cas out_bnrep vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06

* references vrf and vrz
* XDREF is 8/1 at twice I_B, the density of a 4/1 follower device at I_B
* XRVRF stands in for the sink VDSAT plus 60 mV, XRVRZ lifts vrz about 0.15 V above vrf
XRVRZ vrz vrf vss sky130_fd_pr__res_high_po w=0.35 l=21
XDREF vrf vrf ref_low ref_low sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRVRF ref_low vss vss sky130_fd_pr__res_high_po w=0.35 l=21

* power-down pulls on the consumer gates
* minimum size, they only hold gate nodes
XPDBCF ibp_cf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDSOTA isn_ota en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBREP ibp_rep en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBNCF ibn_cf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDSPOTA isp_ota en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBNREP ibn_rep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loncaf_bias
