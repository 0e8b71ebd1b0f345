.subckt doc_loop sensep sensen corrp corrn vbp vdd vss

* INTEGRATING RESISTORS
XRIP1 sensep rintp_1 vss sky130_fd_pr__res_high_po_0p35 l=367 ; 3.65 MOhm a side in ten segments
XRIP2 rintp_1 rintp_2 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP3 rintp_2 rintp_3 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP4 rintp_3 rintp_4 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP5 rintp_4 rintp_5 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP6 rintp_5 rintp_6 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP7 rintp_6 rintp_7 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP8 rintp_7 rintp_8 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP9 rintp_8 rintp_9 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIP10 rintp_9 gatep vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN1 sensen rintn_1 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN2 rintn_1 rintn_2 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN3 rintn_2 rintn_3 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN4 rintn_3 rintn_4 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN5 rintn_4 rintn_5 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN6 rintn_5 rintn_6 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN7 rintn_6 rintn_7 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN8 rintn_7 rintn_8 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN9 rintn_8 rintn_9 vss sky130_fd_pr__res_high_po_0p35 l=367
XRIN10 rintn_9 gaten vss sky130_fd_pr__res_high_po_0p35 l=367

* DAMC PAIR
* Standard-threshold devices on purpose. A low-threshold pair leaves its drains under 0.1 V
* of VSD at ff and 100 C and loses half its gain there. Both pairs have their wells on
* their own tails.
XMDP drainp gatep tail_damc tail_damc sky130_fd_pr__pfet_01v8 w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54 ; weak inversion at 5.5 uA, WL 600 for offset
XMDN drainn gaten tail_damc tail_damc sky130_fd_pr__pfet_01v8 w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54
XMDT tail_damc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 11 uA, a narrow tail runs above 2.5 uA/um
* The drains sit near 0.78 V rather than 0.6 V, which buys A_d. The correction tail
* still keeps 0.37 V of VSD at ss, 0 C and 1.71 V.
XRLP drainp vss vss sky130_fd_pr__res_high_po_0p35 l=148 ; A_d 13.5
XRLN drainn vss vss sky130_fd_pr__res_high_po_0p35 l=148

* MILLER CAPACITORS
* Eight 30 um units a side for the common-centroid array. Bottom plates face the gates,
* where their substrate capacitance only adds to C_eq.
XCMP1 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP2 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP3 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP4 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP5 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP6 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP7 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMP8 drainp gatep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN1 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN2 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN3 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN4 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN5 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN6 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN7 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCMN8 drainn gaten sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CORRECTION PAIR
* Crossed: the sensep side drains into corrn, which makes the loop negative.
XMCP corrn drainp tail_corr tail_corr sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06 ; 1.23 mS at 125 uA each
XMCN corrp drainn tail_corr tail_corr sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
XMCT tail_corr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=143.1 ps=163.8 ; 350 uA, holds the loop at 20 uA of steady light

* WIRE LOADS
Cw_sensep sensep vss 10f ; wire estimate
Cw_sensen sensen vss 10f ; wire estimate
Cw_gatep gatep vss 20f ; wire estimate
Cw_gaten gaten vss 20f ; wire estimate
Cw_drainp drainp vss 20f ; wire estimate
Cw_drainn drainn vss 20f ; wire estimate
Cw_tail_damc tail_damc vss 3f ; wire estimate
Cw_tail_corr tail_corr vss 5f ; wire estimate
Cw_corrp corrp vss 15f ; wire estimate
Cw_corrn corrn vss 15f ; wire estimate
Cw_vbp vbp vss 5f ; wire estimate
.ends doc_loop
