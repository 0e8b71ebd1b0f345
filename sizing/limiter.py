import sys

from alfrin.sizing import Target, run

cells = [
    ("limiter_input", 6.3, 250e-6, "low gm/ID for a wide linear range"),
    ("limiter_cell", 7, 250e-6, "gain near 9 dB with 2.2 kOhm loads"),
    ("cml_buffer", 5.3, 500e-6, "full steering of 1 mA into 650 Ohm loads"),
]
status = 0
for cell, gm_id, current, reason in cells:
    tail = 2 * current
    status |= run(cell, [
        Target("XMTAIL", "pfet_01v8", 10, tail, 0.5, 10, "tail at 2.5 uA per um"),
        Target("XMINP", "pfet_01v8_lvt", gm_id, current, 0.35, 5, reason),
        Target("XMINN", "pfet_01v8_lvt", gm_id, current, 0.35, 5, reason),
    ])
sys.exit(status)
