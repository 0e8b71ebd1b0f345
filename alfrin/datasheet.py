"""Result tables and curves of the datasheet, from one whole sign-off run of the receiver."""

import argparse
import csv
import hashlib
import json
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from alfrin import plots
from alfrin.measure import MeasureError
from alfrin.model import ModelError, read_figures

CONFIG = "signoff/alfrin.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RUN = Path("build/signoff/alfrin")
SCHEMATIC = Path("build/datasheet/schematic")
TABLES = Path("doc/datasheet_results.rst")
IMAGES = Path("doc/img")
JOBS = 6
COMMAND = "make datasheet"

# Rows of the specification in datasheet order: name, bench that the schematic side reruns, limit
# text, and how the worst of a sample set is picked
ROWS = (
    ("transimpedance", "ac", "≥ 90 dBΩ", min),
    ("bandwidth", "ac", "≥ 280 MHz", min),
    ("low_cutoff", "ac", "≤ 100 kHz", max),
    ("noise", "noise", "≤ 250 nA rms", max),
    ("supply_rejection", "psrr", "≤ 0 dB", max),
    ("eye_height", "eye", "≥ 200 mV", min),
    ("eye_width", "eye", "≥ 0.7 UI", min),
    ("data", "eye", "0 bits", max),
    ("tia_stability", "tia_step", "≤ 10 %", max),
    ("doc_stability", "doc_step", "≤ 10 %", max),
    ("offset", "offset", "within ±20 mV", lambda values: max(values, key=abs)),
    ("power", "eye", "≤ 25 mW", max),
    ("data_from_power_up", None, "0 bits", max),
    ("model_low_cutoff", None, "≤ 15 %", max),
    ("supply_rejection_mismatch", None, "≤ 0 dB (stretch)", max),
    ("eye_height_622", None, "> 0 mV (stretch)", min),
    ("eye_width_622", None, "> 0 UI (stretch)", min),
)
TYPICAL_ONLY = {"offset", "power", "data_from_power_up", "supply_rejection_mismatch"}
SAMPLED = {"offset"}

# Figures of the model bench, in table order: name, heading
MODEL_FIGURES = (
    ("chain_fl_khz", "f_L, transistor chain (kHz)"),
    ("fl_khz", "f_L, model (kHz)"),
    ("fl_error_pct", "f_L error (%)"),
    ("chain_zt_dbohm", "Zt, transistor chain (dBΩ)"),
    ("zt_dbohm", "Zt, model (dBΩ)"),
    ("chain_bw_mhz", "bandwidth, transistor chain (MHz)"),
    ("bw_mhz", "bandwidth, model (MHz)"),
    ("irn_na", "input noise to 400 MHz (nA rms)"),
    ("loop_gain", "DOC loop gain T0"),
    ("swing_mv", "limited swing (mV pp)"),
    ("wander_mv", "baseline wander, PRBS15 (mV pp)"),
    ("residual_mv", "standing DOC error with data (mV)"),
    ("dcd_ps", "duty-cycle distortion, PRBS15 (ps)"),
    ("dcd_ps_per_mv", "distortion per mV of offset, PRBS15 (ps)"),
    ("prbs7_dcd_ps", "duty-cycle distortion, long PRBS7 record (ps)"),
    ("q_factor", "Q-factor estimate at 20 µApp"),
    ("q_ber_log10", "log10 BER, Q-factor estimate"),
    ("sens_uapp", "sensitivity at 1e-12, Q-factor estimate (µApp)"),
    ("iavg_max_ua", "largest average light held (µA)"),
)

# Figures of the modes and of two lanes, all from the whole run: bench, log, figure, heading, limit
MODE_FIGURES = (
    ("powerdown", "run.log", "lane_ua", "lane current with en low, no light (µA)", "≤ 10"),
    ("powerdown_light", "post.log", "input_mv", "iin and dummy input over vpd, en low, 20 µA of light (mV)", "≤ 0"),
    ("powerdown_light", "post.log", "node_mv", "highest lane node over vdd, same run (mV)", "≤ 0"),
    ("wake_up", "post.log", "errors", "bit errors from 5 µs after en rises", "0"),
    ("wake_up", "post.log", "acquire_us", "en to the first of 128 error-free bits (µs)", "aim 20"),
    ("wake_up", "run.log", "input_mv", "iin and dummy input over vpd after en rises (mV)", "≤ 0"),
    ("lane_isolation", "run.log", "isolation_db", "lane isolation, 1 to 400 MHz (dB)", "≥ 60"),
    ("two_lane_data", "post.log", "errors", "victim bit errors, 5 µApp beside 40 µApp", "0"),
    ("two_lane_data", "post.log", "height_mv", "victim eye height (mV)", "printed"),
    ("two_lane_data", "run.log", "aggressor_input_mv", "aggressor's inputs over vpd, en off and on (mV)", "≤ 0"),
    ("two_lane_data", "run.log", "supply_step_ma", "supply step of the aggressor's mode change (mA)", "printed"),
    ("two_lane_data", "run.log", "power_mw", "power of both lanes (mW)", "≤ 14.4 at tt"),
)

