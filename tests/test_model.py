import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alfrin import model, model_bench
from alfrin.model import DocLoop, ModelError, Receiver, Section
from alfrin.prbs import prbs

CASES = Path(__file__).parent / "cases" / "model"
UI = 2.5e-9


def flat(gain=1.0):
    return Section(gain, 0.0, 0.0)


def loop(admittance, pole_hz, second_pole_hz=math.inf):
    sense = np.linspace(-0.06, 0.06, 1201)
    return DocLoop(sense, admittance * sense, admittance, pole_hz, second_pole_hz, 0.0, admittance * 0.06)


def receiver(tia, doc, impedance=1e4, stages=None):
    noise_hz = np.logspace(4, 10, 121)
    return Receiver(tia, stages or [flat(), flat(), flat(), flat()], impedance, 10.0, 0.7, doc,
                    noise_hz, np.full(noise_hz.size, 2e-12))


# CUTOFFS AND TRANSFER FUNCTION
# The bench's edge is 3 dB under the transimpedance at 10 MHz, not 1/sqrt(2) of the passband,
# so the known answers below solve |H(f)|^2 = EDGE |H(10 MHz)|^2 exactly.
EDGE = 10 ** -0.3


def high_pass_at(freq, t0, first_hz, second_hz=math.inf):
    d = (1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz)
    return abs(d / (d + t0)) ** 2


def test_one_pole_loop_and_one_pole_tia():
    upper, first, t0 = 1.5e9, 200.0, 200.0
    tia = Section(1e4, 1 / (2 * math.pi * upper), 0.0)
    rx = receiver(tia, loop(admittance=0.02, pole_hz=first))
    tia_10meg = 1 / (1 + (10e6 / upper) ** 2)
    r = EDGE * tia_10meg * high_pass_at(10e6, t0, first)
    expected_low = first * math.sqrt((r * (1 + t0) ** 2 - 1) / (1 - r))
    expected_high = upper * math.sqrt(1 / (EDGE * tia_10meg * high_pass_at(10e6, t0, first)) - 1)
    zt_db, high, low = model.model_cutoffs(rx)
    assert low == pytest.approx(expected_low, rel=1e-4)
    assert high == pytest.approx(expected_high, rel=1e-4)
    assert zt_db == pytest.approx(80.0, abs=1e-3)
    ratio = abs(rx.transimpedance([expected_low])[0]) / abs(rx.transimpedance([10e6])[0])
    assert 20 * math.log10(ratio) == pytest.approx(-3.0, abs=1e-4)


def two_pole_low_cutoff(r, t0, first_hz, second_hz):
    # |D|^2 = r |D + T0|^2 with D = (1 + s/w1)(1 + s/w2) is a quadratic in u = w^2
    w1, w2 = 2 * math.pi * first_hz, 2 * math.pi * second_hz
    p, q = 1 / (w1 * w2), (1 / w1 + 1 / w2) ** 2
    a = (1 - r) * p * p
    b = (1 - r) * q + 2 * p * (r * (1 + t0) - 1)
    c = 1 - r * (1 + t0) ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(u) / (2 * math.pi)


def two_pole_high_cutoff(f0, quality, level):
    # 1 / ((1 - u)^2 + u / Q^2) = level with u = (f / f0)^2
    b = 2 - 1 / quality**2
    u = (b + math.sqrt(b * b - 4 * (1 - 1 / level))) / 2
    return f0 * math.sqrt(u)


def test_two_pole_loop_and_two_pole_tia():
    f0, quality, t0, first, second = 600e6, 0.8, 240.0, 200.0, 500e3
    w0 = 2 * math.pi * f0
    tia = Section(1e4, 1 / (w0 * quality), 1 / w0**2)
    rx = receiver(tia, loop(admittance=0.024, pole_hz=first, second_pole_hz=second))
    x = (10e6 / f0) ** 2
    tia_10meg = 1 / ((1 - x) ** 2 + x / quality**2)
    reference = tia_10meg * high_pass_at(10e6, t0, first, second)
    zt_db, high, low = model.model_cutoffs(rx)
    assert low == pytest.approx(two_pole_low_cutoff(EDGE * reference, t0, first, second), rel=1e-4)
    assert high == pytest.approx(two_pole_high_cutoff(f0, quality, EDGE * reference), rel=1e-4)
    # the second pole lowers the cutoff by several percent at this loop gain
    assert low < 0.95 * first * math.sqrt((1 + t0) ** 2 - 2)


