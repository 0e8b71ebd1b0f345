* Alfrin low cutoff with every MIM capacitor at its low corner
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1

.control
set num_threads=1

* MIM CAPACITORS AT THE LOW CORNER
* The kit ties MIM and poly resistors to one corner, so the capacitors are set here by hand:
* 1.78 fF/um^2 on (w + 0.055)(l + 0.055), while the corner keeps its resistors.
foreach unit @c.xrx.xdoc.xcmp1.c1[capacitance] @c.xrx.xdoc.xcmp2.c1[capacitance] @c.xrx.xdoc.xcmp3.c1[capacitance] @c.xrx.xdoc.xcmp4.c1[capacitance] @c.xrx.xdoc.xcmp5.c1[capacitance] @c.xrx.xdoc.xcmp6.c1[capacitance] @c.xrx.xdoc.xcmp7.c1[capacitance] @c.xrx.xdoc.xcmp8.c1[capacitance] @c.xrx.xdoc.xcmn1.c1[capacitance] @c.xrx.xdoc.xcmn2.c1[capacitance] @c.xrx.xdoc.xcmn3.c1[capacitance] @c.xrx.xdoc.xcmn4.c1[capacitance] @c.xrx.xdoc.xcmn5.c1[capacitance] @c.xrx.xdoc.xcmn6.c1[capacitance] @c.xrx.xdoc.xcmn7.c1[capacitance] @c.xrx.xdoc.xcmn8.c1[capacitance]
  alter $unit = 1.78e-15 * 30.055 * 30.055
end
alter @c.xrx.xbias.xc1.c1[capacitance] = 1.78e-15 * 30.055 * 30.055
alter @c.xrx.xcdum.c1[capacitance] = 1.78e-15 * 9.905 * 9.905
alter @c.xrx.xtia_sig.xc1.c1[capacitance] = 1.78e-15 * 1.255 * 1.255
alter @c.xrx.xtia_dum.xc1.c1[capacitance] = 1.78e-15 * 1.255 * 1.255
alter @c.xrx.xcell1.xcnp.c1[capacitance] = 1.78e-15 * 2.555 * 2.555
alter @c.xrx.xcell1.xcnn.c1[capacitance] = 1.78e-15 * 2.555 * 2.555
alter @c.xrx.xcell2.xcnp.c1[capacitance] = 1.78e-15 * 2.935 * 2.935
alter @c.xrx.xcell2.xcnn.c1[capacitance] = 1.78e-15 * 2.935 * 2.935
alter @c.xrx.xcell3.xcnp.c1[capacitance] = 1.78e-15 * 2.935 * 2.935
alter @c.xrx.xcell3.xcnn.c1[capacitance] = 1.78e-15 * 2.935 * 2.935
alter @c.xrx.xbuffer.xcnp.c1[capacitance] = 1.78e-15 * 3.695 * 3.695
alter @c.xrx.xbuffer.xcnn.c1[capacitance] = 1.78e-15 * 3.695 * 3.695
let c_ma_pf = @c.xrx.xdoc.xcmp1.c1[capacitance] * 8e12
echo "c_ma_pf = $&c_ma_pf"

op
ac dec 40 1k 3G
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=10e6
let edge = zt_dbohm - 3
meas ac fl_hz when zt=edge rise=1
let fl_khz = fl_hz / 1e3
echo "fl_khz = $&fl_khz"
.endc
.end
