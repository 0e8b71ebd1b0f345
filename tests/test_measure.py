import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alfrin.measure import (MeasureError, duty_cycle_distortion, eye, main, read_waveform, recovery_overshoot_pct,
                            settle_time, step_overshoot_pct)
from alfrin.prbs import prbs

UI = 2.5e-9
START = 2e-9
BITS = prbs(7, 128)


def nrz(bits, one=0.3, zero=-0.3, latency_ui=1.3, ramp_ui=0.2, jitter_ui=0.0, levels=None, duty_ui=0.0):
    """A received NRZ wave: linear edges, edge k moved by +-jitter_ui alternately, and
    rising edges duty_ui / 2 early and falling ones as late."""
    time = np.linspace(0, START + (len(bits) + 6) * UI, 40000)
    value = np.full_like(time, zero if bits[0] == 0 else one)
    targets = levels if levels is not None else [one if bit else zero for bit in bits]
    previous = targets[0]
    value[:] = previous
    for index in range(1, len(bits)):
        if targets[index] == previous:
            continue
        shift = jitter_ui if index % 2 else -jitter_ui
        shift += duty_ui / 2 * (-1 if targets[index] > previous else 1)
        centre = START + (index + latency_ui + shift) * UI
        ramp = np.clip((time - centre) / (ramp_ui * UI) + 0.5, 0, 1)
        value = np.where(time >= centre - ramp_ui * UI / 2, previous + (targets[index] - previous) * ramp, value)
        previous = targets[index]
    # before the first edge the bench sits at the first level
    return time, value


def test_clean_eye_known_height_width_latency():
    time, value = nrz(BITS, one=0.3, zero=-0.2)
    figures = eye(time, value, BITS, UI, START)
    assert figures["height"] == pytest.approx(0.5, abs=0.005)
    assert figures["errors"] == 0
    assert figures["latency_ui"] == pytest.approx(1.3, abs=1 / 64)
    # a 0.2 UI ramp crossing zero off centre: the zero crossing moves by 0.2 * 0.1 / 0.5 UI either side
    assert 0.9 <= figures["width_ui"] <= 1.0


def test_width_resolves_less_than_a_phase_step():
    time, value = nrz(BITS, ramp_ui=0.05, jitter_ui=0.01)
    assert eye(time, value, BITS, UI, START)["width_ui"] == pytest.approx(0.98, abs=0.002)


