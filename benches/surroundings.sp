* photodiode cathode on its own clean source
Vpd vpd 0 {vpd}
Cpd pd vpd 200f
Rpd pd iin 50

* reference current with the output impedance of an on-die current DAC
Iref 0 iref 20u
Rref iref 0 5Meg
Cref iref 0 1p

* sampler inputs
Cload_p outp 0 20f
Cload_n outn 0 20f
