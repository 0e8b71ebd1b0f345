* Alfrin LOS assert: PRBS7 at 400 Mb/s and 20 uApp from the operating point, then at 13.002 us the data stops on 10 uA of steady light
.include benches/switched_fixture.sp
.include benches/los_logic.sp
.include build/stimulus/los_steady.sp
Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Xlight vpd pd light_los_steady

.control
set num_threads=1
set wr_singlescale
save outp outn los los_raw
* LOS falls about 11 us into the data; the run then covers the 40 us after the light changes
tran 1n 53.002u 0 1n
let diff = v(outp) - v(outn)
wrdata wave.txt diff v(los)
.endc
.end
