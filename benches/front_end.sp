Receiver with the DOC loop opened at its sense inputs

* SUPPLIES AND REFERENCE
Vdd vdd 0 dc {vdd}
Vpd vpd 0 dc {vpd}
Iref 0 iref dc 20u
Rref iref 0 5Meg
Cref iref 0 1p

* PHOTODIODE AT THE AVERAGE LIGHT
Ipd vpd pd dc 10u ac 1
Cpd pd vpd 200f
Rpd pd iin 50

* RECEIVER WITH ITS DOC LOOP OPENED
* The DOC loop senses the servo below rather than outp and outn.
.include cells/lane.spice
Xref iref vbn 0 bias_ref
Xbias vbn vdd vbp vcas sleep clamp vdd 0 bias_lane
Xpath iin vpd outp outn c1p c1n c2p c2n tia_sig tia_dum vbp vcas sleep clamp vdd 0 signal_path
Xdoc sense_p sense_n corr_p corr_n vbp vdd 0 doc_loop
Vcorr_p corr_p c1p 0
Vcorr_n corr_n c1n 0
Cload_p outp 0 20f
Cload_n outn 0 20f
Itest c1p c1n dc 0 ac 0 ; test current for the correction transimpedance

* SENSE SERVO
* Feeds the DOC loop the output difference 50 times over at the outputs' own level, so the
* loop settles as in the receiver while the output stays within a fraction of a millivolt.
* The 1 F capacitor holds the difference in every AC and noise analysis, which opens the loop.
Eerror error 0 outp outn 1
Rerror error held 1g
Cerror held 0 1
Bsense_p sense_p 0 v = (v(outp) + v(outn)) / 2 + 25 * v(held)
Bsense_n sense_n 0 v = (v(outp) + v(outn)) / 2 - 25 * v(held)
.options sparse

.control
set num_threads=1

* OPERATING POINT AT 10 UA
op
let icorr_ua = (i(vcorr_n) - i(vcorr_p)) * 1e6
let sense_mv = (v(sense_p) - v(sense_n)) * 1e3
let output_mv = (v(outp) - v(outn)) * 1e3
let sense_cm = (v(outp) + v(outn)) / 2
let corr_level = (v(c1p) + v(c1n)) / 2
let tia_offset_mv = (v(tia_dum) - v(tia_sig)) * 1e3
echo "icorr_op_ua = $&icorr_ua"
echo "doc_sense_mv = $&sense_mv"
echo "output_offset_mv = $&output_mv"
echo "sense_cm = $&sense_cm"
echo "corr_level = $&corr_level"
echo "tia_offset_mv = $&tia_offset_mv"

* STAGE RESPONSES
* TIA pair to its output difference, then each stage's output difference over its input's
ac dec 40 1meg 3g
let d0 = v(tia_dum) - v(tia_sig)
let d1 = v(c1p) - v(c1n)
let d2 = v(c2p) - v(c2n)
let d3 = v(xpath.c3p) - v(xpath.c3n)
let d4 = v(outp) - v(outn)
let h1 = d1 / d0
let h2 = d2 / d1
let h3 = d3 / d2
let h4 = d4 / d3
set wr_singlescale
wrdata front_stages.txt d0 h1 h2 h3 h4
let zt = db(d4)
meas ac zt_open_dbohm find zt at=10e6

* CORRECTION TRANSIMPEDANCE
* 0.5 A taken from c1p into c1n is a correction difference of 1 A. It lowers the output,
* so the figure is the negative of the response.
alter @ipd[acmag] = 0
alter @itest[acmag] = 0.5
ac lin 1 1k 1k
let zcorr_kohm = -real(v(outp) - v(outn)) / 1e3
echo "zcorr_kohm = $&zcorr_kohm"

* NOISE REFERRED TO THE PHOTOCURRENT
alter @itest[acmag] = 0
alter @ipd[acmag] = 1
noise v(outp,outn) Ipd dec 20 10k 10G
setplot previous
wrdata front_noise.txt inoise_spectrum
.endc
.end
