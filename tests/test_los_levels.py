import math
from pathlib import Path

import pytest

from alfrin.los_levels import LevelError, bisect, differential_points, hysteresis_db, read_run, settled_read

CASES = Path(__file__).parent / "cases" / "los_levels"


# BISECTION
def test_bisect_brackets_a_known_level():
    trials = []
    low, high = bisect(lambda amplitude: amplitude > 3.3, 0.5, 20.0, 8, lambda *step: trials.append(step))
    assert low < 3.3 < high
    assert high / low == pytest.approx(40 ** (1 / 256))
    assert [step for step, _, _ in trials] == list(range(1, 9))
    assert trials[0][1] == pytest.approx(math.sqrt(10))


def test_bisect_takes_a_fixed_count_of_steps():
    calls = []
    bisect(lambda amplitude: calls.append(amplitude) or amplitude > 1.0, 0.5, 20.0, 5)
    assert len(calls) == 5


def test_bisect_fails_outside_the_range():
    with pytest.raises(LevelError, match="below the search range"):
        bisect(lambda amplitude: True, 0.5, 20.0, 6)
    with pytest.raises(LevelError, match="above the search range"):
        bisect(lambda amplitude: False, 0.5, 20.0, 6)


def test_bisect_refuses_a_reversed_range():
    with pytest.raises(ValueError):
        bisect(lambda amplitude: amplitude > 3.3, 20.0, 0.5, 8)


# HYSTERESIS
def test_hysteresis_in_both_orders():
    assert hysteresis_db(3.0, 6.0) == pytest.approx(6.0206, abs=1e-3)
    assert hysteresis_db(6.0, 3.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        hysteresis_db(0.0, 3.0)


# STIMULUS
def test_stimulus_steps_its_swing():
    points = differential_points([(0.0, 0.2), (100e-9, 0.05)], end=200e-9)
    before = [volts for time, volts in points if 10e-9 < time < 95e-9]
    after = [volts for time, volts in points if 110e-9 < time]
    assert max(before) == pytest.approx(0.1) and min(before) == pytest.approx(-0.1)
    assert max(after) == pytest.approx(0.025) and min(after) == pytest.approx(-0.025)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_stimulus_refuses_levels_out_of_order():
    with pytest.raises(ValueError):
        differential_points([(0.0, 0.2), (100e-9, 0.05), (50e-9, 0.1)])


# HOLDS
def runs_giving(levels):
    """A stand-in for the block's simulation: each call gives the next (before, read, end) and
    records the holds it was asked for."""
    asked = []

    def run(read, end):
        asked.append((read, end))
        return levels[len(asked) - 1]
    return run, asked


def test_settled_read_takes_the_first_pair_that_agrees():
    run, asked = runs_giving([(False, False, False)])
    assert settled_read(run, ((3.0, 4.5), (6.0, 9.0))) == (False, False, 0, False)
    assert asked == [(3.0, 4.5)]


def test_settled_read_holds_longer_when_the_level_moves():
    run, asked = runs_giving([(False, False, True), (False, True, True)])
    assert settled_read(run, ((3.0, 4.5), (6.0, 9.0))) == (False, True, 1, False)
    assert asked == [(3.0, 4.5), (6.0, 9.0)]
    run, asked = runs_giving([(True, True, False), (True, False, False)])
    assert settled_read(run, ((3.0, 4.5), (6.0, 9.0))) == (True, False, 1, False)


def test_settled_read_counts_a_level_still_moving_at_the_last_hold():
    run, asked = runs_giving([(False, False, True), (False, True, False)])
    assert settled_read(run, ((3.0, 4.5), (6.0, 9.0))) == (False, False, 1, True)
    assert len(asked) == 2


def test_settled_read_refuses_a_read_after_its_end():
    run, _ = runs_giving([(False, False, False)])
    with pytest.raises(ValueError):
        settled_read(run, ((4.5, 3.0),))
    run, asked = runs_giving([(False, False, True)])
    with pytest.raises(ValueError):
        settled_read(run, ((3.0, 4.5), (9.0, 6.0)))
    assert asked == []
    with pytest.raises(ValueError):
        settled_read(run, ())


# RUN LOGS
def test_read_run_gives_levels_before_at_the_read_and_at_the_end():
    assert read_run(CASES / "asserted.log", 1.8) == (False, True, True, pytest.approx(41.75, abs=0.01))
    assert read_run(CASES / "deasserted.log", 1.8) == (True, False, False, pytest.approx(41.75, abs=0.01))


def test_read_run_tells_a_late_rise_from_the_read():
    assert read_run(CASES / "late.log", 1.8)[:3] == (False, False, True)


def test_read_run_fails_on_a_missing_or_garbled_figure(tmp_path):
    with pytest.raises(LevelError):
        read_run(CASES / "missing.log", 1.8)
    with pytest.raises(LevelError):
        read_run(CASES / "garbled.log", 1.8)
    with pytest.raises(LevelError):
        read_run(tmp_path / "absent.log", 1.8)


def test_read_run_fails_when_the_start_is_not_settled():
    with pytest.raises(LevelError, match="los_before"):
        read_run(CASES / "unsettled.log", 1.8)
