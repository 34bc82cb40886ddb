* Loncaf bias bank with the 3-bit f0 trim

.subckt loncaf_bias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd vss

* enable, bypass and trim drivers
* L 1 inverters, because minimum-length ones leak about 60 nA each at ff_hot
XIEN1 en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP1 en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIEN2 en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP2 en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN1 rep_b rep_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP1 rep_b rep_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN2 rep rep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP2 rep rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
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
* A real reference is fed from a supply and keeps pushing in power-down, so the
* pin is cut off there by a series pmos and the nodes behind it are pulled down.
* regular Vt and L 0.35 for low leakage with the full supply across it at ff_hot,
* body on the pin side, since with it on vdd the body effect cost 0.2 V of drop
XSWREF iref en_b ref_top iref sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=51.48 ps=51.48
XREFOFF ref_top en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFGOFF ref_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ref_top is the cascode gate, and XRREF holds XREF at about 0.3 V VDS
XRREF ref_top ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=22
XREFC ref_gate ref_top ref_mid vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
* 0.5 uA a finger of 2/4, for a low VDSAT under the pedestal cascode at code 0;
* the gate area of the old 2/8 fingers is kept against flicker noise in the pedestal copy
XREF ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6

* pedestal sink
* 1:1 copy of XREF, so its noise reaches the input one to one
XPEDC ped ref_top ped_mid vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
XPED ped_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6

* trim stage 0, ratio 9:8
* same 2 um by 4 um fingers as XREF, switches are minimum size on gate nodes
* the switched fingers get their own cascode, so the fixed fingers keep their VDS at every code
XS0A stage0_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XS0AC stage1_cas ref_top stage0_mid vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XS0B stage0_sw sw0_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XS0BC stage1_cas ref_top stage0_sw vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSW0N ref_gate t0 sw0_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0P ref_gate t0_b sw0_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW0OFF sw0_gate t0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 1, ratio 19:15
* 45 fingers of 1/4 take 8 or 9 uA, so stage 1 gives 2.7 to 3.8 uA
* cascodes in 4/0.5 fingers run at 1/32 of the mirror density, so their low VSG gives the
* mirror its VSD and XRP1 stays short. With a long resistor XP1C lost saturation at ff_hot.
XP1 stage1_mid stage1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=4 nf=45 ad=13.05 as=13.05 pd=116.1 ps=116.1
XP1C stage1_gate stage1_cas stage1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=45 ad=52.20 as=52.20 pd=386.10 ps=386.10
XRP1 stage1_gate stage1_cas vss sky130_fd_pr__res_high_po w=0.35 l=2
XP1OFF stage1_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1A stage1_out stage1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 nf=15 ad=4.35 as=4.35 pd=38.70 ps=38.70
XS1AC stage2_cas stage1_cas stage1_out vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=15 ad=17.40 as=17.40 pd=128.70 ps=128.70
XS1B stage1_sw sw1_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XS1BC stage2_cas stage1_cas stage1_sw vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XSW1N stage1_gate t1 sw1_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P stage1_gate t1_b sw1_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1OFF sw1_gate t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim stage 2, ratio 83:52
* 49 fingers of 1/2 in, 52 or 83 out, 4 uA at code 3
XN2 stage2_mid stage2_gate vss vss sky130_fd_pr__nfet_01v8 w=49 l=2 nf=49 ad=14.21 as=14.21 pd=126.42 ps=126.42
XN2C stage2_gate stage2_cas stage2_mid vss sky130_fd_pr__nfet_01v8 w=49 l=1 nf=49 ad=14.21 as=14.21 pd=126.42 ps=126.42
* its drop sets XN2 and XS2A above vdsat, long enough for low passives at ss and 100 C on code 0
XRN2 stage2_cas stage2_gate vss sky130_fd_pr__res_high_po w=0.35 l=63
XN2OFF stage2_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2A stage2_out stage2_gate vss vss sky130_fd_pr__nfet_01v8 w=52 l=2 nf=52 ad=15.08 as=15.08 pd=134.16 ps=134.16
XS2AC pmaster_cas stage2_cas stage2_out vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=52 ad=15.08 as=15.08 pd=134.16 ps=134.16
XS2B stage2_sw sw2_gate vss vss sky130_fd_pr__nfet_01v8 w=31 l=2 nf=31 ad=8.99 as=8.99 pd=79.98 ps=79.98
XS2BC pmaster_cas stage2_cas stage2_sw vss sky130_fd_pr__nfet_01v8 w=31 l=1 nf=31 ad=8.99 as=8.99 pd=79.98 ps=79.98
XSW2N stage2_gate t2 sw2_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2P stage2_gate t2_b sw2_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2OFF sw2_gate t2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos master, 4 uA at code 3 in 8 fingers
* 1/4 fingers for a large VSG, low-density cascodes as in stage 1
* 4 uA rather than 2 uA, because the master slews the whole pmaster_gate load at wake-up
XPM pmaster_mid pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XPMC pmaster_gate pmaster_cas pmaster_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRPM pmaster_gate pmaster_cas vss sky130_fd_pr__res_high_po w=0.35 l=15
XPMOFF pmaster_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced lines, 0.5 uA a finger
XOBCF out_bcf pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06
XOBCFC ibp_cf pmaster_cas out_bcf vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XOSOTA out_sota pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=4 nf=13 ad=3.77 as=3.77 pd=33.54 ps=33.54
XOSOTAC isn_ota pmaster_cas out_sota vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=0.5 nf=13 ad=15.08 as=15.08 pd=111.54 ps=111.54
XOBREP out_brep rep_pgate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06
XOBREPC ibp_rep pmaster_cas out_brep vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XONFEED out_nfeed pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XONFEEDC nmaster_cas pmaster_cas out_nfeed vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XOVRF out_vrf pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=14 ad=4.06 as=4.06 pd=36.12 ps=36.12
XOVRFC vrf_raw pmaster_cas out_vrf vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
* 4 I_B, so the vrz filter cap charges within the wake-up budget
* fingers of 1/2 (two master units each) to keep pmaster_gate light
XOVRZ out_vrz pmaster_gate vdd_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=14 ad=4.06 as=4.06 pd=36.12 ps=36.12
XOVRZC vrz_raw pmaster_cas out_vrz vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=28 ad=64.96 as=64.96 pd=464.24 ps=464.24

