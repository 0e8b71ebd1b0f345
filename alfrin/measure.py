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
def read_columns(path, count):
    """Time and count value columns of a wrdata file with a single scale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < count + 1:
            raise MeasureError(f"{path}:{number}: needs time and {'a value' if count == 1 else f'{count} values'}")
        try:
            rows.append([float(field) for field in fields[:count + 1]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return [data[:, column] for column in range(count + 1)]


def read_waveform(path):
    """Two columns, time and value, as ngspice's wrdata writes them with a single scale."""
    return tuple(read_columns(path, 1))


# EYE
def latency(time, value, bits, bit_period, start, first, last):
    """The shift within MAX_LATENCY_UI, in seconds, that best correlates the waveform with
    bits first..last sent from start; never negative, so an inverted output reads as errors."""
    step = bit_period / PHASES
    levels = 2 * np.array(bits[first:last + 1], dtype=int) - 1
    grid = start + (first + np.arange((last - first + 1) * PHASES) / PHASES) * bit_period
    reference = np.repeat(levels, PHASES)
    shifts = np.arange(MAX_LATENCY_UI * PHASES + 1)
    scores = [np.dot(np.interp(grid + shift * step, time, value), reference) for shift in shifts]
    return shifts[int(np.argmax(scores))] * step


def bit_samples(time, value, origin, first, count, bit_period, phase_ui):
    """The waveform at phase_ui into each of count bits from bit first, bit 0 starting at origin."""
    return np.interp(origin + (first + np.arange(count) + phase_ui) * bit_period, time, value)


