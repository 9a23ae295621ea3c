"""Figures of the DAC, replica and comparator benches and of the boost table."""
import re

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name}: need a 1-D series of two values or more")
    if length is not None and values.size != length:
        raise MeasureError(f"{name}: {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return values


def bits(code, width):
    """Bit levels of a code, LSB first."""
    if not 0 <= code < 2 ** width or int(code) != code:
        raise MeasureError(f"code {code} does not fit {width} bits")
    return [(int(code) >> bit) & 1 for bit in range(width)]


def steps_pct(currents, nominal):
    """Steps between adjacent codes as a share of the nominal current, in %."""
    currents = _series(currents, "currents")
    if nominal <= 0:
        raise MeasureError("nominal current must be positive")
    return np.diff(currents) / nominal * 100


def ratio_error_pct(main, replica, scale):
    """Largest |main / (scale * replica) - 1| over paired points, in %, with its signed value."""
    main = _series(main, "main")
    replica = _series(replica, "replica", main.size)
    if np.any(replica <= 0) or np.any(main <= 0) or scale <= 0:
        raise MeasureError("currents and scale must be positive")
    error = (main / (scale * replica) - 1) * 100
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst])


def replica_offset_pct(at_one, at_zero):
    """Half the sum of the outputs at one and at zero, as a share of the output at one, in %."""
    if not (np.isfinite(at_one) and np.isfinite(at_zero)):
        raise MeasureError("outputs must be finite")
    if at_one <= 0 or at_zero >= 0:
        raise MeasureError("the output at one must be positive and at zero negative")
    return float((at_one + at_zero) / 2 / at_one * 100)


def decisions(time, out, clock_period, first_edge, count, threshold):
    """Comparator output just before each of count rising clock edges after first_edge, as 0 or 1.

    Decision k is taken at first_edge + k * clock_period and read back just before the next edge.
    """
    time = _series(time, "time")
    out = _series(out, "out", time.size)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    instants = first_edge + (np.arange(count) + 0.95) * clock_period
    if count < 1 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("decisions fall outside the run")
    levels = np.interp(instants, time, out)
    return (levels > threshold).astype(int)


def trip_level(levels, taken, rising=True, clean=3):
    """Input level at which the decisions change side, and the width of the band where they mix.

    levels rise in equal steps, and taken are the decisions at each level. With rising, they must
    start with clean 0s and end with clean 1s (crossed inputs run the other way and take
    rising=False). The trip is placed so that as many decisions lie on each side of it as were
    taken that way, which is the midpoint of the change for a clean step and the 50% point of a
    mixed band. A sweep without clean ends has no trip point inside it and fails.
    """
    levels = _series(levels, "levels")
    taken = np.asarray(taken)
    if taken.shape != levels.shape or not np.all(np.isin(taken, (0, 1))):
        raise MeasureError("decisions must be 0 or 1, one per level")
    steps = np.diff(levels)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6):
        raise MeasureError("levels must rise in equal steps")
    expected = taken if rising else 1 - taken
    if levels.size < 2 * clean + 1 or np.any(expected[:clean] != 0) or np.any(expected[-clean:] != 1):
        raise MeasureError("the sweep does not start and end clear of the trip")
    below = int(np.count_nonzero(expected == 0))
    trip = levels[0] - steps[0] / 2 + below * steps[0]
    ones = np.flatnonzero(expected == 1)
    zeros = np.flatnonzero(expected == 0)
    band = max(0.0, float(levels[zeros[-1]] - levels[ones[0]]))
    return float(trip), band


def offsets(straight, crossed):
    """(comparator, divider) offsets from the trip levels with straight and crossed inputs.

    A latch offset moves the two trips in opposite directions and a divider offset moves both
    the same way, so half their difference and their mean separate the two. The comparator
    offset is positive when it favours a high output, as the plant's decide() adds it: the
    straight trip then falls and the crossed trip rises.
    """
    if not (np.isfinite(straight) and np.isfinite(crossed)):
        raise MeasureError("trip levels must be finite")
    return float((crossed - straight) / 2), float((straight + crossed) / 2)


