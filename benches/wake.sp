Loncaf wake-up, 5 uA input step held through power-down
* supplies and reference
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

* wake-up sequencer, co-simulated in Icarus on its own supply vccd
* ngspice lower-cases the .vvp path, so the bench script copies the program
* into the run folder under a lowercase name
aseqin [vdd_ok pd rst_n clk] [ok_d pd_d rst_d clk_d] seqin
.model seqin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [ok_d pd_d rst_d clk_d] [ready_d clamp_d rep_d bias_d] null seq
.model seq d_cosim simulation="ivlng" sim_args=["loncaf_seq.vvp"] delay=10p
aseqout [bias_d rep_d clamp_d ready_d] [bias_o rep_o clamp_o ready] seqout
.model seqout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
Rbias bias_o bias_en 1k
Rrep rep_o rep_en 1k
Rclamp clamp_o clamp 1k
Cready ready 0 10f

* macro, sense mirror and ADC input
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

* input steps from 10 to 15 uA at 0.5 us, pd falls at 1.5 us
Iin 0 in pwl(0 10u 0.5u 10u 0.52u 15u)
Vpd pds 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0)

.control
set num_threads=1
tran 2n 9u 0 2n
write wake.raw i(v.xadc.vread) v(pd) v(ready) v(clamp)
.endc
.end
