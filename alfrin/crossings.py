"""Each block's shortest bench at the crossings of the specification's ranges, run by signoff sim."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/alfrin.toml"
BUILD = Path("build/crossings")
TABLE = Path("doc/crossings.md")
COMMAND = "make crossings"
JOBS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf"
VALUE = rf"(?:none|(?:{NUMBER})(?:\.\.(?:{NUMBER})(?:\(sigma [^)]*\))?)?)"
FIGURE = re.compile(rf"([A-Za-z_]\w*)=({VALUE})")
MORE = re.compile(r"(.*) and (\d+) more")
ROW = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (.*)")
RESULT = re.compile(r"(\S+)(?: (.*?))? \(([^)]*)\) at ([^;]+)(?:; (.*))?")
LOG_VALUE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class ParseError(ValueError):
    """Output of signoff sim that can't be read."""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""  # low or high; typical when empty
    about: str = ""


CROSSINGS = [
    Crossing("ss_cold_low", "ss", 1.71, 0, "low", "slow and cold, low passives"),
    Crossing("ss_hot_low", "ss", 1.71, 100, "low", "slow and hot, low passives"),
    Crossing("ff_hot_low", "ff", 1.71, 100, "low", "fast and hot at low supply, low passives"),
    Crossing("ff_hot_high", "ff", 1.71, 100, "high", "fast and hot at low supply, high passives"),
    Crossing("ff_cold_high", "ff", 1.89, 0, "high", "fast and cold at high supply, high passives"),
    Crossing("tt_hot", "tt", 1.89, 100, "", "typical devices, hot, high supply"),
]

BENCHES = ["tia_pair", "tia_step", "limiter_chain", "doc_block", "bias_block", "ac", "headroom", "noise", "psrr",
           "doc_step", "eye"]

# signoff sets resistors and MIM together, so this bench sets every MIM to its low corner
# with alter while the corner keeps its high resistors
MIM_LOW_BENCH = "ac_cap_low"
MIM_LOW_CORNERS = ["ss_cold", "ff_cold_high"]


@dataclass
class Run:
    corner: str
    bench: str
    returncode: int = 0
    figures: dict = field(default_factory=dict)  # label -> {figure: value}
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.faults)

    @property
    def missed(self):
        return [row for row in self.rows if row["status"] == "missed"]


# CONFIGURATION
def configuration(crossings=CROSSINGS, include=CONFIG, name="crossing_runs"):
    lines = [f'include = "{include}"', f'name = "{name}"', ""]
    for crossing in crossings:
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}"]
        if crossing.passives:
            lines += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
        lines += [f"params = {{vpd = {crossing.vdd}}}", ""]
    return "\n".join(lines)


def plan(crossings=CROSSINGS):
    runs = [(crossing.name, bench) for crossing in crossings for bench in BENCHES]
    return runs + [(corner, MIM_LOW_BENCH) for corner in MIM_LOW_CORNERS]


# PARSING
def parse_figures(summary):
    """{figure: value} from a summary line, and the count it left out, or None for a failed run."""
    left_out = 0
    more = MORE.fullmatch(summary)
    if more:
        summary, left_out = more[1], int(more[2])
    figures = {}
    for item in summary.split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            return None, 0
        figures[match[1]] = match[2]
    return figures, left_out


def parse_row(line):
    match = ROW.fullmatch(line)
    if not match:
        raise ParseError(f"unreadable row line: {line!r}")
    name, status, schematic, text = match.groups()
    row = {"name": name, "status": status, "schematic": bool(schematic), "text": text}
    if status == "not measured":
        return row
    result = RESULT.fullmatch(text)
    if not result:
        raise ParseError(f"unreadable row result: {line!r}")
    row.update(value=result[1], unit=result[2] or "", limits=result[3], where=result[4].strip(), spread=result[5] or "")
    return row


def parse_output(text, corner, bench, folder=None):
    """A Run from what signoff sim printed for one bench at one corner."""
    run = Run(corner, bench)
    prefix = f"{bench} {corner}"
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("row "):
            run.rows.append(parse_row(line))
            continue
        if not (line.startswith(prefix + ":") or line.startswith(prefix + " ")) or ": " not in line:
            continue
        label, summary = line.split(": ", 1)
        condition = label[len(prefix):].strip()
        figures, left_out = parse_figures(summary)
        if figures is None:
            run.faults.append(f"{label}: {summary}")
            continue
        if left_out:
            figures |= logged_figures(folder, corner, condition, figures, left_out)
        run.figures[condition] = figures
    if not run.figures and not run.faults:
        raise ParseError(f"no figures of {bench} at {corner} in the output")
    for row in run.rows:
        if row["status"] == "not measured":
            run.faults.append(f"row {row['name']} not measured: {row['text']}")
    return run


def logged_figures(folder, corner, condition, printed, left_out):
    """The figures that the summary line left out, from the run's own log."""
    if folder is None:
        raise ParseError(f"{left_out} figures left out and no run folder to read them from")
    point = re.sub(r"[^\w.+-]", "_", f"{corner} {condition}".strip())
    log = Path(folder) / point / "run.log"
    if not log.exists():
        raise ParseError(f"{log}: no run log for the {left_out} figures left out")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LOG_VALUE.match(line)
        if match and match[1].lower() not in printed:
            found[match[1].lower()] = f"{float(match[2]):.5g}"
    if len(found) < left_out:
        raise ParseError(f"{log}: {len(found)} figures beyond the printed ones, {left_out} expected")
    return found


