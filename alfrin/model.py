"""Behavioural model of the receiver: transfer function, DOC loop, noise and long PRBS records."""

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alfrin import measure
from alfrin.prbs import prbs

AVERAGE_LIGHT = 10e-6           # A, the front_end bench's photocurrent
BIT_RATE = 400e6
EDGE_10_90 = 100e-12
NOISE_BAND = (10e3, 400e6)      # Hz, as the noise bench integrates
SIGMA_BAND = (10e3, 10e9)       # Hz, rms noise at the linear output for the Q estimate
Q_TARGET = 7.03                 # BER 1e-12
POINTS_PER_DECADE = 200
FIT_BAND = (1e6, 800e6)         # Hz, where each stage's two poles are fitted
LONG_RUN_ORDER = 7              # the pattern of the eye_after_data bench
LONG_RUN_PERIODS = 473          # its periods before the measured one


class ModelError(ValueError):
    """Block results that the model can't use."""


# BLOCK RESULTS
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


def read_figures(path, names):
    """The named "name = number" figures of a bench log; the last line of a name counts."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no bench log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2).strip()
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{path}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{path}: figure {name} reads '{found[name]}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: figure {name} is not finite")
        figures[name] = value
    return figures


def read_table(path, columns, least_rows=10):
    """Columns of a wrdata table with a single scale, every line numeric."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: no table")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < max(columns) + 1:
            raise ModelError(f"{path}:{number}: too few columns")
        try:
            rows.append([float(fields[column]) for column in columns])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line") from None
    if len(rows) < least_rows:
        raise ModelError(f"{path}: {len(rows)} rows, needs {least_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: value is not finite")
    return data.T


# BLOCKS
@dataclass
class Section:
    """r0 / (1 + a1 s + a2 s^2): the TIA, a limiter cell or the buffer."""
    r0: float
    a1: float
    a2: float

    def response(self, s):
        return self.r0 / (1 + self.a1 * s + self.a2 * s * s)


