* RECEIVER WITH ITS EN DRIVEN
* Each bench drives en_drv with 1.8 V logic, which reaches en through 1 kOhm.
.include cells/receiver.spice
.include cells/lane.spice
Xrx iin vpd outp outn los_raw iref en vdd 0 receiver
* loss-of-signal filter input
Clos los_raw 0 5f
.include benches/surroundings.sp
Ren en_drv en 1k
