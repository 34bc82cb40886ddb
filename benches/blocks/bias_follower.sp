* loncaf_bias driving the follower, saturation check at codes 0, 3 and 7

.param code=3
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param iforce=0

vsupply vdd 0 {vdd}

vrefsupply refsupply 0 1.1
iref refsupply iref 10u
rref refsupply iref 1meg
cref iref 0 1p

vtrim0 trim0_src 0 {vdd*bit0}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 {vdd*bit1}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 {vdd*bit2}
rtrim2 trim2_src trim2 1k
ven en_src 0 {vdd}
ren en_src bias_en 1k
vrep rep_src 0 0
rrep rep_src rep_en 1k

xbias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd 0 loncaf_bias
xcf f z vrf ibp_cf ibn_cf vdd 0 loncaf_cf

* the other lines into consumer diodes
xlsota isn_ota isn_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlspota isp_ota isp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xlbrep ibp_rep ibp_rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnrep ibn_rep ibn_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpedsource pedsource 0 0.85
vaped pedsource ped 0

* signal current into f, z held at vrz as the OTA holds it
iin 0 f {iforce}
xc1 f 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
ezhold z_hold 0 vrz 0 1
rzhold z_hold z 10k

.options sparse
.control
set num_threads=1
set pdev = ( xmbp xmsp xm1 xm4 xmpci xmpco xmpr xmns xmnrs )
set rpdev = ( xmpi xmpo )
set rndev = ( xmni xmnci xmno xmnco xmnr )
set ndev = ( xmbn xmsn xm2 xm3 xmps xmprs )

* least follower margin over rest and 10 uA either way
* the loop devices and their sources alone show whether vrf sits in its window
foreach c 0 3 7
  alterparam code=$c
  let least = 10
  let loop = 10
  foreach i 0 10e-6 -10e-6
    alterparam iforce=$i
    reset
    op
    foreach d $pdev
      let m = abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if m < least
        let least = m
        set worst = $d
      end
    end
    foreach d $ndev
      let m = @m.xcf.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcf.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      if m < least
        let least = m
        set worst = $d
      end
    end
    foreach d xmsp xm1 xm4
      let m = abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if m < loop
        let loop = m
      end
    end
    foreach d xmsn xm2 xm3
      let m = @m.xcf.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcf.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      if m < loop
        let loop = m
      end
    end
    foreach d $rpdev
      let m = abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcf.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
      if m < least
        let least = m
        set worst = $d
      end
    end
    foreach d $rndev
      let m = @m.xcf.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xcf.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
      if m < least
        let least = m
        set worst = $d
      end
    end
  end
  let least_mv = least*1000
  echo "cf_margin_mv_code$c = $&least_mv"
  echo "least follower margin at code $c in $worst"
  let loop_mv = loop*1000
  echo "cf_loop_margin_mv_code$c = $&loop_mv"
  alterparam iforce=0
  reset
  op
  echo "cf_vrf_code$c = $&v(vrf)"
end
.endc

.end
