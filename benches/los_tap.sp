* Alfrin loss-of-signal tap: the TIA pair's DC levels and the light's gain to them, at 10 uA
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1

.control
set num_threads=1
op
let tapp_v = v(xrx.xlane.tia_sig)
let tapn_v = v(xrx.xlane.tia_dum)
let los_v = v(los_raw)
echo "tapp_v = $&tapp_v"
echo "tapn_v = $&tapn_v"
echo "los_v = $&los_v"
ac dec 10 1meg 100meg
let tap = db(v(xrx.xlane.tia_sig) - v(xrx.xlane.tia_dum))
meas ac tap_gain_dbohm find tap at=10e6
echo "tap_gain_dbohm = $&tap_gain_dbohm"
.endc
.end
