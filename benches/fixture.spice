* Loncaf bench fixture: the sense-mirror source impedance, the ADC input model
* and the bench reference. Bench parts, not part of the macro.

* sense mirror output impedance, returned to the quiescent level of in
.subckt sense_mirror in quiet
Rsrc in quiet 1meg
Csrc in quiet 2p
.ends sense_mirror

* ADC input: 20 kohm res_high_po to mid-rail, 1 pF MIM to vss; current read through Vread
.subckt adc_model out mid vss
Vread out adc 0
XR adc mid vss sky130_fd_pr__res_high_po w=1 l=58
XC adc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends adc_model

* 10 uA reference as a real one is built: a pmos source on its own supply sup,
* mirrored from a diode that the bench's ideal 10 uA sets on the quiet supply bsup.
* The gate is filtered so that the diode's noise stays out of the macro's figures.
.subckt bench_reference out sup bsup vss
Iset gate vss 10u
XD gate gate bsup bsup sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cgate gate bsup 100p
XO out gate sup sup sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cout out vss 1p
.ends bench_reference
