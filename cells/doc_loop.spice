.subckt doc_loop sensep sensen corrp corrn vbp vdd vss

* INTEGRATING RESISTORS
XRIP1 sensep rintp_1 vss sky130_fd_pr__res_high_po_0p35 l=159.565 ; 3.65 MOhm a side in 23 strips interleaved with the other side
XRIP2 rintp_1 rintp_2 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP3 rintp_2 rintp_3 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP4 rintp_3 rintp_4 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP5 rintp_4 rintp_5 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP6 rintp_5 rintp_6 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP7 rintp_6 rintp_7 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP8 rintp_7 rintp_8 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP9 rintp_8 rintp_9 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP10 rintp_9 rintp_10 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP11 rintp_10 rintp_11 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP12 rintp_11 rintp_12 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP13 rintp_12 rintp_13 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP14 rintp_13 rintp_14 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP15 rintp_14 rintp_15 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP16 rintp_15 rintp_16 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP17 rintp_16 rintp_17 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP18 rintp_17 rintp_18 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP19 rintp_18 rintp_19 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP20 rintp_19 rintp_20 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP21 rintp_20 rintp_21 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP22 rintp_21 rintp_22 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIP23 rintp_22 gatep vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN1 sensen rintn_1 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN2 rintn_1 rintn_2 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN3 rintn_2 rintn_3 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN4 rintn_3 rintn_4 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN5 rintn_4 rintn_5 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN6 rintn_5 rintn_6 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN7 rintn_6 rintn_7 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN8 rintn_7 rintn_8 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN9 rintn_8 rintn_9 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN10 rintn_9 rintn_10 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN11 rintn_10 rintn_11 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN12 rintn_11 rintn_12 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN13 rintn_12 rintn_13 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN14 rintn_13 rintn_14 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN15 rintn_14 rintn_15 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN16 rintn_15 rintn_16 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN17 rintn_16 rintn_17 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN18 rintn_17 rintn_18 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN19 rintn_18 rintn_19 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN20 rintn_19 rintn_20 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN21 rintn_20 rintn_21 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN22 rintn_21 rintn_22 vss sky130_fd_pr__res_high_po_0p35 l=159.565
XRIN23 rintn_22 gaten vss sky130_fd_pr__res_high_po_0p35 l=159.565

* DAMC PAIR
* Standard-threshold devices on purpose. A low-threshold pair leaves its drains under 0.1 V
* of VSD at ff and 100 C and loses half its gain there. Both pairs have their wells on
* their own tails.
XMDP drainp gatep tail_damc tail_damc sky130_fd_pr__pfet_01v8 w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54 ; weak inversion at 5.5 uA, WL 600 for offset
XMDN drainn gaten tail_damc tail_damc sky130_fd_pr__pfet_01v8 w=600 l=1 nf=24 ad=87 as=94.25 pd=606.96 ps=657.54
XMDT tail_damc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 11 uA, a narrow tail runs above 2.5 uA/um
* The drains sit near 0.78 V rather than 0.6 V, which buys A_d. The correction tail
* still keeps 0.37 V of VSD at ss, 0 C and 1.71 V.
XRLP drainp vss vss sky130_fd_pr__res_high_po_0p35 l=148 ; A_d 13.7 at tt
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
.ends doc_loop
