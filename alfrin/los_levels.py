"""Assert and deassert levels of the loss-of-signal detector, by bisection of static block runs."""

import argparse
import math
import os
import sys
from pathlib import Path

from alfrin.model import ModelError, read_figures
from alfrin.model_bench import BenchError, link_project, run_deck
from alfrin.prbs import prbs

RATE = 400e6
EDGE = 100e-12
FIRST_EDGE = 5e-9
STEP_TIME = 800e-9

# HOLDS
# Times after the step at which los_raw is read and read again. Next to a level the rectified
# difference creeps through the threshold for microseconds, so a run whose los_raw changes
# between the two is run again with the next, longer pair.
HOLDS = ((3.0e-6, 4.5e-6), (6.0e-6, 9.0e-6), (12.0e-6, 18.0e-6))

# SEARCH
# Light amplitudes in uApp at 10 uA of average light. Each run starts from signal present at
# PRESENT_UAPP (assert) or from dark (deassert) and steps to the trial amplitude at STEP_TIME.
PRESENT_UAPP = 20.0
LOWEST_UAPP = 0.5
HIGHEST_UAPP = 20.0
STEPS = 8


class LevelError(RuntimeError):
    """A run that did not run, did not measure or did not start from the state it needs."""


class RangeError(LevelError):
    """A level outside the search range, below it when below is true."""

    def __init__(self, message, below):
        super().__init__(message)
        self.below = below


def differential_points(levels, rate=RATE, edge=EDGE, first_edge=FIRST_EDGE, end=STEP_TIME + HOLDS[0][1]):
    """Corner points (time, volts) of a differential PRBS7 NRZ whose peak-to-peak amplitude
    follows levels, a list of (from time, volts peak to peak); zero before the first edge."""
    if not levels or levels[0][0] > first_edge:
        raise ValueError("the first level must start by the first edge")
    if any(later[0] <= earlier[0] for earlier, later in zip(levels, levels[1:])):
        raise ValueError("level times must rise")
    period = 1 / rate
    ramp = edge / 0.8
    count = int((end - first_edge) / period) + 1
    points = [(0.0, 0.0)]
    value = 0.0
    for index, bit in enumerate(prbs(7, count)):
        centre = first_edge + index * period
        amplitude = [volts for start, volts in levels if start <= centre][-1]
        target = amplitude / 2 if bit else -amplitude / 2
        if target != value:
            points.append((centre - ramp / 2, value))
            points.append((centre + ramp / 2, target))
            value = target
    return points


def write_stimulus(path, points, tapp, tapn):
    """The two tap sources of the block bench, each at its DC level with half the swing."""
    lines = []
    for name, node, level, sign in (("Vtp", "sp", tapp, 1), ("Vtn", "sn", tapn, -1)):
        lines.append(f"{name} {node} 0 PWL(")
        lines += [f"+ {time:.6e} {level + sign * volts / 2:.6f}" for time, volts in points]
        lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def bisect(above, low, high, steps, report=None):
    """Bracket the level where above(amplitude) turns true, halving the ratio high/low in
    steps trials at geometric midpoints. Returns (largest false, smallest true); a side that
    no trial reached means the level lies outside the range."""
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    if steps < 1:
        raise ValueError("need at least one step")
    below_seen = above_seen = False
    for step in range(1, steps + 1):
        trial = math.sqrt(low * high)
        result = bool(above(trial))
        if report:
            report(step, trial, result)
        if result:
            high, above_seen = trial, True
        else:
            low, below_seen = trial, True
    if not below_seen:
        raise RangeError(f"the level is below the search range (every trial down to {high:.4g} was above it)", True)
    if not above_seen:
        raise RangeError(f"the level is above the search range (every trial up to {low:.4g} was below it)", False)
    return low, high


def hysteresis_db(assert_level, deassert_level):
    """20 log10(D/A), positive when the deassert level lies above the assert level."""
    if assert_level <= 0 or deassert_level <= 0:
        raise ValueError("levels must be positive")
    return 20 * math.log10(deassert_level / assert_level)


def settled_read(run, holds=HOLDS):
    """los_raw of one trial, held until it stays put. run(read, end) gives the levels before
    the step, at the read and at the end; each pair of holds is tried in turn until the two
    agree. Returns (before, level, longer holds, unsettled), where unsettled means that even
    the last pair disagreed and level is then the one at its end."""
    if not holds:
        raise ValueError("need at least one pair of holds")
    if not all(0 < read < end for read, end in holds):
        raise ValueError("each read must come before its end")
    for longer, (read, end) in enumerate(holds):
        before, at_read, at_end = run(read, end)
        if at_read == at_end:
            return before, at_read, longer, False
    return before, at_end, longer, True


def read_run(log, supply):
    """los_raw before the step, at the read and at the end of a block run, as logic levels.
    The state before the step must be settled; later, a run still on its way counts by half
    the supply, since the regeneration through the threshold takes longest next to the level."""
    try:
        found = read_figures(log, ["los_before", "los_read", "los_end", "sense_mv"])
    except ModelError as failure:
        raise LevelError(str(failure)) from None
    before = found["los_before"]
    if 0.2 * supply < before < 0.8 * supply:
        raise LevelError(f"{log}: los_before = {before:.3g} V, neither low nor high on {supply:g} V")
    return before > supply / 2, found["los_read"] > supply / 2, found["los_end"] > supply / 2, found["sense_mv"]


