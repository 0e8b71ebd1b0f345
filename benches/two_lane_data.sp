* Alfrin two lanes: victim eye at 5 uApp beside a 40 uApp aggressor that powers down and back up
.include benches/two_lane_fixture.sp
.include build/stimulus/two_lane_victim.sp
.include build/stimulus/two_lane_aggressor.sp
Xlight vpd pd light_victim
Xlight_b vpd pd_b light_aggressor

* ENABLES
* Edges of 200 ps from 10 to 90 %. The aggressor's en falls in victim bit 16 and rises in
* bit 40. Its tails wake only as vbp slews down from vdd, about 250 ns at tt, and an early
* rise keeps most of that current ramp inside the victim's bits.
Ven_a drive_a 0 1.8
Ven_b drive_b 0 PWL(0 1.8 42n 1.8 42.25n 0 102n 0 102.25n 1.8)

.control
set num_threads=1
set wr_singlescale
save outp outn outp_b outn_b iin_b xrx.xlane_b.xpath.in_dum vpd vdd iref i(Vmeter) xrx.xlane_b.xdoc.drainp xrx.xlane_b.xdoc.drainn
* A largest step of 25 ps, a tenth of a bit: at tt it gives the same eye, errors, power and
* input figures as 10 ps, and the supply's droop and rise within 0.1 mV, in 127 s of CPU in
* place of 586 s.
tran 10p 336n 0 25p
let diff = v(outp) - v(outn)
wrdata wave.txt diff

* POWER WITH BOTH LANES RUNNING
let supply = v(vdd) * i(Vmeter)
meas tran supply_avg avg supply from=2n to=42n
meas tran vref avg v(iref) from=2n to=42n
let power_mw = (supply_avg + 20e-6 * vref) * 1e3
echo "power_mw = $&power_mw"

* AGGRESSOR'S MODE CHANGE
meas tran supply_on avg i(Vmeter) from=2n to=42n
meas tran supply_off avg i(Vmeter) from=80n to=102n
let supply_step_ma = (supply_on - supply_off) * 1e3
echo "supply_step_ma = $&supply_step_ma"
* A positive figure forward-biases the aggressor's photodiode.
meas tran vpd_level find v(vpd) at=1n
meas tran iin_b_max max v(iin_b) from=42n to=336n
meas tran dummy_b_max max v(xrx.xlane_b.xpath.in_dum) from=42n to=336n
let aggressor_iin_mv = (iin_b_max - vpd_level) * 1e3
let aggressor_dummy_mv = (dummy_b_max - vpd_level) * 1e3
let aggressor_input_mv = max(aggressor_iin_mv, aggressor_dummy_mv)
echo "aggressor_iin_mv = $&aggressor_iin_mv"
echo "aggressor_dummy_mv = $&aggressor_dummy_mv"
echo "aggressor_input_mv = $&aggressor_input_mv"

* SUPPLY AT THE PIN
meas tran vdd_rest find v(vdd) at=1n
meas tran vdd_min min v(vdd) from=2n to=336n
meas tran vdd_max max v(vdd) from=2n to=336n
let vdd_droop_mv = (vdd_rest - vdd_min) * 1e3
let vdd_rise_mv = (vdd_max - vdd_rest) * 1e3
echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vdd_rise_mv = $&vdd_rise_mv"

* AGGRESSOR'S DOC LOOP AT 20 UA
* The output and the DAMC drains at the operating point, where the loop holds the average light
let aggressor = v(outp_b) - v(outn_b)
let aggressor_damc = v(xrx.xlane_b.xdoc.drainp) - v(xrx.xlane_b.xdoc.drainn)
meas tran aggressor_rest find aggressor at=1n
meas tran aggressor_damc_rest find aggressor_damc at=1n
let aggressor_out_mv = aggressor_rest * 1e3
let aggressor_damc_mv = aggressor_damc_rest * 1e3
echo "aggressor_out_mv = $&aggressor_out_mv"
echo "aggressor_damc_mv = $&aggressor_damc_mv"
.endc
.end
