* Alfrin eye at 400 Mb/s, 128 bits of PRBS7 at 20 uApp
.include benches/fixture.sp
.include build/stimulus/prbs7_400.sp
Vdd vdd 0 {vdd}
Xlight vpd pd light_prbs7_400

.control
set num_threads=1
set wr_singlescale
tran 10p 336n 0 10p
let diff = v(outp) - v(outn)
wrdata wave.txt diff
let supply = -i(Vdd) * {vdd}
meas tran supply_avg avg supply from=2n to=322n
meas tran vref avg v(iref) from=2n to=322n
let power_mw = (supply_avg + 20e-6 * vref) * 1e3
echo "power_mw = $&power_mw"
.endc
.end
