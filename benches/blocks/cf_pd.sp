Loncaf current follower power-down testbench

.options sparse

* supplies
Vdd vdd 0 {vdd}

* bias block in power-down pulls ibn to vdd and ibp to vss
Ribn ibn vdd 1k
Ribp ibp 0 1k

* reference held up, the worst case for the loop devices
Vvrf vrf_src 0 0.85
Rvrf vrf_src vrf 10k

* wake clamps short f and z to vss
Rf f 0 5k
Rz z 0 5k

XDUT f z vrf ibp ibn vdd 0 loncaf_cf

.control
set num_threads=1
op
let idd_pd_na = -i(vdd) * 1e9
echo "idd_pd_na = $&idd_pd_na"
alter @vvrf[dc] = 0
op
let idd_pd_vrf0_na = -i(vdd) * 1e9
echo "idd_pd_vrf0_na = $&idd_pd_vrf0_na"
.endc
.end
