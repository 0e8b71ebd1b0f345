.subckt bias_ref iref vbn vss

* REFERENCE DIODE
XMN1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 4 uA/um

* GATE LINE FILTER
* Both lanes hang their mirror gates on vbn. The filter keeps one lane's switching and
* supply kicks, coupled through its mirror's overlap, off the other lane's reference.
XR1 iref vbn vss sky130_fd_pr__res_high_po_0p35 l=19.6 ; 20 kOhm, no DC current
XC1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 1.9 pF, 40 ns with R1

* WIRES
Cw_iref iref vss 5f ; wire estimate
.ends bias_ref
