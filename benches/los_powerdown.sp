* Alfrin loss-of-signal detector in power-down: leakage from vdd and los_raw, from a transient
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}

* TAP SOURCE
* the tap at its typical level through cell 2's load, as a lane that is still running holds it
Vtap tap 0 0.51
XRSP tap tapp 0 sky130_fd_pr__res_high_po_1p41 l=8.33
XRSN tap tapn 0 sky130_fd_pr__res_high_po_1p41 l=8.33

* POWER-DOWN
* the lane bias pulls vbp to vdd, and en is low
Vvbp vbp vdd_det 0
Ven en 0 0
Xdet tapp tapn vbp en los_raw vdd_det 0 los_detector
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
