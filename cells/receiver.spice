.subckt receiver iin vpd outp outn los_raw iref en vdd vss
Xref iref vbn vss bias_ref
Xlane iin vpd outp outn los_raw vbn en vdd vss lane
.ends receiver
