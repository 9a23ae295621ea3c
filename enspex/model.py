"""Bit-by-bit model of the data path: serialiser edges, output buffer in its three modes, pads and channel."""
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import optimize, signal

from enspex import measure

STEP = 1e-12
UI = 100e-12
POST_TAPS = 160
MODES = ("off", "single", "double")
PATHS = {"off": (), "single": ("a",), "double": ("a", "b")}


class ModelError(ValueError):
    pass


@dataclass
class Edges:
    """Differential source at stage 1's input: NRZ with linear ramps, one pole and a delay."""
    amplitude: float
    ramp: float
    tau: float
    delay: float
    skew: float = 0.0


@dataclass
class Limiter:
    """Stage 1: tanh limiter, two fast poles, then two slow creeps that each carry a share of the level.

    The creeps come from the high-pass filters that load stage 1's output.
    """
    level: float
    knee: float
    tau_1: float
    tau_2: float
    delay: float
    creep_1: float
    tau_creep_1: float
    creep_2: float
    tau_creep_2: float


@dataclass
class Path:
    """Emphasis path: high-pass state of stage 1's output, the pair's input pole, then its tanh."""
    gain: float
    tau: float
    tau_pair: float
    delay: float
    knee: float = 0.05
    weight: float = 1.0


@dataclass
class Buffer:
    """Stage 1, the summing node and the linear stages after it down to the pads."""
    stage1: Limiter
    main_knee: float
    paths: dict
    post: np.ndarray = field(repr=False)
    offset: float = 0.0
    main_delay: float = 0.0

    def as_dict(self):
        return {"stage1": asdict(self.stage1), "main_knee": self.main_knee, "main_delay": self.main_delay,
                "paths": {name: asdict(path) for name, path in self.paths.items()},
                "post": [float(value) for value in self.post], "offset": self.offset}


# signals

