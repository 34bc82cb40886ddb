loncaf_ota headroom over the vrz range
.options sparse

* supply and references
vdd vdd 0 {vdd}
vcm cm 0 0.85
vdif zz cm 0
rz zz z 100
rvrz cm vrz 100

* bias currents
iisn 0 isn 6.5u
risn isn isnq 1meg
visnq isnq 0 0.6
iisp isp 0 6.5u
risp isp ispq 1meg
vispq ispq 0 {vdd-0.7}

* legs held at the ends of their ranges
vxm fb 0 0.85
vamx xm fb 0
vxp pb 0 {vdd/2}
vamp xp pb 0

xdut z vrz xm xp isn isp vdd 0 loncaf_ota

.control
set num_threads=1
op
let vplo = v(vdd)/2 - 0.2
let vphi = v(vdd)/2 + 0.2
set xplo = "$&vplo"
set xphi = "$&vphi"

foreach kk 1 1.69
  let ibias = 6.5e-6*$kk
  alter @iisn[dc] = $&ibias
  alter @iisp[dc] = $&ibias
  set lo = 0
  set hi = 0
  set at85 = 10
  foreach vr 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
    alter @vcm[dc] = $vr
    set mvr = 10
    foreach vx 0.75 0.95
      alter @vxm[dc] = $vx
      foreach side 1 2
        if $side = 1
          alter @vxp[dc] = $xplo
        else
          alter @vxp[dc] = $xphi
        end
        dc vdif -0.25 0.25 2m
        let ixm = i(vamx)
        meas dc vneg when ixm=-10e-6
        meas dc vzero when ixm=0
        meas dc vpos when ixm=10e-6
        foreach vin $&vneg $&vzero $&vpos
          alter @vdif[dc] = $vin
          op
          foreach d xma xmb
            let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
            if mg < $mvr
              set mvr = "$&mg"
              set worst = "$d at vrz $vr, xm $vx, xp end $side"
            end
          end
          foreach d xmi01 xmi02 xmta1 xmta2 xmta3 xmta4 xmta5 xmtb1 xmtb2 xmtb3 xmtb4 xmtb5 xmi11 xmi12 xncb xna0 xna1 xka0 xka1 xnb0 xnb1 xkb0 xkb1
            let mg = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
            if mg < $mvr
              set mvr = "$&mg"
              set worst = "$d at vrz $vr, xm $vx, xp end $side"
            end
          end
          foreach d xpcb xpi0 xpi1 xpa0 xpa1 xpa2 xca1 xca2 xpb0 xpb1 xpb2 xcb1 xcb2
            let mg = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
            if mg < $mvr
              set mvr = "$&mg"
              set worst = "$d at vrz $vr, xm $vx, xp end $side"
            end
          end
        end
        alter @vdif[dc] = 0
      end
    end
    echo "vrz $vr: least margin $mvr V, $worst"
    if $mvr >= 0.05
      if $lo = 0
        set lo = $vr
      end
      set hi = $vr
    end
    if $vr = 0.85
      set at85 = $mvr
      set worst85 = "$worst"
    end
  end
  if $kk = 1
    let vrz_lo_k1_v = $lo
    let vrz_hi_k1_v = $hi
    let headroom_k1_mv = $at85*1e3
    print vrz_lo_k1_v vrz_hi_k1_v headroom_k1_mv
  else
    let vrz_lo_k169_v = $lo
    let vrz_hi_k169_v = $hi
    let headroom_k169_mv = $at85*1e3
    print vrz_lo_k169_v vrz_hi_k169_v headroom_k169_mv
  end
  echo "least margin at vrz 0.85: $worst85"
end
quit
.endc
.end
