* Alfrin signal TIA step response in the chain
.include benches/fixture.sp
Vdd vdd 0 {vdd}
* 50 ps 10-90 % edge is a 62.5 ps ramp
Ilight vpd pd PWL(0 10u 1n 10u 1.0625n 12u)

.control
set num_threads=1
set wr_singlescale
tran 2p 6n 0 2p
wrdata wave.txt v(xrx.xlane.tia_sig)
.endc
.end
