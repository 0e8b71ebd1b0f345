* Alfrin loss-of-signal detector alone, driven through the tap's source impedance
* los_stimulus.sp, written into the run folder for each run, holds the sources sp and sn:
* the tap's DC levels with the differential PRBS7 on them, the level stepping at t_step.
* los_raw is read at t_read and again at t_end, the end of a longer hold.
.include los_stimulus.sp
.csparam t_step={t_step}
.csparam t_read={t_read}
.csparam t_end={t_end}

* ACCURACY
* A read that has settled needs reltol 1e-4 and a largest step of 1 ns: with the default reltol
* and 2 ns the rectified difference creeps by tenths of a millivolt over microseconds.
.options reltol=1e-4
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}

* TAP SOURCE
* The TIA's closed-loop output resistance at 10 MHz. The capacitor is not the node's own: it
* gives the steps the TIA pair's bandwidth, about 800 MHz, which sets how square the data
* reaches the rectifiers.
Rsp sp tapp 150
Rsn sn tapn 150
Ctapp tapp 0 1.3p
Ctapn tapn 0 1.3p

* LANE BIAS
* the reference diode of bias_ref and the lane's PMOS reference, each at its 20 uA
XMNREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ivbn vdd vbn 20u
Cvbn vbn 0 1.9p
XMREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Iref vbp 0 20u
Cvbp vbp 0 1.8p

Xdet tapp tapn vbn vbp vdd_det los_raw vdd_det 0 los_detector
Clos los_raw 0 5f

.control
set num_threads=1
op
let detector_ua = -i(Vdet) * 1e6
let sense_mv = (v(xdet.ssig) - v(xdet.srep)) * 1e3
echo "detector_ua = $&detector_ua"
echo "sense_mv = $&sense_mv"
tran 400p $&t_end 0 1n
let before_from = t_step - 20n
let read_from = t_read - 20n
let end_from = t_end - 20n
meas tran los_before avg v(los_raw) from=$&before_from to=$&t_step
meas tran los_read avg v(los_raw) from=$&read_from to=$&t_read
meas tran los_end avg v(los_raw) from=$&end_from to=$&t_end
echo "los_before = $&los_before"
echo "los_read = $&los_read"
echo "los_end = $&los_end"
.endc
.end
