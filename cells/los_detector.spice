.subckt los_detector tapp tapn vbn vbp en los_raw vdd vss

* TAP FOLLOWERS
* Each follower sits in its own well tied to its source, so its gate adds about 2 fF to the tap.
XMFTP fp pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; 4.3 uA
XMFTN fn pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMFP vss tapp fp fp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN vss tapn fn fn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AC COUPLING
XCCP ap fp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCCN an fn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRBP ap vr vss sky130_fd_pr__res_high_po_0p35 l=250 ; 250 kOhm, corner 0.85 MHz at low R and C
XRBN an vr vss sky130_fd_pr__res_high_po_0p35 l=250

* GAIN BIAS
* The stage currents come from a beta multiplier, I = Vt ln(8) / R_B, so gm R_S and gm R_L
* hold over process and temperature and the stage gains are resistor ratios.
XMQA qa qa vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2.9 uA
XMQB pq qa rb vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=99.48 ps=124.35
XRB rb vss vss sky130_fd_pr__res_high_po_0p35 l=25.5 ; R_B
XMQC pq pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQD qa pq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSUP su vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSUN su qa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU pq su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSH pq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQL qa enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tails held off in power-down

* GAIN STAGES
XMT1A s1a qa vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 ; 11 uA
XMT1B s1b qa vss vss sky130_fd_pr__nfet_01v8 w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
XM1A o1b ap s1a vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1B o1a an s1b vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRS1 s1a s1b vss sky130_fd_pr__res_high_po_0p35 l=10 ; 2 R_S
XRL1A vdd o1a vss sky130_fd_pr__res_high_po_0p35 l=59 ; R_L
XRL1B vdd o1b vss sky130_fd_pr__res_high_po_0p35 l=59
XMT2A s2a qa vss vss sky130_fd_pr__nfet_01v8 w=76 l=1 nf=8 ad=11.02 as=13.775 pd=80.16 ps=100.2 ; 19 uA
XMT2B s2b qa vss vss sky130_fd_pr__nfet_01v8 w=76 l=1 nf=8 ad=11.02 as=13.775 pd=80.16 ps=100.2
XM2A o2b o1a s2a vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2B o2a o1b s2b vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRS2 s2a s2b vss sky130_fd_pr__res_high_po_0p35 l=5.5
* In power-down the sources sit at vdd, so no floating source drifts into o1a and o1b
* through the gates; each switch adds under 1 fF to its source.
XMS2A s2a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2B s2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRL2A vdd o2a vss sky130_fd_pr__res_high_po_0p35 l=39
XRL2B vdd o2b vss sky130_fd_pr__res_high_po_0p35 l=39

* SECOND AC COUPLING
XCCA xa o2a sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCCB xb o2b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRXA xa vr vss sky130_fd_pr__res_high_po_0p35 l=250 ; 250 kOhm
XRXB xb vr vss sky130_fd_pr__res_high_po_0p35 l=250

* THRESHOLD
XMTN1 tnd vbn tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN2 tn1 vbn tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN3 tn2 vbn tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN4 tn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTS tn en tnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTH t4 tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA
XRH1 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=9.6
XRA1 t3 vr vss sky130_fd_pr__res_high_po_0p35 l=30.9
XRA2 vr t1 vss sky130_fd_pr__res_high_po_0p35 l=30.9
XRH2 t1 t0 vss sky130_fd_pr__res_high_po_0p35 l=9.6
XRCM t0 vss vss sky130_fd_pr__res_high_po_0p35 l=186
XMSDP rp present t4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSDN rn present t0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSAP rp los_raw t3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSAN rn los_raw t1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RECTIFIERS
XMRTS ssig qa vss vss sky130_fd_pr__nfet_01v8 w=8 l=4.6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.7 uA
XMRSA vdd xa ssig vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRSB vdd xb ssig vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCFS vdd ssig vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF
XMRTR srep qa vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2.8 uA
XMRRA vdd rp srep vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRRB vdd rn srep vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCFR vdd srep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RIPPLE FILTERS
XRFS1 ssig sf1 vss sky130_fd_pr__res_high_po_0p35 l=400 ; 400 kOhm
XCFS1 vdd sf1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.25 pF
XRFS2 sf1 sfil vss sky130_fd_pr__res_high_po_0p35 l=100
XCFS2 vdd sfil vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRFR1 srep rf1 vss sky130_fd_pr__res_high_po_0p35 l=400
XCFR1 vdd rf1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRFR2 rf1 rfil vss sky130_fd_pr__res_high_po_0p35 l=100
XCFR2 vdd rfil vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPARATOR
XMCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 5 uA
XMCS c1 sfil ct ct sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMCR cd rfil ct ct sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMCLD cd cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLO c1 cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP present_raw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 4.4 uA
XMON present_raw c1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDP present_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; held at vdd in power-down
XMPDC c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
XMNP1 los_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 los_raw present_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN1 los_raw present_raw stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP present los_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN present los_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
Cw_fp fp vss 3f ; wire estimate
Cw_fn fn vss 3f ; wire estimate
Cw_o1a o1a vss 3f ; wire estimate
Cw_o1b o1b vss 3f ; wire estimate
Cw_o2a o2a vss 3f ; wire estimate
Cw_o2b o2b vss 3f ; wire estimate
Cw_xa xa vss 3f ; wire estimate
Cw_xb xb vss 3f ; wire estimate
Cw_vr vr vss 5f ; wire estimate
.ends los_detector
