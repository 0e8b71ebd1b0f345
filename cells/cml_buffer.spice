.subckt cml_buffer inp inn outp outn vbp vdd vss

* TAIL
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2  ; 1 mA

* INPUT PAIR
XMINP outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  ; gm/ID 5.3 at 12 uA/um
XMINN outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* LOADS
XRLOADP outp common vss sky130_fd_pr__res_high_po_5p73 l=10.18  ; 650 ohm, 650 mV swing
XRLOADN outn common vss sky130_fd_pr__res_high_po_5p73 l=10.18
XRCOMMONA common vss vss sky130_fd_pr__res_high_po_5p73 l=2.24  ; two 200 ohm in parallel lift the output CM to 0.41 V
XRCOMMONB common vss vss sky130_fd_pr__res_high_po_5p73 l=2.24

* NEUTRALIZATION
* The crossed capacitors are more than twice the pair's gate-drain overlap. With the
* buffer's gain of 1.1 to 1.7 each one takes up to two thirds of its value off cell 3's
* load, whose pole sets the limiter's bandwidth at ff, 100 C and high resistors.
XCNP inp outp sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64  ; 28 fF
XCNN inn outn sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64

* WIRE ESTIMATES
Cw_tail tail vss 3f  ; wire estimate
Cw_outp outp vss 8f  ; wire estimate
Cw_outn outn vss 8f  ; wire estimate
Cw_common common vss 3f  ; wire estimate

.ends
