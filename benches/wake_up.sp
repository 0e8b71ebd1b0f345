* Alfrin wake-up: PRBS7 at 400 Mb/s runs throughout; en rises at 1.277 us from the operating
* point with en low, and the 128 bits sent from 6.277 us, 5 us later, are received
.include benches/switched_fixture.sp
.include build/stimulus/prbs7_400_wake.sp
Vdd vdd 0 {vdd}
Xlight vpd pd light_prbs7_400_wake

* en rises at 1.277 us with a 200 ps edge (10 to 90 %)
Ven en_drv 0 PWL(0 0 1.276875u 0 1.277125u 1.8)

* STEP CONTROL
* tran takes one largest step, 1 ns for the acquisition; over the measured bits a breakpoint
* every 25 ps holds the step to about 6 ps on average and 13 ps at most
Vgrid grid 0 PWL(0 0 25p 1 50p 0) td=6.27u r=0
Rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
tran 1n 6.61u 0 1n
let diff = v(outp) - v(outn)
wrdata wave.txt diff

* INPUTS AGAINST VPD
* from en rising to the last measured bit, the photodiode must stay reverse-biased
meas tran iin_max max v(iin) from=1.277u to=6.597u
meas tran dummy_max max v(xrx.xlane.xpath.in_dum) from=1.277u to=6.597u
meas tran vpd_level find v(vpd) at=1u
let input_mv = (max(iin_max, dummy_max) - vpd_level) * 1e3
echo "input_mv = $&input_mv"

* DETECTOR START-UP
* The detector's gain stages run from a self-biased reference that en releases. los_raw low
* over the measured bits shows it started and sees the data.
meas tran los_raw_v avg v(los_raw) from=6.3u to=6.6u
.endc
.end
