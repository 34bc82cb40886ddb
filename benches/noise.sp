Loncaf input-referred noise at mid-scale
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
Iin 0 in dc 10u ac 1
* small signal on the reference, for its transfer to out
Irefac 0 iref dc 0 ac 0
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}

* macro and ADC input
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.options sparse
.control
set num_threads=1
noise v(out) iin dec 40 1k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
ac dec 10 10k 1meg
write from_in.raw i(v.xadc.vread)
alter @iin[acmag]=0
alter @irefac[acmag]=1
ac dec 10 10k 1meg
write from_iref.raw i(v.xadc.vread)
.endc
.end
