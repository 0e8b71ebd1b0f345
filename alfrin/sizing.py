"""Widths of a block's transistors from gm/ID targets, set beside the widths its cell draws."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from alfrin.gmid import TableError, load_table, width

TABLES = Path("build/gmid")
CELLS = Path("cells")

# A drawn width may round up to whole fingers and carry what the tables leave out
# (body effect, the real VDS); past this the cell and its targets have parted.
AGREEMENT = 0.25


@dataclass
class Target:
    instance: str      # instance name in the cell, e.g. XM1
    device: str        # e.g. nfet_01v8_lvt
    gm_id: float       # 1/V
    drain_current: float  # A
    length: float      # um
    finger: float      # largest finger width, um
    reason: str
    vds: float = 0.6   # |VDS| of the table curve nearest the device's own


def drawn_width(cell_text, instance):
    for line in cell_text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == instance.upper():
            match = re.search(r"\bw=([0-9.eE+-]+)", line)
            fingers = re.search(r"\bnf=([0-9]+)", line)
            if not match:
                raise TableError(f"{instance} has no w=")
            return float(match.group(1)), int(fingers.group(1)) if fingers else 1
    raise TableError(f"no instance {instance} in the cell")


def size(cell, targets, corner="tt"):
    """Print each target's width and the cell's; return the number of disagreements."""
    cell_text = (CELLS / f"{cell}.spice").read_text()
    tables = {}
    misses = 0
    print(f"{cell}: widths from gm/ID at {corner}")
    print(f"{'device':8} {'type':15} {'gm/ID':>6} {'ID uA':>8} {'L um':>5} {'VDS':>5} {'W um':>8} {'fingers':>7} {'drawn':>8}  reason")
    for target in targets:
        if target.device not in tables:
            tables[target.device] = load_table(TABLES / f"{target.device}_{corner}.csv")
        computed = width(tables[target.device], target.gm_id, target.drain_current, target.length, target.vds)
        fingers = max(1, math.ceil(computed / target.finger))
        drawn, drawn_fingers = drawn_width(cell_text, target.instance)
        flag = ""
        if abs(drawn / computed - 1) > AGREEMENT:
            flag = "  <- drawn width differs"
            misses += 1
        print(f"{target.instance:8} {target.device:15} {target.gm_id:6.1f} {target.drain_current * 1e6:8.1f} "
              f"{target.length:5.2f} {target.vds:5.2f} {computed:8.2f} {fingers:7d} {drawn:5.1f}/{drawn_fingers:<2d}  {target.reason}{flag}")
    return misses


def run(cell, targets):
    try:
        misses = size(cell, targets)
    except (TableError, OSError) as error:
        print(f"sizing {cell}: {error}", file=sys.stderr)
        return 2
    if misses:
        print(f"sizing {cell}: {misses} drawn width(s) differ from their targets by more than {AGREEMENT:.0%}",
              file=sys.stderr)
        return 1
    return 0
