"""Curves of the receiver's runs, for the typical corner alone or for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

from alfrin.measure import eye, read_waveform  # noqa: E402
from alfrin.prbs import prbs  # noqa: E402

RUNS = Path("build/signoff")
SIZE = (6, 3.4)


def typical_file(bench, corner, name, config="alfrin"):
    """A file that 'make typical' left in the signoff sim folder of one bench."""
    path = RUNS / f"{config}.sim.{bench}" / "spec" / bench / corner / name
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run 'make typical' first")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# CURVES
# locate(bench, corner, name) gives the path of a file that a run left, and fails if it is missing.
def transimpedance(locate, corners, path, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, zt = read_waveform(locate("ac", corner, "ac.txt"))
        axes.semilogx(frequency, zt, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Zt (dBΩ)")
    axes.set_ylim(60, 115)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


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
    axes.set_ylabel("outp − outn (mV)")
    axes.set_title(f"{title}\n{figures['height'] * 1e3:.0f} mV, {figures['width_ui']:.2f} UI")
    axes.grid(True, alpha=0.3)


def eye_diagram(locate, corner, path, title, rate=400e6):
    time, value = read_waveform(locate("eye", corner, "wave.txt"))
    figure, axes = plt.subplots(figsize=SIZE)
    draw_eye(axes, time, value, rate, title)
    save(figure, path)


def recovery(locate, corners, path, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        time, value = read_waveform(locate("doc_step", corner, "wave.txt"))
        axes.plot(time * 1e6, value * 1e3, label=corner)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("outp − outn (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def noise_density(locate, corners, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, density = read_waveform(locate("noise", corner, "noise.txt"))
        axes.loglog(frequency, density * 1e12, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/√Hz)")
    axes.set_yticks([1, 2, 5, 10, 20, 50])
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_title("Input-referred noise density, .noise estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def supply_rejection(locate, corners, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, gain = read_waveform(locate("psrr", corner, "psrr.txt"))
        line, = axes.semilogx(frequency, gain, label=f"vdd, {corner}")
        frequency, gain = read_waveform(locate("psrr", corner, "psrr_vpd.txt"))
        axes.semilogx(frequency, gain, linestyle="--", color=line.get_color(), label=f"vpd, {corner}")
    axes.axhline(0, color="black", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("ripple to outp − outn (dB)")
    axes.set_title("Supply rejection, matched devices")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def offset_histogram(offsets, path):
    offsets = np.asarray(offsets, dtype=float)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12)
    axes.set_xlabel("output offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Output offset, {len(offsets)} mismatch samples, tt\n"
                   f"mean {offsets.mean():.2f} mV, sigma {offsets.std(ddof=1):.2f} mV")
    axes.grid(True, alpha=0.3)
    save(figure, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build/plots")
    out.mkdir(parents=True, exist_ok=True)
    transimpedance(typical_file, ["tt"], out / "transimpedance.png", "Differential transimpedance, extracted DOC loop, tt")
    eye_diagram(typical_file, "tt", out / "eye.png", "Eye at 400 Mb/s, PRBS7, extracted DOC loop, tt")
    recovery(typical_file, ["tt"], out / "doc_step.png", "DOC recovery after +1 µA of average light, extracted DOC loop, tt")
    print(f"plots in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
