* loncaf_bias and loncaf_wake precharge bench

.param itest=0
.param start=0

* bias and wake share one supply ammeter, the consumer loads have their own supply
vsupply supply 0 {vdd}
vblock supply vdd_core 0
vload vdd_load 0 {vdd}

vrefsupply refsupply 0 1.1
iref refsupply iref 10u
rref refsupply iref 1meg
cref iref 0 1p

* code 3
vtrim0 trim0_src 0 {vdd}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {vdd}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k

* power-down until 0.5 us, clamp falls at 2.6 us, rep_en at 2.8 us
* start=1 holds the wake-up state for the operating point
ven en_src 0 pwl(0 {vdd*start} 0.5u {vdd*start} 0.501u {vdd})
ren en_src bias_en 1k
vrep rep_src 0 pwl(0 {vdd*start} 0.5u {vdd*start} 0.501u {vdd} 2.8u {vdd} 2.801u 0)
rrep rep_src rep_en 1k
vclamp clamp_src 0 pwl(0 {vdd} 2.6u {vdd} 2.601u 0)
rclamp clamp_src clamp 1k

xbias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd_core 0 loncaf_bias
xwake f z vrf vrz ibp_rep ibn_rep rep_en clamp vdd_core 0 loncaf_wake

* a follower of its own on the load supply shows where the loop holds f
* its z is held at vrz through 10 kohm, as the OTA holds it in the filter
xcf f_loop z_loop vrf ibp_cf ibn_cf vdd_load 0 loncaf_cf
xc1loop f_loop 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
ezhold z_hold 0 vrz 0 1
rzhold z_hold z_loop 10k

* other consumer diodes
xlsota isn_ota isn_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlspota isp_ota isp_ota vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
vpedsource pedsource 0 0.85
vaped pedsource ped 0

* C1 is 8 pF of MIM plus 2 pF, C2 is 40 pF of MIM
xc1 f 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
c1fixed f 0 2p
xc2 z 0 sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* test current for the clamp resistance
itestf 0 f {itest}
itestz 0 z {itest}

.control
set num_threads=1

* clamp resistance at the precharge levels
alterparam start=1
alterparam itest=1u
reset
op
let ron_f = (v(f) - v(xwake.f_out))/1u/1000
let ron_z = (v(z) - v(xwake.z_out))/1u/1000
echo "ron_kohm = $&ron_z"
echo "ron_f_kohm = $&ron_f"
echo "vz_op = $&v(z)"
echo "vf_op = $&v(f)"
let offset = (v(xwake.f_out) - v(f_loop))*1000
echo "replica_to_loop_f_mv = $&offset"
let offset = (v(f_loop) - v(vrf))*1000
echo "loop_f_minus_vrf_mv = $&offset"
let offset = (v(xwake.f_out) - v(vrf))*1000
echo "replica_f_minus_vrf_mv = $&offset"
let offset = (v(xwake.z_out) - v(vrz))*1000
echo "replica_z_minus_vrz_mv = $&offset"
let idd_wake = i(vblock)*1e6
echo "idd_precharge_ua = $&idd_wake"

* wake-up from power-down
alterparam start=0
alterparam itest=0
reset
tran 2n 3.4u 0 5n
meas tran idd_pd avg i(vblock) from=0.2u to=0.45u
let idd_pd_ua = idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
meas tran f_final find v(f) at=2.55u
meas tran z_final find v(z) at=2.55u
meas tran vrf_final find v(vrf) at=2.55u
meas tran vrz_final find v(vrz) at=2.55u
let f_err = (f_final - vrf_final)*1000
let z_err = (z_final - vrz_final)*1000
echo "f_minus_vrf_mv = $&f_err"
echo "z_minus_vrz_mv = $&z_err"
meas tran floop_final find v(f_loop) at=2.55u
let f_loop_err = (f_final - floop_final)*1000
echo "f_minus_loop_mv = $&f_loop_err"
let f_lo = f_final*0.99
let f_hi = f_final*1.01
let z_lo = z_final*0.99
let z_hi = z_final*1.01
meas tran t_f_lo when v(f)=f_lo cross=last from=0.5u to=2.55u
meas tran t_z_lo when v(z)=z_lo cross=last from=0.5u to=2.55u
let settle_f = (t_f_lo - 0.5u)*1e6
let settle_z = (t_z_lo - 0.5u)*1e6
echo "settle_f_us = $&settle_f"
echo "settle_z_us = $&settle_z"
meas tran f_max max v(f) from=0.5u to=2.55u
meas tran z_max max v(z) from=0.5u to=2.55u
let over_f = (f_max - f_final)*1000
let over_z = (z_max - z_final)*1000
echo "overshoot_f_mv = $&over_f"
echo "overshoot_z_mv = $&over_z"
meas tran f_end find v(f) at=3.4u
meas tran z_end find v(z) at=3.4u
let step_f = (f_end - f_final)*1000
let step_z = (z_end - z_final)*1000
echo "release_step_f_mv = $&step_f"
echo "release_step_z_mv = $&step_z"
meas tran idd_after avg i(vblock) from=3.1u to=3.4u
let idd_after_ua = idd_after*1e6
echo "idd_after_release_ua = $&idd_after_ua"
.endc

.end
