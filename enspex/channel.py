"""Channel measurements: S21 and pulse tables, insertion loss, S21 to pulse transform, pulse comparison."""
from pathlib import Path

import numpy as np


class ChannelError(ValueError):
    pass


def _table(path, columns):
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"table missing: {path}")
    if not path.read_text(errors="replace").strip():
        raise ChannelError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != columns:
        raise ChannelError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelError(f"{path}: first column does not rise")
    return data


def read_ac(path):
    """Frequency and complex S21 from 'wrdata' of one complex vector (frequency, real, imaginary)."""
    data = _table(path, 3)
    if len(data) < 2:
        raise ChannelError(f"{path}: fewer than two frequencies")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    """Time and voltage from 'wrdata' of one real vector."""
    data = _table(path, 2)
    if len(data) < 2:
        raise ChannelError(f"{path}: fewer than two time points")
    return data[:, 0], data[:, 1]


def loss_db(frequency, s21, at):
    """Insertion loss in dB (positive for a loss) at a frequency that must be on the grid."""
    index = np.flatnonzero(np.isclose(frequency, at, rtol=1e-9, atol=0))
    if len(index) != 1:
        raise ChannelError(f"{at:g} Hz is not a point of the S21 grid")
    return float(-20 * np.log10(np.abs(s21[index[0]])))


def trapezoid(time, start, width, edge, amplitude):
    """Pulse with linear 0-100% edges, width measured between its 50% points."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def response_from_s21(frequency, s21, step, source):
    """Response to a source sampled at t = k*step, by FFT over one period of the S21 grid.

    The grid must be the harmonics of its own spacing (f[k] = (k+1)*df), so the
    period is 1/df and no S21 is interpolated. DC comes from the first two
    points, and every bin above the last frequency is zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    source = np.asarray(source, dtype=float)
    if len(frequency) != len(s21) or len(frequency) < 2:
        raise ChannelError("S21 grid and values differ in length or are too short")
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(source))):
        raise ChannelError("S21 or source has values that are not finite")
    spacing = frequency[0]
    harmonics = frequency / spacing
    if np.any(np.abs(harmonics - np.arange(1, len(frequency) + 1)) > 1e-6):
        raise ChannelError("S21 grid is not the harmonics of its first frequency")
    count = int(round(1 / (spacing * step)))
    if abs(count * spacing * step - 1) > 1e-9:
        raise ChannelError("time step does not divide the period of the S21 grid")
    if len(source) > count:
        raise ChannelError("source is longer than one period of the S21 grid")
    bins = count // 2 + 1
    if len(frequency) >= bins:
        raise ChannelError("S21 grid reaches the Nyquist frequency of the time step")

    transfer = np.zeros(bins, dtype=complex)
    transfer[0] = (2 * s21[0] - s21[1]).real
    transfer[1:len(frequency) + 1] = s21
    padded = np.zeros(count)
    padded[:len(source)] = source
    response = np.fft.irfft(np.fft.rfft(padded) * transfer, n=count)
    return response[:len(source)]


def pulse_error_pct(measured, reference):
    """Worst point of |measured - reference| as a share of the measured peak, in percent."""
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if measured.shape != reference.shape or measured.size == 0:
        raise ChannelError("pulse responses differ in length or are empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(reference))):
        raise ChannelError("pulse response has values that are not finite")
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise ChannelError("measured pulse response is zero")
    return float(100 * np.max(np.abs(measured - reference)) / peak)


def resample(time, value, grid):
    """Values on a uniform grid, which must lie inside the simulated time."""
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ChannelError("resampling grid leaves the simulated time")
    return np.interp(grid, time, value)
