"""Plots of the typical-corner runs: transimpedance, eye and DOC recovery."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from alfrin.measure import eye, read_waveform  # noqa: E402
from alfrin.prbs import prbs  # noqa: E402

RUNS = Path("build/signoff")


def run_file(bench, name, corner="tt", config="alfrin"):
    path = RUNS / f"{config}.sim.{bench}" / "spec" / bench / corner / name
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run 'make typical' first")
    return path


def transimpedance(out):
    frequency, zt = read_waveform(run_file("ac", "ac.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx(frequency, zt)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Differential transimpedance, extracted DOC loop, tt")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png", dpi=100)
    plt.close(figure)


def draw_eye(axes, time, value, rate, title):
    """Two-UI traces of bits 8 to 127 of a 128-bit PRBS7 run, folded at the measured eye centre."""
    bits = prbs(7, 128)
    period = 1 / rate
    figures = eye(time, value, bits, period, 2e-9)
    start = 2e-9 + (8 + figures["latency_ui"] + figures["centre_ui"] - 1) * period
    for index in range(120):
        begin = start + index * period
        mask = (time >= begin) & (time <= begin + 2 * period)
        axes.plot((time[mask] - begin) / period, value[mask] * 1e3, color="tab:blue", alpha=0.3, lw=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"{title}\n{figures['height'] * 1e3:.0f} mV, {figures['width_ui']:.2f} UI")
    axes.grid(True, alpha=0.3)


def eye_diagram(out, bench="eye", rate=400e6):
    time, value = read_waveform(run_file(bench, "wave.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.5))
    draw_eye(axes, time, value, rate, f"Eye at {rate / 1e6:.0f} Mb/s, PRBS7, extracted DOC loop, tt")
    figure.tight_layout()
    figure.savefig(out / f"{bench}.png", dpi=100)
    plt.close(figure)


def recovery(out):
    time, value = read_waveform(run_file("doc_step", "wave.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(time * 1e6, value * 1e3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("DOC loop recovery after +1 uA of average light\nextracted DOC loop, tt")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "doc_step.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build/plots")
    out.mkdir(parents=True, exist_ok=True)
    transimpedance(out)
    eye_diagram(out)
    recovery(out)
    print(f"plots in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
