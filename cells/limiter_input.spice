.subckt limiter_input inp inn outp outn vbp vdd vss

* TAIL
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  ; 0.5 mA

* INPUT PAIR
XMINP outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  ; gm/ID 6.3 at 8 uA/um
XMINN outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* LOADS
* The correction transconductor adds about 125 uA to each load, so these are smaller than
* in limiter_cell to keep the output CM near 0.46 V.
XRLOADP outp vss vss sky130_fd_pr__res_high_po_1p41 l=4.43  ; 1.3 kohm, 375 uA with the correction current
XRLOADN outn vss vss sky130_fd_pr__res_high_po_1p41 l=4.43

* NEUTRALIZATION
* The crossed capacitors cancel the pair's gate-drain overlap, which the stage gain
* would otherwise multiply into the previous stage's load.
XCNP inp outp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  ; 14 fF
XCNN inn outn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* WIRE ESTIMATES
Cw_tail tail vss 3f  ; wire estimate
Cw_outp outp vss 3f  ; wire estimate
Cw_outn outn vss 3f  ; wire estimate

.ends
