Loncaf model bench, OTA large-signal law with f held at rest and a slow ramp on z
* supply, reference and control pins
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
Xref iref vref vbref 0 bench_reference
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
Vmid mid 0 {vdd/2}

* f held, z ramped from the low to the high end in 40 us, slow against every pole of the core
Vf in 0 {vf_rest}
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok z loncaf_probe
Cok vdd_ok 0 5f
Vz z 0 pwl(0 {vz_rest} 2u {vz_rest} 12u {vz_rest-span} 52u {vz_rest+span})
Xadc out mid 0 adc_model

.control
set num_threads=1
tran 0.2u 52u 12u 0.2u
write law.raw v(z) i(vf) i(v.xadc.vread)
.endc
.end
