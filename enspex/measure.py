"""Lane measurements: bit sampling and compare, eye, energy, device stress and ngspice raw files."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass
class BitCheck:
    latency: int
    errors: int
    checked: int
    by_position: tuple


@dataclass
class Eye:
    height: float
    width_ui: float
    phase: float


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape:
        raise ValueError(f"time {time.shape} and voltage {voltage.shape} must be 1-D of one length")
    if len(time) < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    return time, voltage


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _inside(time, instants):
    if not np.all(np.isfinite(instants)):
        raise ValueError("sample times are not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"samples from {instants.min():.4g} to {instants.max():.4g} s "
                         f"fall outside the record {time[0]:.4g} to {time[-1]:.4g} s")


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


def sample_bits(time, voltage, ui, phase, start, count):
    """Bits read at start + phase + k*ui, one where the interpolated voltage is above zero."""
    time, voltage = _waveform(time, voltage)
    ui = _positive("ui", ui)
    count = int(count)
    if count < 1:
        raise ValueError("count must be at least 1")
    instants = start + phase + ui * np.arange(count)
    _inside(time, instants)
    return (np.interp(instants, time, voltage) > 0).astype(int)


def compare_bits(sent, received, first, count, expected, span=8, positions=8):
    """Errors of received against sent[first:first + count], aligned near the expected latency.

    received[L + j] is read as sent[first + j]. Every latency L from expected - span to
    expected + span is scored on the same count bits, and the winner is the one with the fewest
    errors, the nearest to expected on a tie (the earlier when two are equally near). The window
    stays short of the pattern's own repeats, so a timing fault reads as errors rather than as a
    latency further off. The errors are also split by sent index modulo `positions`.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    first, count, expected, span, positions = (int(value) for value in (first, count, expected, span, positions))
    if count < 1 or first < 0 or first + count > len(sent):
        raise ValueError(f"bits {first} to {first + count} are not inside the {len(sent)} sent")
    if span < 0 or expected - span < 0:
        raise ValueError(f"latency window {expected} +/- {span} reaches below zero")
    if positions < 1:
        raise ValueError("positions must be at least 1")
    if expected + span + count > len(received):
        raise ValueError(f"received ({len(received)} bits) ends before bit {count} at latency {expected + span}")

    compared = sent[first:first + count]
    window = np.arange(expected - span, expected + span + 1)
    wrong = np.array([received[latency:latency + count] != compared for latency in window])
    scores = wrong.sum(axis=1)
    order = np.lexsort((window, np.abs(window - expected), scores))
    best = order[0]

    index = (first + np.arange(count)) % positions
    by_position = tuple(int(np.count_nonzero(wrong[best] & (index == position))) for position in range(positions))
    return BitCheck(int(window[best]), int(scores[best]), count, by_position)


