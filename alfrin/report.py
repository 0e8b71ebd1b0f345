"""One results table from the tables that signoff sim left for each typical-corner bench."""

import sys
from pathlib import Path

SIM_ROOT = Path("build/signoff")


def merge(benches, config="alfrin"):
    header = None
    rows = []
    for bench in benches:
        table = SIM_ROOT / f"{config}.sim.{bench}" / "spec" / "table.md"
        if not table.exists():
            raise SystemExit(f"report: no table from bench {bench} ({table})")
        lines = table.read_text().splitlines()
        if len(lines) < 2:
            raise SystemExit(f"report: {table} has no rows")
        header = header or lines[:2]
        rows += [line for line in lines[2:] if line.startswith("|") and line not in rows]
    return "\n".join(header + rows) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m alfrin.report BUILD/typical")
    benches = sorted(path.stem for path in Path(argv[0]).glob("*.txt"))
    if not benches:
        raise SystemExit(f"report: no bench output in {argv[0]}")
    sys.stdout.write(merge(benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
