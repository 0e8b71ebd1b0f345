* RECEIVER WITH ITS BENCH SURROUNDINGS
.include cells/receiver.spice
.include cells/lane.spice
Xrx iin vpd outp outn iref vdd vdd 0 receiver
.include benches/surroundings.sp
