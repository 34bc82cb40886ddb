Loncaf filter loop gain, broken at the x- leg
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
Iin 0 in dc 10u
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}

* macro with its x- leg opened, typed out from the top by the bench script
Xdut vdd 0 in xm out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf_open

* loop break: closed at DC through Lbreak, the x- current returned to AC ground
* through Cbreak and read by Vloopback; the test current enters f through Vinject
Lbreak xm in 1e9
Cbreak xm cb 1
Vloopback cb 0 0
Iinject 0 inj dc 0 ac 1
Vinject inj in 0

* ADC input
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.control
set num_threads=1
ac dec 40 1k 100meg
write loop.raw i(vloopback) i(vinject)
.endc
.end