# Figures of the loss-of-signal detector and its filter, from the whole run: bench, log, figure,
# heading, limit
LOS_FIGURES = (
    ("los_levels", "command.log", "assert_uapp", "assert level A (µApp)", "≥ 1.5"),
    ("los_levels", "command.log", "deassert_uapp", "deassert level D (µApp)", "≤ 10"),
    ("los_levels", "command.log", "hysteresis_db", "hysteresis 20 log10(D/A) (dB)", "≥ 1.5"),
    ("los_events", "post.log", "dark_rise_us", "light going dark to LOS rising (µs)", "≤ 40"),
    ("los_events", "post.log", "steady_rise_us", "data stopping on steady light to LOS rising (µs)", "≤ 40"),
    ("los_events", "post.log", "return_fall_us", "data returning from dark to LOS falling (µs)", "≤ 40"),
    ("los_events", "post.log", "return_errors", "bit errors in the 128 bits after LOS falls", "0"),
    ("los_events", "post.log", "return_height_mv", "eye height over those bits (mV)", "printed"),
)

# Places where the level bench runs: heading, corner, and the temp and vdd set on it
LOS_PLACES = (
    ("tt", "tt", None, None),
    ("ss_hot", "ss_hot", None, None),
    ("ss_cold", "ss_cold", None, None),
    ("ff_cold", "ff_cold", None, None),
    ("ff, 100 °C, 1.71 V, low R and C", "ff_cold", 100.0, 1.71),
    ("ss, 0 °C, 1.89 V, high R and C", "ss_cold", None, 1.89),
)
LOS_LEVELS = ("assert_uapp", "deassert_uapp", "hysteresis_db")
# The full level bench, then the benches that search one level alone at some sampled places
LEVEL_BENCHES = (("los_levels", LOS_LEVELS), ("los_assert", ("assert_uapp",)), ("los_deassert", ("deassert_uapp",)))

# Operating point that the ac bench prints at 10 uA of light: name, heading
BIAS_FIGURES = (
    ("vcm_out", "outp, outn common mode (V)"),
    ("v_iin", "iin (V)"),
    ("v_iref", "iref (V)"),
    ("idd_ma", "vdd current (mA)"),
)


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing, failed or can't be read."""


# RUN FIGURES
def read_values(path):
    """Row values of a sign-off run as {row: [(where, value)]}, in file order."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no values; run 'make signoff' first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for record in reader:
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record['row']} has no number") from None
            values.setdefault(record["row"], []).append((record["where"], number))
    return values


def at_corner(values, row, corner, worst=max):
    """The row's first value at the corner itself, or the worst of a sample set there."""
    entries = values.get(row, [])
    plain = [value for where, value in entries if where == corner]
    if plain:
        return plain[0]
    sampled = [value for where, value in entries if where.startswith(corner + ",") or where.startswith(corner + " sample")]
    if sampled:
        return worst(sampled)
    return None


def log_figures(path, names):
    try:
        return read_figures(path, names)
    except ModelError as error:
        raise DatasheetError(str(error)) from None


def model_figures(run, corner):
    return log_figures(Path(run) / "spec" / "model" / corner / "command.log", [name for name, _ in MODEL_FIGURES])


def bias_figures(run, corner):
    return log_figures(Path(run) / "spec" / "ac" / corner / "run.log", [name for name, _ in BIAS_FIGURES])


def mode_figures(run, corner, table=MODE_FIGURES):
    """The figures of a table at a corner, each from its bench's log."""
    found = {}
    for bench, log, name, _, _ in table:
        path = Path(run) / "spec" / bench / corner / log
        found[(bench, name)] = log_figures(path, [name])[name]
    return found


