Loncaf model bench, the Verilog-A model in the trim fixture
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* sense mirror at mid-scale
Iin 0 in dc 10u ac 1
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}

* model and ADC input
Nmodel vdd 0 in out en loncaf_va $PARAMS
.model loncaf_va loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.options sparse
.control
set num_threads=1
op
echo rest
print v(in) v(out) i(v.xadc.vread)
ac dec 25 10k 100meg
write model_ac.raw i(v.xadc.vread)
noise v(out) iin dec 20 1k 10meg
setplot noise1
write model_noise.raw inoise_spectrum
.endc
.end
