.subckt limiter_cell inp inn outp outn vbp vdd vss

* TAIL
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  ; 0.5 mA

* INPUT PAIR
XMINP outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  ; gm/ID 7 at 6 uA/um
XMINN outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* LOADS
XRLOADP outp vss vss sky130_fd_pr__res_high_po_1p41 l=8.33  ; 2.2 kohm, output CM 0.54 V
XRLOADN outn vss vss sky130_fd_pr__res_high_po_1p41 l=8.33

* NEUTRALIZATION
* The crossed capacitors cancel the pair's gate-drain overlap, which the stage gain
* would otherwise multiply into the previous stage's load.
XCNP inp outp sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88  ; 18 fF
XCNN inn outn sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88

* WIRE ESTIMATES
Cw_tail tail vss 3f  ; wire estimate
Cw_outp outp vss 3f  ; wire estimate
Cw_outn outn vss 3f  ; wire estimate

.ends