def eye(time, value, bits, bit_period, start, first=FIRST_BIT, last=None):
    """Eye height, width at zero and errors for bits first..last sent from start.

    The latency is the shift within MAX_LATENCY_UI that best correlates the waveform
    with the pattern sent, never its negative, so an inverted output reads as errors.
    """
    last = len(bits) - 1 if last is None else last
    if not 0 <= first < last < len(bits):
        raise MeasureError("bit window outside the pattern")
    window_end = start + (last + 1 + MAX_LATENCY_UI) * bit_period
    if time[0] > start or time[-1] < window_end:
        raise MeasureError(f"waveform covers {time[0]:.3e} to {time[-1]:.3e} s, needs {start:.3e} to {window_end:.3e} s")

    sent = np.array(bits[first:last + 1], dtype=int)
    delay = latency(time, value, bits, bit_period, start, first, last)

    samples = np.empty((PHASES, len(sent)))
    for phase in range(PHASES):
        samples[phase] = bit_samples(time, value, start + delay, first, len(sent), bit_period, phase / PHASES)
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
        width_ui = min(widest_crossing_gap(time, value, start + delay, first, last, bit_period),
                       width_ui + 1 / PHASES)
    return {
        "height": float(opening[centre]),
        "width_ui": width_ui,
        "errors": int(np.count_nonzero(decided != sent)),
        "latency_ui": delay / bit_period,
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


# WAKE-UP
def first_clean_run(decided, sent, run):
    """Index of the first bit that opens run correctly decided bits in a row, or None."""
    wrong = np.nonzero(np.asarray(decided, dtype=int) != np.asarray(sent, dtype=int))[0]
    # a clean run starts at 0 or just after an error, and must end before the next error
    starts = np.concatenate([[0], wrong + 1])
    ends = np.concatenate([wrong, [len(sent)]])
    for begin, end in zip(starts, ends):
        if end - begin >= run:
            return int(begin)
    return None


def first_bit_from(bit_period, start, t_from):
    """Index of the first bit sent at or after t_from, bit k being sent from start + k bit periods."""
    # the rounding guard keeps an exact boundary
    return math.ceil((t_from - start) / bit_period - 1e-6)


def bits_sent_from(time, value, bit_period, start, t_from, count=128, order=7):
    """The eye of the count bits of a PRBS that starts at start, from the first bit sent at or
    after t_from, and the index of that bit."""
    window = first_bit_from(bit_period, start, t_from)
    if window < 0:
        raise MeasureError("the measured bits start before the data")
    bits = prbs(order, window + count)
    figures = eye(time, value, bits[window:], bit_period, start + window * bit_period, first=0, last=count - 1)
    return figures, window


def wake_up(time, value, bit_period, start, t_en, after, count=128, order=7):
    """A receiver woken at t_en while data runs from start: the eye of the count bits sent
    from after past t_en, and the first run of count error-free bits sent after t_en.

    The bits of the run are decided at the latency and eye centre found in the measured
    window, so the acquisition is judged where the settled receiver samples. acquire is the
    time from t_en to the decision of the run's first bit, or None when there is no run.
    """
    if after < 0 or t_en < start:
        raise MeasureError("en must rise after the data starts, and the window after en")
    figures, window = bits_sent_from(time, value, bit_period, start, t_en + after, count, order)
    awake = first_bit_from(bit_period, start, t_en)
    bits = prbs(order, window + count)
    delay = figures["latency_ui"] * bit_period
    decided = bit_samples(time, value, start + delay, awake, window + count - awake, bit_period,
                          figures["centre_ui"]) > 0
    begin = first_clean_run(decided, bits[awake:], count)
    acquire = None
    if begin is not None:
        acquire = start + delay + (awake + begin + figures["centre_ui"]) * bit_period - t_en
    return {**figures, "acquire": acquire, "window_start": start + window * bit_period}


# LOSS OF SIGNAL
def logic_edges(time, level, threshold):
    """Times and directions (+1 rising, -1 falling) where level crosses threshold."""
    high = level > threshold
    changes = np.nonzero(high[1:] != high[:-1])[0]
    edges = []
    for index in changes:
        # the crossing itself, between the two points that straddle it
        fraction = (threshold - level[index]) / (level[index + 1] - level[index])
        edges.append((float(time[index] + fraction * (time[index + 1] - time[index])), 1 if high[index + 1] else -1))
    return edges


def los_change(time, level, t_event, direction, t_end=None, threshold=0.9):
    """The LOS output's response to an event at t_event that must move it once in direction
    before t_end, the end of the run unless given.

    Returns the time from the event to the first edge in direction and the count of edges
    after the event up to t_end. LOS must sit at the other level at the event, or there is
    nothing to judge.
    """
    t_end = time[-1] if t_end is None else t_end
    if not time[0] <= t_event < t_end <= time[-1]:
        raise MeasureError("the event lies outside the run")
    before = float(np.interp(t_event, time, level)) > threshold
    if before == (direction > 0):
        raise MeasureError(f"LOS is already {'high' if before else 'low'} at the event")
    edges = [edge for edge in logic_edges(time, level, threshold) if t_event < edge[0] <= t_end]
    wanted = [moment for moment, sense in edges if sense == direction]
    if not wanted:
        raise MeasureError(f"LOS did not {'rise' if direction > 0 else 'fall'} within the "
                           f"{(t_end - t_event) * 1e6:.3g} us after the event")
    return wanted[0] - t_event, len(edges)


def event_windows(events, t_last):
    """(name, time, direction, end) of each event, whose window ends at the next event or,
    for the last one, at t_last."""
    if not events:
        raise MeasureError("no event")
    names = [name for name, _, _ in events]
    if len(set(names)) != len(names):
        raise MeasureError("two events share a name")
    moments = [moment for _, moment, _ in events]
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise MeasureError("events must be given in time order")
    ends = moments[1:] + [t_last]
    return [(name, moment, direction, end) for (name, moment, direction), end in zip(events, ends)]


def los_event(time, value, level, t_event, direction, t_end, bit_period, count=128, order=7):
    """Figures of one event judged over its window up to t_end: the delay to LOS moving, in
    seconds, and the edges in the window.

    An event where LOS must fall is the data's return, a PRBS from an all-ones register whose
    first bit is sent at t_event. The count bits sent from LOS falling are judged too, and
    must all be sent before t_end.
    """
    delay, edges = los_change(time, level, t_event, direction, t_end)
    figures = {"delay": delay, "edges": edges}
    if direction < 0:
        last_sent = t_event + (first_bit_from(bit_period, t_event, t_event + delay) + count) * bit_period
        if last_sent > t_end:
            raise MeasureError(f"the {count} bits from LOS falling end {(last_sent - t_end) * 1e6:.3g} us "
                               "after the window")
        eye_figures, window = bits_sent_from(time, value, bit_period, t_event, t_event + delay, count, order)
        figures.update(errors=eye_figures["errors"], height=eye_figures["height"], first_bit=window)
    return figures


# NODES
def read_raw(path):
    """Real vectors of an ngspice ASCII raw file by name, a name v(n) read as n, and their kinds."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    header = {}
    names, kinds = [], []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for row in lines[number + 1:number + 1 + count]:
                fields = row.split()
                if len(fields) < 3:
                    raise MeasureError(f"{path}: unreadable variable line")
                name = fields[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(fields[2])
        elif line.startswith("Values:"):
            values = lines[number + 1:]
            break
        elif ":" in line:
            key, _, rest = line.partition(":")
            header[key.strip()] = rest.strip()
    else:
        raise MeasureError(f"{path}: not an ASCII raw file")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex values")
    if not names:
        raise MeasureError(f"{path}: no variables")
    try:
        numbers = np.array([float(field) for line in values for field in line.split()])
    except ValueError:
        raise MeasureError(f"{path}: unreadable value") from None
    width = len(names) + 1  # each point opens with its index
    points = int(header.get("No. Points", "0"))
    if points == 0 or numbers.size != points * width:
        raise MeasureError(f"{path}: {numbers.size} values for {points} points of {len(names)} vectors")
    table = numbers.reshape(points, width)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}, dict(zip(names, kinds))


def to_resolution(value, resolution):
    """value rounded to a multiple of resolution, with no negative zero."""
    return round(value / resolution) * resolution + 0.0


def lane_nodes(kinds, prefix):
    """Voltage nodes under the instance path prefix, a device's inner nodes (m.PATH#body) too."""
    found = []
    for name, kind in kinds.items():
        if kind != "voltage":
            continue
        path = name.split(".", 1)[1] if "#" in name and "." in name else name
        if path.startswith(prefix):
            found.append(name)
    return sorted(found)


def powerdown_margins(vectors, kinds, prefix, ports, inputs, supply="vdd", below="vpd"):
    """Largest excess of an input over below, and of a lane node over supply, over the whole run.

    The lane's nodes are every voltage under prefix in the simulator's own list, with the port
    nets that the parent names; the inputs are named as the simulator names them.
    """
    missing = [name for name in (*ports, *inputs, supply, below) if name not in vectors]
    if missing:
        raise MeasureError(f"no vector for {', '.join(missing)}")
    nodes = lane_nodes(kinds, prefix) + list(ports)
    if len(nodes) == len(ports):
        raise MeasureError(f"no node under {prefix}")
    input_excess = max(float(np.max(vectors[name] - vectors[below])) for name in inputs)
    excess = {name: float(np.max(vectors[name] - vectors[supply])) for name in nodes}
    highest = max(excess, key=excess.get)
    return {"input": input_excess, "node": excess[highest], "highest": highest, "nodes": len(nodes)}


# BENCH ENTRY
def parse_event(name, moment, edge):
    """An event as the command line gives it: its name, time in seconds and rise or fall."""
    try:
        moment = float(moment)
    except ValueError:
        raise MeasureError(f"{name}: unreadable time {moment!r}") from None
    if edge not in ("rise", "fall"):
        raise MeasureError(f"{name}: the edge must be rise or fall, not {edge!r}")
    return name, moment, 1 if edge == "rise" else -1


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a waveform a bench wrote")
    parser.add_argument("kind", choices=("eye", "step", "recovery", "wake", "nodes", "los"))
    parser.add_argument("wave", help="file name inside $SIGNOFF_DIR, or a path (an ASCII raw file for nodes)")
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
    parser.add_argument("--t-en", type=float, help="wake: when en rises")
    parser.add_argument("--after", type=float, default=5e-6, help="wake: start of the measured bits after en")
    parser.add_argument("--event", nargs=3, action="append", default=[], metavar=("NAME", "TIME", "EDGE"),
                        help="los: an event, when the light changes and the way LOS must move (rise or fall)")
    parser.add_argument("--lane", help="nodes: instance path of the lane, as xrx.xlane.")
    parser.add_argument("--ports", nargs="*", default=[], help="nodes: the lane's port nets as the parent names them")
    parser.add_argument("--inputs", nargs="*", default=[], help="nodes: nets that must stay at or below --below")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--below", default="vpd")
    parser.add_argument("--resolution-mv", type=float, default=1e-3,
                        help="nodes: margins are printed to this, so a node on its bound reads 0")
    args = parser.parse_args(argv)

    wave = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.wave
    if args.kind == "nodes":
        if not args.lane or not args.inputs:
            raise MeasureError("--lane and --inputs are needed")
        vectors, kinds = read_raw(wave)
        found = powerdown_margins(vectors, kinds, args.lane, args.ports, args.inputs, args.supply, args.below)
        print(f"lane nodes: {found['nodes']}, highest against {args.supply}: {found['highest']}, {found['node'] * 1e6:.3g} uV")
        for name, volts in (("input_mv", found["input"]), ("node_mv", found["node"]),
                            ("margin_mv", max(found["input"], found["node"]))):
            print(f"{args.prefix}{name} = {to_resolution(volts * 1e3, args.resolution_mv):.6g}")
        return 0
    if args.kind == "los":
        events = [parse_event(*event) for event in args.event]
        time, value, level = read_columns(wave, 2)
        failed = []
        for name, moment, direction, end in event_windows(events, time[-1]):
            try:
                figures = los_event(time, value, level, moment, direction, end, 1 / args.rate, args.bits, args.order)
            except MeasureError as error:
                print(f"measure: {name}: {error}", file=sys.stderr)
                failed.append(name)
                continue
            label = f"{args.prefix}{name}_"
            print(f"{name}: window {moment * 1e6:.4g} to {end * 1e6:.4g} us")
            print(f"{label}{'rise' if direction > 0 else 'fall'}_us = {figures['delay'] * 1e6:.4g}")
            print(f"{label}edges = {figures['edges']}")
            if "errors" in figures:
                print(f"{name}: measured bits {figures['first_bit']} to {figures['first_bit'] + args.bits - 1} of the data")
                print(f"{label}errors = {figures['errors']}")
                print(f"{label}height_mv = {figures['height'] * args.scale:.4g}")
        if failed:
            raise MeasureError(f"no figures for {', '.join(failed)}")
        return 0
    time, value = read_waveform(wave)
    if args.kind == "wake":
        if args.t_en is None:
            raise MeasureError("--t-en is needed")
        figures = wake_up(time, value, 1 / args.rate, args.start, args.t_en, args.after, args.bits, args.order)
        print(f"measured bits sent from {figures['window_start']:.6e} s")
        print(f"{args.prefix}height_mv = {figures['height'] * args.scale:.4g}")
        print(f"{args.prefix}width_ui = {figures['width_ui']:.4g}")
        print(f"{args.prefix}errors = {figures['errors']}")
        print(f"{args.prefix}latency_ui = {figures['latency_ui']:.4g}")
        if figures["acquire"] is None:
            print(f"no run of {args.bits} error-free bits after en")
        else:
            print(f"{args.prefix}acquire_us = {figures['acquire'] * 1e6:.4g}")
        return 0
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
