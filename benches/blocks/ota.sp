loncaf_ota block testbench
.param k=1
.options sparse

* supply and references
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm cm 0 0.85
vdif zz cm dc 0 ac 1
* Gate resistors are 100 ohm because 10 kohm would add 3 nA of noise at the legs.
rz zz z 100
rvrz cm vrz 100

* bias currents, 1 Mohm returned to the pin levels
iisn 0 isn {6.5u*k}
risn isn isnq 1meg
visnq isnq 0 0.6
iisp isp 0 {6.5u*k}
risp isp ispq 1meg
vispq ispq 0 {vdd-0.7}

* xm into the f node
vxm fb 0 0.85
vamx xm fb dc 0 ac 0

* xp into the ADC model
vamp xp adc dc 0 ac 0
xradc adc mid 0 sky130_fd_pr__res_high_po w=0.35 l=19.15
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* leg currents as voltages for .noise
hxm nxm 0 vamx 1
hxp nxp 0 vamp 1

xdut z vrz xm xp isn isp vdd 0 loncaf_ota

.control
set num_threads=1

* operating point
op
let vsupply = v(vdd)
set xvdd = "$&vsupply"
let idd_ua = -i(vdd)*1e6
let ixm_idle_ua = i(vamx)*1e6
let ixp_idle_ua = i(vamp)*1e6
let tail_ua = (@m.xdut.xma.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let gm_pair_us = @m.xdut.xma.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let v_tail_a = v(xdut.tail_a)
let v_tail_b = v(xdut.tail_b)
let v_vcp = v(xdut.vcp)
let v_vcn = v(xdut.vcn)
print idd_ua ixm_idle_ua ixp_idle_ua tail_ua gm_pair_us v_tail_a v_tail_b v_vcp v_vcn

* saturation margin
* The triode halves of the cascode gate generators (xpct, xnct) are left out.
let mmin = 10
foreach d xma xmb
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if mg < mmin
    let mmin = mg
    set worst = $d
  end
end
foreach d xmi01 xmi02 xmta1 xmta2 xmta3 xmta4 xmta5 xmtb1 xmtb2 xmtb3 xmtb4 xmtb5 xmi11 xmi12 xncb xna0 xna1 xka0 xka1 xnb0 xnb1 xkb0 xkb1
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if mg < mmin
    let mmin = mg
    set worst = $d
  end
end
foreach d xpcb xpi0 xpi1 xpa0 xpa1 xpa2 xca1 xca2 xpb0 xpb1 xpb2 xcb1 xcb2
  let mg = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mg < mmin
    let mmin = mg
    set worst = $d
  end
end
let margin_mv = mmin*1e3
print margin_mv
echo "least margin device: $worst"

* hand figure of thermal noise at xm, gamma 2/3 at 300 K
* Degeneration passes 1/F of the pair noise and (F-1)/F of the split-tail noise to the legs,
* and adds the noise of XRD through the degenerated gm.
let gpair = @m.xdut.xma.msky130_fd_pr__nfet_01v8_lvt[gm]
let rdeg = @r.xdut.xrd.rhead[resistance] + @r.xdut.xrd.rbody[resistance]
let fdeg = 1 + gpair*rdeg/2
let gsum = (gpair + @m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[gm])/fdeg^2
let gsum = gsum + 5*(@m.xdut.xmta1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xmtb1.msky130_fd_pr__nfet_01v8[gm])*((fdeg - 1)/fdeg)^2
let gsum = gsum + @m.xdut.xpa0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xpa1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gsum = gsum + @m.xdut.xpb0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xpb2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gsum = gsum + @m.xdut.xnb0.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xnb1.msky130_fd_pr__nfet_01v8[gm]
let rdeg_kohm = rdeg/1e3
let noise_hand_xm_na = sqrt(4*1.380649e-23*300*(2/3*gsum + rdeg*(gpair/fdeg)^2)*990e3)*1e9
print rdeg_kohm fdeg
print noise_hand_xm_na

* transconductance
ac dec 50 1k 1g
let gxm = mag(i(vamx))
let gxp = mag(i(vamp))
let pxm = 180/pi*cph(i(vamx))
meas ac gxm_100k find gxm at=100e3
meas ac gxp_100k find gxp at=100e3
meas ac gm_phase_1mhz_deg find pxm at=1e6
let gm3db = 0.7071*gxm_100k
meas ac f3db when gxm=gm3db fall=1
let gm_us = gxm_100k*1e6
let gm_xp_us = -gxp_100k*1e6
let leg_match_pct = (gxp_100k - gxm_100k)/gxm_100k*100
let gm_bw_mhz = f3db/1e6
print gm_us gm_xp_us leg_match_pct gm_bw_mhz gm_phase_1mhz_deg

* output resistance at 100 Hz, test source in series with each leg
alter @vdif[acmag] = 0
alter @vamp[acmag] = 1
ac lin 1 100 100
let rout_xp_mohm = (1/mag(i(vamp)) - 20e3)/1e6
print rout_xp_mohm
alter @vamp[acmag] = 0
alter @vamx[acmag] = 1
ac lin 1 100 100
let rout_xm_mohm = 1/mag(i(vamx))/1e6
print rout_xm_mohm
alter @vamx[acmag] = 0
alter @vdif[acmag] = 1

* large signal
dc vdif -0.3 0.3 0.5m
let ixm = i(vamx)
let ixp = i(vamp)
let gdxm = deriv(ixm)
let gdxp = deriv(ixp)
meas dc off_xm when ixm=0
meas dc off_xp when ixp=0
meas dc gdc_xm find gdxm at=off_xm
meas dc gdc_xp find gdxp at=off_xp
meas dc isat_xm_pos find ixm at=0.3
meas dc isat_xm_neg find ixm at=-0.3
meas dc isat_xp_pos find ixp at=-0.3
meas dc isat_xp_neg find ixp at=0.3
meas dc vxm_pos when ixm=10e-6
meas dc vxm_neg when ixm=-10e-6
meas dc vxp_pos when ixp=10e-6
meas dc vxp_neg when ixp=-10e-6
let offset_xm_mv = off_xm*1e3
let offset_xp_mv = off_xp*1e3
let isat_xm_pos_ua = isat_xm_pos*1e6
let isat_xm_neg_ua = isat_xm_neg*1e6
let isat_xp_pos_ua = isat_xp_pos*1e6
let isat_xp_neg_ua = isat_xp_neg*1e6
let vin_xm_pos_mv = vxm_pos*1e3
let vin_xm_neg_mv = vxm_neg*1e3
let lin_err_xm_pos_pct = (10e-6/(gdc_xm*(vxm_pos - off_xm)) - 1)*100
let lin_err_xm_neg_pct = (-10e-6/(gdc_xm*(vxm_neg - off_xm)) - 1)*100
let lin_err_xp_pos_pct = (10e-6/(gdc_xp*(vxp_pos - off_xp)) - 1)*100
let lin_err_xp_neg_pct = (-10e-6/(gdc_xp*(vxp_neg - off_xp)) - 1)*100
print offset_xm_mv offset_xp_mv
print isat_xm_pos_ua isat_xm_neg_ua isat_xp_pos_ua isat_xp_neg_ua
print vin_xm_pos_mv vin_xm_neg_mv
print lin_err_xm_pos_pct lin_err_xm_neg_pct lin_err_xp_pos_pct lin_err_xp_neg_pct

* output current noise, 10 kHz to 1 MHz
noise v(nxm) vdif dec 20 10k 1meg
setplot
let noise_xm_na = onoise_total*1e9
print noise_xm_na
noise v(nxp) vdif dec 20 10k 1meg
setplot
let noise_xp_na = onoise_total*1e9
print noise_xp_na

* power-down, bias pins pulled to the rails
alter @iisn[dc] = 0
alter @iisp[dc] = 0
alter @visnq[dc] = 0
alter @vispq[dc] = $xvdd
op
let idd_pd_na = -i(vdd)*1e9
print idd_pd_na
quit
.endc
.end
