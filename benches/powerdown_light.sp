* Alfrin lane in power-down with 20 uA of light: inputs under vpd, no lane node over vdd
.include benches/switched_fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 20u
* the lane runs, then en falls at 1 us with a 200 ps edge (10 to 90 %)
Ven en_drv 0 PWL(0 1.8 0.999875u 1.8 1.000125u 0)
* With the default tolerances a settled node wanders by a few tenths of a millivolt about
* its value, which is the size of what this bench looks for. A reltol of 1e-6 still left
* the trapezoidal rule ringing by half a microvolt, point to point, in the body nodes of
* switches held at vdd; 1e-7 with Gear's rule holds every node to a few tens of nanovolts.
.options reltol=1e-7 vntol=1e-9 abstol=1e-15 method=gear

.control
set num_threads=1
* Only the settled end of the run is kept, 17 us after en falls: the post script reads
* every node from it. The entry itself kicks some nodes a few millivolts over vdd for
* about a nanosecond through the switches' overlap, which no row judges.
tran 10n 20u 18u 10n
set filetype=ascii
write nodes.raw
.endc
.end
