.subckt bias iref vbp vcas vdd vss

* REFERENCE MIRROR
XMN1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 uA/um
XMN2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS REFERENCE
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA/um, as every tail
XC1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* CASCODE REPLICA
* The replica runs at about eight times the density of the TIA cascode, so vcas
* sits one cascode VGS plus roughly the input device's VDSAT above ground. Its
* feed resistor makes the current follow supply and sheet resistance as the TIA
* current does.
XR1 vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=39.3 ; 40 kOhm, 24 uA
XM1 vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XC2 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF

* WIRES
Cw_iref iref vss 5f ; wire estimate
Cw_vbp vbp vss 50f ; wire estimate
Cw_vcas vcas vss 20f ; wire estimate
.ends bias
