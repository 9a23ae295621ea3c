"""replica_cmp trip points: staircases of replica error at the 2.44 MHz clock, coarse and then fine."""
import math
import sys
from dataclasses import dataclass

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

PERIOD = 64 / 156.25e6
CLOCK_EDGE = 200e-12
# decisions start after the sums settle
FIRST_EDGE = 8 * PERIOD
# replica error staircase, referred to the replica's differential output
SPAN = 40e-3
STEP = 1e-3
LEVELS = 2 * round(SPAN / STEP) + 1
TARGET = 0.3
# The coarse pass takes every eighth level, and the fine pass every level from CLEAN below the
# coarse pass's last level before its change to CLEAN above its first level after it. The cost
# goes with the number of decisions, which falls from 162 to 52 for a clean trip.
COARSE = 8
CLEAN = 3
PASSES = ("coarse", "fine")
# the replica's and the reference's outputs sit about 1 V below vcc
DROP = 1.0

# comparator nodes that the check point compares with the swing bench's own circuit
CHECK_NODES = ("sum_a", "sum_b", "tap_a", "tap_b")
CHECK_PINS = ("vrepp", "vrepn", "vrefp", "vrefn")


@dataclass(frozen=True)
class Inputs:
    """Common modes of the replica and reference outputs and the reference drop, in V."""

    replica_cm: float
    reference_cm: float
    target: float = TARGET


def nominal_inputs(vcc):
    return Inputs(vcc - DROP, vcc - DROP)


def staircase(levels, start):
    """PWL of a level held from half a period before each decision to half a period after."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        change = start + (index - 0.5) * PERIOD
        if index:
            points.append((change, levels[index - 1]))
            points.append((change + 20e-9, level))
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def sweep_levels(indices=None):
    """Replica error in V of level indices 0 to LEVELS - 1, all of them by default."""
    if indices is None:
        indices = np.arange(LEVELS)
    return -SPAN + np.asarray(indices) * STEP


def coarse_indices():
    return np.arange(0, LEVELS, COARSE)


def fine_indices(taken, rising):
    """Level indices of the fine pass about the coarse pass's change of side.

    taken are the coarse pass's decisions, rising as for measure.trip_level. The window reaches
    CLEAN levels past the coarse levels on either side of the change (or of a mixed band) and
    stops at the span's ends. A trip near an end then needs CLEAN clean decisions inside the
    span, as a sweep over every level would.
    """
    coarse = coarse_indices()
    taken = np.asarray(taken)
    if taken.shape != coarse.shape or not np.all(np.isin(taken, (0, 1))):
        raise measure.MeasureError(f"the coarse pass needs {coarse.size} decisions of 0 or 1")
    expected = taken if rising else 1 - taken
    if expected[0] != 0 or expected[-1] != 1:
        raise measure.MeasureError(f"the coarse pass finds no trip inside +-{SPAN * 1e3:g} mV")
    first_one = np.flatnonzero(expected == 1)[0]
    last_zero = np.flatnonzero(expected == 0)[-1]
    low = max(0, coarse[first_one - 1] - CLEAN)
    high = min(LEVELS - 1, coarse[last_zero + 1] + CLEAN)
    return np.arange(low, high + 1)


def check_inputs(pins):
    """Input voltages of the check point by pin, which must all be finite."""
    try:
        values = [float(pins[name]) for name in CHECK_PINS]
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"check point inputs incomplete: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("a check point input is not finite")
    return values


def trip_deck(header, netlist, table, inputs, straight, crossed, check=None):
    """One pass of the trip search over level indices, with the comparator as the first kit instance.

    The kit draws mismatch from one random sequence in deck order, so with the comparator first
    it draws the same devices as in any other deck under the same seed that places it first.
    With check (input voltages by pin), an operating point at those inputs comes first, and
    its check line gives the comparator's nodes for comparison.
    """
    sweep = sweep_levels(np.concatenate([straight, crossed]))
    cross_at = FIRST_EDGE + (len(straight) - 0.5) * PERIOD
    stop = FIRST_EDGE + sweep.size * PERIOD
    if check is None:
        held = [0.0] * 4
        gate = 1
    else:
        held = check_inputs(check)
        gate = 0
    replica_p = f"{inputs.replica_cm} + ({inputs.target} + v(excess)) / 2"
    replica_n = f"{inputs.replica_cm} - ({inputs.target} + v(excess)) / 2"
    reference_p = f"{inputs.reference_cm + inputs.target / 2:.6g}"
    reference_n = f"{inputs.reference_cm - inputs.target / 2:.6g}"
    sources = []
    for name, node, swept, value in (("BRP", "inp", replica_p, held[0]),
                                     ("BRN", "inn", replica_n, held[1]),
                                     ("BFP", "refp", reference_p, held[2]),
                                     ("BFN", "refn", reference_n, held[3])):
        sources.append(f"{name} {node} 0 V=v(gate) * ({swept}) + (1 - v(gate)) * {value:.9g}")
    sources = "\n".join(sources)
    check_lines = ""
    if check is not None:
        nodes = " ".join(f"$&v(xcmp.{node})" for node in CHECK_NODES)
        check_lines = f"op\necho check {nodes}\nalter vgate dc = 1\n"
    return f"""* replica_cmp trip points
