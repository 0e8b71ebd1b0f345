limiter chain: limiter_input, two limiter_cell, cml_buffer

.param vcm_in = 0.45
.param vcorr = 0.78
.param servo_gain = 100
.param amp = 10m

* SUPPLIES
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* BIAS DIODE
iref vbp 0 20u
rref vbp 0 1meg
XMBIAS vbp vbp vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SOURCE
* 11010010 twice at 400 Mb/s with 125 ps ramps (100 ps from 10 to 90 %). Each side moves by amp,
* so amp = 10m steps the differential input between -20 and +20 mV.
* The pattern sits at zero until 1 ns so that the operating point sees no data.
vip sp_dc 0 dc {vcm_in} ac 0.5
vin sn_dc 0 dc {vcm_in} ac -0.5
vpatp sp sp_dc pwl(0 0 1n 0 1.125n {amp} 3.5n {amp} 6n {amp} 6.125n {-amp} 8.5n {-amp}
+ 8.625n {amp} 11n {amp} 11.125n {-amp} 13.5n {-amp} 16n {-amp} 16.125n {amp} 18.5n {amp}
+ 18.625n {-amp} 21n {-amp} 21.125n {amp} 23.5n {amp} 26n {amp} 26.125n {-amp} 28.5n {-amp}
+ 28.625n {amp} 31n {amp} 31.125n {-amp} 33.5n {-amp} 36n {-amp} 36.125n {amp} 38.5n {amp}
+ 38.625n {-amp} 41n {-amp})
vpatn sn sn_dc pwl(0 0 1n 0 1.125n {-amp} 3.5n {-amp} 6n {-amp} 6.125n {amp} 8.5n {amp}
+ 8.625n {-amp} 11n {-amp} 11.125n {amp} 13.5n {amp} 16n {amp} 16.125n {-amp} 18.5n {-amp}
+ 18.625n {amp} 21n {amp} 21.125n {-amp} 23.5n {-amp} 26n {-amp} 26.125n {amp} 28.5n {amp}
+ 28.625n {-amp} 31n {-amp} 31.125n {amp} 33.5n {amp} 36n {amp} 36.125n {-amp} 38.5n {-amp}
+ 38.625n {amp} 41n {amp})
rsp sp inp 2k
rsn sn inn 2k

* CHAIN
X1 inp inn o1p o1n vbp vdd 0 limiter_input
X2 o1p o1n o2p o2n vbp vdd 0 limiter_cell
X3 o2p o2n o3p o3n vbp vdd 0 limiter_cell
X4 o3p o3n outp outn vbp vdd 0 cml_buffer

* OUTPUT LOAD
* Plain 3.2 Meg resistors and 5 fF stand in for the DOC sense inputs in this block bench.
cloadp outp 0 20f
cloadn outn 0 20f
csensep outp 0 5f
csensen outn 0 5f
rsensep outp vsense 3.2meg
rsensen outn vsense 3.2meg
vsense vsense 0 0.4

* CORRECTION STAND-IN
* Sized as the doc_loop correction pair, so cell 1 sees its drain and wire load.
XMCTAIL ctail vbp vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=143.1 ps=163.8
XMCP o1p gcp ctail ctail sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
XMCN o1n gcn ctail ctail sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06
cwcorrp o1p 0 15f
cwcorrn o1n 0 15f

* DOC SERVO
* Stands in for the DOC loop at DC only. The 1 F capacitor opens the loop in AC and holds it in
* the transient, so the servo nulls the buffer output offset in every operating point.
vcorr vcorr 0 {vcorr}
eerr err 0 outp outn 1
rerr err held 1g
cerr held 0 1
egcp gcp vcorr held 0 {servo_gain/2}
egcn gcn vcorr held 0 {-servo_gain/2}

.control
set num_threads=1
save all

* OPERATING POINT
op
let vcm1 = (v(o1p) + v(o1n))/2
let vcm_out = (v(outp) + v(outn))/2
let vsd1 = v(vdd) - v(x1.tail)
let vsd2 = v(vdd) - v(x2.tail)
let vsd3 = v(vdd) - v(x3.tail)
let vsd4 = v(vdd) - v(x4.tail)
let min_tail_vsd = vsd1
if vsd2 < min_tail_vsd
  let min_tail_vsd = vsd2
