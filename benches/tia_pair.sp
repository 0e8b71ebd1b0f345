TIA pair on the filtered rail

* SUPPLIES AND REFERENCE
Vdd vdd 0 dc {vdd} ac 0
Vpd vpd 0 dc {vpd}
Iref 0 iref dc 20u
Rref iref 0 1Meg

* BIAS AND RAIL
Xref iref vbn 0 bias_ref
Xbias vbn vdd vbp vcas sleep clamp vdd 0 bias_lane
Xfilter vdd sleep vdd_tia 0 rail_filter

* SIGNAL TIA AND PHOTODIODE
Ipd vpd pd dc 10u ac 1
Cpd pd vpd 200f
Rpd pd in_sig 50
Xsig in_sig out_sig vcas clamp vdd_tia 0 tia

* DUMMY TIA
XCdummy in_dum vpd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdum in_dum out_dum vcas clamp vdd_tia 0 tia

* FIRST LIMITER INPUT STAND-IN
XLsig vdd out_sig vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XLdum vdd out_dum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
Cw_sig out_sig 0 5f ; wire estimate
Cw_dum out_dum 0 5f ; wire estimate

.control
set num_threads=1

* OPERATING POINT AT 10 UA
op
let vout_sig = v(out_sig)
let vout_dum = v(out_dum)
let supply = -i(vdd)*1e3
echo "vout_sig = $&vout_sig"
echo "vout_dum = $&vout_dum"
echo "supply_ma = $&supply"

* TRANSIMPEDANCE
ac dec 40 1e6 5e9
let zt = db(v(out_sig))
meas ac zt_dbohm find zt at=10e6
let zt_corner = zt_dbohm - 3
meas ac bw_hz when zt=zt_corner fall=last
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
meas ac zt_peak max zt
let peaking_db = zt_peak - zt_dbohm
echo "peaking_db = $&peaking_db"

* RIPPLE TO DIFFERENTIAL OUTPUT
alter @ipd[acmag]=0
alter @vdd[acmag]=1
ac dec 40 1e6 5e9
let rip = db(v(out_sig)-v(out_dum))
meas ac rip_db_1 find rip at=1e6
meas ac rip_db_10 find rip at=10e6
meas ac rip_db_50 find rip at=50e6
meas ac rip_db_100 find rip at=100e6
meas ac rip_db_200 find rip at=200e6

* CASCODE MARGIN AT 20 UA
alter @ipd[dc]=20u
op
let margin_sig = v(out_sig) - v(xsig.mid) - @m.xsig.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_dum = v(out_dum) - v(xdum.mid) - @m.xdum.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_margin_mv = 1e3*min(margin_sig, margin_dum)
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
