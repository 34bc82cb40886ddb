* loncaf_bias block bench

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param shift=0
.param enable=1

* supplies, the block on its own ammeter
vsupply vdd 0 {vdd}
vblock vdd vdd_bias 0
vload vdd_load 0 {vdd}

* reference from its own bench supply
vrefsupply refsupply 0 1.1
iref refsupply iref dc 10u ac 1
rref refsupply iref 1meg
cref iref 0 1p

* trim and enable through 1 kohm
vtrim0 trim0_src 0 {vdd*bit0}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {vdd*bit1}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 {vdd*bit2}
rtrim2 trim2_src trim2 1k
ven en_src 0 pwl(0 {vdd*enable} 1u {vdd*enable} 1.001u {vdd})
ren en_src bias_en 1k

* rep_en is high from 1 us to 3 us in the transient and low elsewhere
* replica=1 holds it high for the replica line currents
.param replica=0
vrep rep_src 0 pwl(0 {vdd*replica} 1u {vdd*replica} 1.001u {vdd} 3u {vdd} 3.001u 0)
rrep rep_src rep_en 1k

xdut iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd_bias 0 loncaf_bias

* consumer diodes
* shift moves every pin by 0.3 V for the output resistance check
vshiftn nsource 0 {shift}
vshiftp vdd_load psource {shift}
vabcf ibp_cf abcf 0
* ibp_cf into a copy of the follower's XMBN, so the edge replica below sees its gate
xlbcf abcf abcf nsource nsource sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vasota isn_ota asota 0
xlsota asota asota nsource nsource sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vabrep ibp_rep abrep 0
xlbrep abrep abrep nsource nsource sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vancf ancf ibn_cf 0
xlncf ancf ancf psource psource sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vaspota aspota isp_ota 0
xlspota aspota aspota psource psource sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
vanrep anrep ibn_rep 0
xlnrep anrep anrep psource psource sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pedestal into 0.85 V
vpedsource pedsource 0 0.85
vaped pedsource ped 0
hped pednoise 0 vaped 1
rped pednoise 0 1g

* references drive gates only
cvrf vrf 0 50f
cvrz vrz 0 50f

* lower edge of the follower's vrf window
* copies of its sink XMSN (from the ibp_cf diode) and its source follower M2
xedgesink edge abcf nsource nsource sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xedgem2 vdd_load vrf edge edge sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.options sparse
.control
set num_threads=1
save all

* operating point at code 3
op
let ua = 1e6
let iline = i(vabcf)*ua
echo "i_ibp_cf_ua = $&iline"
let iline = i(vancf)*ua
echo "i_ibn_cf_ua = $&iline"
let iline = i(vasota)*ua
echo "i_isn_ota_ua = $&iline"
let iline = i(vaspota)*ua
echo "i_isp_ota_ua = $&iline"
let iline = i(vaped)*ua
echo "i_ped_ua = $&iline"
echo "vrf = $&v(vrf)"
echo "vrz = $&v(vrz)"
echo "vrf_raw = $&v(xdut.vrf_raw)"
let idd_bias = i(vblock)*ua
let idd_total = idd_bias + i(vancf)*ua + i(vaspota)*ua
echo "idd_active_ua = $&idd_bias"
echo "i_budget_ua = $&idd_total"

* output resistance, every pin moved by 0.3 V
set base_bcf = "$&i(vabcf)"
set base_ncf = "$&i(vancf)"
set base_sota = "$&i(vasota)"
set base_spota = "$&i(vaspota)"
alterparam shift=0.3
reset
op
let dpct = 100*abs(i(vabcf)/$base_bcf - 1)
echo "rout_ibp_cf_pct = $&dpct"
let dpct = 100*abs(i(vancf)/$base_ncf - 1)
echo "rout_ibn_cf_pct = $&dpct"
let dpct = 100*abs(i(vasota)/$base_sota - 1)
echo "rout_isn_ota_pct = $&dpct"
let dpct = 100*abs(i(vaspota)/$base_spota - 1)
echo "rout_isp_ota_pct = $&dpct"
alterparam shift=0

* replica lines, which are off while rep_en is low
alterparam replica=1
reset
op
let iline = i(vabrep)*1e6
echo "i_ibp_rep_ua = $&iline"
let iline = i(vanrep)*1e6
echo "i_ibn_rep_ua = $&iline"
alterparam replica=0

* pedestal and reference noise, 10 kHz to 1 MHz
reset
noise v(pednoise) iref dec 20 10k 1meg
let ped_noise = onoise_total*1e9
echo "ped_noise_na = $&ped_noise"
reset
noise v(vrf) iref dec 5 10k 1meg
setplot previous
let vrf_10k = onoise_spectrum[0]*1e9
let vrf_100k = onoise_spectrum[5]*1e9
let vrf_1m = onoise_spectrum[10]*1e9
echo "vrf_noise_10k_nv = $&vrf_10k"
echo "vrf_noise_100k_nv = $&vrf_100k"
echo "vrf_noise_1m_nv = $&vrf_1m"
reset
noise v(vrz) iref dec 5 10k 1meg
setplot previous
let vrz_10k = onoise_spectrum[0]*1e9
let vrz_100k = onoise_spectrum[5]*1e9
let vrz_1m = onoise_spectrum[10]*1e9
echo "vrz_noise_10k_nv = $&vrz_10k"
echo "vrz_noise_100k_nv = $&vrz_100k"
echo "vrz_noise_1m_nv = $&vrz_1m"

