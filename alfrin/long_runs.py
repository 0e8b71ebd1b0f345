"""The transistor eye after a long data record, beside the behavioural model's figures."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from alfrin.crossings import ParseError, parse_output

CONFIG = "signoff/alfrin.toml"
BENCH = "eye_after_data"
MODEL_BENCH = "model"
CORNERS = ["tt", "ss_cold"]
BUILD = Path("build/long_runs")
DOCUMENT = Path("doc/long_runs.md")
COMMAND = "make eye-after-data"
JOBS = 2                        # both long runs at once, the model benches after them

EYE_FIGURES = [
    ("height_mv", "Eye height (mV)"),
    ("width_ui", "Eye width at zero (UI)"),
    ("errors", "Bit errors"),
    ("doc_error_mv", "Standing DOC error, DAMC input (mV)"),
    ("out_mean_mv", "Output mean (mV)"),
    ("dcd_ps", "Duty-cycle distortion (ps)"),
]
MODEL_FIGURES = [
    ("prbs7_mean_mv", "Model output mean (mV)"),
    ("prbs7_dcd_ps", "Model duty-cycle distortion (ps)"),
    ("residual_mv", "Model standing DOC error, PRBS15 (mV)"),
    ("wander_mv", "Model baseline wander, PRBS15 (mV)"),
    ("dcd_ps", "Model duty-cycle distortion, PRBS15 (ps)"),
]

RUNS_IN = re.compile(r"runs in (\S+)\s*$")


@dataclass
class Result:
    corner: str
    bench: str
    figures: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    minutes: float | None = None

    @property
    def failed(self):
        return bool(self.faults)


# PARSING
def run_folder(text, bench):
    """The folder of a bench's runs, from the line of signoff sim that names it."""
    for line in reversed(text.splitlines()):
        match = RUNS_IN.search(line)
        if match:
            return Path(match[1]) / bench
    return None


