* Alfrin input-referred noise, an estimate from .noise
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u ac 1
.options sparse

.control
set num_threads=1
op
ac lin 1 10e6 10e6
let zt_10m = mag(v(outp) - v(outn))
let zt_ohm = zt_10m
noise v(outp,outn) Ilight dec 30 10k 400MEG
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
setplot noise2
let irn_na = onoise_total / ac1.zt_ohm * 1e9
let onoise_uv = onoise_total * 1e6
echo "irn_na = $&irn_na"
echo "onoise_uv = $&onoise_uv"
.endc
.end
