* Alfrin loss-of-signal detector in power-down: leakage from vdd and los_raw, from a transient
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}

* TAP SOURCE
* the TIA outputs at their running level through their output resistance, the worst case
* for the followers' leakage
Vtap tap 0 0.52
Rsp tap tapp 150
Rsn tap tapn 150

* POWER-DOWN
* The lane bias pulls vbp to vdd and en is low. bias_ref keeps vbn up for the other lane.
XMNREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ivbn vdd vbn 20u
Vvbp vbp vdd_det 0
Ven en 0 0
Xdet tapp tapn vbn vbp en los_raw vdd_det 0 los_detector
Clos los_raw 0 5f

.control
set num_threads=1
tran 1n 2u
let idet = -i(Vdet)
meas tran i_down avg idet from=1.8u to=2u
meas tran los_min min v(los_raw) from=1.8u to=2u
let leakage_na = i_down * 1e9
let los_v = los_min
echo "leakage_na = $&leakage_na"
echo "los_v = $&los_v"
.endc
.end
