* Alfrin power-up with light on, then 128 bits of PRBS7 at 400 Mb/s
.include benches/fixture.sp
.include build/stimulus/prbs7_400_late.sp
Vdd vdd 0 PWL(0 0 1u {vdd})
Xlight vpd pd light_prbs7_400_late

.control
set num_threads=1
set wr_singlescale
* 1 ns steps keep the 60 us acquisition at about 60 thousand points
tran 1n 60.336u 59.9u 1n
let diff = v(outp) - v(outn)
wrdata wave.txt diff
.endc
.end