# RUNNING
def simulate(config, corner, bench, root=BUILD / "runs"):
    out = root / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    process = subprocess.run(command, capture_output=True, text=True)
    text = process.stdout + process.stderr
    (root / corner).mkdir(parents=True, exist_ok=True)
    (root / corner / f"{bench}.txt").write_text(text)
    try:
        run = parse_output(process.stdout, corner, bench, out / "spec" / bench)
    except ParseError as error:
        run = Run(corner, bench, faults=[f"{error}; signoff sim said: {text.strip()[-400:]!r}"])
    run.returncode = process.returncode
    # signoff sim exits 1 for a missed row as well as for a failed run
    if process.returncode not in (0, 1) or process.returncode == 1 and not (run.missed or run.faults):
        run.faults.append(f"signoff sim exited {process.returncode}")
    return run


def signoff_version():
    process = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    return process.stdout.strip() or "signoff, version unknown"


# TABLE
def cell(text):
    return str(text).replace("|", r"\|")


def crossing_table(crossings):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors and MIM | Why |", "|---|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd} | {crossing.temp} | "
                     f"{crossing.passives or 'typical'} | {crossing.about} |")
    return lines


def run_table(runs):
    lines = ["| Crossing | Bench | Run | Rows missed |", "|---|---|---|---|"]
    for run in runs:
        state = "failed: " + "; ".join(run.faults) if run.failed else "ran"
        missed = ", ".join(row["name"] for row in run.missed) or "none"
        lines.append(f"| {run.corner} | {run.bench} | {cell(state)} | {missed} |")
    return lines


def verdict(row, corner):
    if row["status"] == "not measured":
        return f"not measured: {row['text']}"
    text = f"{row['status']} {row['value']} {row['unit']}".strip() + " on the layout" * (not row["schematic"])
    where = row["where"]
    if where != corner:
        text += f" ({where[len(corner):].strip() if where.startswith(corner) else where})"
    return text


def bench_section(bench, runs):
    corners = [run.corner for run in runs]
    lines = [f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    keys = []
    for run in runs:
        for condition, figures in run.figures.items():
            keys += [(condition, name) for name in figures if (condition, name) not in keys]
    for condition, name in keys:
        label = f"{name} ({condition})" if condition else name
        values = [run.figures.get(condition, {}).get(name, "failed" if run.failed else "") for run in runs]
        lines.append(f"| {label} | " + " | ".join(cell(value) for value in values) + " |")
    if not keys:
        lines.append("| (no figures) | " + " | ".join("failed" for _ in runs) + " |")

    names = []
    for run in runs:
        names += [row["name"] for row in run.rows if row["name"] not in names]
    if names:
        lines += ["", "| Row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for name in names:
            verdicts = []
            for run in runs:
                found = [verdict(row, run.corner) for row in run.rows if row["name"] == name]
                verdicts.append("; ".join(found) or ("failed" if run.failed else ""))
            lines.append(f"| {name} | " + " | ".join(cell(text) for text in verdicts) + " |")
    return lines + [""]


def document(runs, crossings, version, config_path):
    failed = [run for run in runs if run.failed]
    missed = [(run, row) for run in runs for row in run.missed]
    lines = [
        "# Crossings",
        "",
        f"Generated by `{COMMAND}` (`python3 -m alfrin.crossings`) with {version}. Edit the generator, not this file.",
        "",
        "Each block's shortest bench ran once at each crossing of the specification's ranges below, as",
        f"`signoff sim {config_path} BENCH --corner CROSSING --samples 0`. The configuration includes",
        f"`{CONFIG}` and adds the crossings as corners. Rows are signoff's own verdicts, on the schematic",
        "unless marked as on the layout. A row that names fewer corners is run at each crossing as well, and one with",
        "conditions of its own (`at`) is run at the crossing's process and passives with those conditions, which",
        "the table shows in parentheses. Mismatch rows belong to the typical corner and are left out.",
        f"`{MIM_LOW_BENCH}` sets every MIM to its low corner while the corner keeps its high resistors, and runs",
        f"at {' and '.join(MIM_LOW_CORNERS)}.",
        "",
        *crossing_table(crossings),
        "",
        f"{len(runs)} runs, {len(failed)} failed to run, {len(missed)} row verdicts missed.",
        "",
    ]
    if missed:
        lines += ["| Crossing | Bench | Row missed | Figure | Limit |", "|---|---|---|---|---|"]
        for run, row in missed:
            lines.append(f"| {run.corner} | {run.bench} | {row['name']} | {cell(verdict(row, run.corner))} | {row['limits']} |")
        lines.append("")
    lines += ["## Runs", "", *run_table(runs), ""]
    for bench in [*BENCHES, MIM_LOW_BENCH]:
        chosen = [run for run in runs if run.bench == bench]
        if chosen:
            lines += bench_section(bench, chosen)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossings")
    parser.add_argument("--out", default=str(TABLE), help="the generated table")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--only", nargs="*", help="these benches alone")
    args = parser.parse_args(argv)

    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "crossing_runs.toml"
    config.write_text(configuration())
    todo = [(corner, bench) for corner, bench in plan() if not args.only or bench in args.only]

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, JOBS))) as pool:
        runs = list(pool.map(lambda pair: simulate(config, *pair), todo))
    for run in runs:
        state = "FAILED" if run.failed else f"{len(run.missed)} missed" if run.missed else "ok"
        print(f"{run.corner:14s} {run.bench:14s} {state}")

    Path(args.out).write_text(document(runs, CROSSINGS, signoff_version(), config))
    print(f"wrote {args.out}")
    return 1 if any(run.failed for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
