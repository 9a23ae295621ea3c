"""Waveform measurements of the output buffer benches."""
import numpy as np


class MeasureError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1) from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise MeasureError(f"PRBS7 state {state} is not a non-zero 7-bit value")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def window(time, value, start, stop):
    time, value = _check(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    mask = (time >= start) & (time <= stop)
    return time[mask], value[mask]


def fundamental(time, value, frequency, start, periods):
    """Amplitude of the component at frequency over whole periods from start."""
    if periods < 1 or frequency <= 0:
        raise MeasureError("need one period or more at a positive frequency")
    stop = start + periods / frequency
    time, value = _check(time, value)
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"{periods} periods from {start:.4g} s run past the end of the waveform")
    points = max(2048, int(periods * 512))
    grid = np.linspace(start, stop, points, endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * abs(np.mean(sampled * phase)))


def settled_levels(time, value, edges, hold):
    """Mean level over the last share (hold) of every interval between edges."""
    if not 0 < hold < 1:
        raise MeasureError("hold must lie between 0 and 1")
    levels = []
    for first, second in zip(edges[:-1], edges[1:]):
        start = second - hold * (second - first)
        times, part = window(time, value, start, second)
        part = part[times < second]
        if part.size == 0:
            raise MeasureError("no samples in a settling window")
        levels.append(float(np.mean(part)))
    return levels


def swing(levels):
    """Peak-to-peak swing from alternating settled levels (1010...)."""
    if len(levels) < 2:
        raise MeasureError("need two settled levels or more")
    even = np.mean(levels[0::2])
    odd = np.mean(levels[1::2])
    return float(abs(even - odd))


def boost_db(fast, slow):
    if fast <= 0 or slow <= 0:
        raise MeasureError("fundamentals must be positive")
    return float(20 * np.log10(fast / slow))


def average(time, value, start, stop):
    """Time average within a window, weighting each sample by its share of time."""
    times, part = window(time, value, start, stop)
    if times.size < 2:
        raise MeasureError("need two samples or more to average")
    return float(np.trapezoid(part, times) / (times[-1] - times[0]))


def peak(time, value, start, stop):
    """Largest magnitude within a window."""
    _, part = window(time, value, start, stop)
    return float(np.max(np.abs(part)))


def first_crossing(x, y, target):
    """x where y first rises through target, rising without a dip up to there."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("sweep arrays are unequal, short or not finite")
    above = np.nonzero(y >= target)[0]
    if y[0] >= target or above.size == 0:
        raise MeasureError(f"sweep does not rise through {target:.4g}")
    index = above[0]
    if np.any(np.diff(y[:index + 1]) <= 0):
        raise MeasureError(f"sweep is not rising below {target:.4g}")
    return float(np.interp(target, y[index - 1:index + 1], x[index - 1:index + 1]))


def compression_db(predicted, actual):
    """How far the actual amplitude falls short of its linear prediction, in dB (positive when compressed)."""
    if predicted <= 0 or actual <= 0:
        raise MeasureError("amplitudes must be positive")
    return float(20 * np.log10(predicted / actual))
