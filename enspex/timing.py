"""Setup and hold margins of a capture clock against its data, from simulated waveforms."""
from dataclasses import dataclass

import numpy as np


class TimingError(ValueError):
    pass


@dataclass
class Margins:
    setup: float
    hold: float
    captures: int


def _wave(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise TimingError(f"{name}: time and value must be 1-D arrays of one length")
    if time.size < 3:
        raise TimingError(f"{name}: fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TimingError(f"{name}: NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise TimingError(f"{name}: time is not strictly increasing")
    return time, value


def crossings(time, value, level=0.0, name="waveform"):
    """Times where value crosses level, by linear interpolation, and the sign of each (+1 rising)."""
    time, value = _wave(time, value, name)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), np.where(v1 > v0, 1, -1)


def capture_margins(time, data, clock, data_level=0.0, clock_level=0.0, edge=+1, start=None, stop=None):
    """Least setup and hold margin of the captures in [start, stop].

    A capture is a crossing of clock through clock_level in the direction edge (+1 rising, -1
    falling). Its setup margin is the capture less the latest crossing of data through data_level
    before it, and its hold margin the next data crossing after it less the capture. Where data
    holds still up to the start or from there to the end of the record, the record's start or end
    stands in for the crossing, which can only understate the margin. Data that never crosses, and
    a window without a capture, fail.
    """
    if edge not in (1, -1):
        raise TimingError(f"edge must be +1 or -1, not {edge}")
    time = np.asarray(time, dtype=float)
    times, signs = crossings(time, clock, clock_level, "clock")
    data_times, _ = crossings(time, data, data_level, "data")
    first = time[0] if start is None else start
    last = time[-1] if stop is None else stop
    captures = times[(signs == edge) & (times >= first) & (times <= last)]
    if captures.size == 0:
        raise TimingError("no capture edge in the window")
    if data_times.size == 0:
        raise TimingError("data never crosses its level")
    bounded = np.concatenate([[time[0]], data_times, [time[-1]]])
    after = np.searchsorted(bounded, captures, side="left")
    setup = captures - bounded[after - 1]
    hold = bounded[after] - captures
    return Margins(float(np.min(setup)), float(np.min(hold)), int(captures.size))


def least(margins):
    """Least setup and least hold over several captures, each from its own worst case."""
    margins = list(margins)
    if not margins:
        raise TimingError("no margins to combine")
    return Margins(min(m.setup for m in margins), min(m.hold for m in margins), sum(m.captures for m in margins))
