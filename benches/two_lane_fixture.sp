* TWO LANES WITH THEIR BENCH SURROUNDINGS
* Lane A takes the single-lane surroundings' photodiode, reference and loads; lane B gets its own.
.include cells/dual_receiver.spice
.include cells/lane.spice
Xrx iin iin_b vpd outp outn outp_b outn_b los_raw los_raw_b iref en_a en_b vdd 0 dual_receiver
.include benches/surroundings.sp

* lane B photodiode and sampler inputs
Cpd_b pd_b vpd 200f
Rpd_b pd_b iin_b 50
Cload_pb outp_b 0 20f
Cload_nb outn_b 0 20f

* loss-of-signal filter inputs
Clos los_raw 0 5f
Clos_b los_raw_b 0 5f

* SUPPLY
* bond wire and package trace, with the die decoupling at the pin
Vdd board 0 {vdd}
Rpkg board package 0.5
Lpkg package pin 1n
Cdie pin 0 1n
* meter for the receiver's own supply current
Vmeter pin vdd 0

* ENABLE INPUTS
* each bench drives drive_a and drive_b with 1.8 V logic
Ren_a drive_a en_a 1k
Ren_b drive_b en_b 1k
