* Alfrin loss-of-signal detector alone, driven through the tap's source impedance
* los_stimulus.sp, written into the run folder for each run, holds the sources sp and sn:
* the tap's DC levels with the differential PRBS7 on them, the level stepping at 250 ns.
.include los_stimulus.sp
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}

* TAP SOURCE
* cell 2's load with cell 3's input and the wiring on the tap
XRSP sp tapp 0 sky130_fd_pr__res_high_po_1p41 l=8.33
XRSN sn tapn 0 sky130_fd_pr__res_high_po_1p41 l=8.33
Ctapp tapp 0 100f
Ctapn tapn 0 100f

* LANE BIAS
* the lane's PMOS reference at its 20 uA
XMREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Iref vbp 0 20u
Cvbp vbp 0 1.8p

Xdet tapp tapn vbp vdd_det los_raw vdd_det 0 los_detector
Clos los_raw 0 5f

.control
set num_threads=1
op
let detector_ua = -i(Vdet) * 1e6
let sense_mv = (v(xdet.ssig) - v(xdet.srep)) * 1e3
echo "detector_ua = $&detector_ua"
echo "sense_mv = $&sense_mv"
tran 400p 700n
meas tran los_before avg v(los_raw) from=230n to=250n
meas tran los_after avg v(los_raw) from=680n to=700n
echo "los_before = $&los_before"
echo "los_after = $&los_after"
.endc
.end
