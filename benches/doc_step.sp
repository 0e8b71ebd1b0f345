* Alfrin DOC loop recovery after a step of average photocurrent
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd PWL(0 10u 1u 10u 1.001u 11u)

.control
set num_threads=1
set wr_singlescale
tran 10n 61u 0 20n
let diff = v(outp) - v(outn)
wrdata wave.txt diff
.endc
.end
