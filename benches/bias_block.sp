Bias block with a stand-in tail

* SUPPLIES AND REFERENCE
Vdd vdd 0 dc {vdd}
Iref 0 iref dc 20u
Rref iref 0 1Meg

Xref iref vbn 0 bias_ref
Xbias vbn vdd vbp vcas sleep clamp vdd 0 bias_lane

* STAND-IN TAIL, 500 UA NOMINAL
XMtail drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
Vdrain drain 0 dc 0.5

.control
set num_threads=1
op
let vbp = v(vbp)
let vcas = v(vcas)
let itail_ua = 1e6*i(vdrain)
let bias_ua = 1e6*(-i(vdd) - i(vdrain))
echo "vbp = $&vbp"
echo "vcas = $&vcas"
echo "itail_ua = $&itail_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
