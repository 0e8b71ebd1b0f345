import sys

from alfrin.sizing import Target, run

sys.exit(run("doc_loop", [
    Target("XMDP", "pfet_01v8", 18, 5.5e-6, 1.0, 25, "weak inversion for A_d near 13"),
    Target("XMDN", "pfet_01v8", 18, 5.5e-6, 1.0, 25, "weak inversion for A_d near 13"),
    Target("XMCP", "pfet_01v8_lvt", 11, 175e-6, 0.35, 12, "1.2 mS of correction transconductance"),
    Target("XMCN", "pfet_01v8_lvt", 11, 175e-6, 0.35, 12, "1.2 mS of correction transconductance"),
    Target("XMCT", "pfet_01v8", 10, 350e-6, 0.5, 10, "350 uA holds the loop at 20 uA of steady light"),
]))
