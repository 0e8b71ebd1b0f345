* Alfrin loss-of-signal tap: cell 2's DC levels and the light's gain to them, at 10 uA
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1

.control
set num_threads=1
op
let tapp_v = v(xrx.xlane.c2p)
let tapn_v = v(xrx.xlane.c2n)
let los_v = v(los_raw)
echo "tapp_v = $&tapp_v"
echo "tapn_v = $&tapn_v"
echo "los_v = $&los_v"
ac dec 10 1meg 100meg
let tap = db(v(xrx.xlane.c2p) - v(xrx.xlane.c2n))
meas ac tap_gain_dbohm find tap at=10e6
echo "tap_gain_dbohm = $&tap_gain_dbohm"
.endc
.end
