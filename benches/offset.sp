* Alfrin output offset at the average photocurrent
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