def test_second_pole_from_the_excess_phase():
    sense = np.linspace(-0.06, 0.06, 121)
    degrees = -math.degrees(math.atan(50e3 / 200.0) + math.atan(50e3 / 500e3))
    doc = model.doc_from(sense, 0.02 * sense, 0.02, 200.0, degrees, 50e3)
    assert doc.second_pole_hz == pytest.approx(500e3, rel=1e-9)
    assert doc.excess_degrees == pytest.approx(math.degrees(math.atan(0.1)), rel=1e-9)
    lagging_less = model.doc_from(sense, 0.02 * sense, 0.02, 200.0, -89.0, 50e3)
    assert math.isinf(lagging_less.second_pole_hz)


def test_cutoffs_follow_the_bench_crossings():
    freq = np.logspace(3, 9, 241)
    zt_db = np.where(freq < 1e6, 100 - 20 * np.log10(1e4 / np.minimum(freq, 1e4)), 100.0)
    zt_db = np.where(freq > 1e8, 100 - 20 * np.log10(freq / 1e8), zt_db)
    reference, high, low = model.cutoffs(freq, zt_db)
    assert reference == pytest.approx(100.0)
    assert high == pytest.approx(1e8 * 10 ** (3 / 20), rel=2e-3)
    assert low == pytest.approx(1e4 / 10 ** (3 / 20), rel=2e-3)
    with pytest.raises(ModelError):
        model.cutoffs(freq, np.full(freq.size, 100.0))


def test_cutoffs_take_the_last_fall_and_the_first_rise():
    freq = np.logspace(3, 9, 241)
    zt_db = np.full(freq.size, 100.0)
    # a rise near 3 kHz, a dip and a second rise near 8 kHz
    zt_db[freq < 3e3] = 90.0
    zt_db[(freq > 5e3) & (freq < 8e3)] = 95.0
    # a fall near 20 MHz, a recovery and the last fall near 300 MHz
    zt_db[(freq > 2e7) & (freq < 5e7)] = 95.0
    zt_db[freq >= 3e8] = 90.0
    _, high, low = model.cutoffs(freq, zt_db)
    assert 3e3 <= low < 3.2e3
    assert 2.8e8 < high < 3.2e8


def test_fit_recovers_a_two_pole_section():
    freq = np.logspace(6, 9.5, 141)
    section = Section(1.8, 1.3e-10, 1.1e-20)
    response = section.response(2j * math.pi * freq)
    fitted = model.fit_section(freq, response)
    assert fitted.r0 == pytest.approx(1.8, rel=1e-9)
    assert fitted.a1 == pytest.approx(1.3e-10, rel=1e-7)
    assert fitted.a2 == pytest.approx(1.1e-20, rel=1e-6)
    with pytest.raises(ModelError):
        model.fit_section(freq, -response)


# RECORD MEASUREMENTS
def test_wander_is_peak_to_peak():
    correction = 0.25 + 3e-3 * np.sin(np.linspace(0, 20, 5001))
    assert model.wander(correction) == pytest.approx(6e-3, rel=1e-4)
    with pytest.raises(ModelError):
        model.wander([0.1])


def nrz(bits, samples, rise_shift, fall_shift, latency=0.37, ramp_ui=0.3):
    """One period of a limited wave whose rising and falling crossings sit at their own offsets."""
    count = len(bits)
    levels = np.array([1.0 if bit else -1.0 for bit in bits] * 3)
    change = np.diff(levels, prepend=levels[-1])
    centres = np.arange(levels.size) + latency + np.where(change > 0, rise_shift, np.where(change < 0, fall_shift, 0))
    time = count + (np.arange(count * samples) + 0.5) / samples
    value = levels[np.searchsorted(centres, time, side="right") - 1]
    for index in np.nonzero(change)[0]:
        near = np.abs(time - centres[index]) < ramp_ui / 2
        value[near] = levels[index - 1] + change[index] * ((time[near] - centres[index]) / ramp_ui + 0.5)
    return value


@pytest.mark.parametrize("rise, fall", [(0.008, -0.004), (-0.004, 0.008), (0.006, 0.006)])
def test_duty_cycle_distortion_known_edges(rise, fall):
    bits = prbs(7, 127)
    value = nrz(bits, 200, rise, fall)
    assert model.duty_cycle_distortion(value, 200, UI) == pytest.approx((fall - rise) * UI, abs=0.2e-12)
    # inverting the wave swaps the edges, which turns the sign
    assert model.duty_cycle_distortion(-value, 200, UI) == pytest.approx((rise - fall) * UI, abs=0.2e-12)


