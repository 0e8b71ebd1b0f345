DOC loop with its correction outputs held at cell 1's level

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 20u
Rref iref 0 5Meg
Cref iref 0 1p
Xref iref vbn 0 bias_ref
Xbias vbn vdd vbp vcas sleep clamp vdd 0 bias_lane

* SENSE DRIVE
* The sense nodes sit at the buffer's output level {sense_cm}, and the correction outputs at
* cell 1's level {corr_level}, both from the front_end bench at this corner.
Vcm cm 0 {sense_cm}
Vdiff sensep cm dc 0 ac 0.5
Eneg sensen cm sensep cm -1

* HELD OUTPUTS
Vheld_p corrp 0 {corr_level}
Vheld_n corrn 0 {corr_level}
Vtarget target 0 {icorr_op} ; the front end's correction current at 10 uA of light, carried as a voltage

* LOOP UNDER TEST
XDUT sensep sensen corrp corrn vbp vdd 0 doc_loop

.control
set num_threads=1

* STATIC CURVE
* Current into corrn less current into corrp, against the sense difference
dc vdiff -0.06 0.06 0.0001
let sense = v(sensep) - v(sensen)
let icorr = i(vheld_n) - i(vheld_p)
set wr_singlescale
wrdata doc_static.txt sense icorr
meas dc icorr_hi find icorr at=0.06
meas dc icorr_lo find icorr at=-0.06
let icorr_op = v(target)
meas dc sense_op find sense when icorr=icorr_op
let icorr_hi_ua = icorr_hi * 1e6
let icorr_lo_ua = icorr_lo * 1e6
let sense_op_mv = sense_op * 1e3
echo "icorr_hi_ua = $&icorr_hi_ua"
echo "icorr_lo_ua = $&icorr_lo_ua"
echo "sense_op_mv = $&sense_op_mv"
let vdiff_op = sense_op / 2

* INTEGRATOR AT THE OPERATING POINT
alter vdiff dc = $&vdiff_op
op
let icorr_check_ua = (i(vheld_n) - i(vheld_p)) * 1e6
echo "icorr_at_op_ua = $&icorr_check_ua"
ac dec 20 1 1meg
let ydoc = (i(vheld_n) - i(vheld_p)) / (v(sensep) - v(sensen))
let ydoc_ms = mag(ydoc) * 1e3
let ydoc_db = db(ydoc)
let ydoc_deg = cph(ydoc) * 180 / pi
meas ac y0_ms find ydoc_ms at=1
meas ac y0_db find ydoc_db at=1
let corner_db = y0_db - 3
meas ac fp_hz when ydoc_db=corner_db fall=1
meas ac deg_50khz find ydoc_deg at=50e3
echo "ydoc_ms = $&y0_ms"
echo "fp_hz = $&fp_hz"
echo "ydoc_deg_50khz = $&deg_50khz"
.endc
.end
