Loncaf trim code changed while running, 10 uA in
* supply and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
Xref iref vref vbref 0 bench_reference

* trim pins stepped from code_a to code_b at 2 us and back at 62 us, with
* 2 ns edges through driver resistance
Vtrim0 t0 0 pwl(0 {vdd*a_b0} 2u {vdd*a_b0} 2.002u {vdd*b_b0} 62u {vdd*b_b0} 62.002u {vdd*a_b0})
Rtrim0 t0 trim0 1k
Vtrim1 t1 0 pwl(0 {vdd*a_b1} 2u {vdd*a_b1} 2.002u {vdd*b_b1} 62u {vdd*b_b1} 62.002u {vdd*a_b1})
Rtrim1 t1 trim1 1k
Vtrim2 t2 0 pwl(0 {vdd*a_b2} 2u {vdd*a_b2} 2.002u {vdd*b_b2} 62u {vdd*b_b2} 62.002u {vdd*a_b2})
Rtrim2 t2 trim2 1k
Vbias be 0 {vdd}
Rbias be bias_en 1k
Vrep re 0 0
Rrep re rep_en 1k
Vclamp cl 0 0
Rclamp cl clamp 1k
Vpd pds 0 0
Rpd pds pd 1k
Cok vdd_ok 0 5f

* sense mirror at mid-scale
Iin 0 in dc 10u
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}

* macro and ADC input
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.control
set num_threads=1
tran 5n 122u 0 20n
write trim_step.raw i(v.xadc.vread)
.endc
.end