class Block:
    """Runs of the detector alone at one corner and sample."""

    def __init__(self, directory, header, netlist, tapp, tapn, gain_ohm, supply):
        self.directory = Path(directory)
        self.header, self.netlist = header, netlist
        self.tapp, self.tapn = tapp, tapn
        self.gain_ohm = gain_ohm
        self.supply = supply
        self.sense_mv = None
        self.runs = 0
        self.longer_holds = 0
        self.unsettled = 0

    def simulate(self, before_uapp, after_uapp, read, end):
        """One simulation from before_uapp stepping to after_uapp, held until end after the
        step; returns los_raw before the step, at read and at end."""
        volts = lambda uapp: uapp * 1e-6 * self.gain_ohm
        points = differential_points([(0.0, volts(before_uapp)), (STEP_TIME, volts(after_uapp))],
                                     end=STEP_TIME + end)
        write_stimulus(self.directory / "los_stimulus.sp", points, self.tapp, self.tapn)
        times = {"t_step": STEP_TIME, "t_read": STEP_TIME + read, "t_end": STEP_TIME + end}
        log = run_deck("los_block", self.directory, self.header, self.netlist, times)
        before, at_read, at_end, sense_mv = read_run(log, self.supply)

        # Every run of a sample must draw the same devices: a change here means that the
        # mismatch moved between runs and the bisection would mix samples.
        if self.sense_mv is None:
            self.sense_mv = sense_mv
        elif abs(sense_mv - self.sense_mv) > 1e-3:
            raise LevelError(f"the detector's dark operating point moved between runs ({self.sense_mv} against {sense_mv} mV)")
        if at_read != at_end:
            print(f"{before_uapp:g} to {after_uapp:.4f} uApp: los_raw {'high' if at_read else 'low'} "
                  f"{read * 1e6:g} us after the step and {'high' if at_end else 'low'} at {end * 1e6:g} us", flush=True)
        return before, at_read, at_end

    def run(self, before_uapp, after_uapp):
        """One trial from before_uapp stepping to after_uapp, held until los_raw has settled;
        returns los_raw before the step and at the last read."""
        before, level, longer, unsettled = settled_read(
            lambda read, end: self.simulate(before_uapp, after_uapp, read, end))
        self.runs += 1
        self.longer_holds += longer
        self.unsettled += unsettled
        return before, level

    def keeps_signal(self, uapp):
        """From signal present down to uapp: True when los_raw stays low."""
        before, after = self.run(PRESENT_UAPP, uapp)
        if before:
            raise LevelError(f"los_raw is not low at {PRESENT_UAPP} uApp before the step")
        return not after

    def finds_signal(self, uapp):
        """From dark up to uapp: True when los_raw falls."""
        before, after = self.run(0.0, uapp)
        if not before:
            raise LevelError("los_raw is not high in the dark before the step")
        return not after


def lane_tap(directory, header, netlist):
    """The lane's own run at 10 uA of light: the tap's DC levels and its gain at 10 MHz."""
    try:
        return read_figures(run_deck("los_tap", Path(directory), header, netlist), ["tapp_v", "tapn_v", "tap_gain_dbohm"])
    except ModelError as failure:
        raise LevelError(str(failure)) from None


def search(level, above):
    """One level by bisection, each step printed. A level outside the range is printed and
    given as the bound beyond which it lies, so that a row on the far side of that bound is
    still judged right."""
    def report(step, trial, result):
        print(f"{level} step {step}: {trial:.4f} uApp, {'above' if result else 'below'}", flush=True)

    try:
        low, high = bisect(above, LOWEST_UAPP, HIGHEST_UAPP, STEPS, report)
    except RangeError as outside:
        print(f"{level}: {outside}")
        return LOWEST_UAPP if outside.below else HIGHEST_UAPP
    return math.sqrt(low * high)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=("assert", "deassert"),
                        help="search this level alone, with no steady-light run, where a place's rows read one level")
    args = parser.parse_args(argv)
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise LevelError(f"{missing} is not set; run this through signoff") from None

    link_project(directory)

    # LANE
    tap = lane_tap(directory, header, netlist)
    gain_ohm = 10 ** (tap["tap_gain_dbohm"] / 20)
    print(f"tap: {tap['tapp_v']:.4f} V and {tap['tapn_v']:.4f} V, {gain_ohm * 1e-3:.2f} kOhm "
          f"({gain_ohm * 1e-6 * 1e3:.2f} mVpp a uApp)")
    block = Block(directory, header, netlist, tap["tapp_v"], tap["tapn_v"], gain_ohm, supply)

    figures = {}
    if args.only is None:
        # STEADY LIGHT
        # Signal present, then the tap's DC levels alone, with this sample's offset on them.
        before, after = block.run(PRESENT_UAPP, 0.0)
        if before:
            raise LevelError("los_raw is not low before the steady-light step")
        figures["steady_stuck"] = 0 if after else 1

    # ASSERT AND DEASSERT
    if args.only in (None, "assert"):
        figures["assert_uapp"] = search("assert", block.keeps_signal)
    if args.only in (None, "deassert"):
        figures["deassert_uapp"] = search("deassert", block.finds_signal)
    if args.only is None:
        figures["hysteresis_db"] = hysteresis_db(figures["assert_uapp"], figures["deassert_uapp"])

    figures.update({
        "tap_gain_dbohm": tap["tap_gain_dbohm"],
        "tap_offset_mv": (tap["tapp_v"] - tap["tapn_v"]) * 1e3,
        "detector_ua": read_figures(directory / "los_block.log", ["detector_ua"])["detector_ua"],
        "sense_mv": block.sense_mv,
        "block_runs": block.runs,
        "longer_holds": block.longer_holds,
        "unsettled_runs": block.unsettled,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise LevelError(f"{name} is not finite")
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LevelError, BenchError, ModelError, ValueError) as failure:
        print(f"los_levels: {failure}", file=sys.stderr)
        sys.exit(1)
