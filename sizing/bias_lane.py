import sys

from alfrin.sizing import Target, run

sys.exit(run("bias_lane", [
    Target("XMN2", "nfet_01v8", 10.5, 20e-6, 1.0, 5, "the lane's copy of the reference into its PMOS diode"),
    Target("XMP1", "pfet_01v8", 10, 20e-6, 0.5, 8, "vbp diode, 2.5 uA per um for every tail"),
]))
