.subckt rail_filter vdd sleep vdd_tia vss

* POWER-DOWN SWITCH
* On the supply side, so the filter also smooths what the switch adds.
* High threshold because the standard device leaked 16 uA off at ff, 100 C, 1.89 V, through
* both TIAs into their input clamps. This one leaks 6 nA there and needs a fifth more width.
XMS1 feed sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 ; 11 to 15 mV at 0.9 to 1.5 mA

* SERIES RESISTOR
XR1 feed vdd_tia vss sky130_fd_pr__res_high_po_5p73 l=5.77 ; 400 Ohm each, 100 Ohm as four
XR2 feed vdd_tia vss sky130_fd_pr__res_high_po_5p73 l=5.77
XR3 feed vdd_tia vss sky130_fd_pr__res_high_po_5p73 l=5.77
XR4 feed vdd_tia vss sky130_fd_pr__res_high_po_5p73 l=5.77

* MOS CAPACITOR
XC1 vss vdd_tia vss vss sky130_fd_pr__nfet_01v8 w=300 l=5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 ; 11.7 pF each, 47 pF as four
XC2 vss vdd_tia vss vss sky130_fd_pr__nfet_01v8 w=300 l=5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
XC3 vss vdd_tia vss vss sky130_fd_pr__nfet_01v8 w=300 l=5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
XC4 vss vdd_tia vss vss sky130_fd_pr__nfet_01v8 w=300 l=5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28

Cw_vdd_tia vdd_tia vss 20f ; wire estimate
Cw_feed feed vss 10f ; wire estimate
.ends rail_filter
