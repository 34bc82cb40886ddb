Loncaf supply current, powered down then active
* supplies, and the reference on its own supply vref, which power-down counts too
Vdd vdd 0 {vdd}
Vccd vccd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
Xref iref vref vbref 0 bench_reference

* static trim pins through driver resistance
Vtrim0 t0 0 {vdd*trim_b0}
Rtrim0 t0 trim0 1k
Vtrim1 t1 0 {vdd*trim_b1}
Rtrim1 t1 trim1 1k
Vtrim2 t2 0 {vdd*trim_b2}
Rtrim2 t2 trim2 1k

* bench clock (10 MHz), reset and power-down request with real edges
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
Rclk clks clk 50
Cclk clk 0 5f
Vrst rsts 0 pwl(0 0 40n 0 40.2n {vdd})
Rrst rsts rst_n 1k
Crst rst_n 0 5f
Rpd pds pd 1k
Cpd pd 0 5f

* wake-up sequencer as the kit's cells on its own supply vccd, so that its
* current is simulated too
.include "$ROOT/build/generated/loncaf_seq_cells.spice"
Xseq clk rst_n pd vdd_ok bias_en rep_en clamp ready vccd 0 loncaf_seq_cells
Cready ready 0 10f

* macro, sense mirror and ADC input
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

* mid-scale input held, pd falls at 2.5 us
Iin 0 in dc 10u
Vpd pds 0 pwl(0 {vdd} 2.5u {vdd} 2.5002u 0)

.control
set num_threads=1
* the cells need a 0.5 ns step at most; with 2 ns the counter skips codes at ss_cold
tran 0.5n 8u 0 0.5n
write supply.raw i(vdd) i(vccd) i(vref) v(pd) v(ready)
.endc
.end