* nmos master, 2 uA at code 3 in 4 fingers
XNM nmaster_mid nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XNMC nmaster_gate nmaster_cas nmaster_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRNM nmaster_cas nmaster_gate vss sky130_fd_pr__res_high_po w=0.35 l=112
XNMOFF nmaster_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sunk lines, 0.5 uA a finger
XOBNCF out_bncf nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XOBNCFC ibn_cf nmaster_cas out_bncf vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XOSPOTA out_spota nmaster_gate vss vss sky130_fd_pr__nfet_01v8 w=52 l=2 nf=13 ad=15.08 as=15.08 pd=111.5 ps=111.5
XOSPOTAC isp_ota nmaster_cas out_spota vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=13 ad=15.08 as=15.08 pd=111.5 ps=111.5
XOBNREP out_bnrep rep_ngate vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XOBNREPC ibn_rep nmaster_cas out_bnrep vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06

* replica line gates
* We turn the replica lines off while rep_en is low and pull their pins to the rails. A live but
* idle ibn_rep sank the leakage of the wake block's off lvt diode switches at ff_hot, in triode.
* regular Vt and L 0.5 to keep leakage off the master gates
* transmission gate, because pmaster_gate spans 0.69 V (ss_cold) to 1.32 V (ff_hot)
XSWREPPN pmaster_gate rep rep_pgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWREPPP pmaster_gate rep_b rep_pgate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPPOFF rep_pgate rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmaster_gate stays under 0.7 V, so an nmos alone passes it
XSWREPN nmaster_gate rep rep_ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPNOFF rep_ngate rep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrf source, 2 I_B
* two units of the follower's M2 at its density, body tied to source
* XTVRF takes its gate from the top and sits near the triode edge. Its drop follows the VDSAT
* of the follower's sink, so vrf stays 26 to 63 mV over the lower window edge at every code.
* Regular Vt and w 3.3 were found by sweep, lvt or a resistor grow too fast with the code.
XDVRF vrf_raw vrf_raw vrf_low vrf_low sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XTVRF vrf_low vrf_raw vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 nf=1 ad=0.96 as=0.96 pd=7.18 ps=7.18

* vrz source, 4 I_B in two lvt diodes
* low density puts vrz at 0.83 V at tt, 58 mV from code 0 to code 7
* kept under 0.95 V at ss_cold for the follower's z output cascode XMPCO
XDVRZ1 vrz_raw vrz_raw vrz_low vrz_low sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
XDVRZ2 vrz_low vrz_low vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92

* reference filters
* vrf 2 Mohm and 3 pF (27 kHz), vrz 5 Mohm and 7 pF (4.5 kHz)
* The resistor's own 4kTR sets the size: above the corner it gives sqrt(4kT/R)/(w C) on the node.
* The resistors are shorted while rep_en is high, so the caps charge at the source current.
* lvt bypass gates, because a regular-Vt pair is open near 0.85 V at ss_cold
XRFVRF vrf_raw vrf vss sky130_fd_pr__res_high_po w=0.35 l=2150
XCFVRF vrf vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XBPVRFN vrf_raw rep vrf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPVRFP vrf_raw rep_b vrf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFVRZ vrz_raw vrz vss sky130_fd_pr__res_high_po w=0.35 l=5400
XCFVRZ vrz vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59
XBPVRZN vrz_raw rep vrz vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBPVRZP vrz_raw rep_b vrz vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference pull-downs, regular Vt and L 0.5 for low leakage
XPDVRF vrf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDVRFR vrf_raw en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDVRZ vrz en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDVRZR vrz_raw en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pulls on the consumer gates
* minimum size, they only hold gate nodes
XPDBCF ibp_cf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDSOTA isn_ota en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBNCF ibn_cf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDSPOTA isp_ota en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica pins follow rep_en, which is low in power-down as well
XPDBREP ibp_rep rep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBNREP ibn_rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends loncaf_bias
