* Alfrin transimpedance, bandwidth and low cutoff
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1

.control
set num_threads=1
op
let vcm_out = (v(outp) + v(outn)) / 2
let v_iref = v(iref)
let v_iin = v(iin)
let idd_ma = -i(vdd) * 1e3
echo "vcm_out = $&vcm_out"
echo "v_iref = $&v_iref"
echo "v_iin = $&v_iin"
echo "idd_ma = $&idd_ma"
ac dec 40 1k 3G
let zt = db(v(outp) - v(outn))
set wr_singlescale
wrdata ac.txt zt
meas ac zt_dbohm find zt at=10e6
let edge = zt_dbohm - 3
meas ac bw_hz when zt=edge fall=last
meas ac fl_hz when zt=edge rise=1
let bw_mhz = bw_hz / 1e6
let fl_khz = fl_hz / 1e3
meas ac zt_peak max zt
let peaking_db = zt_peak - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "fl_khz = $&fl_khz"
echo "peaking_db = $&peaking_db"
.endc
.end
