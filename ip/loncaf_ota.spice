* loncaf_ota: translinear OTA with low-voltage cascode multi-output mirrors

.subckt loncaf_ota z vrz xm xp isn isp vdd vss

* input pair
* Bodies sit on their own sources (deep n-well) to keep VGS low at ss_cold.
* gm/Id 17 at 16 uA. Degenerated to 197 uS so that xm sees 182 uS after
* the 7 percent loss in the pmos mirrors.
XMA da z tail_a tail_a sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB db vrz tail_b tail_b sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration
* Each side has its own tail, so no bias current flows in XRD and it costs
* the tails no headroom at rest. gR/2 is about 0.38 at tt.
XRD tail_a tail_b vss sky130_fd_pr__res_high_po w=1.41 l=11

* tails, 5:2 per side from isn
* weak inversion for a low vdsat, L 2 as a compromise between vdsat and tracking the diode
XMI01 isn isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI02 isn isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA1 tail_a isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA2 tail_a isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA3 tail_a isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA4 tail_a isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTA5 tail_a isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB1 tail_b isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB2 tail_b isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB3 tail_b isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB4 tail_b isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTB5 tail_b isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode gate
* XPCT runs in triode by design. Its VSD copies the mirror VSD (vdsat plus about 0.1 V),
* and XPCB is a cascode replica at the mirror current density, so the gate tracks over corners and trim.
XMI11 vcp isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMI12 vcp isn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPCT vcps vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.58 l=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74
XPCB vcp vcp vcps vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6

* nmos cascode gate
* same scheme, with XNCT in triode below a cascode replica
* XNCT is W 1.4 to set the nmos cascode sources low enough that the xm cascode keeps
* 50 mV with f at 0.36 V (ff_hot, code 0, full signal in the follower).
XPI0 isp isp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPI1 vcn isp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCT vcns vcn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNCB vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* side A pmos mirror
* gm/Id 10 at 16 uA. W L of 96 um2 sets the offset: the copies' mismatch reaches
* the output whole, and pfet lvt has four times the Vth spread of nfet_01v8 at equal area.
* Larger devices lower the gm corner (21 MHz at tt) and raise Q at ff, where this
* size leaves Q at 0.83 at most over mismatch.
* The input is a plain diode because pfet lvt VSG falls to 0.4 V at ff_hot,
* leaving no room for an input cascode. Every copy loses the same 7 percent
* to channel-length modulation, so the legs still match.
XPA0 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPA1 sa1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPA2 sa2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* cascodes in weak inversion for a low vdsat, L 2 for rout
XCA1 xm vcp sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
XCA2 na vcp sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6

* side B pmos mirror
XPB0 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPB1 sb1 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPB2 sb2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XCB1 xp vcp sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
XCB2 nb vcp sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6

* nmos mirror A, sinks from xp
* gm/Id 15 at 16 uA. W 30 for a vdsat of 0.14 V at ff_hot under the xm cascode,
* L 3 for matching, because this ratio sets the leg match, and for flicker noise
XNA0 ta0 na vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNA1 ta1 na vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* cascodes in weak inversion
XKA0 na vcn ta0 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XKA1 xp vcn ta1 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* nmos mirror B, sinks from xm
XNB0 tb0 nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNB1 tb1 nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XKB0 nb vcn tb0 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XKB1 xm vcn tb1 vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

.ends loncaf_ota
