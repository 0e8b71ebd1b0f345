.subckt tia in out vcas clamp vdd_tia vss

* GAIN STAGE
XM1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 15 uA/um, gm 7.5 mS
XM2 out vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 ; 6 uA/um for a low VDSAT

* LOAD AND FEEDBACK
XR1 vdd_tia out vss sky130_fd_pr__res_high_po_1p41 l=7.47 ; 2 kOhm, 0.6 mA
XR2 out in vss sky130_fd_pr__res_high_po_0p69 l=20.1 ; 10 kOhm
XC1 out in sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 ; 3 fF, overshoot 5 % at ss_cold

* Even the low-threshold input device needs about 0.77 V of VGS at ss_cold, so a
* standing 8 uA through R_F holds the output about 0.09 V below the gate, which keeps
* cell 1's tail above 0.25 V there. The same current lowers the output when hot, where
* 20 uA of light leaves little room under the input device and its cascode, so the
* pull-up is no stronger than ss_cold needs.
XR3 vdd_tia in vss sky130_fd_pr__res_high_po_0p35 l=88.5 ; 90 kOhm

* POWER-DOWN PULL-DOWN
* Sinks the photocurrent while the rail is open, so the input stays below vpd. Both TIAs
* carry one, so the pair's inputs see the same added capacitance.
XM3 in clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA at 12 to 24 mV, 1 fF when off

* WIRES
Cw_in in vss 3f ; wire estimate
Cw_mid mid vss 1f ; wire estimate
Cw_out out vss 3f ; wire estimate
.ends tia