def read_figures(text, corner, bench, wanted, folder=None):
    """The wanted figures, as printed, from signoff sim's output for one bench at one corner."""
    run = parse_output(text, corner, bench, folder if folder is not None else run_folder(text, bench))
    if run.faults:
        raise ParseError("; ".join(run.faults))
    printed = run.figures.get("", {})
    figures = {}
    for name in wanted:
        if name not in printed:
            raise ParseError(f"{bench} at {corner} printed no {name}")
        try:
            number = float(printed[name])
        except ValueError:
            raise ParseError(f"{bench} at {corner}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(number):
            raise ParseError(f"{bench} at {corner}: {name} = {printed[name]} is not finite")
        figures[name] = printed[name]
    return figures


def read_model(path, corner):
    """The model's figures at one corner from a file that holds what signoff sim printed."""
    path = Path(path)
    result = Result(corner, MODEL_BENCH)
    if not path.exists():
        result.faults.append(f"{path}: no such file")
        return result
    try:
        result.figures = read_figures(path.read_text(errors="replace"), corner, MODEL_BENCH,
                                      [name for name, _ in MODEL_FIGURES])
    except ParseError as error:
        result.faults.append(f"{path}: {error}")
    return result


def model_files(pairs):
    files = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise SystemExit(f"long_runs: --model takes CORNER=FILE, not {pair!r}")
        files[corner] = Path(path)
    return files


# CONFIGURATION
def benches(config):
    """Names of the benches of a configuration and of those it includes."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    names = {bench["name"] for bench in data.get("bench", [])}
    included = data.get("include")
    if included:
        names |= benches(included)
    return names


# RUNNING
def simulate(corner, bench, wanted, root=BUILD, config=CONFIG):
    out = root / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    began = time.monotonic()
    process = subprocess.run(command, capture_output=True, text=True)
    result = Result(corner, bench, minutes=(time.monotonic() - began) / 60)
    text = process.stdout + process.stderr
    (root / corner).mkdir(parents=True, exist_ok=True)
    (root / corner / f"{bench}.txt").write_text(text)
    try:
        result.figures = read_figures(process.stdout, corner, bench, wanted, out / "spec" / bench)
    except ParseError as error:
        result.faults.append(f"{error}; signoff sim said: {text.strip()[-400:]!r}")
    # signoff sim exits 1 for a missed row as well, and only the model bench has a row
    missed = re.search(r"^row \S+, missed", process.stdout, re.MULTILINE)
    if process.returncode not in (0, 1) or process.returncode == 1 and not missed:
        result.faults.append(f"signoff sim exited {process.returncode}")
    return result


def signoff_version():
    process = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    return process.stdout.strip() or "signoff, version unknown"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not head:
        return "an unknown commit"
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{DOCUMENT}"],
                             capture_output=True, text=True).stdout.strip()
    return f"commit {head}" + " with uncommitted changes" * bool(changes)


# DOCUMENT
def cell(text):
    return str(text).replace("|", r"\|")


def state(result):
    if result.failed:
        return "failed: " + "; ".join(result.faults)
    return "ran" if result.minutes is None else f"ran in {result.minutes:.0f} min"


def value(result, name):
    if result.failed:
        return "failed"
    return result.figures[name]


def document(eyes, models, version, stamp, config=CONFIG):
    corners = [result.corner for result in eyes]
    head = "| Figure | " + " | ".join(corners) + " |"
    rule = "|---" * (len(corners) + 1) + "|"
    lines = [
        "# Eye after a long data record",
        "",
        f"Generated by `{COMMAND}` (`python3 -m alfrin.long_runs`) from the run of {stamp}, with {version}.",
        "Edit the generator, not this file.",
        "",
        "The other eye benches let the DOC loop settle on DC light before the data start. With data the loop",
        "holds the mean of the limited output at its standing error instead, which moves the slicing level and",
        "turns into duty-cycle distortion. The bench `eye_after_data` runs the transistor chain with the",
        "extracted DOC loop through 473 periods of PRBS7 (60071 bits, 150.18 us) at 400 Mb/s between 0 and",
        "20 uA, with a step of at most 1 ns, and then 128 more bits at a step of about 10 ps. It measures the",
        "eye on these bits as the eye bench does. Each corner ran on one thread as",
        f"`signoff sim {config} {BENCH} --corner CORNER -j 1`.",
        "",
        head,
        rule,
    ]
    for name, label in EYE_FIGURES:
        lines.append(f"| {label} | " + " | ".join(cell(value(result, name)) for result in eyes) + " |")
    for name, label in MODEL_FIGURES:
        lines.append(f"| {label} | " + " | ".join(cell(value(models[corner], name)) for corner in corners) + " |")
    lines.append("| Transistor run | " + " | ".join(cell(state(result)) for result in eyes) + " |")
    lines.append("| Model figures | " + " | ".join(cell(state(models[corner])) for corner in corners) + " |")
    lines += [
        "",
        "The standing error is the mean difference of the DAMC gates over one period of the pattern (127 bits",
        "from the first measured one). The output mean is taken over the same bits. It also carries the",
        "pattern's one extra one in 127 bits, about 1/127 of the differential swing, and equals the standing",
        "error once no current is left in R_int. The duty-cycle distortion is the mean falling zero crossing",
        "less the mean rising one over bits 8 to 127, so a one lasts a bit period plus this figure.",
        "",
        f"The model's figures are what `signoff sim {config} {MODEL_BENCH} --corner CORNER` printed at the",
        "same corner. Its output mean and duty-cycle distortion come from the same pattern as the transistor",
        "run, 473 periods of PRBS7 from the loop settled on DC light and then one more period. Its PRBS15",
        "figures are the model's own long record. PRBS7's extra one already puts 1/127 of the swing on the",
        "mean, nearly all of the standing error that the DOC loop needs, so the crossings move little. PRBS15",
        "has one extra one in 32767 bits, and there the crossings must supply all of it.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the transistor eye after 150 us of data, beside the model")
    parser.add_argument("--out", default=str(DOCUMENT), help="the generated document")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--model", action="append", default=[], metavar="CORNER=FILE",
                        help="what signoff sim printed for the model bench at that corner")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    given = model_files(args.model)
    stamp = f"{date.today().isoformat()} at {commit()}"
    has_model = MODEL_BENCH in benches(CONFIG)
    BUILD.mkdir(parents=True, exist_ok=True)

    eye_names = [name for name, _ in EYE_FIGURES]
    model_names = [name for name, _ in MODEL_FIGURES]
    tasks = [(corner, BENCH, eye_names) for corner in args.corners]
    tasks += [(corner, MODEL_BENCH, model_names) for corner in args.corners if corner not in given and has_model]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, JOBS, len(tasks)))) as pool:
        results = list(pool.map(lambda task: simulate(*task), tasks))

    eyes = [result for result in results if result.bench == BENCH]
    models = {result.corner: result for result in results if result.bench == MODEL_BENCH}
    for corner in args.corners:
        if corner in given:
            models[corner] = read_model(given[corner], corner)
        elif corner not in models:
            models[corner] = Result(corner, MODEL_BENCH, faults=[f"{CONFIG} has no bench {MODEL_BENCH} and no --model file was given"])

    for result in eyes + [models[corner] for corner in args.corners]:
        print(f"{result.bench:16s} {result.corner:8s} {state(result)}")

    Path(args.out).write_text(document(eyes, models, signoff_version(), stamp))
    print(f"wrote {args.out}")
    failed = [result for result in eyes + list(models.values()) if result.failed]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
