import sys

from alfrin.sizing import Target, run

sys.exit(run("tia", [
    Target("XM1", "nfet_01v8_lvt", 12, 600e-6, 0.15, 5, "gm 7.2 mS for an open-loop gain near 14 with the 2 kOhm load",
           vds=0.15),
    Target("XM2", "nfet_01v8_lvt", 18, 600e-6, 0.15, 8, "low VDSAT leaves the input device in saturation", vds=0.3),
]))
