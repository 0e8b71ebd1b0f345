* Alfrin LOS events: PRBS7 at 400 Mb/s and 20 uApp from the operating point, dark at 13.002 us, data back at 30 us, steady light of 10 uA from 43 us
.include benches/switched_fixture.sp
.include benches/los_logic.sp
.include build/stimulus/los_events_data.sp
.include build/stimulus/los_events_return.sp
Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Xdata vpd pd light_los_data
Xreturn vpd pd light_los_return

.control
set num_threads=1
set wr_singlescale
save outp outn los los_raw
tran 1n 50u 0 1n
let diff = v(outp) - v(outn)
wrdata wave.txt diff v(los)
.endc
.end
