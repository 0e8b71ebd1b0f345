* doc_loop Miller capacitance per side

* LOOP WITH EVERY NODE HELD
* Every port and inner node sits at 0 V, so the current drawn from a drain holds only the
* capacitance between it and the driven gate: MIM units, wiring and the DAMC overlap.
XDUT sensep sensen corrp corrn vbp vdd 0 doc_loop
Vsensep sensep 0 0
Vsensen sensen 0 0
Vcorrp corrp 0 0
Vcorrn corrn 0 0
Vvbp vbp 0 0
Vvdd vdd 0 0
Vtail_damc xdut.tail_damc 0 0
Vtail_corr xdut.tail_corr 0 0
Vgatep xdut.gatep 0 dc 0 ac 1
Vgaten xdut.gaten 0 dc 0 ac 0
Vdrainp xdut.drainp 0 0
Vdrainn xdut.drainn 0 0

.control
set num_threads=1

* P SIDE
ac lin 1 1e6 1e6
let cma_p_pf = abs(imag(i(vdrainp)) / (2 * pi * 1e6) * 1e12)
let cross_p_ff = abs(imag(i(vdrainn)) / (2 * pi * 1e6) * 1e15)
echo "cma_p_pf = $&cma_p_pf"
echo "gate_to_far_drain_p_ff = $&cross_p_ff"
set cma_p_value = "$&cma_p_pf"

* N SIDE
alter @vgatep[acmag] = 0
alter @vgaten[acmag] = 1
ac lin 1 1e6 1e6
let cma_n_pf = abs(imag(i(vdrainn)) / (2 * pi * 1e6) * 1e12)
let cross_n_ff = abs(imag(i(vdrainp)) / (2 * pi * 1e6) * 1e15)
let cma_mismatch_pct = ($cma_p_value - cma_n_pf) / ($cma_p_value + cma_n_pf) * 200
echo "cma_n_pf = $&cma_n_pf"
echo "gate_to_far_drain_n_ff = $&cross_n_ff"
echo "cma_mismatch_pct = $&cma_mismatch_pct"
.endc
.end
