doc_loop block bench

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Iref vbp 0 20u
Rref vbp 0 1Meg

* SENSE DRIVE
* The buffer output impedance is small next to R_int, so the sense nodes are driven directly.
Vcm cm 0 0.42
Vdiff sensep cm dc 0 ac 0.5
Eneg sensen cm sensep cm -1

* CELL 1 LOAD STAND-IN
Ihalfp vdd corrp 125u
Ihalfn vdd corrn 125u
Vloadp corrp loadp 0
Vloadn corrn loadn 0
XRLP loadp 0 0 sky130_fd_pr__res_high_po_1p41 l=7.5 ; 2 kOhm at tt
XRLN loadn 0 0 sky130_fd_pr__res_high_po_1p41 l=7.5
Iprobe 0 corrp dc 0 ac 0

* REFERENCE LOAD WITHOUT THE LOOP
Ihalfr vdd refload 125u
Vloadr refload loadr 0
XRLR loadr 0 0 sky130_fd_pr__res_high_po_1p41 l=7.5
Iprober 0 refload dc 0 ac 0

* LOOP UNDER TEST
Vsupply vdd vdd_doc 0
XDUT sensep sensen corrp corrn vbp vdd_doc 0 doc_loop

.control
set num_threads=1

* OPERATING POINT
op
let vcm_damc = (v(xdut.drainp) + v(xdut.drainn)) / 2
let vsd_damc_p = v(xdut.tail_damc) - v(xdut.drainp)
let vsd_damc_n = v(xdut.tail_damc) - v(xdut.drainn)
let vsd_damc_tail = v(vdd) - v(xdut.tail_damc)
let vsd_corr_p = v(xdut.tail_corr) - v(corrn)
let vsd_corr_n = v(xdut.tail_corr) - v(corrp)
let vsd_corr_tail = v(vdd) - v(xdut.tail_corr)
let damc_pair_vsd = (vsd_damc_p + vsd_damc_n - abs(vsd_damc_p - vsd_damc_n)) / 2
let damc_vsd = (damc_pair_vsd + vsd_damc_tail - abs(damc_pair_vsd - vsd_damc_tail)) / 2
let corr_pair_vsd = (vsd_corr_p + vsd_corr_n - abs(vsd_corr_p - vsd_corr_n)) / 2
let corr_vsd = (corr_pair_vsd + vsd_corr_tail - abs(corr_pair_vsd - vsd_corr_tail)) / 2
let rload = v(corrp) / i(vloadp)
let rload_k = rload / 1000
let corr_cm = (v(corrp) + v(corrn)) / 2
let supply_ua = i(vsupply) * 1e6
echo "vcm_damc_out = $&vcm_damc"
echo "damc_vsd_min = $&damc_vsd"
echo "damc_tail_vsd = $&vsd_damc_tail"
echo "gmc_vsd_min = $&corr_vsd"
echo "gmc_tail_vsd = $&vsd_corr_tail"
echo "vcm_corr = $&corr_cm"
echo "rload_kohm = $&rload_k"
set rload_value = $&rload
echo "idd_doc_ua = $&supply_ua"

* SMALL-SIGNAL INTEGRATOR
ac dec 40 0.1 10meg
let vout = v(xdut.drainp) - v(xdut.drainn)
let vin = v(sensep) - v(sensen)
let gain = mag(vout / vin)
let gain_db = db(vout / vin)
let icorr_ac = i(vloadn) - i(vloadp)
let gmc = mag(icorr_ac / vout)
let rint = real((v(sensep) - v(xdut.gatep)) / (-i(vdiff)))
meas ac gain_dc find gain at=0.1
let a_d = gain_dc
meas ac a_d_db find gain_db at=0.1
meas ac gmc_s find gmc at=0.1
meas ac rint_ohm find rint at=1e3
let fp_level = a_d_db - 3
meas ac fp when gain_db=fp_level fall=1
meas ac gain_10k find gain at=1e4
meas ac gain_1meg find gain at=1e6
let tau = 1 / (2 * pi * fp)
let tau_us = tau * 1e6
let ceq_pf = tau / rint_ohm * 1e12
let gmc_ms = gmc_s * 1e3
let rint_mohm = rint_ohm / 1e6
* The 2 kOhm bench load times 5.6 stands for the chain's correction transimpedance, 10.8 kOhm
* at tt in the model's front_end bench (cell 1's node is nearer 1 kOhm and cells 2 and 3 with
* the buffer give about 11). The load is the bench resistor at every corner, so the chain's
* own spread is not included.
let t_loop = a_d * gmc_s * $rload_value * 5.6
let fl_khz_est = (1 + t_loop) / (2 * pi * tau) / 1e3
let loop_mag = mag(icorr_ac / vin) * $rload_value * 5.6
let loop_phase = cph(icorr_ac / vin) * 180 / pi
meas ac fc when loop_mag=1 fall=1
meas ac phase_c find loop_phase at=fc
let fc_khz = fc / 1e3
let pm_deg = 180 + phase_c
echo "a_d = $&a_d"
echo "rint_mohm = $&rint_mohm"
echo "fp_hz = $&fp"
echo "tau_us = $&tau_us"
echo "ceq_pf = $&ceq_pf"
echo "gmc_ms = $&gmc_ms"
echo "t_loop = $&t_loop"
echo "fl_khz_est = $&fl_khz_est"
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"

