"""The model bench: block benches and the chain's ac bench at one corner, then the model."""

import math
import os
import subprocess
import sys
from pathlib import Path

from alfrin.model import ModelError, assess, read_figures, receiver_from_blocks

BENCHES = Path("benches")

# Printed in this order. Every figure is the model's unless its name starts with chain_.
# wander_mv          correction's peak to peak at the linear output before the limit
# residual_mv        mean of the limited output with data, the standing error at the sense nodes
# residual_dc_mv     the same with DC light alone
# dcd_ps             mean falling crossing less mean rising one, so a one lasts a bit period plus this
# dcd_ps_per_mv      its change per millivolt of standing error added by a DAMC offset
# prbs7_mean_mv      mean of the limited output over eye_after_data's record of PRBS7
# prbs7_dcd_ps       duty-cycle distortion over that record
# sigma_mv           rms noise at the linear output, 10 kHz to 10 GHz
# q_factor           Q-factor estimate from the eye's inner levels before the limit and sigma_mv
# q_ber_log10        log10 of the bit error rate that the Q-factor estimate gives
# sens_uapp          peak-to-peak light at 10 uA average where the Q-factor estimate reaches 7.03
# iavg_max_ua        average light whose correction current the DOC loop's range still covers
# excess_deg         the DOC loop's phase lag beyond its first pole at 50 kHz, which sets its second pole
FIGURES = ["fl_khz", "chain_fl_khz", "zt_dbohm", "chain_zt_dbohm", "bw_mhz", "chain_bw_mhz", "irn_na",
           "loop_gain", "excess_deg", "swing_mv", "wander_mv", "residual_mv", "residual_dc_mv",
           "dcd_ps", "dcd_ps_per_mv", "prbs7_mean_mv", "prbs7_dcd_ps",
           "sigma_mv", "q_factor", "q_ber_log10", "sens_uapp", "iavg_max_ua"]


class BenchError(RuntimeError):
    """A bench that did not run or did not measure."""


def run_deck(name, directory, header, netlist, params=None, benches=BENCHES):
    """One bench deck on the corner's header and netlist, in directory; returns its log."""
    lines = [f"* Alfrin {name} bench", f".include {header}", f".include {netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    source = (benches / f"{name}.sp").read_text().splitlines()
    (directory / f"{name}.sp").write_text("\n".join(lines + source[1:]) + "\n")
    log = directory / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: " + "; ".join(errors[:3]))
    return log


def link_project(directory):
    """Links to the project's benches and cells, which the chain's decks include by relative path."""
    for folder in ("benches", "cells"):
        link = directory / folder
        if link.is_symlink():
            link.unlink()
        link.symlink_to(Path.cwd() / folder)


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None

    link_project(directory)

    # BLOCKS
    run_deck("limiter_chain", directory, header, netlist)
    front = read_figures(run_deck("front_end", directory, header, netlist),
                         ["sense_cm", "corr_level", "icorr_op_ua"])
    run_deck("doc_held", directory, header, netlist, {
        "sense_cm": front["sense_cm"], "corr_level": front["corr_level"], "icorr_op": front["icorr_op_ua"] * 1e-6})

    # TRANSISTOR CHAIN
    chain = read_figures(run_deck("ac", directory, header, netlist), ["zt_dbohm", "bw_mhz", "fl_khz"])

    # MODEL
    figures = assess(receiver_from_blocks(directory))
    figures.update({f"chain_{name}": value for name, value in chain.items()})
    figures["fl_error_pct"] = 100 * abs(figures["fl_khz"] - chain["fl_khz"]) / chain["fl_khz"]
    for name in ["fl_error_pct"] + FIGURES:
        if not math.isfinite(figures[name]):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