def fit_section(freq, response, band=FIT_BAND):
    """The two-pole section closest to a response over band, in relative error.

    1/H = (1 + a1 s + a2 s^2) / r0 is linear in its coefficients, so weighting each point
    by H makes the least-squares problem linear. A negative s^2 term, which a one-pole
    response with a far zero can give, is dropped.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than five points between {band[0]:.3g} and {band[1]:.3g} Hz")
    scale = 2 * math.pi * band[1]
    s = 2j * math.pi * freq[inside] / scale
    weighted = response[inside]
    columns = np.stack([weighted, s * weighted, s * s * weighted], axis=1)
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(weighted.size), np.zeros(weighted.size)])
    (c0, c1, c2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if c0 <= 0 or c1 <= 0:
        raise ModelError(f"response is not a stable low-pass one ({c0:.3g}, {c1:.3g}, {c2:.3g})")
    return Section(1 / c0, c1 / c0 / scale, max(c2, 0.0) / c0 / scale**2)


@dataclass
class DocLoop:
    """DAMC integrator and correction pair: sense difference to correction current."""
    sense: np.ndarray        # V, static curve with the outputs held at cell 1's level
    current: np.ndarray      # A
    admittance: float        # S, at the operating point
    pole_hz: float           # 1 / (2 pi R_int C_MA (1 + A_d))
    second_pole_hz: float    # R_int's spread capacitance and the DAMC's output pole
    excess_degrees: float    # phase lag beyond the first pole where the second one was fitted
    current_range: float     # A, the smaller of the two saturated currents

    def static(self, sense):
        return np.interp(sense, self.sense, self.current)

    def response(self, s):
        shape = 1 + s / (2 * math.pi * self.pole_hz)
        if math.isfinite(self.second_pole_hz):
            shape = shape * (1 + s / (2 * math.pi * self.second_pole_hz))
        return 1 / shape


def doc_from(sense, current, admittance, pole_hz, degrees_at, phase_hz):
    if np.any(np.diff(sense) <= 0):
        raise ModelError("static curve: sense difference must rise")
    if np.any(np.diff(current) < 0) or current[-1] <= current[0]:
        raise ModelError("static curve: correction current must rise with the sense difference")
    if admittance <= 0 or pole_hz <= 0:
        raise ModelError("DOC loop: admittance and pole must be positive")
    excess = -degrees_at - math.degrees(math.atan(phase_hz / pole_hz))
    second = phase_hz / math.tan(math.radians(excess)) if excess > 0 else math.inf
    current_range = min(current[-1], -current[0])
    if current_range <= 0:
        raise ModelError("static curve does not span both signs of correction")
    return DocLoop(sense, current, admittance, pole_hz, second, excess, current_range)


@dataclass
class Receiver:
    tia: Section
    stages: list             # cell 1, cell 2, cell 3, buffer
    correction_impedance: float  # ohm, correction current at cell 1's output to the sense difference
    correction_per_light: float  # correction current per ampere of average light
    limit: float             # V, differential peak of the limited output
    doc: DocLoop
    noise_hz: np.ndarray
    noise_density: np.ndarray    # A/sqrt(Hz), referred to the photocurrent

    # TRANSFER FUNCTION
    def forward(self, s):
        """TIA and limiter without the DOC loop, to the linear output before the limit."""
        response = self.tia.response(s)
        for stage in self.stages:
            response = response * stage.response(s)
        return response

    def loop_gain(self, s, slope=1.0):
        """T(s) = T0 / ((1 + s/w_p)(1 + s/w_2)) through cells 2, 3 and the buffer's poles."""
        t0 = slope * self.doc.admittance * self.correction_impedance
        response = t0 * self.doc.response(s)
        for stage in self.stages[1:]:
            response = response * stage.response(s) / stage.r0
        return response

    def transimpedance(self, freq, slope=1.0):
        """Closed-loop transimpedance to the limited output, small signal at the operating point."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return slope * self.forward(s) / (1 + self.loop_gain(s, slope))

    def linear_transimpedance(self, freq, slope=1.0):
        """The same to the linear output before the limit."""
        return self.transimpedance(freq, slope) / slope

    # OPERATING POINT
    def operating_point(self, light=AVERAGE_LIGHT, damc_offset=0.0):
        """Sense difference and linear output with DC light, the loop settled."""
        need = self.correction_per_light * light

        def mismatch(sense):
            linear = self.correction_impedance * (need - self.doc.static(sense - damc_offset))
            return self.limit * math.tanh(linear / self.limit) - sense

        low, high = -self.limit, self.limit
        if mismatch(low) < 0 or mismatch(high) > 0:
            raise ModelError("no operating point inside the limited swing")
        for _ in range(80):
            middle = (low + high) / 2
            if mismatch(middle) > 0:
                low = middle
            else:
                high = middle
        sense = (low + high) / 2
        linear = self.limit * math.atanh(sense / self.limit)
        return sense, linear

    def slope_at(self, linear):
        return 1 - math.tanh(linear / self.limit) ** 2

    # NOISE
    def output_noise(self, band, slope=1.0):
        """rms noise at the linear output over band, from the photocurrent-referred density."""
        low, high = band
        if low < self.noise_hz[0] * (1 - 1e-9) or high > self.noise_hz[-1] * (1 + 1e-9):
            raise ModelError(f"noise density covers {self.noise_hz[0]:.3g} to {self.noise_hz[-1]:.3g} Hz")
        freq = log_grid(low, high)
        density = np.exp(np.interp(np.log(freq), np.log(self.noise_hz), np.log(self.noise_density)))
        power = np.abs(self.linear_transimpedance(freq, slope)) ** 2 * density**2
        return math.sqrt(trapezoid(power, freq))

    def input_noise(self, slope=1.0):
        """Output noise to 400 MHz over the 10 MHz transimpedance, as the noise bench reads it."""
        zt_10meg = abs(self.linear_transimpedance([10e6], slope)[0])
        return self.output_noise(NOISE_BAND, slope) / zt_10meg


def log_grid(low, high, per_decade=POINTS_PER_DECADE):
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def trapezoid(values, x):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(x)) / 2)


# CUTOFFS
def crossing(freq, level, edge, rising, last=False):
    """Frequency where level crosses edge, linear between points as ngspice's meas finds it."""
    above = level >= edge
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {edge:.4g}")
    i = index[-1] if last else index[0]
    fraction = (edge - level[i]) / (level[i + 1] - level[i])
    return float(freq[i] + fraction * (freq[i + 1] - freq[i]))


