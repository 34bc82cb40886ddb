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

* output buffer
XB1N good low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P good low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2N good_b good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P good_b good vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3N vdd_ok good_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3P vdd_ok good_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends loncaf_vdet
