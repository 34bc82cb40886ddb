* loncaf_ota: translinear OTA with low-voltage cascode multi-output mirrors

.subckt loncaf_ota z vrz xm xp isn isp vdd vss

* input pair
* Bodies sit on the common source (deep n-well) to keep VGS low at ss_cold.
* gm/Id 15.5 at 12.7 uA. The pair gives 198 uS so that xm sees 180 uS after
* the 9 percent loss in the pmos mirrors.
XMA da z tail tail sky130_fd_pr__nfet_01v8_lvt w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
XMB db vrz tail tail sky130_fd_pr__nfet_01v8_lvt w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98

* tail, 4:1 from isn
* weak inversion for a low vdsat, L 4 so that the tail tracks the diode at 0.3 V VDS
XMI0 isn isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT1 tail isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT2 tail isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT3 tail isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT4 tail isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos cascode gate
* XPCT runs in triode by design. Its VSD copies the mirror VSD (vdsat plus about 0.1 V),
* and XPCB is a cascode at half current, so the gate tracks over corners and trim.
XMI1 vcp isn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPCT vcps vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XPCB vcp vcp vcps vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* nmos cascode gate
* same scheme, with XNCT in triode below a half-current cascode replica
XPI0 isp isp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPI1 vcn isp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCT vcns vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCB vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* side A pmos mirror
* gm/Id 10 at 13 uA. L 1.5 for output resistance, which leaves the gm corner near 37 MHz.
* The input is a plain diode because pfet lvt VSG falls to 0.4 V at ff_hot,
* leaving no room for an input cascode. Every copy loses the same 9 percent
* to channel-length modulation, so the legs still match.
XPA0 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XPA1 sa1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XPA2 sa2 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
* cascodes in weak inversion for a low vdsat at 27 uA, gain near 100 for rout
XCA1 xm vcp sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XCA2 na vcp sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* side B pmos mirror
XPB0 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XPB1 sb1 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XPB2 sb2 db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
XCB1 xp vcp sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XCB2 nb vcp sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* nmos mirror A, sinks from xp
* gm/Id 12 at 13 uA
* L 3 for matching, because this ratio sets the leg match, and for flicker noise
XNA0 ta0 na vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNA1 ta1 na vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascodes in weak inversion
XKA0 na vcn ta0 vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKA1 xp vcn ta1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nmos mirror B, sinks from xm
XNB0 tb0 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNB1 tb1 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XKB0 nb vcn tb0 vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKB1 xm vcn tb1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends loncaf_ota
