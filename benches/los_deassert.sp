* Alfrin LOS deassert: dark at the operating point, then PRBS7 at 400 Mb/s and 20 uApp from 2 us
.include benches/switched_fixture.sp
.include benches/los_logic.sp
.include build/stimulus/los_return.sp
Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Xlight vpd pd light_los_return

.control
set num_threads=1
set wr_singlescale
save outp outn los los_raw
* The run ends 15 us after the data returns: LOS falls after 512 clocks (10.24 us) and the
* detector's own delay, and the 128 bits after it must lie inside the run.
tran 1n 17u 0 1n
let diff = v(outp) - v(outn)
wrdata wave.txt diff v(los)
.endc
.end
