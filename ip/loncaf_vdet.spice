* Loncaf vdd-good detector: holds the sequencer in reset until vdd is up

.subckt loncaf_vdet pd vdd_ok vdd vss

* enable, L 1 against leakage at ff_hot
XPDN pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* header cuts the sense current in power-down
XHEAD top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense: one regular pmos VSG, then the comparator's lvt VGS
* The threshold is VSG + VGS, 1.10 to 1.53 V over the corners. A regular pmos with an lvt
* nfet spreads least, because no divider scales the threshold voltages up.
XSD sense sense top top sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.58 ps=11.58
* about 365 kohm, 2 to 3 uA at full supply
XRS sense vss vss sky130_fd_pr__res_high_po w=0.35 l=400

* comparator against a weak pull-up
XCMP low sense vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* L 20 for a pull-up well under the comparator's current once the sense node is up
XLOAD low pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds low high in power-down, where the load is off
XLOADPD low pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hysteresis: half the comparator again once vdd is good, 25 to 50 mV
XHYS low sense hys vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XHYSSW hys good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slope guard: holds vdd_ok low while vdd still climbs fast, so that the
* wake-up of a fast ramp starts once the ramp has ended (doc/notes/power-on-ramp-end.md)
* slow follows vdd through about 1.4 Mohm and 5 pF (7 us); no current once vdd is steady
XRSL vdd slow vss sky130_fd_pr__res_high_po w=0.35 l=1540
* nmos gate as the capacitor, 600 um2, inverted once slow passes Vt
XCSL vss slow vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=17.4 as=17.4 pd=121.74 ps=121.74
* header cut by pd, so the lvt sensor leaks nothing in power-down
XSLH topsl pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so it turns on at a lag of about 0.5 V: a ramp over about 0.08 V/us (ff_hot) to 0.15 V/us (ss_cold)
XSL ramp slow topsl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* weak pull-down, 2 to 5 uA at full gate drive; 0.5/20 because the 0.42/20 bin fails at ss
XSLD ramp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1N steady ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P steady ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer
XB1N good low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P good low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NAND of good and steady: vdd_ok needs both
XB2N good_b good b2mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2NS b2mid steady vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2P good_b good vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2PS good_b steady vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3N vdd_ok good_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3P vdd_ok good_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends loncaf_vdet