def boost_steps(boosts):
    """(largest, smallest) step between adjacent entries of a boost sweep in dB."""
    steps = np.diff(_series(boosts, "boosts"))
    return float(np.max(steps)), float(np.min(steps))


def choose_table(candidates, entries=32, step_max=0.8):
    """Indices into candidates (code pairs sorted by boost) for a table spaced evenly in dB.

    candidates is a list of (boost_db, code_a, code_b). Entry 0 is the lowest boost and the last
    entry the highest; in between, each entry takes the candidate nearest its even target that
    still rises above the entry before. The table fails if a step exceeds step_max.
    """
    if len(candidates) < entries:
        raise MeasureError(f"{len(candidates)} candidates for {entries} entries")
    boosts = _series([item[0] for item in candidates], "candidate boosts")
    order = np.argsort(boosts, kind="stable")
    boosts = boosts[order]
    low, high = boosts[0], boosts[-1]
    targets = np.linspace(low, high, entries)
    chosen = [0]
    for number, target in enumerate(targets[1:-1], start=1):
        remaining = entries - 1 - number
        allowed = np.arange(chosen[-1] + 1, boosts.size - remaining)
        if allowed.size == 0:
            raise MeasureError("too few rising candidates")
        pick = allowed[np.argmin(np.abs(boosts[allowed] - target))]
        chosen.append(int(pick))
    chosen.append(boosts.size - 1)
    steps = np.diff(boosts[chosen])
    if np.any(steps <= 0):
        raise MeasureError("table does not rise at every entry")
    if np.max(steps) > step_max:
        raise MeasureError(f"a table step of {np.max(steps):.3f} dB exceeds {step_max} dB")
    return [int(order[index]) for index in chosen]


TABLE_ENTRY = re.compile(r"5'd(\d+)\s*:\s*begin\s+code_a\s*=\s*5'd(\d+)\s*;\s*code_b\s*=\s*5'd(\d+)\s*;\s*end")


def read_table(text, entries=32):
    """(code_a, code_b) for every boost index of the generated SystemVerilog case table."""
    found = {}
    for index, code_a, code_b in TABLE_ENTRY.findall(text):
        index, code_a, code_b = int(index), int(code_a), int(code_b)
        if index in found:
            raise MeasureError(f"index {index} appears twice")
        if not (0 <= index < entries and 0 <= code_a < 32 and 0 <= code_b < 32):
            raise MeasureError(f"entry {index} is out of range")
        found[index] = (code_a, code_b)
    if sorted(found) != list(range(entries)):
        raise MeasureError(f"the table holds indices {sorted(found)}, not 0 to {entries - 1}")
    return [found[index] for index in range(entries)]


def write_table(pairs, generator):
    """The SystemVerilog case table for pairs (code_a, code_b) in index order."""
    if len(pairs) != 32:
        raise MeasureError("the table needs 32 entries")
    lines = [f"// Generated by {generator} from buffer-bench runs at tt. Do not edit.",
             "module emph_table (",
             "    input  logic [4:0] index,",
             "    output logic [4:0] code_a,",
             "    output logic [4:0] code_b",
             ");",
             "",
             "    always_comb begin",
             "        case (index)"]
    for index, (code_a, code_b) in enumerate(pairs):
        if not (0 <= code_a < 32 and 0 <= code_b < 32):
            raise MeasureError(f"entry {index} is out of range")
        lines.append(f"            5'd{index}: begin code_a = 5'd{code_a}; code_b = 5'd{code_b}; end")
    lines += ["            default: begin code_a = 5'd0; code_b = 5'd0; end",
              "        endcase",
              "    end",
              "",
              "endmodule",
              ""]
    return "\n".join(lines)