def run_folder(name):
    """(corner, temp, vdd, sample) of a run folder's name, as signoff names it."""
    found = re.fullmatch(r"(?P<corner>[a-z]+_?[a-z]*?)(?:_temp_(?P<temp>[-0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                         r"(?:_sample_(?P<sample>[0-9]+))?", name)
    if not found:
        return None
    number = lambda text: None if text is None else float(text)
    sample = found["sample"]
    return found["corner"], number(found["temp"]), number(found["vdd"]), None if sample is None else int(sample)


def los_levels(run, places=LOS_PLACES, benches=LEVEL_BENCHES):
    """A, D and hysteresis of the level benches at each place: the nominal run's figures from
    the full bench, and the mean and sigma of each level over the samples where the place has
    any, from whichever bench searched that level there."""
    found = {}
    for heading, corner, temp, vdd in places:
        nominal, samples = None, {}
        for bench, names in benches:
            folder = Path(run) / "spec" / bench
            for path in sorted(folder.glob(f"{corner}*")):
                parts = run_folder(path.name)
                if parts is None or parts[:3] != (corner, temp, vdd):
                    continue
                figures = log_figures(path / "command.log", list(names))
                if parts[3] is None:
                    if bench == benches[0][0]:
                        nominal = figures
                else:
                    samples.setdefault(parts[3], {}).update(figures)
        if nominal is None:
            raise DatasheetError(f"{Path(run) / 'spec' / benches[0][0]}: no level run at {heading}")
        spread = {}
        for name in LOS_LEVELS:
            values = [sample[name] for sample in samples.values() if name in sample]
            if len(values) == 1:
                raise DatasheetError(f"one sample of {name} at {heading}, too few for a sigma")
            if values:
                spread[name] = (statistics.fmean(values), statistics.stdev(values), len(values))
        found[heading] = (nominal, spread)
    return found


def los_levels_table(levels):
    header = ["Place", "A (µApp)", "D (µApp)", "20 log10(D/A) (dB)", "A, mean − 3σ", "D, mean + 3σ",
              "hysteresis, mean − 3σ", "samples"]
    rows = []
    for heading, (nominal, spread) in levels.items():
        cells = [number(nominal[name]) for name in LOS_LEVELS]
        bounds = (("assert_uapp", -3), ("deassert_uapp", 3), ("hysteresis_db", -3))
        cells += [number(spread[name][0] + sign * spread[name][1]) if name in spread else ""
                  for name, sign in bounds]
        cells.append(str(max(count for _, _, count in spread.values())) if spread else "")
        rows.append([heading, *cells])
    return list_table("Loss-of-signal levels from the level bench, nominal devices and under mismatch",
                      header, rows, [24, 9, 9, 11, 11, 11, 11, 8])


def check_inputs(run):
    """The run must be of this tree: every source file it read still has the same hash."""
    report = json.loads((Path(run) / "report.json").read_text())
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = Path(name)
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"the sign-off run read other versions of {', '.join(changed)}; run 'make signoff' again")


def verdict(run):
    path = Path(run) / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path}: no report; the sign-off run did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise DatasheetError(f"{path}: unreadable report") from None
    if not isinstance(report, dict) or not report.get("verdict"):
        raise DatasheetError(f"{path}: no verdict")
    return f"SIGNOFF {report['verdict']}"


# SCHEMATIC RUNS
def schematic_run(bench, corner, root=SCHEMATIC):
    out = root / f"{bench}_{corner}"
    samples = [] if bench in SAMPLED else ["--samples", "0"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", *samples, "--out", str(out)]
    process = subprocess.run(command, capture_output=True, text=True)
    root.mkdir(parents=True, exist_ok=True)
    (root / f"{bench}_{corner}.txt").write_text(process.stdout + process.stderr)
    # signoff sim exits 1 for a missed row as well as for a run that failed
    if process.returncode not in (0, 1) or "not measured" in process.stdout:
        raise DatasheetError(f"signoff sim {bench} at {corner} --schematic failed; see {root / f'{bench}_{corner}.txt'}")
    return read_values(out / "spec" / "values.csv")


def schematic_values(jobs=JOBS):
    benches = sorted({bench for row, bench, _, _ in ROWS if bench})
    todo = [(bench, corner) for bench in benches for corner in CORNERS
            if not (bench == "offset" and corner != "tt")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda pair: schematic_run(*pair), todo))
    merged = {}
    for result in results:
        for row, entries in result.items():
            merged.setdefault(row, []).extend(entries)
    return merged


# TABLES
def number(value):
    if value is None:
        return "–"
    if value == 0:
        return "0"
    text = f"{value:#.4g}"
    return text[:-1] if text.endswith(".") else text


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def results_table(extracted, schematic):
    header = ["Row", "Limit", *CORNERS]
    rows = []
    for row, bench, limit, worst in ROWS:
        cells = []
        for corner in CORNERS:
            if row in TYPICAL_ONLY and corner != "tt":
                cells.append("")
                continue
            drawn = number(at_corner(extracted, row, corner, worst))
            cells.append(f"{number(at_corner(schematic, row, corner, worst))} / {drawn}" if bench else drawn)
        rows.append([row.replace("_", " "), limit, *cells])
    return list_table("Rows of the specification: schematic DOC loop / extracted DOC loop", header, rows, [22, 14, 16, 16, 16, 16])


def model_table(figures):
    header = ["Figure", *CORNERS]
    rows = [[heading, *(number(figures[corner][name]) for corner in CORNERS)] for name, heading in MODEL_FIGURES]
    return list_table("Behavioural model beside the transistor chain, extracted DOC loop", header, rows, [36, 12, 12, 12, 12])


