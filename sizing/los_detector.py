import sys

from alfrin.sizing import Target, run

sys.exit(run("los_detector", [
    Target("XMFP", "pfet_01v8_lvt", 9.0, 4.4e-6, 0.35, 2, "tap follower, about 2 fF on the tap"),
    Target("XMQB", "nfet_01v8", 24.2, 2.9e-6, 1.0, 12, "beta multiplier's wide side, 8 times its diode, in weak inversion"),
    Target("XMT1A", "nfet_01v8", 21.5, 10.4e-6, 1.0, 11, "first stage tail, 10 uA a side", vds=0.3),
    Target("XMT2A", "nfet_01v8", 21.5, 18.3e-6, 1.0, 9.5, "second stage tail, 18 uA a side", vds=0.3),
    Target("XMCT", "pfet_01v8", 8.3, 5.2e-6, 0.5, 1.6, "comparator tail from vbp"),
    Target("XMCLD", "nfet_01v8", 12.6, 2.6e-6, 2.0, 2, "comparator load, long for its offset"),
]))
