import sys

from alfrin.sizing import Target, run

sys.exit(run("los_detector", [
    Target("XMFTP", "pfet_01v8", 8.8, 7.1e-6, 0.5, 2.4, "follower tail at 3 uA per um, as every tail", vds=0.6),
    Target("XMFP", "pfet_01v8_lvt", 7.6, 7.1e-6, 0.35, 2, "tap follower, about 2 fF on the tap"),
    Target("XMTH", "pfet_01v8", 8.5, 6.5e-6, 0.5, 2, "threshold current through the resistor chain"),
    Target("XMGTA", "pfet_01v8", 9.7, 15.6e-6, 0.5, 7, "gain stage tail, 16 uA a side"),
    Target("XMGP", "pfet_01v8", 14.4, 15.6e-6, 0.5, 12.5, "gain pair near weak inversion for a gain of 5 from the tap", vds=0.3),
    Target("XMRTS", "pfet_01v8", 10.7, 3.9e-6, 1.0, 4.5, "rectifier tail, long for matching"),
    Target("XMCT", "nfet_01v8", 11.9, 10.1e-6, 1.0, 4.5, "comparator tail", vds=0.15),
    Target("XMCS", "nfet_01v8_lvt", 17.8, 7.3e-6, 2.0, 18, "comparator pair, long and wide for its offset"),
]))
