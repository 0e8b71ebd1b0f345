.subckt lane iin vpd outp outn los_raw vbn en vdd vss
Xbias vbn en vbp vcas sleep clamp vdd vss bias_lane
Xpath iin vpd outp outn c1p c1n c2p c2n tia_sig tia_dum vbp vcas sleep clamp vdd vss signal_path

* DC-OFFSET CANCELLATION
Xdoc outp outn c1p c1n vbp vdd vss doc_loop

* LOSS OF SIGNAL
Xlos tia_sig tia_dum vbn vbp en los_raw vdd vss los_detector

* WIRE ESTIMATES
Cw_vbn vbn vss 10f
Cw_en en vss 5f
Cw_tia_sig tia_sig vss 3f ; tap branch to the detector
Cw_tia_dum tia_dum vss 3f
Cw_los_raw los_raw vss 5f
Cw_sleep sleep vss 20f
Cw_clamp clamp vss 10f
.ends lane

* Everything but the lane bias and the DOC loop, so that a bench can open the loop at its sense inputs.
.subckt signal_path iin vpd outp outn c1p c1n c2p c2n tia_sig tia_dum vbp vcas sleep clamp vdd vss

* SUPPLY
Xrail vdd sleep vdd_tia vss rail_filter

* PSEUDO-DIFFERENTIAL TIA PAIR
Xtia_sig iin tia_sig vcas clamp vdd_tia vss tia
Xtia_dum in_dum tia_dum vcas clamp vdd_tia vss tia
* dummy input: 2 fF/um^2 on (w + 0.15)(l + 0.15) gives 200 fF, the bench photodiode's value
Xcdum in_dum vpd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* LIMITER AND BUFFER
* the signal TIA falls with light, so it drives the inverting input and outp - outn rises with light
Xcell1 tia_dum tia_sig c1p c1n vbp vdd vss limiter_input
Xcell2 c1p c1n c2p c2n vbp vdd vss limiter_cell
Xcell3 c2p c2n c3p c3n vbp vdd vss limiter_cell
Xbuffer c3p c3n outp outn vbp vdd vss cml_buffer

* WIRE ESTIMATES
Cw_iin iin vss 5f
Cw_in_dum in_dum vss 5f
Cw_tia_sig tia_sig vss 10f
Cw_tia_dum tia_dum vss 10f
Cw_c1p c1p vss 25f
Cw_c1n c1n vss 25f
Cw_c2p c2p vss 5f
Cw_c2n c2n vss 5f
Cw_c3p c3p vss 5f
Cw_c3n c3n vss 5f
Cw_outp outp vss 25f
Cw_outn outn vss 25f
Cw_vbp vbp vss 40f
Cw_vcas vcas vss 20f
Cw_vdd_tia vdd_tia vss 20f
.ends signal_path