def cutoffs(freq, zt_db, reference_hz=10e6):
    """Transimpedance at the reference, upper -3 dB point (last fall) and lower one (first rise)."""
    freq, zt_db = np.asarray(freq, dtype=float), np.asarray(zt_db, dtype=float)
    if not freq[0] < reference_hz < freq[-1]:
        raise ModelError("frequency grid does not span the reference")
    reference = float(np.interp(reference_hz, freq, zt_db))
    edge = reference - 3
    below = freq < reference_hz
    upper = crossing(freq[~below], zt_db[~below], edge, rising=False, last=True)
    lower = crossing(freq[below], zt_db[below], edge, rising=True)
    return reference, upper, lower


def model_cutoffs(receiver, slope=1.0):
    freq = log_grid(1e3, 3e9)
    zt_db = 20 * np.log10(np.abs(receiver.transimpedance(freq, slope)))
    return cutoffs(freq, zt_db)


# LONG RECORDS
@dataclass
class Record:
    linear: np.ndarray       # V, linear output of the measured period, one row a bit
    limited: np.ndarray      # V, the same after the limit
    correction: np.ndarray   # V, the loop's correction at the linear output, one value a bit


def light_waveform(bits, samples, edge_10_90=EDGE_10_90, bit_period=1 / BIT_RATE):
    """NRZ levels of +-0.5 with linear edges centred on the bit boundaries, periodic."""
    levels = np.where(np.asarray(bits) > 0, 0.5, -0.5)
    ramp = edge_10_90 / 0.8
    time = np.arange(len(bits) * samples) * bit_period / samples
    current = np.repeat(levels, samples).astype(float)
    boundary = np.rint(time / bit_period).astype(int)
    offset = time - boundary * bit_period
    inside = np.abs(offset) < ramp / 2
    before = levels[(boundary[inside] - 1) % len(bits)]
    after = levels[boundary[inside] % len(bits)]
    current[inside] = before + (after - before) * (offset[inside] / ramp + 0.5)
    return current


def forward_record(receiver, bits, samples, bit_period=1 / BIT_RATE):
    """Periodic linear response of the open loop to 1 A peak to peak of data, zero mean."""
    current = light_waveform(bits, samples, bit_period=bit_period)
    spectrum = np.fft.rfft(current - current.mean())
    freq = np.fft.rfftfreq(current.size, bit_period / samples)
    response = np.zeros(freq.size, dtype=complex)
    response[1:] = receiver.forward(2j * math.pi * freq[1:])
    return np.fft.irfft(spectrum * response, current.size), float(current.mean())


def run_record(receiver, bits, data, data_mean, light_pp, light=AVERAGE_LIGHT, damc_offset=0.0,
               periods=3, bit_period=1 / BIT_RATE):
    """The DOC loop closed around the limit over whole PRBS periods; the last one is kept.

    The loop senses the limited output and is updated once a bit, which its poles
    (hundreds of hertz and below a megahertz) allow. It starts settled on the DC light.
    With data the limit passes only a tenth of a linear offset to the sense nodes, so the
    loop settles about ten times slower than its cutoff, and two PRBS15 periods go first.
    """
    count = len(bits)
    samples = data.size // count
    linear = (light_pp * data).reshape(count, samples)
    need = receiver.correction_per_light * (light + light_pp * data_mean)
    impedance, limit, doc = receiver.correction_impedance, receiver.limit, receiver.doc
    first = 2 * math.pi * doc.pole_hz * bit_period
    second = 2 * math.pi * doc.second_pole_hz * bit_period if math.isfinite(doc.second_pole_hz) else None
    static = scalar_interpolation(doc.sense, doc.current)
    normalised = linear / limit

    sense, _ = receiver.operating_point(light, damc_offset)
    state_first = state_second = sense
    correction = np.empty(count)
    for index in range(periods * count):
        row = index % count
        shift = impedance * (need - static(state_second - damc_offset))
        mean = limit * float(np.tanh(normalised[row] + shift / limit).sum()) / samples
        state_first += first * (mean - state_first)
        state_second = state_first if second is None else state_second + second * (state_first - state_second)
        correction[row] = shift

    total = linear + correction[:, None]
    return Record(total, limit * np.tanh(total / limit), correction)


