Loncaf supply current of each drawn block, for the rail sizes
* code 7 and 20 uA in, the most that the core draws

* core as ip/loncaf.spice, with each drawn block on its own supply sources
.subckt rails_top vdd vss in out iref trim0 trim1 trim2 bias_en rep_en clamp
Xbias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep in vrf vrz vdd vss loncaf_bias
Vcf_vdd vdd vdd_cf 0
Vcf_vss vss_cf vss 0
Xcf in z vrf ibp_cf ibn_cf vdd_cf vss_cf loncaf_cf
Vota_vdd vdd vdd_ota 0
Vota_vss vss_ota vss 0
Xota z vrz in out isn_ota isp_ota vdd_ota vss_ota loncaf_ota
Xcaps in z vss loncaf_caps
Xwake in z vrf vrz ibp_rep ibn_rep rep_en clamp vdd vss loncaf_wake
.ends rails_top

.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vbref vbref 0 {vdd}
Xref iref vref vbref 0 bench_reference
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vbias bias_en 0 {vdd}
Vrep rep_en 0 0
Vclamp clamp 0 0
Iin 0 in dc 20u
Xsrc in quiet sense_mirror
Vquiet quiet 0 0.85
Xdut vdd 0 in out iref trim0 trim1 trim2 bias_en rep_en clamp rails_top
Xadc out mid 0 adc_model
Vmid mid 0 {vdd/2}

.control
set num_threads=1
op
let cf_vdd_ua = 1e6 * i(v.xdut.vcf_vdd)
let cf_vss_ua = 1e6 * i(v.xdut.vcf_vss)
let ota_vdd_ua = 1e6 * i(v.xdut.vota_vdd)
let ota_vss_ua = 1e6 * i(v.xdut.vota_vss)
echo "cf_vdd_ua = $&cf_vdd_ua"
echo "cf_vss_ua = $&cf_vss_ua"
echo "ota_vdd_ua = $&ota_vdd_ua"
echo "ota_vss_ua = $&ota_vss_ua"
* source current of each row's supply track, uA
let cf_row_a_ua = 1e6 * (abs(@m.xdut.xcf.xmbp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmns.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmnrs.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "cf_row_a_ua = $&cf_row_a_ua"
let cf_row_c_ua = 1e6 * (abs(@m.xdut.xcf.xmpi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcf.xmpo.msky130_fd_pr__pfet_01v8[id]))
echo "cf_row_c_ua = $&cf_row_c_ua"
let cf_row_e_vss_ua = 1e6 * (abs(@m.xdut.xcf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "cf_row_e_vss_ua = $&cf_row_e_vss_ua"
let cf_row_b_ua = 1e6 * (abs(@m.xdut.xcf.xmbn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmsn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmps.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xcf.xmprs.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "cf_row_b_ua = $&cf_row_b_ua"
let cf_row_d_ua = 1e6 * (abs(@m.xdut.xcf.xmni.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcf.xmno.msky130_fd_pr__nfet_01v8[id]))
echo "cf_row_d_ua = $&cf_row_d_ua"
let cf_row_f_vdd_ua = 1e6 * (abs(@m.xdut.xcf.xm2.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "cf_row_f_vdd_ua = $&cf_row_f_vdd_ua"
let ota_pmirror_ua = 1e6 * (abs(@m.xdut.xota.xpa0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpa1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpa2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpb0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpb1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpb2.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "ota_pmirror_ua = $&ota_pmirror_ua"
let ota_single_vdd_ua = 1e6 * (abs(@m.xdut.xota.xpi0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpi1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xota.xpct.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "ota_single_vdd_ua = $&ota_single_vdd_ua"
let ota_single_vss_ua = 1e6 * (abs(@m.xdut.xota.xnct.msky130_fd_pr__nfet_01v8[id]))
echo "ota_single_vss_ua = $&ota_single_vss_ua"
let ota_nmirror_ua = 1e6 * (abs(@m.xdut.xota.xna0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xna1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xnb0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xnb1.msky130_fd_pr__nfet_01v8[id]))
echo "ota_nmirror_ua = $&ota_nmirror_ua"
let ota_tail_ua = 1e6 * (abs(@m.xdut.xota.xmi01.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmi02.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmi11.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmi12.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmta1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmta2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmta3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmta4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmta5.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmtb1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmtb2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmtb3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmtb4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xota.xmtb5.msky130_fd_pr__nfet_01v8[id]))
echo "ota_tail_ua = $&ota_tail_ua"
.endc
.end
