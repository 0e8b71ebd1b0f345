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

* RECEIVER BLOCKS
* The receiver's own blocks and wire estimates, except that the DOC loop senses the servo
* below rather than outp and outn. Keep this in step with cells/receiver.spice.
Xrail vdd vdd_tia 0 rail_filter
Xbias iref vbp vcas vdd 0 bias
Xtia_sig iin tia_sig vcas vdd_tia 0 tia
Xtia_dum in_dum tia_dum vcas vdd_tia 0 tia
Xcdum in_dum vpd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xcell1 tia_dum tia_sig c1p c1n vbp vdd 0 limiter_input
Xcell2 c1p c1n c2p c2n vbp vdd 0 limiter_cell
Xcell3 c2p c2n c3p c3n vbp vdd 0 limiter_cell
Xbuffer c3p c3n outp outn vbp vdd 0 cml_buffer
Xdoc sense_p sense_n corr_p corr_n vbp vdd 0 doc_loop
Vcorr_p corr_p c1p 0
Vcorr_n corr_n c1n 0
Cw_iin iin 0 5f
Cw_in_dum in_dum 0 5f
Cw_tia_sig tia_sig 0 10f
Cw_tia_dum tia_dum 0 10f
Cw_c1p c1p 0 25f
Cw_c1n c1n 0 25f
Cw_c2p c2p 0 5f
Cw_c2n c2n 0 5f
Cw_c3p c3p 0 5f
Cw_c3n c3n 0 5f
Cw_outp outp 0 25f
Cw_outn outn 0 25f
Cw_vbp vbp 0 40f
Cw_vcas vcas 0 20f
Cw_vdd_tia vdd_tia 0 20f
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
let d3 = v(c3p) - v(c3n)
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
