* RECEIVER WITH ITS BENCH SURROUNDINGS
.include cells/receiver.spice
.include cells/lane.spice
Xrx iin vpd outp outn los_raw iref vdd vdd 0 receiver
* loss-of-signal filter input
Clos los_raw 0 5f
.include benches/surroundings.sp
