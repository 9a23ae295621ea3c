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


def _settling_windows(time, value, edges, hold):
    """The last share (hold) of every interval between edges, as (start, end, times, values)."""
    if not 0 < hold < 1:
        raise MeasureError("hold must lie between 0 and 1")
    for first, second in zip(edges[:-1], edges[1:]):
        start = second - hold * (second - first)
        times, part = window(time, value, start, second)
        yield start, second, times, part


def settled_levels(time, value, edges, hold):
    """Mean level over the last share (hold) of every interval between edges."""
    levels = []
    for _, end, times, part in _settling_windows(time, value, edges, hold):
        part = part[times < end]
        if part.size == 0:
            raise MeasureError("no samples in a settling window")
        levels.append(float(np.mean(part)))
    return levels


def level_drift(time, value, edges, hold):
    """Largest change of the mean level from the first to the second half of each settling window."""
    drifts = []
    for start, end, times, part in _settling_windows(time, value, edges, hold):
        middle = (start + end) / 2
        early = part[times < middle]
        late = part[(times >= middle) & (times < end)]
        if early.size == 0 or late.size == 0:
            raise MeasureError("no samples in half of a settling window")
        drifts.append(abs(float(np.mean(late) - np.mean(early))))
    if not drifts:
        raise MeasureError("need two edges or more")
    return max(drifts)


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


# The servo of a bias_gen holds its reference device with the collector near or above the base. At
# the end of the servo's range the collector falls more than 0.5 V below the base (ff_hot_lowsupply).
SATURATION_V = 0.3


def servo_start(headroom):
    """Index of the first sweep point at which a bias_gen's reference device is out of saturation.

    headroom is the device's collector less its base. In saturation the servo has reached the end
    of its range and the lines no longer follow IREF. Such points may only open the sweep.
    """
    headroom = np.asarray(headroom, dtype=float)
    if headroom.ndim != 1 or headroom.size < 2 or not np.all(np.isfinite(headroom)):
        raise MeasureError("servo headroom is short or not finite")
    saturated = np.nonzero(headroom < -SATURATION_V)[0]
    start = saturated.size
    if not np.array_equal(saturated, np.arange(start)):
        raise MeasureError("the reference device saturates inside the sweep")
    if start > headroom.size - 2:
        raise MeasureError("the reference device saturates over the whole sweep")
    return start


def return_loss_db(frequency, impedance, reference, start, stop):
    """Worst return loss of an impedance against a real reference over [start, stop], in dB."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise MeasureError("frequency and impedance must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasureError("sweep holds a non-finite value")
    if reference <= 0:
        raise MeasureError("reference impedance must be positive")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if frequency.min() > start * (1 + 1e-9) or frequency.max() < stop * (1 - 1e-9) or np.count_nonzero(inside) < 2:
        raise MeasureError(f"sweep {frequency.min():.4g}..{frequency.max():.4g} Hz does not cover {start:.4g}..{stop:.4g} Hz")
    reflection = np.abs((impedance[inside] - reference) / (impedance[inside] + reference))
    if np.any(reflection >= 1):
        raise MeasureError("reflection of 1 or more, the port is not passive or not connected")
    return float(np.min(-20 * np.log10(reflection)))


def subckt_devices(text, name):
    """Instances of one .subckt in a netlist: (instance, nodes, model) with names in lower case.

    Returns the ports too. Continuation lines are joined and comments dropped.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports = None
    devices = []
    for line in lines:
        words = line.lower().split()
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1]))
    if ports is None:
        raise MeasureError(f"subckt {name} not found in the netlist")
    if not devices:
        raise MeasureError(f"subckt {name} holds no instance")
    return ports, devices


def outer_net(node, prefix, ports, connections):
    """Name that ngspice gives a subckt node, seen from the deck that instantiates it as prefix."""
    if len(ports) != len(connections):
        raise MeasureError(f"{prefix}: {len(connections)} connections for {len(ports)} ports")
    if node in ports:
        return connections[ports.index(node)].lower()
    return f"{prefix}.{node}".lower()


def npn_terminals(text, name, prefix, connections):
    """Collector, base and emitter nets of every npn13G2 in a subckt instance: {device path: (c, b, e)}."""
    ports, devices = subckt_devices(text, name)
    terminals = {}
    for instance, nodes, model in devices:
        if model != "npn13g2":
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{instance}: npn13G2 with {len(nodes)} nodes")
        terminals[f"{prefix}.{instance}"] = tuple(outer_net(node, prefix, ports, connections) for node in nodes[:3])
    return terminals


def mos_terminals(text, name, prefix, connections):
    """Drain, gate, source and bulk nets of every sg13_lv device in a subckt instance."""
    ports, devices = subckt_devices(text, name)
    terminals = {}
    for instance, nodes, model in devices:
        if not model.startswith("sg13_lv_"):
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{instance}: sg13_lv device with {len(nodes)} nodes")
        terminals[f"{prefix}.{instance}"] = tuple(outer_net(node, prefix, ports, connections) for node in nodes)
    return terminals


def first_bit_ratio(time, value, start, stop, delay, hold=0.3):
    """Level at delay after the first zero crossing in [start, stop], over the settled level there.

    The settled level is the mean over the last share (hold) of the window, so a slow edge that creeps
    up after the crossing reads below 1.
    """
    times, part = window(time, value, start, stop)
    above = part > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError(f"no zero crossing between {start:.4g} and {stop:.4g} s")
    index = crossings[0]
    a, b = part[index], part[index + 1]
    crossing = times[index] + (times[index + 1] - times[index]) * a / (a - b)
    if crossing + delay >= stop - hold * (stop - start):
        raise MeasureError("the sampling instant falls inside the settling window")
    settled = average(time, value, stop - hold * (stop - start), stop)
    if settled == 0:
        raise MeasureError("settled level is zero")
    return float(np.interp(crossing + delay, time, value) / settled)