.include {header}
.include {netlist}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
XCMP inp inn refp refn cross clk out vcc vdd 0 replica_cmp
* synchroniser input
XLP sync out vdd vdd sg13_lv_pmos w=1u l=0.13u
XLN sync out 0 0 sg13_lv_nmos w=0.5u l=0.13u

* replica error e: the replica sits at target + e and the reference at target
* The followers keep the latch's kickback off the inputs, so plain sources drive them.
VGATE gate 0 {gate}
VE excess 0 PWL({staircase(sweep, FIRST_EDGE)})
{sources}

* clock and crossing from the logic through 50 Ohm
VCK clock 0 PULSE(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.9g} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE:.9g} {PERIOD:.9g})
RCK clock clk 50
VCR crossing 0 PWL(0 0 {cross_at:.9g} 0 {cross_at + 1e-9:.9g} {{vdd}})
RCR crossing cross 50

* Trapezoidal integration stalled at a decision edge (timestep too small on the inputs). With
* Gear it still stopped on a follower's internal substrate node or on a sum node on a few
* draws. 1 TOhm to ground at every node cured one tt case, which moves the 100 kOhm sums by
* 0.15 uV, and a reltol of 1e-4 two ss_hot cases.
.option method=gear rshunt=1e12 reltol=1e-4
.control
{check_lines}tran 0.2n {stop:.9g} 0 2n
wrdata {table} v(out)
.endc
.end
"""


# The latch's decision edges still stop Gear at reltol 1e-4 on a rare draw (a follower at ff_cold in
# one swing sample, after a change elsewhere in the netlist moved the draws). The same pass at
# reltol 5e-5 or 2e-4, at a step limit of 1 or 0.5 ns, or with abstol 1e-13 ran through and gave
# the same 29 decisions, so the stop is numerical and the retry moves no figure
# (doc/failures/comparator_pass_stop.md).
RETRY_RELTOL = 5e-5


def retry_deck(text):
    """The pass deck with the tighter tolerance of a retry."""
    option = ".option method=gear rshunt=1e12 reltol=1e-4"
    if text.count(option) != 1:
        raise spice.SimulationError("the pass deck has no single option line to tighten")
    return text.replace(option, f".option method=gear rshunt=1e12 reltol={RETRY_RELTOL:g}")


def check_values(log):
    """The comparator's node voltages from the check line, by node."""
    lines = [line.split() for line in log.splitlines() if line.split()[:1] == ["check"]]
    if len(lines) != 1 or len(lines[0]) != 1 + len(CHECK_NODES):
        raise measure.MeasureError(f"the log holds no single check line of {len(CHECK_NODES)} values")
    try:
        values = [float(field) for field in lines[0][1:]]
    except ValueError as error:
        raise measure.MeasureError(f"garbled check line {lines[0]}") from error
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("a check value is not finite")
    return dict(zip(CHECK_NODES, values))


