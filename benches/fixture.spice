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