def long_run_record(receiver, samples=32, light_pp=20e-6, bit_period=1 / BIT_RATE):
    """The record of the eye_after_data bench: PRBS7 from the loop settled on DC light.

    PRBS7 carries one extra one in 127 bits, which by itself holds nearly all of the
    standing error at the sense nodes. The crossings make up only the rest, so this
    record's distortion is far smaller than that of PRBS15 and is not comparable with it.
    """
    bits = prbs(LONG_RUN_ORDER, 2**LONG_RUN_ORDER - 1)
    data, data_mean = forward_record(receiver, bits, samples, bit_period)
    return bits, run_record(receiver, bits, data, data_mean, light_pp, periods=LONG_RUN_PERIODS + 1,
                            bit_period=bit_period)


def scalar_interpolation(x, y):
    """np.interp for one value at a time, without numpy's call overhead in the record loop."""
    x, y = [float(value) for value in x], [float(value) for value in y]

    def at(value):
        if value <= x[0]:
            return y[0]
        if value >= x[-1]:
            return y[-1]
        upper = bisect.bisect_right(x, value)
        fraction = (value - x[upper - 1]) / (x[upper] - x[upper - 1])
        return y[upper - 1] + fraction * (y[upper] - y[upper - 1])

    return at


# RECORD MEASUREMENTS
def wander(correction):
    """Peak-to-peak of the loop's correction over the record."""
    correction = np.asarray(correction, dtype=float)
    if correction.size < 2:
        raise ModelError("wander needs a record")
    return float(correction.max() - correction.min())


