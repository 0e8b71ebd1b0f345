"""Eye, bit error and step figures from a bench's waveform."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from alfrin.prbs import prbs

PHASES = 256         # eye phases per unit interval, 10 ps at 400 Mb/s
MAX_LATENCY_UI = 3
FIRST_BIT = 8        # bits before it are left to the bench's start


class MeasureError(ValueError):
    """A waveform that can't be measured."""


# WAVEFORMS
def read_waveform(path):
    """Two columns, time and value, as ngspice's wrdata writes them with a single scale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[:2]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
        if len(values) < 2:
            raise MeasureError(f"{path}:{number}: needs time and value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


# EYE
def eye(time, value, bits, bit_period, start, first=FIRST_BIT, last=None):
    """Eye height, width at zero and errors for bits first..last sent from start.

    The latency is the shift within MAX_LATENCY_UI that best correlates the waveform
    with the pattern sent, never its negative, so an inverted output reads as errors.
    """
    last = len(bits) - 1 if last is None else last
    if not 0 <= first < last < len(bits):
        raise MeasureError("bit window outside the pattern")
    step = bit_period / PHASES
    window_end = start + (last + 1 + MAX_LATENCY_UI) * bit_period
    if time[0] > start or time[-1] < window_end:
        raise MeasureError(f"waveform covers {time[0]:.3e} to {time[-1]:.3e} s, needs {start:.3e} to {window_end:.3e} s")

    sent = np.array(bits[first:last + 1], dtype=int)
    levels = 2 * sent - 1
    grid = start + (first + np.arange((last - first + 1) * PHASES) / PHASES) * bit_period
    reference = np.repeat(levels, PHASES)

    shifts = np.arange(MAX_LATENCY_UI * PHASES + 1)
    scores = [np.dot(np.interp(grid + shift * step, time, value), reference) for shift in shifts]
    latency = shifts[int(np.argmax(scores))] * step

    samples = np.empty((PHASES, len(sent)))
    for phase in range(PHASES):
        at = start + latency + (first + np.arange(len(sent)) + phase / PHASES) * bit_period
        samples[phase] = np.interp(at, time, value)
    ones = sent == 1
    if ones.all() or not ones.any():
        raise MeasureError("pattern needs both levels")
    lowest_one = samples[:, ones].min(axis=1)
    highest_zero = samples[:, ~ones].max(axis=1)

    opening = lowest_one - highest_zero
    open_at_zero = (lowest_one > 0) & (highest_zero < 0)
    length, first_phase = longest_circular_run(open_at_zero)
    # sample in the middle of the horizontal opening, or at the widest vertical gap of a closed eye
    centre = (first_phase + length // 2) % PHASES if length else int(np.argmax(opening))
    decided = (samples[centre] > 0).astype(int)
    width_ui = length / PHASES
    if length:
        # the scan resolves a phase step; the crossings themselves give the open span exactly
        width_ui = min(widest_crossing_gap(time, value, start + latency, first, last, bit_period),
                       width_ui + 1 / PHASES)
    return {
        "height": float(opening[centre]),
        "width_ui": width_ui,
        "errors": int(np.count_nonzero(decided != sent)),
        "latency_ui": latency / bit_period,
        "centre_ui": centre / PHASES,
    }


def longest_circular_run(flags):
    """Length and first index of the longest run of true flags, wrapping around the end."""
    flags = list(flags)
    if all(flags):
        return len(flags), 0
    best = best_start = run = 0
    for index, flag in enumerate(flags + flags):
        run = run + 1 if flag else 0
        if run > best:
            best, best_start = run, index - run + 1
    return min(best, len(flags)), best_start % len(flags)


def zero_crossings(time, value, begin, end):
    """Times of the zero crossings between begin and end, and whether each one rises."""
    mask = (time >= begin) & (time <= end)
    window_time, window = time[mask], value[mask]
    crossing = np.nonzero(np.diff(np.signbit(window)))[0]
    left, right = window[crossing], window[crossing + 1]
    at = window_time[crossing] + left / (left - right) * (window_time[crossing + 1] - window_time[crossing])
    return at, np.signbit(left)


def widest_crossing_gap(time, value, origin, first, last, bit_period):
    """Largest span of the unit interval that no zero crossing of bits first..last falls in."""
    at, _ = zero_crossings(time, value, origin + first * bit_period, origin + (last + 1) * bit_period)
    if at.size == 0:
        return 1.0
    phases = np.sort(((at - origin) / bit_period) % 1.0)
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    return float(gaps.max())


def duty_cycle_distortion(time, value, origin, first, last, bit_period):
    """Mean falling crossing less mean rising crossing of bits first..last, in seconds.

    A one lasts a bit period plus this. Each mean is taken on the unit circle, so that
    crossings gathered around the end of the unit interval average to the right place.
    """
    at, rising = zero_crossings(time, value, origin + first * bit_period, origin + (last + 1) * bit_period)
    if rising.all() or not rising.any():
        raise MeasureError("duty cycle needs rising and falling crossings")
    angle = np.exp(2j * np.pi * (at - origin) / bit_period)
    turn = np.angle(np.mean(angle[~rising]) / np.mean(angle[rising])) / (2 * np.pi)
    return float(turn * bit_period)


# STEPS
def _level_before(time, value, t_step):
    before = value[time <= t_step]
    if before.size == 0:
        raise MeasureError("no point before the step")
    return float(before[-1])


def _after(time, value, t_step):
    mask = time > t_step
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no points after the step")
    return time[mask], value[mask]


def step_overshoot_pct(time, value, t_step):
    """Peak past the final value, in percent of the step from the level before it."""
    initial = _level_before(time, value, t_step)
    after_time, after = _after(time, value, t_step)
    final = float(after[-1])
    jump = final - initial
    if jump == 0:
        raise MeasureError("the output did not move")
    past = np.max((after - final) * math.copysign(1, jump))
    return 100 * max(0.0, float(past)) / abs(jump)


def _first_jump(time, value, t_step, jump_window):
    """Level before the step, the points after it, and the largest deviation within jump_window."""
    pre = _level_before(time, value, t_step)
    after_time, after = _after(time, value, t_step)
    early = after[after_time <= t_step + jump_window] - pre
    if early.size == 0:
        raise MeasureError("no points inside the jump window")
    return pre, after_time, after, float(early[int(np.argmax(np.abs(early)))])


def recovery_overshoot_pct(time, value, t_step, jump_window, least_jump=0.0):
    """A step that a loop removes: the larger of the swing past the level before the step
    and the distance from that level at the end, in percent of the first jump.

    The first jump is the largest deviation within jump_window after the step, so an
    output that runs away reads 100 % or more at the end. An output that moves by less
    than least_jump already sits at a rail, and reads 100 %.
    """
    pre, _, after, peak = _first_jump(time, value, t_step, jump_window)
    if abs(peak) < least_jump:
        return 100.0
    if peak == 0:
        raise MeasureError("the output did not move")
    direction = math.copysign(1, peak)
    past = max(0.0, float(np.max(-(after - pre) * direction)))
    end = abs(float(after[-1]) - pre)
    return 100 * max(past, end) / abs(peak)


def settle_time(time, value, t_step, jump_window, band=0.05, least_jump=0.0):
    """Time from the step until the output stays within band of the first jump around the
    level before the step; an output that never settles, or sits at a rail, reads the whole run."""
    pre, after_time, after, peak = _first_jump(time, value, t_step, jump_window)
    if abs(peak) < least_jump:
        return float(after_time[-1] - t_step)
    outside = np.nonzero(np.abs(after - pre) > band * abs(peak))[0]
    if outside.size == 0:
        return 0.0
    return float(after_time[outside[-1]] - t_step)


# BENCH ENTRY
def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a waveform a bench wrote")
    parser.add_argument("kind", choices=("eye", "step", "recovery"))
    parser.add_argument("wave", help="file name inside $SIGNOFF_DIR, or a path")
    parser.add_argument("--rate", type=float, default=400e6)
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--start", type=float, default=2e-9, help="centre of the first edge sent")
    parser.add_argument("--t-step", type=float)
    parser.add_argument("--jump-window", type=float, default=200e-9)
    parser.add_argument("--least-jump", type=float, default=0.0, help="volts; a smaller first jump reads 100 %%")
    parser.add_argument("--scale", type=float, default=1e3, help="eye height unit per volt")
    parser.add_argument("--duty", action="store_true", help="also print dcd_ps")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    wave = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.wave
    time, value = read_waveform(wave)
    if args.kind == "eye":
        figures = eye(time, value, prbs(args.order, args.bits), 1 / args.rate, args.start)
        print(f"{args.prefix}height_mv = {figures['height'] * args.scale:.4g}")
        print(f"{args.prefix}width_ui = {figures['width_ui']:.4g}")
        print(f"{args.prefix}errors = {figures['errors']}")
        print(f"{args.prefix}latency_ui = {figures['latency_ui']:.4g}")
        if args.duty:
            bit_period = 1 / args.rate
            origin = args.start + figures["latency_ui"] * bit_period
            dcd = duty_cycle_distortion(time, value, origin, FIRST_BIT, args.bits - 1, bit_period)
            print(f"{args.prefix}dcd_ps = {dcd * 1e12:.4g}")
    else:
        if args.t_step is None:
            raise MeasureError("--t-step is needed")
        if args.kind == "step":
            print(f"{args.prefix}overshoot_pct = {step_overshoot_pct(time, value, args.t_step):.4g}")
        else:
            figure = recovery_overshoot_pct(time, value, args.t_step, args.jump_window, args.least_jump)
            print(f"{args.prefix}overshoot_pct = {figure:.4g}")
            settle = settle_time(time, value, args.t_step, args.jump_window, least_jump=args.least_jump)
            print(f"{args.prefix}settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(2)
