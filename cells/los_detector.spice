.subckt los_detector tapp tapn vbp en los_raw vdd vss

* TAP FOLLOWERS
* Each follower sits in its own well tied to its source, so its gate adds about 2 fF to the tap.
XMFTP fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 6 uA
XMFTN fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMFP vss tapp fp fp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN vss tapn fn fn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AC COUPLING
* The tap carries cell 3's untrimmed offset, as large as the threshold, so the DC is cut here.
XCCP ap fp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCCN an fn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRBP ap t0 vss sky130_fd_pr__res_high_po_0p35 l=250 ; 250 kOhm, corner 0.85 MHz at low R and C
XRBN an t0 vss sky130_fd_pr__res_high_po_0p35 l=250

* THRESHOLD
* I_th through resistors of the cells' kind, so the threshold follows their I*R. The replica
* rectifier reads the outer taps (deassert level) while los_raw is high and the inner ones
* after. Its centre vr biases the rectifiers' inputs and its foot t0 the gain stage's, both
* AC-coupled, so neither carries DC current.
* The rectifiers work close to square law at these levels, which roughly doubles the hysteresis
* in dB over the ratio of the taps. The step is kept small for that reason.
XMTH t4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6.6 uA
XRH1 t4 t3 vss sky130_fd_pr__res_high_po_1p41 l=7.5 ; 2.0 kOhm, about 2.7 dB of hysteresis at tt
XRA1 t3 vr vss sky130_fd_pr__res_high_po_1p41 l=61.3 ; 14.4 kOhm, assert near 2.8 uApp at tt
XRA2 vr t1 vss sky130_fd_pr__res_high_po_1p41 l=61.3
XRH2 t1 t0 vss sky130_fd_pr__res_high_po_1p41 l=7.5
XRCM t0 vss vss sky130_fd_pr__res_high_po_0p35 l=21.2 ; 21.2 kOhm, t0 near 0.14 V and vr near 0.25 V
XMSDP rp los_raw t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDN rn los_raw t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAP rp present t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSAN rn present t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GAIN STAGE
* Biased from t0, near 0.14 V, to leave the tails their headroom. The output rests near 0.7 V,
* which the AC coupling after it allows.
* The pair is short and wide, close to weak inversion, for a gain of about 5.3 from the tap at
* 10 MHz. Each dB here lowers the rectifier and comparator offsets seen from the tap, which set
* the spread of the assert level under mismatch.
XMGTA gsa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; 16 uA
XMGTB gsb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMGP ga ap gsa gsa sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMGN gb an gsb gsb sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XRGD gsa gsb vss sky130_fd_pr__res_high_po_0p69 l=3.2 ; 2 kOhm
XRGA ga vss vss sky130_fd_pr__res_high_po_0p69 l=94 ; 45 kOhm
XRGB gb vss vss sky130_fd_pr__res_high_po_0p69 l=94

* SECOND AC COUPLING
* The gain stage's output level rests on its own tail currents, which no replica can match to
* a millivolt. Cut here, both rectifiers sit on vr and compare their own drops alone.
XCCA xa ga sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCCB xb gb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRXA xa vr vss sky130_fd_pr__res_high_po_0p35 l=250 ; 250 kOhm
XRXB xb vr vss sky130_fd_pr__res_high_po_0p35 l=250

* RECTIFIERS
* The common source follows the lower gate, fast down and slewing up at 4 uA into its capacitor.
XMRTS ssig vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA, long for matching
XMRSA vss xa ssig ssig sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRSB vss xb ssig ssig sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCFS vss ssig vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF
XMRTR srep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRRA vss rp srep srep sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRRB vss rn srep srep sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCFR vss srep vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RIPPLE FILTERS
* The rectified level dips at every run of bits. Left in, the dips trip the comparator early
* and eat into the hysteresis, so both levels are averaged over about 50 ns.
XRFS ssig sfil vss sky130_fd_pr__res_high_po_0p35 l=50 ; 50 kOhm
XCFFS vss sfil vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1 pF
XRFR srep rfil vss sky130_fd_pr__res_high_po_0p35 l=50
XCFFR vss rfil vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPARATOR
* The rectified levels sit near 0.7 V, so the pair is of low threshold to keep its tail out of
* triode at ff_cold.
XMB1 nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=4.18 ps=4.18 ; 4 uA
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCT ct nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA
XMCS cd sfil ct vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; large, for its offset
XMCR c1 rfil ct vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCLD cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, for its offset
XMCLO c1 cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP present_raw c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 uA at balance
XMON present_raw nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Left floating in power-down, c1 leaked to a microvolt over vdd, so it is held there.
XMPDC c1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* en low forces los_raw high while the stages above float.
XMNP1 los_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 los_raw present_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN1 los_raw present_raw stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP present los_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN present los_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
Cw_fp fp vss 3f ; wire estimate
Cw_fn fn vss 3f ; wire estimate
Cw_ga ga vss 3f ; wire estimate
Cw_gb gb vss 3f ; wire estimate
Cw_xa xa vss 3f ; wire estimate
Cw_xb xb vss 3f ; wire estimate
Cw_vr vr vss 5f ; wire estimate
.ends los_detector
