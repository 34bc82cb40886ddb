Loncaf power-up, vdd ramping with pd low and rst_n high
* vdd ramps from 0 in ramp_us (10 us unless the run sets it) from 1 us. The
* system's own supply vccd, which feeds the sequencer, the clock, rst_n and the
* trim pins, either ramps with vdd (vccd_first = 0) or is up from the start
* (vccd_first = 1). The reference is up from the start on its own supply,
* because the precharge copies iref.
Vdd vdd 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})
Vccd vccd 0 pwl(0 {vdd*vccd_first} 1u {vdd*vccd_first} {1u+ramp_us*1u} {vdd})
Vbref vbref 0 {vdd}
Xref iref vbref vbref 0 bench_reference

* trim pins at the system's level through driver resistance
Btrim0 t0 0 v={trim_b0}*v(vccd)
Rtrim0 t0 trim0 1k
Btrim1 t1 0 v={trim_b1}*v(vccd)
Rtrim1 t1 trim1 1k
Btrim2 t2 0 v={trim_b2}*v(vccd)
Rtrim2 t2 trim2 1k

* bench clock (10 MHz) and rst_n at the level of vccd, pd held low
Vunit unit 0 pulse(0 1 0 200p 200p 49.8n 100n)
Bclk clks 0 v=v(unit)*v(vccd)
Rclk clks clk 50
Cclk clk 0 5f
Brst rsts 0 v=v(vccd)
Rrst rsts rst_n 1k
Crst rst_n 0 5f
Vpd pds 0 0
Rpd pds pd 1k
Cpd pd 0 5f

* wake-up sequencer, co-simulated in Icarus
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

* macro, sense mirror at full scale from the start, ADC input
Xsrc in quiet sense_mirror
Vquiet quiet 0 {vquiet}
Iin 0 in dc 20u
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok loncaf
Xadc out mid 0 adc_model
Bmid mid 0 v=v(vdd)/2

.control
set num_threads=1
* the bench script lengthens the run by any ramp beyond 10 us
tran 5n 45u 0 20n
write power_on.raw i(v.xadc.vread) v(vdd) v(vdd_ok) v(bias_en) v(clamp) v(ready)
.endc
.end
