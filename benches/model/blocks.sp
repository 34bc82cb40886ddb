Loncaf model bench, block runs in the biased core with f or z held at rest
* supply, reference and control pins shared by the copies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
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

* f admittance and the follower's z copy: z held at rest, 10 uA and a test current into f
Xreff ireff vref vbref 0 bench_reference
Iinf 0 inf dc 10u ac 1
Xf vdd 0 inf outf ireff trim0 trim1 trim2 bias_en rep_en clamp pd okf zf loncaf_probe
Cokf okf 0 5f
Vzf zf 0 {vz_rest}
Xadcf outf mid 0 adc_model

* OTA and z admittance: f held at rest, a test voltage on z
Xrefz irefz vref vbref 0 bench_reference
Vfz inz 0 {vf_rest}
Xz vdd 0 inz outz irefz trim0 trim1 trim2 bias_en rep_en clamp pd okz zz loncaf_probe
Cokz okz 0 5f
Vzz zz 0 dc {vz_rest} ac 1
Xadcz outz mid 0 adc_model

* output resistance: f and z held, a test voltage behind the ADC resistor
Xrefo irefo vref vbref 0 bench_reference
Vfo ino 0 {vf_rest}
Xo vdd 0 ino outo irefo trim0 trim1 trim2 bias_en rep_en clamp pd oko zo loncaf_probe
Coko oko 0 5f
Vzo zo 0 {vz_rest}
Xadco outo mido 0 adc_model
Vmido mido 0 dc {vdd/2} ac 1

.control
set num_threads=1
ac dec 10 10k 10meg
write blocks_ac.raw v(inf) i(vzf) i(vfz) i(vzz) i(v.xadcz.vread) v(outo) i(v.xadco.vread)
.endc
.end
