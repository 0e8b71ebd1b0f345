* Alfrin lane in power-down: supply current with en low and no light, from a transient
.include cells/receiver.spice
.include cells/lane.spice
Xrx iin vpd outp outn iref en vdd 0 receiver
.include benches/surroundings.sp
Vdd vdd 0 {vdd}
* en from 1.8 V logic through 1 kOhm: the lane runs, then powers down at 1 us
Ven en_drv 0 PWL(0 1.8 0.9999u 1.8 1.0001u 0)
Ren en_drv en 1k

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
