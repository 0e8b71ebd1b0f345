* RECEIVER WITH ITS EN DRIVEN
* Each bench drives en_drv with 1.8 V logic, which reaches en through 1 kOhm.
.include cells/receiver.spice
.include cells/lane.spice
Xrx iin vpd outp outn iref en vdd 0 receiver
.include benches/surroundings.sp
Ren en_drv en 1k