* trim codes, kept in the const plot across resets
* XTVRF sits at the triode edge by design and is left out of the margin, and so are
* switched fingers that are off (under 10 nA)
setplot const
let icode = vector(8)
let index = 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  op
  let const.icode[const.index] = i(vabcf)*1e6
  let const.index = const.index + 1
  let iline = i(vabcf)*1e6
  echo "i_code$c = $&iline"
  if $c = 0 or $c = 3 or $c = 7
    echo "vrf_code$c = $&v(vrf)"
    echo "vrz_code$c = $&v(vrz)"
    let above = v(edge) - @m.xedgesink.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
    let lower = v(vrf) - above
    echo "vrf_lower_edge_code$c = $&lower"
    let above = above*1000
    echo "vrf_above_edge_mv_code$c = $&above"
    let margin = 10
    set worst = none
    foreach dev xrefc xref xpedc xped xs0a xs0ac xs0b xs0bc xs2a xs2ac xs2b xs2bc xn2 xn2c xnm xnmc xobncf xobncfc xospota xospotac xobnrep xobnrepc
      let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
      let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      let idev = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id])
      let mdev = vds - vdsat
      if mdev < margin and idev > 10n
        let margin = mdev
        set worst = $dev
      end
    end
    foreach dev xp1 xp1c xs1a xs1ac xs1b xs1bc
      let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let idev = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
      let mdev = vds - vdsat
      if mdev < margin and idev > 10n
        let margin = mdev
        set worst = $dev
      end
    end
    foreach dev xpm xpmc xobcf xobcfc xosota xosotac xobrep xobrepc xonfeed xonfeedc xovrf xovrfc xovrz xovrzc
      let vds = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let idev = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
      let mdev = vds - vdsat
      if mdev < margin and idev > 10n
        let margin = mdev
        set worst = $dev
      end
    end
    foreach dev xdvrf xdvrz1 xdvrz2
      let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
      let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let idev = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
      let mdev = vds - vdsat
      if mdev < margin and idev > 10n
        let margin = mdev
        set worst = $dev
      end
    end
    let margin_mv = margin*1000
    echo "margin_mv_code$c = $&margin_mv"
    echo "least margin at code $c in $worst"
  end
end
setplot const
let max_step = 0
let min_step = 100
let index = 0
while index < 7
  let step = 100*(icode[index+1]/icode[index] - 1)
  if step > max_step
    let max_step = step
  end
  if step < min_step
    let min_step = step
  end
  let index = index + 1
end
echo "max_step_pct = $&max_step"
echo "min_step_pct = $&min_step"
alterparam code=3

* power-down, then enable at 1 us
* final values are averaged, because the ammeter current jitters by about 1% from step to step
* the line settles when its pin is within 0.5 mV of final, about 1% of current at gm/Id 20
alterparam enable=0
reset
tran 2n 4.5u 0 5n
meas tran idd_pd avg i(vblock) from=0.5u to=0.95u
meas tran idd_on avg i(vblock) from=3.5u to=3.9u
let idd_pd_ua = idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
let idd_on_ua = idd_on*1e6
echo "idd_tran_active_ua = $&idd_on_ua"
meas tran vrf_end avg v(vrf) from=3.5u to=3.9u
meas tran vrz_end avg v(vrz) from=3.5u to=3.9u
meas tran pin_end avg v(ibp_cf) from=3.5u to=3.9u
let vrf_lo = vrf_end*0.99
let vrz_lo = vrz_end*0.99
let pin_lo = pin_end - 0.5m
meas tran t_vrf when v(vrf)=vrf_lo cross=last from=1u to=3.9u
meas tran t_vrz when v(vrz)=vrz_lo cross=last from=1u to=3.9u
meas tran t_ibcf when v(ibp_cf)=pin_lo cross=last from=1u to=3.9u
let settle = (t_vrf - 1u)*1e6
echo "settle_vrf_us = $&settle"
let settle = (t_vrz - 1u)*1e6
echo "settle_vrz_us = $&settle"
let settle = (t_ibcf - 1u)*1e6
echo "settle_ibp_cf_us = $&settle"

* bypass opens at 3 us with the filters in circuit
meas tran vrf_shut avg v(vrf) from=2.8u to=2.99u
meas tran vrz_shut avg v(vrz) from=2.8u to=2.99u
meas tran vrf_open avg v(vrf) from=4.2u to=4.5u
meas tran vrz_open avg v(vrz) from=4.2u to=4.5u
meas tran vrf_pk max v(vrf) from=3u to=4.5u
meas tran vrf_vl min v(vrf) from=3u to=4.5u
meas tran vrz_pk max v(vrz) from=3u to=4.5u
meas tran vrz_vl min v(vrz) from=3u to=4.5u
let step = (vrf_open - vrf_shut)*1000
echo "release_step_vrf_mv = $&step"
let step = (vrz_open - vrz_shut)*1000
echo "release_step_vrz_mv = $&step"
let step = max(abs(vrf_pk - vrf_shut), abs(vrf_vl - vrf_shut))*1000
echo "release_peak_vrf_mv = $&step"
let step = max(abs(vrz_pk - vrz_shut), abs(vrz_vl - vrz_shut))*1000
echo "release_peak_vrz_mv = $&step"
meas tran vrf_pd max v(vrf) from=0.5u to=0.95u
meas tran vrz_pd max v(vrz) from=0.5u to=0.95u
let vpd = vrf_pd*1000
echo "vrf_pd_mv = $&vpd"
let vpd = vrz_pd*1000
echo "vrz_pd_mv = $&vpd"
.endc

.end