def _edge(margin_at, inside, outside, steps=40):
    """Phase between inside (open) and outside (closed) where the margin reaches zero, by bisection."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        if margin_at(middle) > 0:
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def _centre_of_widest(flags):
    """Middle index of the longest run of True; a flat top of the opening is read at its middle."""
    best, length, run_start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and run_start is None:
            run_start = index
        elif not flag and run_start is not None:
            if index - run_start > length:
                best, length = run_start + (index - run_start - 1) // 2, index - run_start
            run_start = None
    return best


def eye(time, voltage, ui, start, bits, points_per_ui=64):
    """Eye of a differential waveform over len(bits) UIs from start, UI k carrying bits[k].

    Height is min(ones) - max(zeros) at the best phase. Width is the part of the UI around that
    phase over which every one stays above zero and every zero below, with its ends found by
    bisection. Phases are searched from half a UI before to half a UI after each UI, so start
    needs to be within half a UI of the bit boundary at the probed node (crossing_phase gives
    it), and the record must reach half a UI beyond the bits. Phase is returned in seconds
    after the UI boundary, as sample_bits takes it.
    """
    time, voltage = _waveform(time, voltage)
    ui = _positive("ui", ui)
    bits = _bits("bits", bits)
    points = int(points_per_ui)
    if points < 8:
        raise ValueError("points_per_ui must be at least 8")
    if bits.min() == bits.max():
        raise ValueError("bits must hold both ones and zeros")

    position = np.arange(-(points // 2), points + points // 2) / points
    instants = start + ui * (np.arange(len(bits))[:, None] + position[None, :])
    _inside(time, instants.ravel())
    level = np.interp(instants, time, voltage)

    ones = level[bits == 1].min(axis=0)
    zeros = level[bits == 0].max(axis=0)
    opening = ones - zeros
    best = _centre_of_widest(opening == opening.max())
    height = float(opening[best])

    margin = np.minimum(ones, -zeros)
    if margin[best] <= 0:
        return Eye(height, 0.0, float(position[best] * ui))
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < len(position) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(position) - 1:
        raise ValueError("eye is open half a UI beyond its UI, so start is not near the bit boundary")

    # the grid is too coarse for the ends, so they are found on the waveform itself
    origins = start + ui * np.arange(len(bits))

    def margin_at(phase):
        sample = np.interp(origins + phase * ui, time, voltage)
        return min(sample[bits == 1].min(), -sample[bits == 0].max())

    width = _edge(margin_at, position[right], position[right + 1]) - _edge(margin_at, position[left], position[left - 1])
    return Eye(height, float(width), float(position[best] * ui))


def crossing_phase(time, voltage, ui, start, stop):
    """Mean zero-crossing time between start and stop, in seconds after start modulo ui.

    The mean is taken on the circle, so crossings spread over a UI boundary average to the
    boundary and not to mid-UI. Adding it to start gives a bit boundary for eye().
    """
    time, voltage = _waveform(time, voltage)
    ui = _positive("ui", ui)
    if not stop > start:
        raise ValueError(f"stop {stop} must be after start {start}")
    _inside(time, np.array([start, stop]))
    sign = voltage > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    crossings = time[index] - voltage[index] * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) == 0:
        raise ValueError("no zero crossing between start and stop")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (crossings - start) / ui)))
    return float(np.mod(angle / (2 * np.pi), 1.0) * ui)


def centre_drift(time, voltage, ui, start, bits, memory=8):
    """Change of the eye centre from the first to the last of the bits, with the pattern taken out.

    Bit k is read at start + k * ui. The samples from bit `memory` on are fitted as an offset that
    moves linearly with k plus a linear response to the bit and the `memory` bits before it (as
    +1 and -1), so that a run of ones or zeros in one part of the window does not read as a drift.
    Returns the fitted offset at the last bit less that at the first.
    """
    time, voltage = _waveform(time, voltage)
    ui = _positive("ui", ui)
    bits = _bits("bits", bits)
    memory = int(memory)
    if memory < 0 or len(bits) < 2 * (memory + 3):
        raise ValueError(f"{len(bits)} bits are too few for a memory of {memory}")
    instants = start + ui * np.arange(len(bits))
    _inside(time, instants)
    level = np.interp(instants, time, voltage)
    signs = 2.0 * bits - 1
    rows = np.arange(memory, len(bits))
    columns = [np.ones(len(rows)), rows / (len(bits) - 1)]
    columns += [signs[rows - delay] for delay in range(memory + 1)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the bits do not separate a drift from the pattern")
    fit, *_ = np.linalg.lstsq(matrix, level[rows], rcond=None)
    return float(fit[1])


def period_means(time, voltage, ui, start, period_bits, count):
    """Mean voltage over period_bits UIs starting at start + k * ui, for k = 0 to count - 1.

    Any signal in its periodic steady state has the same mean over every whole period, so for
    PRBS7 (127 bits) a change of these means can only be settling.
    """
    time, voltage = _waveform(time, voltage)
    ui = _positive("ui", ui)
    period = ui * int(period_bits)
    count = int(count)
    if period_bits < 1 or count < 1:
        raise ValueError("period_bits and count must be at least 1")
    starts = start + ui * np.arange(count)
    _inside(time, np.concatenate([starts, starts + period]))
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (voltage[1:] + voltage[:-1]) / 2)])

    def integral_at(instants):
        # the trapezoid from the last sample before each instant is added, so the ends are exact
        # for a piecewise-linear record
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
        level = np.interp(instants, time, voltage)
        return integral[index] + (instants - time[index]) * (voltage[index] + level) / 2

    return (integral_at(starts + period) - integral_at(starts)) / period


def ripple(time, voltage, start, stop):
    """Peak-to-peak voltage between start and stop, the ends interpolated."""
    time, voltage = _waveform(time, voltage)
    if not stop > start:
        raise ValueError(f"stop {stop} must be after start {start}")
    _inside(time, np.array([start, stop]))
    inside = (time > start) & (time < stop)
    values = np.concatenate([np.interp([start, stop], time, voltage), voltage[inside]])
    return float(values.max() - values.min())


def energy_per_bit(time, supplies, bit_rate, start, stop):
    """Joules per bit drawn from the supplies between start and stop.

    supplies holds (voltage, current) pairs, the current positive when the circuit draws power.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("time must be a sorted 1-D array of finite values")
    bit_rate = _positive("bit_rate", bit_rate)
    if not stop > start:
        raise ValueError(f"stop {stop} must be after start {start}")
    _inside(time, np.array([start, stop]))
    if len(supplies) == 0:
        raise ValueError("no supplies given")

    power = np.zeros_like(time)
    for index, (voltage, current) in enumerate(supplies):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != time.shape or current.shape != time.shape:
            raise ValueError(f"supply {index}: voltage {voltage.shape} and current {current.shape} "
                             f"differ from time {time.shape}")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ValueError(f"supply {index} holds NaN or infinite values")
        power += voltage * current

    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    energy = float(np.sum(np.diff(window) * (values[1:] + values[:-1]) / 2))
    return energy / ((stop - start) * bit_rate)