def _signal(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ModelError(f"{name} must be a 1-D array of two points or more")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds values that are not finite")
    return values


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(int)


def _tau(name, value):
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive time constant, got {value}")
    return float(value)


def grid(stop, step=STEP):
    if not stop > 0:
        raise ModelError("stop must be positive")
    return np.arange(int(round(stop / step)) + 1) * step


def nrz(time, bits, start, ui=UI, ramp=0.0, skew=0.0):
    """Levels +1 and -1 for bits from start, each edge a linear ramp that begins at its boundary.

    The level before start is that of the first bit, and the last bit holds to the end. Edges that
    end odd bits (the second phase of a half-rate stage) come skew later.
    """
    time = _signal("time", time)
    bits = _bits(bits)
    levels = 2.0 * bits - 1
    value = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        change = levels[index] - levels[index - 1]
        if change == 0:
            continue
        edge = start + index * ui + (skew if index % 2 == 0 else 0.0)
        if ramp > 0:
            value += change * np.clip((time - edge) / ramp, 0, 1)
        else:
            value += change * (time >= edge)
    return value


def delayed(values, delay, step=STEP):
    """Values delayed by any non-negative time, by linear interpolation; the first value holds before."""
    values = _signal("values", values)
    if delay < 0:
        raise ModelError(f"negative delay {delay}")
    index = np.arange(len(values)) - delay / step
    return np.interp(index, np.arange(len(values)), values)


def lowpass(values, tau, step=STEP):
    """One pole, started at rest at the first value (impulse invariant)."""
    values = _signal("values", values)
    pole = np.exp(-step / _tau("tau", tau))
    out, _ = signal.lfilter([1 - pole], [1, -pole], values, zi=[pole * values[0]])
    return out


def highpass(values, tau, step=STEP):
    """One-pole high-pass, at rest (zero output) for a constant first value."""
    values = _signal("values", values)
    pole = np.exp(-step / _tau("tau", tau))
    out, _ = signal.lfilter([pole, -pole], [1, -pole], values, zi=[-pole * values[0]])
    return out


# data path

def source(time, bits, start, edges, ui=UI):
    """Voltage at stage 1's input."""
    ideal = edges.amplitude * nrz(time, bits, start, ui, edges.ramp, edges.skew)
    return lowpass(delayed(ideal, edges.delay), edges.tau)


def stage1(x, limiter):
    limited = limiter.level * np.tanh(x / limiter.knee)
    fast = lowpass(lowpass(delayed(limited, limiter.delay), limiter.tau_1), limiter.tau_2)
    shares = limiter.creep_1 + limiter.creep_2
    return ((1 - shares) * fast + limiter.creep_1 * lowpass(fast, limiter.tau_creep_1)
            + limiter.creep_2 * lowpass(fast, limiter.tau_creep_2))


def filter_node(v1, path):
    """Differential voltage at the emphasis pair's bases."""
    return path.gain * lowpass(highpass(delayed(v1, path.delay), path.tau), path.tau_pair)


def summing_current(v1, buffer, mode):
    """Current into the stage 2 loads, in units of the main tail: main pair plus the enabled paths."""
    if mode not in PATHS:
        raise ModelError(f"unknown emphasis mode {mode!r}")
    current = np.tanh(delayed(v1, buffer.main_delay) / buffer.main_knee)
    for name in PATHS[mode]:
        path = buffer.paths[name]
        current = current + path.weight * np.tanh(filter_node(v1, path) / path.knee)
    return current


def post_response(current, post, offset=0.0):
    """Linear stages after the summing node: the pads are the current convolved with the post response."""
    current = _signal("current", current)
    held = np.concatenate([np.full(len(post) - 1, current[0]), current])
    return np.convolve(held, post, mode="valid") + offset


def buffer_pads(x, buffer, mode):
    v1 = stage1(x, buffer.stage1)
    return post_response(summing_current(v1, buffer, mode), buffer.post, buffer.offset)


# fits

def _fit(residual, start, lower, upper):
    """Bounded least squares, run on each parameter scaled to its bounds so that picoseconds and volts mix."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    span = upper - lower
    start = np.clip((np.asarray(start, dtype=float) - lower) / span, 0, 1)
    result = optimize.least_squares(lambda unit: residual(lower + unit * span), start, bounds=(0, 1),
                                    max_nfev=400)
    if result.status <= 0:
        raise ModelError(f"fit did not converge: {result.message}")
    return lower + result.x * span


def coarse_delay(time, measured, bits, start, ramp, search_bits=0, ui=UI):
    """Delay of a measured NRZ waveform behind the ideal one, from its mean crossing and its bits.

    The crossing fixes the delay modulo a UI, and the whole UIs (0 to search_bits) are those whose
    bit centres read the fewest errors.
    """
    time = _signal("time", time)
    measured = _signal("measured", measured)
    bits = _bits(bits)
    phase = measure.crossing_phase(time, measured, ui, time[0], time[-1])
    offset = (time[0] + phase - start - ramp / 2) % ui
    best = None
    for shift in range(int(search_bits) + 1):
        delay = offset + shift * ui
        centres = start + delay + (np.arange(len(bits)) + 0.5) * ui
        inside = (centres > time[0]) & (centres < time[-1])
        if np.count_nonzero(inside) < 8:
            continue
        received = np.interp(centres[inside], time, measured) > 0
        errors = np.count_nonzero(received != bits[inside].astype(bool)) / np.count_nonzero(inside)
        if best is None or errors < best[0]:
            best = (errors, delay)
    if best is None:
        raise ModelError("record holds too few bits to find the delay")
    if best[0] > 0.05:
        raise ModelError(f"no delay reads the bits: {100 * best[0]:.0f}% errors at the best")
    return best[1]


def fit_edges(time, measured, bits, start, ramp, skewed=False, search_bits=0, ui=UI):
    """Amplitude, pole and delay of a source, and the half-rate skew when skewed."""
    time = _signal("time", time)
    measured = _signal("measured", measured)
    amplitude = 0.5 * (np.percentile(measured, 95) - np.percentile(measured, 5))
    if amplitude <= 0:
        raise ModelError("measured source has no swing")
    delay = coarse_delay(time, measured, bits, start, ramp, search_bits, ui)

    def model(params):
        skew = params[3] if skewed else 0.0
        return source(time, bits, start, Edges(params[0], ramp, params[1], params[2], skew), ui)

    first = [amplitude, 5e-12, max(delay - 5e-12, 0.0)] + ([0.0] if skewed else [])
    lower = [0.2 * amplitude, 0.2e-12, max(delay - ui / 2, 0.0)] + ([-20e-12] if skewed else [])
    upper = [3 * amplitude, 200e-12, delay + ui / 2] + ([20e-12] if skewed else [])
    params = _fit(lambda p: model(p) - measured, first, lower, upper)
    return Edges(params[0], ramp, params[1], params[2], params[3] if skewed else 0.0)


def fit_stage1(x_records, v1_records):
    """Stage 1 from its input and output over one or more records, from a few starting points."""
    level = 0.5 * np.mean([np.percentile(v, 99) - np.percentile(v, 1) for v in v1_records])
    if level <= 0:
        raise ModelError("stage 1 output has no swing")

    def residual(params):
        limiter = Limiter(*params)
        return np.concatenate([stage1(x, limiter) - v for x, v in zip(x_records, v1_records)])

    lower = [0.5 * level, 0.002, 0.2e-12, 0.2e-12, 0.0, 0.0, 5e-12, 0.0, 50e-12]
    upper = [2 * level, 0.5, 60e-12, 60e-12, 40e-12, 0.8, 100e-12, 0.8, 2e-9]
    best = None
    for creep in (0.1, 0.25, 0.4):
        first = [level, 0.05, 3e-12, 2e-12, 2e-12, creep, 30e-12, creep, 150e-12]
        params = _fit(residual, first, lower, upper)
        cost = float(np.sum(residual(params) ** 2))
        if best is None or cost < best[0]:
            best = (cost, params)
    limiter = Limiter(*best[1])
    if limiter.creep_1 + limiter.creep_2 >= 1:
        raise ModelError("stage 1 fit puts the whole level in its creeps")
    return limiter


def fit_path(v1_records, node_records):
    """Gain, time constant, pair pole and delay of one emphasis path's high-pass node."""
    def residual(params):
        path = Path(*params)
        return np.concatenate([filter_node(v1, path) - node for v1, node in zip(v1_records, node_records)])

    first = [0.5, 50e-12, 2e-12, 1e-12]
    lower = [0.01, 2e-12, 0.2e-12, 0.0]
    upper = [2.0, 2e-9, 50e-12, 40e-12]
    return Path(*_fit(residual, first, lower, upper))


def knots(taps, spacing):
    """Linear interpolation from knots every spacing points to a response of taps points."""
    count = (taps - 1) // spacing + 1
    position = np.arange(taps) / spacing
    return np.clip(1 - np.abs(position[:, None] - np.arange(count)[None, :]), 0, None)


def knot_rows(current, taps, stride):
    """Rows every stride points of the held current convolved with each knot's hat.

    Row r, column k is the pads' part at point r x stride from a response that is knot k's hat
    alone. Every whole hat is one kernel shifted by whole strides, so the current is convolved
    with it once and the columns are read off as a Toeplitz view. The hats cut by the ends of the
    response are summed directly.
    """
    current = _signal("current", current)
    basis = knots(taps, stride)
    count = basis.shape[1]
    held = np.concatenate([np.full(taps - 1, current[0]), current])
    rows = len(current[::stride])

    # hat of one knot over offsets -(stride - 1) to stride - 1
    hat = 1 - np.abs(np.arange(-(stride - 1), stride)) / stride
    filtered = np.convolve(held, hat)[stride - 1:stride - 1 + len(held)]
    first = taps - 1 - (count - 1) * stride
    shifted = filtered[first::stride][:rows + count - 1]
    result = np.ascontiguousarray(np.lib.stride_tricks.sliding_window_view(shifted, count)[:rows, ::-1])

    # hats cut at either end
    ends = [0] + ([count - 1] if (count - 1) * stride + stride - 1 > taps - 1 else [])
    for knot in ends:
        column = np.zeros(rows)
        for offset in np.nonzero(basis[:, knot])[0]:
            column += basis[offset, knot] * held[taps - 1 - offset::stride][:rows]
        result[:, knot] = column
    return result


def solve_post(currents, pads, taps=POST_TAPS, smooth=1e-3, stride=2):
    """Post response and offset by least squares, with a light penalty on the response's curvature.

    The response is piecewise linear between knots every stride points and the rows are taken
    every stride points, which keeps the solve small without leaving any part of it unconstrained.
    """
    basis = knots(taps, stride)
    lengths = [len(c[::stride]) for c in currents]
    rows = np.ones((sum(lengths), basis.shape[1] + 1))
    for c, first, length in zip(currents, np.cumsum([0] + lengths), lengths):
        rows[first:first + length, :-1] = knot_rows(c, taps, stride)
    target = np.concatenate([p[::stride] for p in pads])
    curvature = np.diff(np.eye(basis.shape[1]), 2, axis=0)
    scale = smooth * np.sqrt(len(target) / basis.shape[1])
    penalty = np.column_stack([scale * curvature, np.zeros(len(curvature))])
    normal = rows.T @ rows + penalty.T @ penalty
    solution = np.linalg.solve(normal, rows.T @ target)
    return basis @ solution[:-1], float(solution[-1])


def fit_buffer(limiter, paths, records, taps=POST_TAPS, stride=2):
    """Summing node and post response from records of each mode, with stage 1's edge refined on the pads.

    records maps a mode to (x, pads), x being the model's own stage 1 input for that record. The
    post response is solved by least squares for every trial of the others. Fitted on its own
    probe, stage 1 puts its zero crossings up to a picosecond off, and the main pair switches
    there, so its knee, fast pole and delay are refined here too, as are the delays with which
    each pair's current reaches the summing node.
    """
    for mode in records:
        if mode not in PATHS:
            raise ModelError(f"unknown emphasis mode {mode!r}")
    names = sorted({name for mode in records for name in PATHS[mode]})
    missing = [name for name in names if name not in paths]
    if missing:
        raise ModelError(f"no high-pass fit for paths {missing}")

    def build(params):
        stage = Limiter(**{**asdict(limiter), "knee": params[2], "tau_1": params[3], "delay": params[4]})
        fitted = {}
        for index, name in enumerate(names):
            knee, weight, delay = params[5 + 3 * index:8 + 3 * index]
            fitted[name] = Path(paths[name].gain, paths[name].tau, paths[name].tau_pair, delay, knee, weight)
        return Buffer(stage, params[0], fitted, np.zeros(taps), main_delay=params[1])

    def solve(params):
        buffer = build(params)
        currents = [summing_current(stage1(x, buffer.stage1), buffer, mode) for mode, (x, _) in records.items()]
        post, offset = solve_post(currents, [pads for _, pads in records.values()], taps, stride=stride)
        return buffer, currents, post, offset

    def residual(params):
        _, currents, post, offset = solve(params)
        return np.concatenate([(post_response(c, post, offset) - pads)[::stride]
                               for c, (_, pads) in zip(currents, records.values())])

    first = [0.03, 5e-12, limiter.knee, limiter.tau_1, limiter.delay]
    lower = [0.002, 0.0, 0.5 * limiter.knee, 0.2e-12, 0.0]
    upper = [0.3, 20e-12, 2 * limiter.knee, 2 * limiter.tau_1 + 2e-12, limiter.delay + 10e-12]
    for name in names:
        first += [0.05, 1.0, paths[name].delay + 5e-12]
        lower += [0.003, 0.05, 0.0]
        upper += [0.5, 4.0, paths[name].delay + 20e-12]
    params = _fit(residual, first, lower, upper)
    buffer, _, post, offset = solve(params)
    buffer.post = post
    buffer.offset = offset
    return buffer


# comparison and channel

def error_share_pct(model, measured, swing):
    """Worst |model - measured| as a share of the peak-to-peak swing, in percent."""
    model = _signal("model", model)
    measured = _signal("measured", measured)
    if model.shape != measured.shape:
        raise ModelError("model and measured waveforms differ in length")
    if not np.isfinite(swing) or swing <= 0:
        raise ModelError(f"swing must be positive, got {swing}")
    return float(100 * np.max(np.abs(model - measured)) / swing)


def settled_swing(time, value, bits, start, ui=UI, run=6):
    """Peak-to-peak level from the last quarter of every run of run bits or more."""
    time = _signal("time", time)
    value = _signal("value", value)
    bits = _bits(bits)
    highs, lows = [], []
    first = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[first]:
            if index - first >= run:
                end = start + index * ui
                mask = (time >= end - 0.25 * (index - first) * ui) & (time < end)
                if not np.any(mask):
                    raise ModelError("no samples at the end of a run")
                (highs if bits[first] else lows).append(np.mean(value[mask]))
            first = index
    if not highs or not lows:
        raise ModelError(f"no run of {run} ones and of {run} zeros to read the swing")
    return float(np.mean(highs) - np.mean(lows))


def far_end(pads, transfer_frequency, transfer, step=STEP):
    """Far-end voltage for a near-end waveform, through the ratio of far to near response at the pads.

    The ratio is given at the harmonics of one period (f[k] = (k + 1) df), and the record, padded
    to that period, is taken as steady at its first value before it starts. So that value is
    removed before the transform and put back through the DC ratio. The DC ratio is extrapolated
    in magnitude, because the channel's delay turns the phase by about 0.3 rad at df.
    """
    pads = _signal("pads", pads)
    frequency = np.asarray(transfer_frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or len(frequency) < 2:
        raise ModelError("transfer grid and values differ in length or are too short")
    if not np.all(np.isfinite(transfer)):
        raise ModelError("transfer holds values that are not finite")
    spacing = frequency[0]
    if np.any(np.abs(frequency / spacing - np.arange(1, len(frequency) + 1)) > 1e-6):
        raise ModelError("transfer grid is not the harmonics of its first frequency")
    count = int(round(1 / (spacing * step)))
    if len(pads) > count:
        raise ModelError(f"record of {len(pads)} points is longer than the transfer's period of {count}")
    if len(frequency) >= count // 2 + 1:
        raise ModelError("transfer grid reaches the Nyquist frequency of the step")
    if np.real(transfer[0]) <= 0 and np.abs(np.angle(transfer[0])) > np.pi / 2:
        dc = -(2 * np.abs(transfer[0]) - np.abs(transfer[1]))
    else:
        dc = 2 * np.abs(transfer[0]) - np.abs(transfer[1])

    full = np.zeros(count // 2 + 1, dtype=complex)
    full[0] = dc
    full[1:len(transfer) + 1] = transfer
    padded = np.zeros(count)
    padded[:len(pads)] = pads - pads[0]
    moving = np.fft.irfft(np.fft.rfft(padded) * full, n=count)[:len(pads)]
    return moving + dc * pads[0]


def transfer_ratio(frequency, near, far):
    """Far-end over near-end response to one current at the driver; both from ac runs on one grid."""
    near = np.asarray(near, dtype=complex)
    far = np.asarray(far, dtype=complex)
    if near.shape != far.shape or near.ndim != 1 or len(near) < 2:
        raise ModelError("near and far responses differ in length or are too short")
    if np.any(np.abs(near) == 0) or not (np.all(np.isfinite(near)) and np.all(np.isfinite(far))):
        raise ModelError("near-end response is zero or not finite")
    return np.asarray(frequency, dtype=float), far / near


def aligned_eye(time, value, bits, start, max_shift=60, ui=UI):
    """Eye of bits found in a waveform at or after start, at the whole-UI latency that reads them best."""
    time = _signal("time", time)
    value = _signal("value", value)
    bits = _bits(bits)
    phase = measure.crossing_phase(time, value, ui, start, time[-1] - ui)
    best = None
    for shift in range(int(max_shift) + 1):
        boundary = start + phase + shift * ui
        if boundary + (len(bits) + 0.5) * ui > time[-1]:
            break
        centres = boundary + (np.arange(len(bits)) + 0.5) * ui
        errors = np.count_nonzero((np.interp(centres, time, value) > 0) != bits.astype(bool))
        if best is None or errors < best[0]:
            best = (errors, boundary)
    if best is None:
        raise ModelError("waveform ends before the bits could be read")
    return measure.eye(time, value, ui, best[1], bits)


def eye_error_pct(model_height, transistor_height):
    """|model - transistor| / transistor in percent; the transistor eye must be open."""
    for name, value in (("model", model_height), ("transistor", transistor_height)):
        if not np.isfinite(value):
            raise ModelError(f"{name} eye height is not finite")
    if transistor_height <= 0:
        raise ModelError(f"transistor eye height {transistor_height} is not open")
    return float(100 * abs(model_height - transistor_height) / transistor_height)
