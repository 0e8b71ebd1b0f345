* Alfrin gain from supply ripple to the differential output
.include benches/fixture.sp
Vdd vdd 0 dc {vdd} ac 1
Ilight vpd pd dc 10u

.control
set num_threads=1
op
ac dec 40 1MEG 200MEG
let ripple = db(v(outp) - v(outn))
set wr_singlescale
wrdata psrr.txt ripple
meas ac gain_db max ripple
meas ac rip_db_1 find ripple at=1e6
meas ac rip_db_10 find ripple at=10e6
meas ac rip_db_50 find ripple at=50e6
meas ac rip_db_100 find ripple at=100e6
meas ac rip_db_200 find ripple at=200e6

* PHOTODIODE BIAS
* the same sweep with the ripple moved from vdd to vpd
alter Vdd acmag = 0
alter Vpd acmag = 1
ac dec 40 1MEG 200MEG
let vpd_ripple = db(v(outp) - v(outn))
wrdata psrr_vpd.txt vpd_ripple
meas ac vpd_gain_db max vpd_ripple
meas ac vpd_rip_db_200 find vpd_ripple at=200e6
.endc
.end