def test_jittered_edges_narrow_the_width():
    time, value = nrz(BITS, ramp_ui=0.05, jitter_ui=0.1)
    figures = eye(time, value, BITS, UI, START)
    assert figures["width_ui"] == pytest.approx(0.8, abs=2 / 64)
    assert figures["height"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("weak_first", [True, False])
def test_worst_one_and_worst_zero_in_both_orders(weak_first):
    levels = [0.3 if bit else -0.3 for bit in BITS]
    # isolated bits, so that the weak level is the extreme across the whole unit interval
    ones = [index for index in range(9, 126) if BITS[index - 1:index + 2] == [0, 1, 0]]
    zeros = [index for index in range(9, 126) if BITS[index - 1:index + 2] == [1, 0, 1]]
    weak_one, weak_zero = (ones[2], zeros[-3]) if weak_first else (ones[-3], zeros[2])
    levels[weak_one] = 0.1
    levels[weak_zero] = -0.05
    time, value = nrz(BITS, levels=levels, ramp_ui=0.05)
    figures = eye(time, value, BITS, UI, START)
    assert figures["height"] == pytest.approx(0.15, abs=0.01)
    assert figures["errors"] == 0


def test_bits_before_the_window_do_not_count():
    levels = [0.3 if bit else -0.3 for bit in BITS]
    levels[3] = -levels[3]
    time, value = nrz(BITS, levels=levels, ramp_ui=0.05)
    assert eye(time, value, BITS, UI, START)["height"] == pytest.approx(0.6, abs=0.01)


def test_inverted_output_counts_as_errors():
    time, value = nrz(BITS)
    figures = eye(time, -value, BITS, UI, START)
    assert figures["errors"] > 30
    assert figures["height"] < 0


def test_flipped_bits_are_errors():
    levels = [0.3 if bit else -0.3 for bit in BITS]
    for index in (20, 50, 90):
        levels[index] = -levels[index]
    time, value = nrz(BITS, levels=levels, ramp_ui=0.05)
    figures = eye(time, value, BITS, UI, START)
    assert figures["errors"] == 3
    assert figures["height"] < 0


@pytest.mark.parametrize("duty_ui", [0.08, -0.05, 0.0])
def test_duty_cycle_distortion_known_shift(duty_ui):
    time, value = nrz(BITS, ramp_ui=0.1, duty_ui=duty_ui)
    dcd = duty_cycle_distortion(time, value, START + 1.3 * UI, 8, 127, UI)
    assert dcd == pytest.approx(duty_ui * UI, abs=0.002 * UI)


def test_duty_cycle_distortion_across_the_end_of_the_interval():
    # rising crossings fall just before the bit boundary and falling ones just after it
    time, value = nrz(BITS, latency_ui=1.0, ramp_ui=0.1, duty_ui=0.1)
    dcd = duty_cycle_distortion(time, value, START + UI, 8, 127, UI)
    assert dcd == pytest.approx(0.1 * UI, abs=0.002 * UI)


def test_duty_cycle_distortion_of_an_inverted_output_changes_sign():
    time, value = nrz(BITS, ramp_ui=0.1, duty_ui=0.08)
    assert duty_cycle_distortion(time, -value, START + 1.3 * UI, 8, 127, UI) == pytest.approx(-0.08 * UI, abs=0.002 * UI)


def test_eye_prints_duty_cycle_distortion_when_asked(tmp_path, capsys):
    time, value = nrz(BITS, ramp_ui=0.1, duty_ui=0.04)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value]))
    main(["eye", str(wave), "--rate", "400e6", "--start", str(START), "--duty"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dcd_ps"]) == pytest.approx(100, abs=1)
    assert int(printed["errors"]) == 0


def test_duty_cycle_distortion_without_crossings_fails():
    time = np.linspace(0, START + 140 * UI, 5000)
    with pytest.raises(MeasureError, match="rising and falling"):
        duty_cycle_distortion(time, np.full_like(time, 0.3), START, 8, 127, UI)


def test_short_record_fails():
    time, value = nrz(BITS)
    keep = time < START + 100 * UI
    with pytest.raises(MeasureError, match="covers"):
        eye(time[keep], value[keep], BITS, UI, START)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("unreadable.txt", "unreadable"),
    ("backwards.txt", "backwards"),
    ("single.txt", "fewer"),
    ("empty.txt", "fewer"),
    ("nan.txt", "finite"),
    ("one_column.txt", "needs time and a value"),
])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_waveform(Path(__file__).parent / "cases" / "waveforms" / case)


def second_order(time, t_step, zeta, omega, initial, final):
    t = np.clip(time - t_step, 0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * t))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(0.5, 0.3), (0.3, 0.5)])
def test_step_overshoot_known_damping(initial, final):
    time = np.linspace(0, 20e-9, 20001)
    value = second_order(time, 1e-9, 0.5, 2 * math.pi * 1e9, initial, final)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert step_overshoot_pct(time, value, 1e-9) == pytest.approx(expected, rel=0.02)


def test_step_without_overshoot_reads_zero():
    time = np.linspace(0, 20e-9, 2001)
    value = 0.4 - 0.1 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 1e-9))
    assert step_overshoot_pct(time, value, 1e-9) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("jump", [0.2, -0.2])
def test_recovery_of_a_first_order_loop(jump):
    time = np.linspace(0, 60e-6, 60001)
    t = time - 1e-6
    value = np.where(t > 0, 0.1 + jump * np.exp(-np.clip(t, 0, None) / 3.3e-6), 0.1)
    # end distance exp(-59/3.3) of the jump, nothing past the level
    assert recovery_overshoot_pct(time, value, 1e-6, 200e-9) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("jump", [0.2, -0.2])
