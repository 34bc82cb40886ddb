* loncaf_vdet threshold and slope guard on supply ramps

* vdd ramps from 0 in ramp_us from 1 us and stays; pd pulses high at 70 us
.param ramp_us=10
Vdd vdd 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd} 100u {vdd})
Vpd pds 0 pwl(0 0 70u 0 70.2u {vdd} 80u {vdd} 80.2u 0)
Rpd pds pd 1k
Xdet pd vdd_ok vdd 0 loncaf_vdet
* sequencer input and wire
Cok vdd_ok 0 20f

.control
set num_threads=1
foreach ramp 10 14 20 25 40
  alterparam ramp_us=$ramp
  reset
  tran 5n 100u 0 20n
  echo "ramp $ramp us"
  meas tran t_ok when v(vdd_ok)=0.9 rise=1
  meas tran vdd_at_ok find v(vdd) at=t_ok
  meas tran t_end when v(vdd)=1.6 rise=1
  meas tran t_wake when v(vdd_ok)=0.9 rise=last
  meas tran i_pd avg i(vdd) from=75u to=79u
  meas tran i_on avg i(vdd) from=62u to=68u
end
.endc
.end
