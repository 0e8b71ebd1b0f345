.subckt receiver iin vpd outp outn iref en vdd vss
Xref iref vbn vss bias_ref
Xlane iin vpd outp outn vbn en vdd vss lane
.ends receiver
