* Alfrin eye after 150 us of PRBS7 at 400 Mb/s, 20 uApp
.include benches/fixture.sp
.include build/stimulus/prbs7_400_long.sp
Vdd vdd 0 {vdd}
Xlight vpd pd light_prbs7_400_long

* STEP GRID
* ngspice keeps one TMAX for a whole run, so the measured bits take their step from
* breakpoints instead. A corner every 20 ps from 150.16 us holds the step to about 10 ps,
* the TMAX of the eye bench. The source drives nothing.
Vgrid grid 0 PWL(0 0 20p 1 40p 0) r=0 td=150.16u

.control
set num_threads=1
set wr_singlescale
save outp outn xrx.xlane.xdoc.gatep xrx.xlane.xdoc.gaten
* 473 periods of the pattern (60071 bits) run before the measured bits, which start at
* 150.1795 us with bit 0 again. TMAX is 1 ns, as in the power-up bench, because the data
* edges hold most steps far below it: at tt a 20 us record took 325 s at 1 ns and 336 s at
* 250 ps, with the same output mean within 1 uV and duty-cycle distortion within 0.01 ps.
* The whole record takes about 30 min at tt.
tran 1n 150.5135u 150.17u 1n
let diff = v(outp) - v(outn)
let damc = v(xrx.xlane.xdoc.gatep) - v(xrx.xlane.xdoc.gaten)
wrdata wave.txt diff

* MEANS OVER ONE PATTERN PERIOD
meas tran out_mean avg diff from=150.1795u to=150.497u
meas tran damc_mean avg damc from=150.1795u to=150.497u
let out_mean_mv = out_mean * 1e3
let doc_error_mv = damc_mean * 1e3
echo "out_mean_mv = $&out_mean_mv"
echo "doc_error_mv = $&doc_error_mv"
.endc
.end