# a dc sweep prints no time
SOA_WARNING = re.compile(r"^Instance:\s+(\S+)\s+Model:\s+(\S+)\s+(?:Time:\s+(\S+)\s+)?(.*has exceeded.*)$")


def npn_overstress(log_text, maxwarns=None):
    """Instances that ngspice's safe-operating check (.option warn=1) reported past a model limit.

    ngspice stops printing after maxwarns warnings in all (default 5) and says nothing about it,
    so pass the deck's maxwarns: a log that reaches it raises, because later devices went unreported.
    npn13G2 names lose the model's own wrapper (q.xdut.xq1.qnpn13g2 gives xdut.xq1).
    """
    if not log_text or not log_text.strip():
        raise ValueError("empty log")
    names = set()
    count = 0
    for line in log_text.splitlines():
        if "has exceeded" not in line:
            continue
        hit = SOA_WARNING.match(line.strip())
        if not hit:
            raise ValueError(f"unparsed warning line: {line.strip()}")
        count += 1
        instance = hit.group(1).lower()
        if instance.startswith("q.") and instance.endswith(".qnpn13g2"):
            instance = instance[2:-len(".qnpn13g2")]
        names.add(instance)
    if maxwarns is not None and count >= int(maxwarns):
        raise ValueError(f"{count} warnings reach maxwarns={maxwarns}, so the list may be cut short")
    return names


WARNING_KIND = re.compile(r"\|(Vbe|Vbc|Vce)\|=\s*\S+\s+has exceeded\s+(Vbe|Vbc|Vce)_max=", re.IGNORECASE)
WARNING_OPTION = re.compile(r"^\s*\.options?\b(.*)$", re.IGNORECASE | re.MULTILINE)


def warning_limit(deck_text):
    """maxwarns of a deck whose options switch the kit's safe-operating check on (warn=1).

    A deck without warn=1 prints no warning, and one without maxwarns stops after 5 of a kind,
    so either raises.
    """
    settings = {}
    for hit in WARNING_OPTION.finditer(deck_text):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", hit.group(1)):
            settings[key.lower()] = value
    if settings.get("warn") != "1":
        raise ValueError("the deck has no '.option warn=1', so no safe-operating check ran")
    if "maxwarns" not in settings:
        raise ValueError("the deck sets no maxwarns, so ngspice stops at 5 warnings of a kind")
    try:
        limit = int(settings["maxwarns"])
    except ValueError:
        raise ValueError(f"maxwarns={settings['maxwarns']} is not a count") from None
    if limit < 1:
        raise ValueError(f"maxwarns={limit}")
    return limit


def kit_warnings(deck_text, log_text):
    """Instances past a limit of the kit's npn13G2 check, by kind: 'vbe', 'vbc' and 'vce'.

    The kit checks Vbe and Vce at the terminals and Vbc inside the transistor. ngspice prints at
    most maxwarns lines of each kind in a run, so a kind that reaches the deck's maxwarns raises,
    because later devices went unreported. Names lose the model's wrapper as in npn_overstress.
    """
    limit = warning_limit(deck_text)
    if not log_text or not log_text.strip():
        raise ValueError("empty log")
    found = {"vbe": set(), "vbc": set(), "vce": set()}
    counts = dict.fromkeys(found, 0)
    for line in log_text.splitlines():
        if "has exceeded" not in line:
            continue
        hit = SOA_WARNING.match(line.strip())
        kind = WARNING_KIND.search(line)
        if not hit or not kind or kind.group(1).lower() != kind.group(2).lower():
            raise ValueError(f"unparsed warning line: {line.strip()}")
        key = kind.group(1).lower()
        instance = hit.group(1).lower()
        if instance.startswith("q.") and instance.endswith(".qnpn13g2"):
            instance = instance[2:-len(".qnpn13g2")]
        found[key].add(instance)
        counts[key] += 1
    full = [key for key, count in counts.items() if count >= limit]
    if full:
        raise ValueError(f"{', '.join(full)} warnings reach maxwarns={limit}, so the list may be cut short")
    return found