def decisions(time, out, vdd, count):
    return measure.decisions(time, out, PERIOD, FIRST_EDGE, count, vdd / 2)


def figures(straight, crossed, time, out, vdd):
    """Trip levels and offsets in V at the replica from the fine pass over those level indices."""
    count = len(straight)
    taken = decisions(time, out, vdd, count + len(crossed))
    trip_straight, straight_band = measure.trip_level(sweep_levels(straight), taken[:count],
                                                      rising=True, clean=CLEAN)
    trip_crossed, crossed_band = measure.trip_level(sweep_levels(crossed), taken[count:],
                                                    rising=False, clean=CLEAN)
    comparator, divider = measure.offsets(trip_straight, trip_crossed)
    return {"trip_straight": trip_straight, "trip_crossed": trip_crossed,
            "comparator_offset": comparator, "divider_offset": divider,
            "mixed_band": max(straight_band, crossed_band)}


def search(simulate, vdd):
    """Figures of a coarse pass and of a fine pass about its two changes of side.

    simulate(label, straight, crossed) runs one pass over those level indices and returns the
    comparator output as (time, out).
    """
    first, second = PASSES
    coarse = coarse_indices()
    taken = decisions(*simulate(first, coarse, coarse), vdd, 2 * coarse.size)
    straight = fine_indices(taken[:coarse.size], rising=True)
    crossed = fine_indices(taken[coarse.size:], rising=False)
    return figures(straight, crossed, *simulate(second, straight, crossed), vdd)


def read_out(table):
    """Time and comparator output of a pass's table."""
    try:
        time, columns = spice.read_wrdata(table, 1)
    except ValueError as error:
        raise measure.MeasureError(f"garbled table {table}: {error}") from None
    return time, columns[:, 0]


def measure_trips(header, netlist, folder, vdd, inputs, check=None, name="replica_cmp"):
    """(figures, check values of each pass or None, CPU seconds) of one trip search."""
    readings = []
    cpu = []

    def simulate(label, straight, crossed):
        table = folder / f"{name}_{label}.txt"
        table.unlink(missing_ok=True)
        text = trip_deck(header, netlist, table, inputs, straight, crossed, check)
        try:
            log, seconds = deck.run(text, folder, f"{name}_{label}")
        except spice.SimulationError as error:
            # A pass that ngspice stops is run once more with the tighter tolerance; a second stop fails.
            print(f"# {name}_{label} stopped ({error}); rerun with reltol {RETRY_RELTOL:g}", file=sys.stderr)
            table.unlink(missing_ok=True)
            text = retry_deck(text)
            log, seconds = deck.run(text, folder, f"{name}_{label}_retry")
        cpu.append(seconds)
        if check is not None:
            readings.append(check_values(log))
        return read_out(table)

    found = search(simulate, vdd)
    return found, readings if check is not None else None, sum(cpu)


def main():
    header, netlist, folder = deck.environment()
    vcc, vdd = deck.supply("vcc"), deck.supply("vdd")
    found, _, cpu = measure_trips(header, netlist, folder, vdd, nominal_inputs(vcc))

    print(f"trip_straight_mv = {found['trip_straight'] * 1e3:.2f}")
    print(f"trip_crossed_mv = {found['trip_crossed'] * 1e3:.2f}")
    print(f"comparator_offset_mv = {found['comparator_offset'] * 1e3:.2f}")
    print(f"divider_offset_mv = {found['divider_offset'] * 1e3:.2f}")
    print(f"mixed_band_mv = {found['mixed_band'] * 1e3:.2f}")
    print(f"resolution_mv = {STEP * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"replica_cmp failed: {error}")
        sys.exit(1)
