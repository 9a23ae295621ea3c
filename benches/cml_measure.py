"""Bit recovery, alignment and edge times of a differential NRZ waveform."""
import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(time) < 3:
        raise MeasureError("waveform has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def crossings(time, value, level=0.0):
    """Times where value crosses level, by linear interpolation, with the sign of each edge."""
    time, value = _check(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, np.where(v1 > v0, 1, -1)


def eye_phase(times, unit, start):
    """Mean phase of the crossings within one unit interval, as a time after start."""
    times = np.asarray(times, dtype=float)
    times = times[times >= start]
    if len(times) < 4:
        raise MeasureError(f"only {len(times)} crossings after {start:g} s")
    angle = 2 * np.pi * ((times - start) / unit)
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    return (phase % 1.0) * unit


def sample_bits(time, value, unit, first, count):
    """Bits (value above zero) sampled at first + k * unit, k = 0 .. count-1."""
    time, value = _check(time, value)
    instants = first + unit * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instants run past the waveform")
    return (np.interp(instants, time, value) > 0).astype(np.uint8)


def align(received, sent, shifts):
    """Shift s in shifts giving the fewest errors of received[k] against sent[k + s].

    Returns (shift, errors). Every shift must keep the received bits inside sent.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if len(received) == 0:
        raise MeasureError("no received bits")
    best = None
    for shift in shifts:
        if shift < 0 or shift + len(received) > len(sent):
            raise MeasureError(f"shift {shift} runs past the sent bits")
        errors = int(np.count_nonzero(received != sent[shift:shift + len(received)]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise MeasureError("no shift to try")
    return best


def edge_times(time, value, low, high):
    """20-80% times of every full edge between the settled levels low and high.

    Rising and falling edges are returned separately, in seconds.
    """
    time, value = _check(time, value)
    if not high > low:
        raise MeasureError("high level must exceed low level")
    span = high - low
    v20, v80 = low + 0.2 * span, low + 0.8 * span
    t20, s20 = crossings(time, value, v20)
    t80, s80 = crossings(time, value, v80)
    # merge both levels in time order; an edge counts only if it goes straight from one level to the other
    events = sorted([(t, 20, sign) for t, sign in zip(t20, s20)] + [(t, 80, sign) for t, sign in zip(t80, s80)])
    rise, fall = [], []
    for (ta, la, sa), (tb, lb, sb) in zip(events[:-1], events[1:]):
        if la == 20 and lb == 80 and sa > 0 and sb > 0:
            rise.append(tb - ta)
        elif la == 80 and lb == 20 and sa < 0 and sb < 0:
            fall.append(tb - ta)
    if not rise or not fall:
        raise MeasureError("no complete rising or falling edge")
    return np.array(rise), np.array(fall)


def _vector(vectors, name):
    key = name.lower()
    if key in ("0", "gnd"):
        return None
    for candidate in (key, f"v({key})"):
        if candidate in vectors:
            return vectors[candidate]
    raise MeasureError(f"vector {name} not saved")


def npn_stress(time, vectors, devices, start):
    """Largest terminal Vce and largest internal Vbc of the npn devices after start.

    devices holds (name, c, b, e, substrate) in flat names; vectors maps lower-case saved names
    (node voltages as 'node' or 'v(node)', internal junctions as '@q.NAME.qnpn13g2[vbc]') to
    arrays over time. Returns a dict with the maxima, the device that sets each and the count.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time must be a 1-D array of two points or more")
    late = time >= start
    if not np.any(late):
        raise MeasureError("no point after the start time")
    if not devices:
        raise MeasureError("no npn device to check")
    vectors = {str(name).lower(): np.asarray(value, dtype=float) for name, value in vectors.items()}
    for name, value in vectors.items():
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"vector {name} is uneven or not finite")
    ground = np.zeros(np.count_nonzero(late))

    def node(name):
        value = _vector(vectors, name)
        return ground if value is None else value[late]

    worst = {"vce_max": -np.inf, "vce_device": None, "vbc_max": -np.inf, "vbc_device": None}
    for device in devices:
        if len(device) != 5:
            raise MeasureError(f"device {device} is not (name, c, b, e, substrate)")
        name, collector, _, emitter, _ = device
        vce = float(np.max(node(collector) - node(emitter)))
        vbc = float(np.max(_vector(vectors, f"@q.{name}.qnpn13g2[vbc]")[late]))
        if vce > worst["vce_max"]:
            worst["vce_max"], worst["vce_device"] = vce, name
        if vbc > worst["vbc_max"]:
            worst["vbc_max"], worst["vbc_device"] = vbc, name
    worst["count"] = len(devices)
    return worst