def mos_overstress(time, nodes, devices, limit=1.32):
    """Devices (name, d, g, s, b) with more than limit volts between any two terminals at any time."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) == 0:
        raise ValueError("time must be a non-empty 1-D array")
    lookup = {}
    for name, values in nodes.items():
        key = str(name).lower()
        if key in lookup:
            raise ValueError(f"node {name} given twice")
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"node {name}: shape {values.shape} differs from time {time.shape}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"node {name} holds NaN or infinite values")
        lookup[key] = values
    ground = np.zeros_like(time)
    for key in ("0", "vss"):
        lookup.setdefault(key, ground)

    stressed = []
    for device in devices:
        if len(device) != 5:
            raise ValueError(f"device {device} is not (name, d, g, s, b)")
        name, *terminals = device
        missing = [node for node in terminals if str(node).lower() not in lookup]
        if missing:
            raise ValueError(f"device {name}: nodes {missing} not given")
        levels = np.array([lookup[str(node).lower()] for node in terminals])
        if np.max(levels.max(axis=0) - levels.min(axis=0)) > limit:
            stressed.append(name)
    return stressed


# kit devices, which hold no further sg13_lv transistor
KIT_LEAVES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "sg13_lv_nmos", "sg13_lv_pmos",
}


def spice_lines(text):
    """Lower-case logical lines of a netlist, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        line = re.sub(r"\{[^}]*\}|'[^']*'", lambda hit: hit.group(0).replace(" ", ""), line)
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def positional(tokens):
    return [token for token in tokens if "=" not in token and token != "params:"]


def mos_devices(netlist_text, models=("sg13_lv_nmos", "sg13_lv_pmos"), terminals=4):
    """Every transistor of the given models as (name, d, g, s, b) in ngspice's flat names.

    The top-level X lines of the text are expanded through its .subckt definitions (xa.xm1, node
    xa.net), so the result can go straight to mos_overstress. A subcircuit that is neither defined
    in the text nor a kit device raises, so that a missing cell never hides its transistors.
    """
    models = {model.lower() for model in models}
    definitions = {}
    top = []
    globals_ = {"0"}
    current = None
    for line in spice_lines(netlist_text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {tokens[1]}")
            current = tokens[1]
            definitions[current] = (positional(tokens[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("x"):
            (top if current is None else definitions[current][1]).append(tokens)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")

    found = []

    def expand(instances, prefix, mapping, depth):
        if depth > 50:
            raise ValueError("subcircuits nest more than 50 deep (recursive definition?)")
        for tokens in instances:
            fields = positional(tokens)
            name, nodes, cell = fields[0], fields[1:-1], fields[-1]
            nodes = [node if node in globals_ else mapping.get(node, prefix + node) for node in nodes]
            if cell in models:
                if len(nodes) != terminals:
                    raise ValueError(f"{prefix}{name}: {len(nodes)} terminals, expected {terminals}")
                found.append((prefix + name, *nodes))
            elif cell in definitions:
                ports, body = definitions[cell]
                if len(ports) != len(nodes):
                    raise ValueError(f"{prefix}{name}: {len(nodes)} nodes for {cell} with {len(ports)} ports")
                expand(body, f"{prefix}{name}.", dict(zip(ports, nodes)), depth + 1)
            elif cell not in KIT_LEAVES:
                raise ValueError(f"{prefix}{name}: subcircuit {cell} is not defined")

    expand(top, "", {}, 0)
    return found


def read_ngspice_raw(path):
    """Variable names and a (points, variables) array from a binary ngspice raw file of real data."""
    path = Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in data:
            raise ValueError(f"{path}: ASCII raw file, expected binary")
        raise ValueError(f"{path}: no 'Binary:' section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise ValueError(f"{path}: bad variable line '{line}'")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    flags = fields.get("Flags", "")
    if "complex" in flags or "real" not in flags:
        raise ValueError(f"{path}: flags '{flags}', only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing") from None
    if count != len(names) or count < 1:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    size = points * count * 8
    if len(body) < size:
        raise ValueError(f"{path}: truncated, {len(body)} of {size} bytes of data")
    if len(body) > size:
        raise ValueError(f"{path}: {len(body) - size} bytes after the first plot, write one plot per file")
    values = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    return names, values.copy()