def bias_table(bias):
    header = ["Corner", *(heading for _, heading in BIAS_FIGURES)]
    rows = [[corner, *(number(bias[corner][name]) for name, _ in BIAS_FIGURES)] for corner in CORNERS]
    return list_table("Operating point at 10 µA of light, extracted DOC loop", header, rows, [10, 18, 12, 12, 14])


def mode_table(modes, table=MODE_FIGURES, title="Power-down, wake-up and two lanes, extracted DOC loop"):
    header = ["Figure", "Limit", *CORNERS]
    rows = [[heading, limit, *(number(modes[corner][(bench, name)]) for corner in CORNERS)]
            for bench, _, name, heading, limit in table]
    return list_table(title, header, rows, [36, 12, 12, 12, 12, 12])


def document(extracted, schematic, figures, bias, modes, los, levels, run_name):
    lines = [
        f".. Generated by ``{COMMAND}`` (``python3 -m alfrin.datasheet``). Edit the generator, not this file.",
        "",
        f"Figures of {run_name}.",
        "",
        *results_table(extracted, schematic),
        *bias_table(bias),
        *mode_table(modes),
        *mode_table(los, LOS_FIGURES, "Loss of signal, extracted DOC loop"),
        *los_levels_table(levels),
        *model_table(figures),
    ]
    return "\n".join(lines)


# CURVES
def run_locator(run):
    def locate(bench, corner, name):
        path = Path(run) / "spec" / bench / corner / name
        if not path.exists():
            raise DatasheetError(f"{path}: missing from the sign-off run")
        return path
    return locate


def worst_corner(values, row, worst):
    known = {corner: at_corner(values, row, corner) for corner in CORNERS}
    if any(value is None for value in known.values()):
        raise DatasheetError(f"{row} missing at a corner")
    return worst(known, key=known.get)


def offsets(run):
    folder = Path(run) / "spec" / "offset"
    found = [log_figures(log, ["vos_mv"])["vos_mv"] for log in sorted(folder.glob("tt_sample_*/run.log"))]
    if len(found) < 2:
        raise DatasheetError(f"{folder}: no offset samples")
    return found


def curves(run, values, out):
    """The datasheet's curves; returns the corner of the smallest eye, which its plot shows."""
    locate = run_locator(run)
    corner = worst_corner(values, "eye_height", min)
    plots.transimpedance(locate, CORNERS, out / "transimpedance_corners.png",
                         "Differential transimpedance, extracted DOC loop")
    plots.eye_diagram(locate, corner, out / "eye_worst.png",
                      f"Eye at 400 Mb/s, 20 µApp, extracted DOC loop, {corner} (worst)")
    plots.recovery(locate, CORNERS, out / "doc_recovery.png",
                   "DOC recovery after +1 µA of average light, extracted DOC loop")
    plots.noise_density(locate, CORNERS, out / "noise_density.png")
    plots.supply_rejection(locate, CORNERS, out / "supply_rejection.png")
    plots.offset_histogram(offsets(run), out / "offset_histogram.png")
    return corner


# RUN NAME
def run_name(run):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    sources = [name for name in json.loads((Path(run) / "report.json").read_text()).get("inputs", {})
               if not name.startswith("build/")]
    changed = subprocess.run(["git", "status", "--porcelain", "--", *sources], capture_output=True, text=True).stdout
    if commit and changed.strip():
        commit += " with uncommitted changes"
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    stamp = (Path(run) / "report.json").stat().st_mtime
    day = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d")
    return (f"``signoff run {CONFIG}`` ({version or 'signoff'}) of {day}, verdict {verdict(run)}, whose sources "
            f"match commit {commit or 'unknown'}, beside ``signoff sim ... --schematic`` runs of the same benches")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables and curves from a whole sign-off run")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--images", default=str(IMAGES))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    try:
        name = run_name(args.run)
        check_inputs(args.run)
        extracted = read_values(Path(args.run) / "spec" / "values.csv")
        figures = {corner: model_figures(args.run, corner) for corner in CORNERS}
        bias = {corner: bias_figures(args.run, corner) for corner in CORNERS}
        modes = {corner: mode_figures(args.run, corner) for corner in CORNERS}
        los = {corner: mode_figures(args.run, corner, LOS_FIGURES) for corner in CORNERS}
        levels = los_levels(args.run)
        images = Path(args.images)
        images.mkdir(parents=True, exist_ok=True)
        corner = curves(args.run, extracted, images)
        schematic = schematic_values(args.jobs)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.tables).write_text(document(extracted, schematic, figures, bias, modes, los, levels, name))
    print(f"wrote {args.tables} and the curves in {images}; worst eye at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
