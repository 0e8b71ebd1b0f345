.subckt dual_receiver iin_a iin_b vpd outp_a outn_a outp_b outn_b los_raw_a los_raw_b iref en_a en_b vdd vss
Xref iref vbn vss bias_ref
Xlane_a iin_a vpd outp_a outn_a los_raw_a vbn en_a vdd vss lane
Xlane_b iin_b vpd outp_b outn_b los_raw_b vbn en_b vdd vss lane

* WIRE ESTIMATES
* vbn runs between the two lanes
Cw_vbn vbn vss 50f
.ends dual_receiver
