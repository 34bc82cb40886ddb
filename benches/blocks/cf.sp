Loncaf current follower block testbench

.param ib=3.5u
.options sparse

* supplies
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* bias currents, 1 Mohm Norton returns
Iibp bench ibp {ib}
Ribp ibp ibp_ret 1Meg
Vibp_ret ibp_ret 0 0.5
Iibn ibn 0 {ib}
Ribn ibn ibn_ret 1Meg
Vibn_ret ibn_ret 0 1.3

* reference
Vvrf vrf_src 0 0.8
Rvrf vrf_src vrf 10k

* sense mirror model and C1
Iin f_ret f_src dc 0 ac 1
Rsrc f_src f_ret 1Meg
Csrc f_src f_ret 2p
Vf_ret f_ret 0 0.8
XC1 f_src 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
Vfm f_src f 0

* z held at 0.85 V, current read out
Vzm z z_ret 0
Vz z_ret 0 dc 0.85 ac 0
Hzn zn 0 Vzm 1

XDUT f z vrf ibp ibn vdd 0 loncaf_cf

.control
set num_threads=1
define lesser(a, b) (a + b - abs(a - b)) / 2

set pdev = ( xmbp xmsp xm1 xm4 xmpci xmpco xmpr xmns xmnrs )
set rpdev = ( xmpi xmpo )
set rndev = ( xmni xmnci xmno xmnco xmnr )
set ndev = ( xmbn xmsn xm2 xm3 xmps xmprs )
save all
foreach d $pdev
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach d $ndev
  save @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach d $rpdev
  save @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach d $rndev
  save @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
end

* vrf window and margins at each bias level
* The window is where every device is 50 mV past saturation at rest and
* with 10 uA either way through f. Each level then runs at its centre.
foreach k 1 2 3
  set level = nom
  let ibs = 3.5e-6
  if $k = 2
    set level = low
    let ibs = 0.67 * 3.5e-6
  end
  if $k = 3
    set level = high
    let ibs = 1.69 * 3.5e-6
  end
  alter @iibp[dc] = $&ibs
  alter @iibn[dc] = $&ibs
  alter @iin[dc] = 0
  op
  let vret = v(ibp)
  alter @vibp_ret[dc] = $&vret
  let vret = v(ibn)
  alter @vibn_ret[dc] = $&vret

  set lo = 0
  set hi = 2
  foreach iforce 0 10e-6 -10e-6
    alter @iin[dc] = $iforce
    dc vvrf 0.3 1.5 0.005
    let margin = 10 * unitvec(length(v(f)))
    foreach d $pdev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    foreach d $ndev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    end
    foreach d $rpdev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
    end
    foreach d $rndev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
    end
    let inside = margin ge 0.05
    let lo_here = vecmin(v(vrf) + 10 * (1 - inside))
    let hi_here = vecmax(v(vrf) - 10 * (1 - inside))
    let lo_all = lo_here
    if lo_here < $lo
      let lo_all = $lo
    end
    let hi_all = hi_here
    if hi_here > $hi
      let hi_all = $hi
    end
    set lo = "$&lo_all"
    set hi = "$&hi_all"
  end

  let vrf_mid = ($lo + $hi) / 2
  if $lo > $hi
    let vrf_mid = 0.9
    set lo = 0
    set hi = 0
  end
  set mid = "$&vrf_mid"
  alter @vvrf[dc] = $mid
  alter @iin[dc] = 0
  op
  let vret = v(f)
  alter @vf_ret[dc] = $&vret

  set least = 10000
  foreach iforce 0 10e-6 -10e-6
    alter @iin[dc] = $iforce
    op
    let margin = 10
    foreach d $pdev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    foreach d $ndev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    end
    foreach d $rpdev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat]))
    end
    foreach d $rndev
      let margin = lesser(margin, abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]))
    end
    let mv = margin * 1000
    let izv = i(vzm)
    let ifv = i(vfm)
    let vfv = v(f)
    let idv = -i(vdd) * 1e6
    if $iforce = 0
      set m0 = "$&mv"
      set iz0 = "$&izv"
      set if0 = "$&ifv"
      set vf0 = "$&vfv"
      set idd0 = "$&idv"
    end
    if $iforce > 0
      set mp = "$&mv"
      let gp = (izv - $iz0) / (ifv - $if0)
      set gainp = "$&gp"
    end
    if $iforce < 0
      set mm = "$&mv"
      let gm = (izv - $iz0) / (ifv - $if0)
      set gainm = "$&gm"
    end
    let least_here = lesser(mv, $least)
    set least = "$&least_here"
  end
  alter @iin[dc] = 0

  if $k = 1
    echo "vrf_min_v = $lo"
    echo "vrf_max_v = $hi"
    echo "vrf_v = $mid"
    let offset = ($vf0 - $mid) * 1000
    echo "f_offset_mv = $&offset"
    echo "idd_ua = $idd0"
    echo "margin_mv = $m0"
    echo "margin_p10_mv = $mp"
    echo "margin_m10_mv = $mm"
    echo "gain_p10 = $gainp"
    echo "gain_m10 = $gainm"
    set vrf_nominal = $mid
  else
    echo "vrf_min_{$level}_v = $lo"
    echo "vrf_max_{$level}_v = $hi"
    echo "margin_{$level}_mv = $least"
  end
end

* small signal at the nominal bias
alter @iibp[dc] = 3.5e-6
alter @iibn[dc] = 3.5e-6
alter @vvrf[dc] = $vrf_nominal
op
let vret = v(ibp)
alter @vibp_ret[dc] = $&vret
let vret = v(ibn)
alter @vibn_ret[dc] = $&vret
let vret = v(f)
alter @vf_ret[dc] = $&vret

ac dec 20 1k 1G
let gz = i(vzm) / i(vfm)
let gz_re = real(gz)
let gz_mag = mag(gz)
let zin_re = real(v(f) / i(vfm))
meas ac gain_zf find gz_re at=100k
meas ac rf_ohm find zin_re at=100k
meas ac g_low find gz_mag at=1k
let g3 = g_low / sqrt(2)
meas ac bw_hz when gz_mag=$&g3 fall=1
let rf_kohm = rf_ohm / 1000
let bw_mhz = bw_hz / 1e6
echo "rf_kohm = $&rf_kohm"
echo "bw_mhz = $&bw_mhz"

* output resistance
alter @iin[acmag] = 0
alter @vz[acmag] = 1
ac dec 10 1k 10k
let gout = real(i(vzm))
meas ac gout_1k find gout at=1k
let rout_z_mohm = -1 / gout_1k / 1e6
echo "rout_z_mohm = $&rout_z_mohm"
alter @iin[acmag] = 1
alter @vz[acmag] = 0

* z current noise, 10 kHz to 1 MHz
noise v(zn) iin dec 20 10k 1Meg
let noise_z_na = onoise_total * 1e9
let noise_in_na = inoise_total * 1e9
echo "noise_z_na = $&noise_z_na"
echo "noise_in_na = $&noise_in_na"
.endc
.end