def duty_cycle_distortion(values, samples, bit_period):
    """Mean falling crossing less mean rising crossing of a record, in seconds; a one lasts a bit period plus this."""
    values = np.asarray(values, dtype=float).ravel()
    time = (np.arange(values.size) + 0.5) * bit_period / samples
    try:
        return measure.duty_cycle_distortion(time, values, 0.0, 0, values.size // samples - 1, bit_period)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def eye_q(linear, bits, sigma):
    """Q-factor estimate at the best sampling phase within three bits, threshold at zero.

    linear holds one row a bit. The inner levels are the lowest one and the highest zero,
    and Q is the smaller of their distances from the threshold over the rms noise.
    """
    linear = np.asarray(linear, dtype=float)
    bits = np.asarray(bits)
    count, samples = linear.shape
    if sigma <= 0:
        raise ModelError("rms noise must be positive")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ModelError("pattern needs both levels")
    flat = linear.ravel()
    starts = samples * np.arange(count)
    best, best_shift = -math.inf, 0
    for shift in range(3 * samples):
        taken = flat[(starts + shift) % flat.size]
        margin = min(taken[ones].min(), -taken[~ones].max())
        if margin > best:
            best, best_shift = margin, shift
    return best / sigma, best_shift / samples


def log10_ber(q):
    """log10 of 0.5 erfc(Q / sqrt 2), by the asymptotic series where erfc underflows."""
    z = q / math.sqrt(2)
    if z < 20:
        return math.log10(0.5 * math.erfc(z))
    series = 1 - 1 / (2 * z * z) + 3 / (4 * z**4) - 15 / (8 * z**6) + 105 / (16 * z**8)
    return (-z * z - math.log(z * math.sqrt(math.pi)) + math.log(series) + math.log(0.5)) / math.log(10)


# PARAMETERS FROM THE BLOCK BENCHES
LIMITER_FIGURES = ["swing_large_mv"]
FRONT_FIGURES = ["icorr_op_ua", "zcorr_kohm"]
DOC_FIGURES = ["ydoc_ms", "fp_hz", "ydoc_deg_50khz"]


def receiver_from_blocks(directory):
    """The model's parameters from the logs and tables that the benches left in directory.

    front_end is the receiver with its DOC loop opened at the sense inputs, so each stage
    carries its real load and the correction pair its real currents. doc_held holds the
    DOC loop's outputs at cell 1's level, and limiter_chain overdrives the buffer.
    """
    directory = Path(directory)
    limiter = read_figures(directory / "limiter_chain.log", LIMITER_FIGURES)
    front = read_figures(directory / "front_end.log", FRONT_FIGURES)
    doc = read_figures(directory / "doc_held.log", DOC_FIGURES)
    columns = read_table(directory / "front_stages.txt", tuple(range(11)))
    sense, current = read_table(directory / "doc_static.txt", (1, 2))
    noise_hz, density = read_table(directory / "front_noise.txt", (0, 1))

    freq = columns[0]
    if np.any(np.diff(freq) <= 0):
        raise ModelError("front_stages: frequencies must rise")
    sections = [fit_section(freq, columns[1 + 2 * index] + 1j * columns[2 + 2 * index]) for index in range(5)]

    correction_impedance = front["zcorr_kohm"] * 1e3
    if correction_impedance <= 0:
        raise ModelError("front_end: a correction current into c1n must lower the output")
    if front["icorr_op_ua"] <= 0:
        raise ModelError("front_end: light must need correction current into c1n")
    if limiter["swing_large_mv"] <= 0:
        raise ModelError("limiter_chain: limited swing must be positive")
    if np.any(np.diff(noise_hz) <= 0) or np.any(density <= 0):
        raise ModelError("front_noise: frequencies must rise and densities be positive")

    loop = doc_from(sense, current, doc["ydoc_ms"] * 1e-3, doc["fp_hz"], doc["ydoc_deg_50khz"], 50e3)
    return Receiver(sections[0], sections[1:], correction_impedance,
                    front["icorr_op_ua"] * 1e-6 / AVERAGE_LIGHT, limiter["swing_large_mv"] * 1e-3,
                    loop, noise_hz, density)


# FIGURES
def sensitivity(receiver, bits, data, data_mean, sigma, start_pp, start_q, iterations=12):
    """Peak-to-peak light at which the Q estimate reaches Q_TARGET, by secant steps."""
    points = [(start_pp, start_q)]
    light_pp = start_pp * Q_TARGET / start_q
    for _ in range(iterations):
        record = run_record(receiver, bits, data, data_mean, light_pp)
        q, _ = eye_q(record.linear, bits, sigma)
        if abs(q - Q_TARGET) < 1e-3 * Q_TARGET:
            return light_pp
        points.append((light_pp, q))
        (pp_a, q_a), (pp_b, q_b) = points[-2], points[-1]
        if q_b == q_a:
            break
        light_pp = pp_b + (Q_TARGET - q_b) * (pp_b - pp_a) / (q_b - q_a)
        if light_pp <= 0:
            break
    raise ModelError("sensitivity search did not converge")


def assess(receiver, bit_count=32767, samples=32, light_pp=20e-6):
    """Every figure of the model bench, in its units."""
    bit_period = 1 / BIT_RATE
    sense_dc, linear_dc = receiver.operating_point()
    slope = receiver.slope_at(linear_dc)
    zt_db, bandwidth, low_cutoff = model_cutoffs(receiver, slope)
    sigma = receiver.output_noise(SIGMA_BAND, slope)

    bits = prbs(15, bit_count)
    data, data_mean = forward_record(receiver, bits, samples, bit_period)
    main = run_record(receiver, bits, data, data_mean, light_pp)
    shifted = run_record(receiver, bits, data, data_mean, light_pp, damc_offset=1e-3)
    dcd = duty_cycle_distortion(main.limited, samples, bit_period)
    residual = float(main.limited.mean())
    added = float(shifted.limited.mean()) - residual
    dcd_added = duty_cycle_distortion(shifted.limited, samples, bit_period) - dcd
    q, _ = eye_q(main.linear, bits, sigma)

    _, long_run = long_run_record(receiver, samples, light_pp, bit_period)

    return {
        "zt_dbohm": zt_db,
        "bw_mhz": bandwidth / 1e6,
        "fl_khz": low_cutoff / 1e3,
        "irn_na": receiver.input_noise(slope) * 1e9,
        "loop_gain": float(receiver.loop_gain(np.array([0.0]), slope)[0].real),
        "excess_deg": receiver.doc.excess_degrees,
        "residual_dc_mv": sense_dc * 1e3,
        "swing_mv": float(main.limited.max() - main.limited.min()) * 1e3,
        "wander_mv": wander(main.correction) * 1e3,
        "residual_mv": residual * 1e3,
        "dcd_ps": dcd * 1e12,
        "dcd_ps_per_mv": dcd_added / added * 1e9,
        "prbs7_mean_mv": float(long_run.limited.mean()) * 1e3,
        "prbs7_dcd_ps": duty_cycle_distortion(long_run.limited, samples, bit_period) * 1e12,
        "sigma_mv": sigma * 1e3,
        "q_factor": q,
        "q_ber_log10": log10_ber(q),
        "sens_uapp": sensitivity(receiver, bits, data, data_mean, sigma, light_pp, q) * 1e6,
        "iavg_max_ua": receiver.doc.current_range / receiver.correction_per_light * 1e6,
    }
