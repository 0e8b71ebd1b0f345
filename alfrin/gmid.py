"""gm/ID tables of the kit's devices and transistor sizing from them."""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

COLUMNS = ("l_um", "vds", "vgs", "id_a", "gm_s", "gds_s", "cgg_f", "w_um")

# DEVICES AND LENGTHS SWEPT
DEVICES = {
    "nfet_01v8": (1, (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": (1, (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": (-1, (0.5, 1.0)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1.0, 2.0)),
}
SWEEP_WIDTH_UM = 10.0
DRAIN_VOLTAGES = (0.15, 0.3, 0.6)
VGS_STEP = 0.005

# Below this the models give leakage rather than a bias point. pfet_01v8 at 0.15 and 2 um ripples
# in gm/ID well above it, so those lengths are not swept.
MIN_CURRENT_DENSITY = 1e-9  # A per um


class TableError(ValueError):
    """A gm/ID table that can't be used for sizing."""


# SWEEP
def run_one(device, length, corner, out_dir, deck_template):
    polarity = DEVICES[device][0]
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    stem = f"{device}_{corner}_l{length}"
    deck = deck_template.read_text()
    for key, value in {
        "@LIB@": str(lib),
        "@CORNER@": corner,
        "@LENGTH@": str(length),
        "@POLARITY@": str(polarity),
        "@DEVICE@": device,
        "@VGS_END@": str(1.8 * polarity),
        "@VGS_STEP@": str(VGS_STEP * polarity),
        "@OUT@": stem,
        "@VDS@": " ".join(f"{polarity * vds:g}" for vds in DRAIN_VOLTAGES),
    }.items():
        deck = deck.replace(key, value)
    (out_dir / f"{stem}.sp").write_text(deck)
    log = out_dir / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=out_dir,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {stem}.sp, see {log}")

    rows = []
    for vds in DRAIN_VOLTAGES:
        raw = out_dir / f"{stem}_vds{polarity * vds:g}"
        if not raw.exists():
            raise RuntimeError(f"ngspice wrote no {raw.name}, see {log}")
        for line in raw.read_text().split("\n")[1:]:
            fields = line.split()
            if fields:
                vgs, id_a, gm, gds, cgg = (float(field) for field in fields[:5])
                rows.append((length, vds, abs(vgs), abs(id_a), abs(gm), abs(gds), abs(cgg), SWEEP_WIDTH_UM))
    return rows


def run_sweep(device, corner, out_dir, deck_template, pool):
    lengths = DEVICES[device][1]
    jobs = [pool.submit(run_one, device, length, corner, out_dir, deck_template) for length in lengths]
    table = out_dir / f"{device}_{corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for job in jobs:
            writer.writerows(job.result())
    return table


# TABLES
def load_table(path):
    """Read a table and check it. Returns {(length, vds): rows sorted by vgs} with gm/ID falling."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise TableError(f"{path}: empty table")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
        by_length = {}
        for number, record in enumerate(reader, start=2):
            try:
                row = {column: float(record[column]) for column in COLUMNS}
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: unreadable number") from None
            if not all(math.isfinite(value) for value in row.values()):
                raise TableError(f"{path}:{number}: value is not finite")
            if row["w_um"] <= 0 or row["l_um"] <= 0:
                raise TableError(f"{path}:{number}: width and length must be positive")
            by_length.setdefault((row["l_um"], row["vds"]), []).append(row)
    if not by_length:
        raise TableError(f"{path}: table has no rows")

    curves = {}
    for (length, vds), rows in by_length.items():
        rows.sort(key=lambda row: row["vgs"])
        usable = [row for row in rows if row["id_a"] / row["w_um"] >= MIN_CURRENT_DENSITY]
        if len(usable) < 3:
            raise TableError(f"{path}: L = {length} um, VDS = {vds} V has fewer than 3 usable rows")
        ratios = [row["gm_s"] / row["id_a"] for row in usable]
        peak = max(range(len(ratios)), key=ratios.__getitem__)
        curve = usable[peak:]
        ratios = ratios[peak:]
        for before, after, row in zip(ratios, ratios[1:], curve[1:]):
            if after >= before:
                raise TableError(
                    f"{path}: gm/ID does not fall with VGS at L = {length} um, VDS = {vds} V, VGS = {row['vgs']} V")
        curves[(length, vds)] = curve
    return curves


def find_curve(curves, length, vds):
    matches = [key for key in curves
               if math.isclose(key[0], length, rel_tol=1e-6) and math.isclose(key[1], vds, rel_tol=1e-6)]
    if not matches:
        raise TableError(f"no curve at L = {length} um, VDS = {vds} V (have {sorted(curves)})")
    return curves[matches[0]]


def width(curves, gm_id, drain_current, length, vds=0.6):
    """Width in um that carries drain_current (A) at gm_id (1/V), channel length (um) and |VDS| (V)."""
    curve = find_curve(curves, length, vds)
    ratios = [row["gm_s"] / row["id_a"] for row in curve]
    if not ratios[-1] <= gm_id <= ratios[0]:
        raise TableError(f"gm/ID {gm_id} outside {ratios[-1]:.2f} to {ratios[0]:.2f} at L = {length} um, VDS = {vds} V")
    if drain_current <= 0:
        raise TableError("drain current must be positive")

    # ratios fall along the curve, so walk to the bracketing pair
    for index in range(len(ratios) - 1):
        if ratios[index] >= gm_id >= ratios[index + 1]:
            break
    upper, lower = curve[index], curve[index + 1]
    share = (ratios[index] - gm_id) / (ratios[index] - ratios[index + 1])
    density_upper = upper["id_a"] / upper["w_um"]
    density_lower = lower["id_a"] / lower["w_um"]
    density = math.exp(math.log(density_upper) + share * (math.log(density_lower) - math.log(density_upper)))
    return drain_current / density


def operating_point(curves, gm_id, length, vds=0.6):
    """VGS, fT and gm/gds at a gm/ID, for the comments beside a device."""
    curve = find_curve(curves, length, vds)
    best = min(curve, key=lambda row: abs(row["gm_s"] / row["id_a"] - gm_id))
    return {
        "vgs": best["vgs"],
        "ft_ghz": best["gm_s"] / (2 * math.pi * best["cgg_f"]) / 1e9,
        "intrinsic_gain": best["gm_s"] / best["gds_s"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the kit's devices into gm/ID tables")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--deck", default="gmid/sweep.sp")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        tables = [run_sweep(device, args.corner, out_dir, Path(args.deck), pool) for device in DEVICES]
    for table in tables:
        load_table(table)
        print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
