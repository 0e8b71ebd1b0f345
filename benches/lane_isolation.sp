* Alfrin two lanes: transimpedance of each lane over the crosstalk from the other
.include benches/two_lane_fixture.sp
Ilight vpd pd dc 10u ac 1
Ilight_b vpd pd_b dc 10u ac 0
Ven_a drive_a 0 1.8
Ven_b drive_b 0 1.8

.control
set num_threads=1
op
let idd_ma = i(Vmeter) * 1e3
echo "idd_ma = $&idd_ma"

* LIGHT ON LANE A
ac dec 40 1MEG 400MEG
let own_a = db(v(outp) - v(outn))
let cross_b = db(v(outp_b) - v(outn_b))
meas ac zt_a_dbohm find own_a at=10e6


* LIGHT ON LANE B
alter Ilight acmag = 0
alter Ilight_b acmag = 1
ac dec 40 1MEG 400MEG
let own_b = db(v(outp_b) - v(outn_b))
let cross_a = db(v(outp) - v(outn))
let isolation_a = ac1.own_a - cross_a
let isolation_b = own_b - ac1.cross_b
set wr_singlescale
wrdata isolation.txt isolation_a isolation_b
meas ac isolation_a_db min isolation_a
meas ac isolation_b_db min isolation_b
meas ac zt_b_dbohm find own_b at=10e6
let isolation_db = isolation_a_db
if isolation_b_db < isolation_a_db
  let isolation_db = isolation_b_db
end
echo "isolation_db = $&isolation_db"
.endc
.end