end
if vsd3 < min_tail_vsd
  let min_tail_vsd = vsd3
end
if vsd4 < min_tail_vsd
  let min_tail_vsd = vsd4
end
let supply_ma = -i(vdd)*1e3
let vcm2 = (v(o2p) + v(o2n))/2
let vcm3 = (v(o3p) + v(o3n))/2
echo "vcm1 = $&vcm1"
echo "vcm2 = $&vcm2"
echo "vcm3 = $&vcm3"
echo "vcm_out = $&vcm_out"
echo "vsd1 = $&vsd1"
echo "vsd2 = $&vsd2"
echo "vsd3 = $&vsd3"
echo "vsd4 = $&vsd4"
echo "min_tail_vsd = $&min_tail_vsd"
echo "supply_ma = $&supply_ma"

* SMALL SIGNAL
ac dec 40 1meg 10g
let vdiff = v(outp) - v(outn)
let vsrc = v(sp) - v(sn)
let vpins = v(inp) - v(inn)
let gain = vdb(vdiff) - vdb(vsrc)
let gain_pins = vdb(vdiff) - vdb(vpins)
meas ac gain_db find gain at=10meg
let g3 = gain_db - 3
meas ac bw_hz when gain=g3 fall=1
meas ac bwpins_hz when gain_pins=g3 fall=1
let bw_mhz = bw_hz/1e6
let bw_pins_mhz = bwpins_hz/1e6
echo "gain_db = $&gain_db"
set gain_flat = "$&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "bw_pins_mhz = $&bw_pins_mhz"
meas ac gain_peak max gain
let peaking_db = gain_peak - gain_db
echo "peaking_db = $&peaking_db"

* STAGE GAINS
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
let g1 = vdb(d1) - vdb(vpins)
let g2 = vdb(d2) - vdb(d1)
let g3s = vdb(d3) - vdb(d2)
let g4 = vdb(vdiff) - vdb(d3)
meas ac stage1_db find g1 at=10meg
meas ac stage2_db find g2 at=10meg
meas ac stage3_db find g3s at=10meg
meas ac stage4_db find g4 at=10meg

* STANDING INPUT OFFSET
* 120 mV at the cell 1 input, cancelled at the buffer output by the servo
alter vip dc = 0.51
alter vin dc = 0.39
op
let vcorr_diff_mv = (v(gcp) - v(gcn))*1e3
let vout_off_mv = (v(outp) - v(outn))*1e3
echo "vcorr_diff_mv = $&vcorr_diff_mv"
echo "vout_off_mv = $&vout_off_mv"
ac dec 40 1meg 10g
let vdiffoff = v(outp) - v(outn)
let vsrcoff = v(sp) - v(sn)
let gainoff = vdb(vdiffoff) - vdb(vsrcoff)
meas ac gain_db_offset find gainoff at=10meg
echo "gain_db_offset = $&gain_db_offset"
let offset_loss_db = $gain_flat - gain_db_offset
echo "offset_loss_db = $&offset_loss_db"

* INPUT CM RANGE
alter vip dc = 0.35
alter vin dc = 0.35
op
let tail_vsd1_cm350 = v(vdd) - v(x1.tail)
echo "tail_vsd1_cm350 = $&tail_vsd1_cm350"
alter vip dc = 0.55
alter vin dc = 0.55
op
let tail_vsd1_cm550 = v(vdd) - v(x1.tail)
echo "tail_vsd1_cm550 = $&tail_vsd1_cm550"
alter vip dc = 0.45
alter vin dc = 0.45

* LIMITED PATTERN
tran 5p 41n 0 5p
meas tran swing_hi max v(outp) from=21n to=41n
meas tran swing_lo min v(outp) from=21n to=41n
let swing_mv = (swing_hi - swing_lo)*1e3
echo "swing_mv = $&swing_mv"

* LARGE PATTERN
alterparam amp = 100m
reset
tran 5p 41n 0 5p
meas tran large_hi max v(outp) from=21n to=41n
meas tran large_lo min v(outp) from=21n to=41n
let swing_large_mv = (large_hi - large_lo)*1e3
echo "swing_large_mv = $&swing_large_mv"
.endc

.end
