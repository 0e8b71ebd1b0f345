import sys

from alfrin.sizing import Target, run

sys.exit(run("bias_ref", [
    Target("XMN1", "nfet_01v8", 10.5, 20e-6, 1.0, 5, "reference diode, long for mirror accuracy"),
]))