def test_recovery_that_rings_past_the_level(jump):
    time = np.linspace(0, 60e-6, 60001)
    t = np.clip(time - 1e-6, 0, None)
    value = np.where(time > 1e-6, jump * np.exp(-t / 5e-6) * np.cos(2 * math.pi * t / 20e-6), 0.0)
    # deepest swing past zero where tan(wt) = -1/(w tau), w tau = pi/2
    w_t = math.pi - math.atan(2 / math.pi)
    expected = -100 * math.exp(-w_t / (math.pi / 2)) * math.cos(w_t)
    assert recovery_overshoot_pct(time, value, 1e-6, 200e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("jump", [0.01, -0.01])
def test_runaway_reads_a_hundred_percent_or_more(jump):
    time = np.linspace(0, 60e-6, 6001)
    t = np.clip(time - 1e-6, 0, None)
    value = np.where(time > 1e-6, jump * np.exp(t / 20e-6), 0.0)
    assert recovery_overshoot_pct(time, value, 1e-6, 200e-9) >= 100
    monotonic = np.where(time > 1e-6, jump * (1 + t / 1e-6), 0.0)
    assert recovery_overshoot_pct(time, monotonic, 1e-6, 200e-9) >= 100


@pytest.mark.parametrize("jump", [0.2, -0.2])
def test_settle_time_of_a_first_order_loop(jump):
    time = np.linspace(0, 60e-6, 60001)
    t = np.clip(time - 1e-6, 0, None)
    value = np.where(time > 1e-6, jump * np.exp(-t / 3.3e-6), 0.0)
    assert settle_time(time, value, 1e-6, 200e-9) == pytest.approx(3.3e-6 * math.log(20), rel=0.02)


def test_runaway_never_settles():
    time = np.linspace(0, 60e-6, 6001)
    value = np.where(time > 1e-6, 0.01 * np.exp(np.clip(time - 1e-6, 0, None) / 20e-6), 0.0)
    assert settle_time(time, value, 1e-6, 200e-9) == pytest.approx(59e-6, rel=1e-3)


def test_output_held_at_a_rail_reads_a_hundred_percent():
    time = np.linspace(0, 60e-6, 6001)
    # a latched loop: the output sits at 0.7 V and moves by microvolts
    value = 0.7 + np.where(time > 1e-6, 9e-6 * (1 - 0.5 * np.exp(-(time - 1e-6) / 1e-6)), 0.0)
    assert recovery_overshoot_pct(time, value, 1e-6, 100e-9, least_jump=0.01) == 100
    assert settle_time(time, value, 1e-6, 100e-9, least_jump=0.01) == pytest.approx(59e-6, rel=1e-3)
    # the same guard leaves a loop that follows the step alone
    moving = np.where(time > 1e-6, 0.1 * np.exp(-np.clip(time - 1e-6, 0, None) / 3.3e-6), 0.0)
    assert recovery_overshoot_pct(time, moving, 1e-6, 100e-9, least_jump=0.01) < 1


# WAKE-UP
from alfrin.measure import first_clean_run, powerdown_margins, read_raw, wake_up  # noqa: E402
from alfrin.prbs import nrz_points  # noqa: E402


def received(count, latency_ui=0.7, awake_at=None, stuck=-0.2, step=UI / 20):
    """count bits of PRBS7 received from START with this latency, held at stuck before awake_at."""
    points = np.array(nrz_points(prbs(7, count), UI, -0.3, 0.3, 0.1 * UI, START + latency_ui * UI))
    time = np.arange(0, START + (count + 4) * UI, step)
    value = np.interp(time, points[:, 0], points[:, 1])
    if awake_at is not None:
        value = np.where(time < awake_at, stuck, value)
    return time, value


def test_first_clean_run():
    sent = [1, 0] * 10
    assert first_clean_run(sent, sent, 20) == 0
    decided = list(sent)
    decided[3] ^= 1
    decided[12] ^= 1
    assert first_clean_run(decided, sent, 7) == 4
    assert first_clean_run(decided, sent, 8) == 4
    assert first_clean_run(decided, sent, 9) is None
    assert first_clean_run([], [], 1) is None


def test_wake_up_finds_the_first_clean_run_and_the_window():
    t_en, awake_at = 40 * UI + START, 90.5 * UI + START
    time, value = received(520, awake_at=awake_at)
    figures = wake_up(time, value, UI, START, t_en, 300 * UI, count=128)
    assert figures["errors"] == 0
    assert figures["height"] == pytest.approx(0.6, abs=0.01)
    assert figures["latency_ui"] == pytest.approx(0.7, abs=1 / 64)
    assert figures["window_start"] == pytest.approx(START + 340 * UI)
    # bit k is decided at START + (k + 0.7 + 0.5) UI, so bit 90 is the first decided after the
    # output wakes; held at -0.2 before, zeros sent just before it read right by chance, so
    # the run may open a few bits early, never late
    decided_at = (90 + 1.2) * UI + START - t_en
    assert decided_at - 8 * UI <= figures["acquire"] <= decided_at + UI / 32


def test_wake_up_window_errors_and_no_clean_run():
    t_en = 40 * UI + START
    time, value = received(520)
    # bits 100, 200, 300 and 400 received inverted: no 128 in a row are clean, and the window
    # of bits 328 to 455 holds one of them
    for bit in range(100, 500, 100):
        inside = np.abs(time - (START + (bit + 0.7 + 0.5) * UI)) < 0.5 * UI
        value[inside] = -value[inside]
    figures = wake_up(time, value, UI, START, t_en, 288 * UI, count=128)
    assert figures["errors"] == 1
    assert figures["acquire"] is None


def test_wake_up_measured_window_must_be_covered():
    time, value = received(300)
    with pytest.raises(MeasureError, match="covers"):
        wake_up(time, value, UI, START, 40 * UI, 200 * UI, count=128)


def test_wake_prints_figures(tmp_path, capsys):
    time, value = received(520, awake_at=100 * UI)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value]))
    main(["wake", str(wave), "--start", str(START), "--t-en", str(40 * UI + START), "--after", str(300 * UI)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(printed["errors"]) == 0
    assert 0 < float(printed["acquire_us"]) < 0.2


# POWER-DOWN NODES
def raw_text(names, kinds, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["time", "v(vdd)", "v(vpd)", "v(iin)", "v(xrx.xlane.xpath.in_dum)", "v(xrx.xlane.vbp)",
         "v(m.xrx.xlane.xm1.msky130_fd_pr__pfet_01v8#body)", "v(xrx.other)", "v(outp)", "i(vdd)"]
KINDS = ["time"] + ["voltage"] * 8 + ["current"]


def margins(rows, tmp_path):
    path = tmp_path / "nodes.raw"
    path.write_text(raw_text(NAMES, KINDS, rows))
    vectors, kinds = read_raw(path)
    return powerdown_margins(vectors, kinds, "xrx.xlane.", ["iin", "outp"], ["iin", "xrx.xlane.xpath.in_dum"])


def test_powerdown_margins_read_every_lane_node(tmp_path):
    rows = [[0, 1.8, 1.8, 0.01, 0.001, 1.79, 1.8, 2.5, 0.9, 5.0],
            [1e-9, 1.8, 1.8, 0.02, 0.002, 1.7, 1.79, 2.5, 0.9, 5.0]]
    found = margins(rows, tmp_path)
    assert found["input"] == pytest.approx(0.02 - 1.8)
    # a node outside the lane and a branch current over vdd do not count; the body node on vdd does
    assert found["node"] == pytest.approx(0.0, abs=1e-12)
    assert found["highest"] == "m.xrx.xlane.xm1.msky130_fd_pr__pfet_01v8#body"
    assert found["nodes"] == 5


def test_powerdown_margins_catch_a_node_over_vdd_and_an_input_over_vpd(tmp_path):
    rows = [[0, 1.8, 1.8, 0.01, 0.001, 1.79, 1.8, 0.0, 0.9, 0.0],
            [1e-9, 1.8, 1.8, 1.85, 0.002, 1.83, 1.79, 0.0, 0.9, 0.0]]
    found = margins(rows, tmp_path)
    assert found["input"] == pytest.approx(0.05)
    assert found["node"] == pytest.approx(0.05)
    assert found["highest"] == "iin"


def test_nodes_prints_margins_to_the_microvolt(tmp_path, capsys):
    rows = [[0, 1.8, 1.8, 0.01, 0.001, 1.8 + 1e-12, 1.8, 0.0, 0.9, 0.0]]
    (tmp_path / "nodes.raw").write_text(raw_text(NAMES, KINDS, rows))
    main(["nodes", str(tmp_path / "nodes.raw"), "--lane", "xrx.xlane.", "--ports", "iin", "outp",
          "--inputs", "iin", "xrx.xlane.xpath.in_dum"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["margin_mv"] == "0"
    assert printed["node_mv"] == "0"
    assert float(printed["input_mv"]) == pytest.approx(-1790)


@pytest.mark.parametrize("text, message", [
    ("Title: x\nNo. Variables: 1\n", "not an ASCII raw"),
    ("Flags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1\n", "complex"),
    ("Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n", "values for"),
    ("Flags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\tx\n", "unreadable value"),
])
def test_garbled_raw_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_missing_vectors_fail(tmp_path):
    rows = [[0, 1.8, 1.8, 0.01, 0.001, 1.79, 1.8, 0.0, 0.9, 0.0]]
    path = tmp_path / "nodes.raw"
    path.write_text(raw_text(NAMES, KINDS, rows))
    vectors, kinds = read_raw(path)
    with pytest.raises(MeasureError, match="no vector for outn"):
        powerdown_margins(vectors, kinds, "xrx.xlane.", ["outn"], ["iin"])
    with pytest.raises(MeasureError, match="no node under"):
        powerdown_margins(vectors, kinds, "xrx.absent.", [], ["iin"])


# LOSS OF SIGNAL
from alfrin.measure import event_windows, logic_edges, los_change, los_event, read_columns  # noqa: E402


def los_level(time, edges, start_high=True, high=1.8):
    """A logic output that starts high or low and toggles at each of edges, 200 ps a ramp."""
    level = np.full_like(time, high if start_high else 0.0)
    state = start_high
    for moment in edges:
        ramp = np.clip((time - moment) / 200e-12 + 0.5, 0, 1)
        level = level + (ramp if not state else -ramp) * high
        state = not state
    return level


def test_logic_edges_at_the_crossing():
    time = np.linspace(0, 10e-6, 100001)
    edges = logic_edges(time, los_level(time, [2e-6, 7e-6]), 0.9)
    assert [sense for _, sense in edges] == [-1, 1]
    assert edges[0][0] == pytest.approx(2e-6, abs=1e-12)
    assert edges[1][0] == pytest.approx(7e-6, abs=1e-12)


def test_los_rise_after_the_event():
    time = np.linspace(0, 60e-6, 600001)
    level = los_level(time, [11e-6, 15.5e-6])
    delay, edges = los_change(time, level, 13e-6, 1)
    assert delay == pytest.approx(2.5e-6, abs=1e-11)
    assert edges == 1
    # a fall is judged the other way round
    delay, edges = los_change(time, level, 5e-6, -1)
    assert delay == pytest.approx(6e-6, abs=1e-11)
    assert edges == 2


def test_los_chatter_counts_every_edge():
    time = np.linspace(0, 60e-6, 600001)
    level = los_level(time, [11e-6, 14e-6, 14.5e-6, 16e-6])
    delay, edges = los_change(time, level, 13e-6, 1)
    assert delay == pytest.approx(1e-6, abs=1e-11)
    assert edges == 3


def test_los_must_start_at_the_other_level_and_move():
    time = np.linspace(0, 60e-6, 600001)
    with pytest.raises(MeasureError, match="already high"):
        los_change(time, los_level(time, []), 13e-6, 1)
    with pytest.raises(MeasureError, match="did not rise"):
        los_change(time, los_level(time, [11e-6]), 13e-6, 1)
    with pytest.raises(MeasureError, match="outside"):
        los_change(time, los_level(time, [11e-6]), 70e-6, 1)


def test_read_columns_needs_every_column(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1 0\n1e-9 2\n")
    with pytest.raises(MeasureError, match="needs time and 2 values"):
        read_columns(wave, 2)
    wave.write_text("0 1 0\n1e-9 2 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_columns(wave, 2)
    with pytest.raises(MeasureError, match="no waveform"):
        read_columns(tmp_path / "missing.txt", 2)


# three events as the chain bench holds them: dark, the data's return, steady light
DARK, RETURN, STEADY = 1e-6, 2e-6, 2e-6 + 400 * UI
EVENTS = ["--event", "dark", str(DARK), "rise", "--event", "return", str(RETURN), "fall",
          "--event", "steady", str(STEADY), "rise"]


def event_wave(tmp_path, edges, value=None):
    """A wave file of the chain bench: data from RETURN after dark, and LOS toggling at edges."""
    time = np.arange(0, STEADY + 1e-6, UI / 20)
    if value is None:
        points = np.array(nrz_points(prbs(7, 400), UI, -0.3, 0.3, 0.1 * UI, RETURN + 0.7 * UI, before=-0.3))
        value = np.interp(time, points[:, 0], points[:, 1])
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([time, value(time) if callable(value) else value, los_level(time, edges)]))
    return wave


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_los_events_each_judged_on_its_own_event(tmp_path, capsys):
    # LOS falls in the first data, and then once after each event
    t_fall = RETURN + 150.3 * UI
    wave = event_wave(tmp_path, [0.5e-6, DARK + 0.35e-6, t_fall, STEADY + 0.6e-6])
    main(["los", str(wave), *EVENTS])
    printed = printed_figures(capsys)
    assert float(printed["dark_rise_us"]) == pytest.approx(0.35, rel=1e-3)
    assert float(printed["return_fall_us"]) == pytest.approx(150.3 * UI * 1e6, rel=1e-3)
    assert float(printed["steady_rise_us"]) == pytest.approx(0.6, rel=1e-3)
    assert [printed[f"{name}_edges"] for name in ("dark", "return", "steady")] == ["1", "1", "1"]
    assert printed["return_errors"] == "0"
    assert float(printed["return_height_mv"]) == pytest.approx(600, abs=10)
    assert "dark_errors" not in printed and "steady_errors" not in printed


def test_los_event_edges_count_in_their_own_window():
    time = np.linspace(0, STEADY + 1e-6, 400001)
    windows = event_windows([("dark", DARK, 1), ("return", RETURN, -1), ("steady", STEADY, 1)], time[-1])
    assert [end for _, _, _, end in windows] == [RETURN, STEADY, time[-1]]
    t_fall = RETURN + 0.4e-6

    def judged(edges):
        level = los_level(time, edges)
        return [los_change(time, level, moment, direction, end) for _, moment, direction, end in windows]

    # a fall and rise of LOS just after the data stops belong to the steady window, not the return's;
    # the first rise is the one timed, in either order of the chatter's lengths
    for chatter in ([0.2e-6, 0.25e-6, 0.3e-6, 0.4e-6], [0.2e-6, 0.3e-6, 0.35e-6, 0.4e-6]):
        (_, dark_edges), (_, return_edges), (rise, steady_edges) = judged(
            [0.5e-6, DARK + 0.35e-6, t_fall] + [STEADY + moment for moment in chatter])
        assert (dark_edges, return_edges, steady_edges) == (1, 1, 4)
        assert rise == pytest.approx(0.2e-6, abs=1e-11)
    # a fall and rise late in the dark window are not timed against the data's return
    (_, dark_edges), (fall, return_edges), _ = judged(
        [0.5e-6, DARK + 0.35e-6, DARK + 0.5e-6, RETURN - 0.1e-6, t_fall, STEADY + 0.6e-6])
    assert (dark_edges, return_edges) == (3, 1)
    assert fall == pytest.approx(0.4e-6, abs=1e-11)


def test_los_event_that_moves_the_wrong_way_or_late_fails(tmp_path, capsys):
    t_fall = RETURN + 150.3 * UI
    # LOS never rises after the light goes dark: no zero is printed for it, and the others still are
    wave = event_wave(tmp_path, [0.5e-6, STEADY + 0.6e-6])
    with pytest.raises(MeasureError, match="no figures for dark"):
        main(["los", str(wave), "--event", "dark", str(DARK), "rise", "--event", "steady", str(STEADY), "rise"])
    printed = printed_figures(capsys)
    assert "dark_rise_us" not in printed and "dark_edges" not in printed
    assert float(printed["steady_rise_us"]) == pytest.approx(0.6, rel=1e-3)
    # the edges swapped: LOS falls where it must rise
    wave = event_wave(tmp_path, [DARK + 0.35e-6, t_fall, STEADY + 0.6e-6])
    with pytest.raises(MeasureError, match="dark, return, steady"):
        main(["los", str(wave), *EVENTS])
    # LOS rises only after the next event: the late edge is not taken for the earlier one
    wave = event_wave(tmp_path, [0.5e-6, RETURN + 0.1e-6, t_fall, STEADY + 0.6e-6])
    with pytest.raises(MeasureError, match="no figures for dark"):
        main(["los", str(wave), *EVENTS])
    assert "within the 1 us after" in capsys.readouterr().err


def test_los_event_bits_must_end_before_the_next_event(tmp_path):
    # LOS falls so late that the 128 bits after it run into the steady light
    wave = event_wave(tmp_path, [0.5e-6, DARK + 0.35e-6, STEADY - 100 * UI, STEADY + 0.6e-6])
    with pytest.raises(MeasureError, match="no figures for return"):
        main(["los", str(wave), *EVENTS])
    time = np.linspace(0, STEADY + 1e-6, 400001)
    level = los_level(time, [0.5e-6, DARK + 0.35e-6, STEADY - 100 * UI])
    with pytest.raises(MeasureError, match="end 0.07 us after the window"):
        los_event(time, np.zeros_like(time), level, RETURN, -1, STEADY, UI)


def test_los_return_with_an_inverted_output_counts_errors(tmp_path, capsys):
    t_fall = RETURN + 150.3 * UI
    points = np.array(nrz_points(prbs(7, 400), UI, -0.3, 0.3, 0.1 * UI, RETURN + 0.7 * UI, before=-0.3))
    inverted = lambda time: np.where(time > t_fall, -1, 1) * np.interp(time, points[:, 0], points[:, 1])
    wave = event_wave(tmp_path, [0.5e-6, DARK + 0.35e-6, t_fall, STEADY + 0.6e-6], value=inverted)
    main(["los", str(wave), *EVENTS])
    assert int(printed_figures(capsys)["return_errors"]) > 30


def test_los_events_need_a_readable_list_and_wave(tmp_path):
    wave = event_wave(tmp_path, [0.5e-6, DARK + 0.35e-6, RETURN + 150.3 * UI, STEADY + 0.6e-6])
    with pytest.raises(MeasureError, match="no event"):
        main(["los", str(wave)])
    with pytest.raises(MeasureError, match="time order"):
        main(["los", str(wave), "--event", "return", str(RETURN), "fall", "--event", "dark", str(DARK), "rise"])
    with pytest.raises(MeasureError, match="share a name"):
        main(["los", str(wave), "--event", "dark", str(DARK), "rise", "--event", "dark", str(RETURN), "fall"])
    with pytest.raises(MeasureError, match="unreadable time"):
        main(["los", str(wave), "--event", "dark", "13us", "rise"])
    with pytest.raises(MeasureError, match="rise or fall"):
        main(["los", str(wave), "--event", "dark", str(DARK), "up"])
    with pytest.raises(SystemExit):
        main(["los", str(wave), "--event", "dark", str(DARK)])
    with pytest.raises(MeasureError, match="no figures for late"):
        main(["los", str(wave), "--event", "late", "1e-3", "rise"])
    with pytest.raises(MeasureError, match="no waveform"):
        main(["los", str(tmp_path / "missing.txt"), *EVENTS])
    wave.write_text(wave.read_text().replace("e", "x", 7))
    with pytest.raises(MeasureError, match="unreadable"):
        main(["los", str(wave), *EVENTS])


def test_los_failure_exits_non_zero(tmp_path):
    wave = event_wave(tmp_path, [0.5e-6, RETURN + 150.3 * UI])
    result = subprocess.run([sys.executable, "-m", "alfrin.measure", "los", str(wave), *EVENTS],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "dark_rise_us" not in result.stdout
    assert "no figures for dark" in result.stderr