def test_duty_cycle_distortion_needs_crossings():
    with pytest.raises(ModelError):
        model.duty_cycle_distortion(np.ones(640), 32, UI)


def eye_rows(bits, samples, one=0.5, zero=-0.4, weak=None):
    rows = np.zeros((len(bits), samples))
    for index, bit in enumerate(bits):
        level = one if bit else zero
        if weak and index in weak:
            level = weak[index]
        rows[index, samples // 4:] = level  # the first quarter of each bit is a closed crossing
    return rows


@pytest.mark.parametrize("weak_one_first", [True, False])
def test_q_from_inner_levels_in_both_orders(weak_one_first):
    bits = prbs(7, 127)
    ones = [index for index, bit in enumerate(bits) if bit]
    zeros = [index for index, bit in enumerate(bits) if not bit]
    weak = {ones[3]: 0.2, zeros[7]: -0.3} if weak_one_first else {ones[3]: 0.3, zeros[7]: -0.2}
    q, phase = model.eye_q(eye_rows(bits, 32, weak=weak), bits, sigma=0.01)
    assert q == pytest.approx(20.0, rel=1e-9)
    assert 0.25 <= phase % 1 < 1
    assert model.eye_q(eye_rows(bits, 32, weak=weak), bits, sigma=0.02)[0] == pytest.approx(10.0, rel=1e-9)


def test_q_of_an_inverted_eye_is_negative():
    bits = prbs(7, 127)
    q, _ = model.eye_q(-eye_rows(bits, 32), bits, sigma=0.01)
    assert q <= 0


def test_log10_ber():
    assert model.log10_ber(7.03) == pytest.approx(math.log10(0.5 * math.erfc(7.03 / math.sqrt(2))), rel=1e-12)
    assert model.log10_ber(7.03) == pytest.approx(-11.99, abs=0.01)
    # the series takes over above Q of 28 and must meet erfc, which still works up to Q of 37
    for q in (28.3, 30.0, 36.0):
        assert model.log10_ber(q) == pytest.approx(math.log10(0.5 * math.erfc(q / math.sqrt(2))), rel=1e-9)
    assert model.log10_ber(150.0) == pytest.approx(-4888.3, abs=0.5)


# RECORDS
def test_record_standing_error_and_its_duty_cycle_distortion():
    rx = model.receiver_from_blocks(CASES / "tt")
    bits = prbs(7, 127)
    data, mean = model.forward_record(rx, bits, 32)
    # with data the loop settles about ten times slower than its cutoff suggests
    base = model.run_record(rx, bits, data, mean, 20e-6, periods=600)
    shifted = model.run_record(rx, bits, data, mean, 20e-6, damc_offset=2e-3, periods=600)
    residual = base.limited.mean()
    added = shifted.limited.mean() - residual
    dc_sense, _ = rx.operating_point()
    assert residual == pytest.approx(dc_sense, rel=0.05)
    assert added == pytest.approx(2e-3, rel=0.1)
    # more standing error widens the ones: rising crossings earlier, falling ones later.
    # A hard limit turns all of it into timing, 2 UI / swing a volt; the tanh passes some
    # of it through its sloped tops, so it gives less.
    per_volt = (model.duty_cycle_distortion(shifted.limited, 32, UI)
                - model.duty_cycle_distortion(base.limited, 32, UI)) / added
    swing = np.abs(base.limited).max()
    assert 0.2 * UI / swing < per_volt < 2 * UI / swing


def hard_limit_dcd(standing, limit, order):
    # A PRBS of 2^n - 1 bits has one extra one and 2^(n-2) runs of ones. A hard limit holds
    # its mean at standing when limit (1 + 2^(n-1) d / T) / (2^n - 1) = standing.
    count = 2**order - 1
    return UI * (count * standing / limit - 1) / 2 ** (order - 1)


def test_long_run_record_keeps_the_pattern_excess():
    # flat tops: a 1.5 V linear swing into a 0.3 V limit, edges over several samples
    rx = receiver(Section(1.5e5, 1e-9, 0.0), loop(admittance=0.02, pole_hz=5e3))
    rx.limit = 0.3
    bits, record = model.long_run_record(rx)
    assert len(bits) == 127
    standing = record.limited.mean()
    dc_sense, _ = rx.operating_point()
    assert standing == pytest.approx(dc_sense, rel=0.05)
    dcd = model.duty_cycle_distortion(record.limited, 32, UI)
    # 41 ps here; a PRBS15 record of the same receiver needs 79 ps
    assert dcd == pytest.approx(hard_limit_dcd(standing, 0.3, 7), rel=0.08)

    bits = prbs(15, 32767)
    data, mean = model.forward_record(rx, bits, 32)
    record = model.run_record(rx, bits, data, mean, 20e-6)
    standing = record.limited.mean()
    dcd = model.duty_cycle_distortion(record.limited, 32, UI)
    assert dcd == pytest.approx(hard_limit_dcd(standing, 0.3, 15), rel=0.08)


# BLOCK RESULTS
def test_case_gives_the_chain_cutoff():
    rx = model.receiver_from_blocks(CASES / "tt")
    zt_db, high, low = model.model_cutoffs(rx)
    # the tt run of the ac bench gave 43.402 kHz, 102.65 dBohm and 575.2 MHz
    assert low / 1e3 == pytest.approx(43.402, rel=0.02)
    assert zt_db == pytest.approx(102.65, abs=0.2)
    assert high / 1e6 == pytest.approx(575.2, rel=0.05)
    assert rx.input_noise() * 1e9 == pytest.approx(47.8, rel=0.05)


def copy_case(tmp_path):
    target = tmp_path / "tt"
    shutil.copytree(CASES / "tt", target)
    return target


@pytest.mark.parametrize("name", ["limiter_chain.log", "front_end.log", "doc_held.log", "front_stages.txt",
                                  "doc_static.txt", "front_noise.txt"])
def test_missing_block_result_fails(tmp_path, name):
    target = copy_case(tmp_path)
    (target / name).unlink()
    with pytest.raises(ModelError, match="no "):
        model.receiver_from_blocks(target)


@pytest.mark.parametrize("name, old, new, message", [
    ("front_end.log", "zcorr_kohm = 10.8015", "", "no figure zcorr_kohm"),
    ("front_end.log", "zcorr_kohm = 10.8015", "zcorr_kohm = ", "reads ''"),
    ("front_end.log", "zcorr_kohm = 10.8015", "zcorr_kohm = nan", "not finite"),
    ("front_end.log", "zcorr_kohm = 10.8015", "zcorr_kohm = 10.8 11.2", "reads"),
    ("front_end.log", "zcorr_kohm = 10.8015", "zcorr_kohm = -10.8015", "lower the output"),
    ("doc_held.log", "fp_hz = 197.725", "fp_hz = 1.97e2x", "reads"),
    ("limiter_chain.log", "swing_large_mv = 688.06", "swing_large_mv = 0", "swing"),
])
def test_garbled_figure_fails(tmp_path, name, old, new, message):
    target = copy_case(tmp_path)
    text = (target / name).read_text()
    assert old in text
    (target / name).write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        model.receiver_from_blocks(target)


def test_garbled_tables_fail(tmp_path):
    target = copy_case(tmp_path)
    lines = (target / "doc_static.txt").read_text().splitlines()
    (target / "doc_static.txt").write_text("\n".join(lines[:50] + ["-0.02 -0.04 oops"] + lines[51:]))
    with pytest.raises(ModelError, match="unreadable"):
        model.receiver_from_blocks(target)

    target = copy_case(tmp_path / "falling")
    rows = [line.split() for line in (target / "doc_static.txt").read_text().splitlines()]
    (target / "doc_static.txt").write_text("\n".join(f"{a} {b} {-float(c)}" for a, b, c in rows))
    with pytest.raises(ModelError, match="must rise"):
        model.receiver_from_blocks(target)

    target = copy_case(tmp_path / "short")
    lines = (target / "front_stages.txt").read_text().splitlines()
    (target / "front_stages.txt").write_text("\n".join(lines[:5]))
    with pytest.raises(ModelError, match="rows"):
        model.receiver_from_blocks(target)

    target = copy_case(tmp_path / "columns")
    lines = (target / "front_noise.txt").read_text().splitlines()
    (target / "front_noise.txt").write_text("\n".join(lines[:30] + ["1e6"] + lines[30:]))
    with pytest.raises(ModelError, match="columns"):
        model.receiver_from_blocks(target)


# BENCH
def test_a_failed_measure_fails_the_deck(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "broken.sp").write_text("\n".join([
        "broken bench", "r1 a 0 1k", "i1 0 a dc 1m", ".control", "dc i1 1m 2m 1m",
        "meas dc missing find v(a) when v(a)=5", 'echo "missing = $&missing"', ".endc", ".end", ""]))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(model_bench.BenchError, match="broken"):
        model_bench.run_deck("broken", tmp_path, tmp_path / "empty.spice", tmp_path / "empty.spice",
                             benches=benches)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "alfrin.model_bench"], cwd=Path(__file__).parents[1],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
