.subckt bias_lane vbn en vbp vcas sleep clamp vdd vss

* ENABLE
* sleep, high in power-down, drives the switches of the signal path; run drives the ones here.
XMI1P sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the n width for even edges
XMI1N sleep en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rail switch gate, 0.5 pF in a few ns
XMI2P run sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMI1P
XMI2N run sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LANE MIRROR
XMN2 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA, as the reference diode
XMS1 vbp run mirror vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 mV when on, tails move by 0.05 %

* PMOS REFERENCE
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA/um, as every tail
XC1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
XMS2 vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no current to carry, picoamperes of leakage

* CASCODE REPLICA
* The replica runs at about eight times the density of the TIA cascode, so vcas
* sits one cascode VGS plus roughly the input device's VDSAT above ground. Its
* feed resistor makes the current follow supply and sheet resistance as the TIA
* current does.
XMS3 feed sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 mV when on, vcas 2.5 mV lower
XR1 feed vcas vss sky130_fd_pr__res_high_po_0p35 l=39.3 ; 40 kOhm, 24 uA
XM1 vcas vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XC2 vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF
XMS4 vcas sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no current to carry, picoamperes of leakage

* INPUT CLAMP
* clamp holds both TIA inputs at vss in power-down and after it until vcas is up. Released
* with sleep, an input rose up to 0.19 V over vpd on wake-up, pulled up through R_F by an
* output whose cascode was still off. run sets it at once on the way down.
XMC1P clamp vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so vcas trips it early
XMC2P clamp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1N clamp vcas stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2N stack run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
Cw_vbn vbn vss 5f ; wire estimate
Cw_vbp vbp vss 50f ; wire estimate
Cw_vcas vcas vss 20f ; wire estimate
Cw_sleep sleep vss 10f ; wire estimate
Cw_clamp clamp vss 5f ; wire estimate
.ends bias_lane
