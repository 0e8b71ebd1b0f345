* Alfrin lane in power-down: supply current with en low and no light, from a transient
.include benches/switched_fixture.sp
Vdd vdd 0 {vdd}
* the lane runs, then en falls at 1 us with a 200 ps edge (10 to 90 %)
Ven en_drv 0 PWL(0 1.8 0.999875u 1.8 1.000125u 0)

.control
set num_threads=1
tran 1n 20u 0 10n
* Vdd feeds the lane alone: the reference runs from Iref
let ilane = -i(Vdd)
meas tran i_run avg ilane from=0.5u to=0.9u
meas tran i_early avg ilane from=9u to=10u
meas tran i_down avg ilane from=18u to=20u
let run_ma = i_run * 1e3
* a current still falling between the two windows would show here
let early_ua = i_early * 1e6
let lane_ua = i_down * 1e6
echo "run_ma = $&run_ma"
echo "early_ua = $&early_ua"
echo "lane_ua = $&lane_ua"
.endc
.end