* CAPACITANCE ADDED AT THE CORRECTION NODE
alter @vdiff[acmag] = 0
alter @iprobe[acmag] = 1
alter @iprober[acmag] = 1
ac lin 1 100meg 100meg
let cload_doc = imag(1 / v(corrp)) / (2 * pi * 1e8)
let cload_ref = imag(1 / v(refload)) / (2 * pi * 1e8)
let ccorr = (cload_doc - cload_ref) * 1e15
echo "ccorr_ff = $&ccorr"

* CAPACITANCE AT THE SENSE INPUT
alter @vdiff[acmag] = 0.5
alter @iprobe[acmag] = 0
alter @iprober[acmag] = 0
ac lin 1 400meg 400meg
let csense = imag(-i(vdiff) / v(sensep)) / (2 * pi * 4e8) * 1e15
echo "csense_ff = $&csense"

* LARGE-SIGNAL TRANSFER AND OFFSET
dc vdiff -0.06 0.06 0.0001
let vin_dc = 2 * v(sensep) - 2 * v(cm)
let vout_dc = v(xdut.drainp) - v(xdut.drainn)
let icorr = i(vloadn) - i(vloadp)
meas dc vin_damc_zero find vin_dc when vout_dc=0
meas dc vin_corr_zero find vin_dc when icorr=0
meas dc vin_100p find vin_dc when icorr=100u
meas dc vin_100n find vin_dc when icorr=-100u
meas dc vin_200p find vin_dc when icorr=200u
meas dc vin_200n find vin_dc when icorr=-200u
let vsd_tail_corr_dc = v(vdd) - v(xdut.tail_corr)
meas dc gmc_tail_vsd_200ua find vsd_tail_corr_dc when icorr=200u
meas dc icorr_hi find icorr at=0.06
meas dc icorr_lo find icorr at=-0.06
let damc_vos_mv = vin_damc_zero * 1e3
let doc_vos_mv = vin_corr_zero * 1e3
* Sense difference that 100 and 200 uA of correction cost (10 and 20 uA of light)
let res100_up = vin_100p - vin_corr_zero
let res100_down = vin_corr_zero - vin_100n
let vres_100ua_mv = (res100_up + res100_down + abs(res100_up - res100_down)) / 2 * 1e3
let res200_up = vin_200p - vin_corr_zero
let res200_down = vin_corr_zero - vin_200n
let vres_200ua_mv = (res200_up + res200_down + abs(res200_up - res200_down)) / 2 * 1e3
let icorr_max_ua = (icorr_hi - icorr_lo - abs(icorr_hi + icorr_lo)) / 2 * 1e6
* The chain is non-inverting, so the loop is negative when a positive sense difference
* drives more current into corrn (feedback_sign = 1).
let feedback_sign = icorr_hi / abs(icorr_hi)
echo "damc_vos_mv = $&damc_vos_mv"
echo "doc_vos_mv = $&doc_vos_mv"
echo "vres_100ua_mv = $&vres_100ua_mv"
echo "vres_200ua_mv = $&vres_200ua_mv"
echo "icorr_max_ua = $&icorr_max_ua"
echo "gmc_tail_vsd_200ua = $&gmc_tail_vsd_200ua"
echo "feedback_sign = $&feedback_sign"
.endc
.end
