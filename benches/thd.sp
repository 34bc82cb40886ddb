Loncaf THD, 10 uA DC plus 10 uA peak at 100 kHz
* supply and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
Xref iref vref vbref 0 bench_reference

* static control pins through driver resistance
Vtrim0 t0 0 {vdd*trim_b0}
Rtrim0 t0 trim0 1k
Vtrim1 t1 0 {vdd*trim_b1}
Rtrim1 t1 trim1 1k
Vtrim2 t2 0 {vdd*trim_b2}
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
Iin 0 in dc 10u sin(10u 10u 100k)
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}

* macro and ADC input
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.control
set num_threads=1
tran 5n 50u 0 5n
write thd.raw i(v.xadc.vread)
.endc
.end
