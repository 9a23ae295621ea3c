"""Loop plant of one corner or mismatch sample, from transistor runs of the calibration path."""
import math
import resource
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from enspex import plant as model
from enspex import spice

SWING_BITS = 7
EMPHASIS_BITS = 5

# stage 1 input from the serialiser, 0.3 V single-ended through 50 ohm
INPUT_SWING = 0.3
SOURCE_OHM = 50
LOAD_OHM = 100
# DC resistance of each channel line between a pad and the far-end load
CHANNEL_OHM = 3.68
# back termination as drawn, at typical rppd
TERMINATION_OHM = 50.0
# second far-end load of the Norton fit of the pads
LOAD_STEP_OHM = 200

# codes of the line fits, and the code of the supply steps
FIT_CODES = (48, 80)
SLOPE_CODE = 80

# The plant with slopes is characterised at three temperatures with the corner's process and
# supplies and interpolated piecewise between them. The supply steps are taken at the first and
# last, the ends of the drift run's ramp.
TEMPS_C = (0.0, 27.0, 100.0)
REFERENCE_C = 27.0
EDGES = {TEMPS_C[0]: "cold", TEMPS_C[-1]: "hot"}
SUPPLY_NAMES = ("vcc", "vdd")

# the replica is an eighth of the main path, with loads of eight times the termination and load
REPLICA_RATIO = 0.125
REPLICA_RTERM_OHM = 400.0
REPLICA_RLOAD_OHM = 400.0
IREF_UA = 50.0

# KLU solved a characterisation point at ss_hot in 3.4 CPU-s where the default solver took 50 s,
# with the same readings to nine digits.
KLU = ".option klu"

# limits of a reading that can come from a working circuit
RTERM_RANGE_OHM = (30.0, 80.0)
TAP_RANGE = (0.05, 0.5)

VALUES = ("main_v", "replica_v", "reference_v", "tap_v")

# a solution above this temperature starts here and sweeps to its own
START_C = spice.START_C
# When the start of a hot deck finds no operating point at START_C, it solves the check point here
# and sweeps it up to START_C. At the ff_hot_lowsupply crossing the nominal devices gave none at
# 27 C from scratch, while at 0 C they did and a sweep of temp from there reached 100 C without a
# failed step.
COLD_START_C = 0.0
# the point whose node voltages start later runs of the same circuit
CHECK_POINT = f"code{SLOPE_CODE}_1"

# Comparator idle with its clock low and a held decision of one, as a share of vdd. The held
# decision has two stable states, and without a start in one of them the ff_cold mismatch
# samples found no operating point.
COMPARATOR_IDLE = {
    "xcmp.xa": 1, "xcmp.xb": 1, "xcmp.outa": 1, "xcmp.outb": 1,
    "xcmp.buffer_a1": 0, "xcmp.buffer_b1": 0, "xcmp.buffer_a2": 1, "xcmp.buffer_b2": 1,
    "xcmp.set_a": 0, "xcmp.set_b": 0, "xcmp.hold_top": 1, "xcmp.hold_bar_top": 1,
    "xcmp.hold": 1, "xcmp.hold_bar": 0, "xcmp.out_bar": 0, "decision": 1, "sync": 0,
}


class CharacteriseError(ValueError):
    """A run, a table or a reading that cannot give the plant."""


@dataclass(frozen=True)
class Point:
    """One operating point of the characterisation; conditions left at None are the deck's."""

    name: str
    code: int
    one: int
    load_ohm: float = LOAD_OHM
    temp_c: float | None = None
    vcc_v: float | None = None
    vdd_v: float | None = None
    replica_code: int | None = None


def tag(temp_c):
    return f"t{temp_c:g}"


def side(sign):
    return "up" if sign > 0 else "down"


def corner_points(temp_c=None, prefix=""):
    """The six points of one fit: two codes and a second load, each with the input at one and zero."""
    result = []
    for code in FIT_CODES:
        for one in (1, 0):
            result.append(Point(f"{prefix}code{code}_{one}", code, one, temp_c=temp_c))
    for one in (1, 0):
        result.append(Point(f"{prefix}load_{one}", SLOPE_CODE, one, load_ohm=LOAD_STEP_OHM,
                            temp_c=temp_c))
    return result


def points(slopes=False, steps=()):
    """The operating points in the order the deck runs them.

    Without slopes, one fit at the deck's temperature. With slopes, one fit at each of TEMPS_C,
    and at the first and last of them a point pair for each supply step. A step is (supply,
    sign, vcc_v, vdd_v), with the supplies after the step.
    """
    if not slopes:
        return corner_points()
    result = []
    for temp_c in TEMPS_C:
        prefix = f"{tag(temp_c)}_"
        result += corner_points(temp_c, prefix)
        if temp_c not in EDGES:
            continue
        for supply, sign, vcc_v, vdd_v in steps:
            for one in (1, 0):
                result.append(Point(f"{prefix}{supply}_{side(sign)}_{one}", SLOPE_CODE, one,
                                    temp_c=temp_c, vcc_v=vcc_v, vdd_v=vdd_v))
    return result


# deck text

def code_sources(prefix, control, width):
    """Logic outputs of a code held as a voltage on node control, LSB first, at vdd levels."""
    lines = []
    for bit in range(width):
        weight = 2 ** bit
        lines.append(f"B{prefix}{bit} {prefix}{bit} 0 V=v(vdd)*(floor((v({control})+0.5)/{weight})"
                     f"-2*floor((v({control})+0.5)/{2 * weight}))")
    return "\n".join(lines) + "\n"


def pins(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def circuit(stimulus):
    """Cells of the loop and the main path with the pads and far-end load, as both runs use them.

    Both runs write this text unchanged, so ngspice draws the same mismatch for every instance
    under the same seed. Only the stimulus, which holds no kit device, differs between them.
    The kit draws from one sequence in deck order, and the comparator comes first so that it
    draws as in the replica_cmp trip search under the same seed.
    The node one is the replica's static input, swing_code and replica_code hold the codes,
    and source_p and source_n drive stage 1 through its 50 ohm source.
    """
    codes = (code_sources("sc", "swing_code", SWING_BITS)
             + code_sources("rc", "replica_code", SWING_BITS))
    emphasis = "".join(f"VEA{bit} ea{bit} 0 0\nVEB{bit} eb{bit} 0 0\n"
                       for bit in range(EMPHASIS_BITS))
    swing_pins = f"{pins('sc', SWING_BITS)} {pins('rc', SWING_BITS)}"
    emphasis_pins = f"{pins('ea', EMPHASIS_BITS)} {pins('eb', EMPHASIS_BITS)}"
    return f"""* supplies
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}

* comparator on the replica
XCMP vrepp vrepn vrefp vrefn cross clk decision vcc vdd 0 replica_cmp

* IREF from the chip's bias block, behind 1 MOhm
IREF 0 iref 50u
RIREF iref 0 1Meg
VEN en 0 {{vdd}}
XBIAS iref ib_tree ib_clk ib_lvl ib_pre ib_ref spare_a spare_b ibias3 ibias4 sink_line en vcc vdd 0 bias_gen

* swing DAC, and the emphasis DAC in off mode
Vswing_code swing_code 0 64
Vreplica_code replica_code 0 64
{codes}XSWING {swing_pins} ib_ref imain irep imain_copy vcc vdd 0 swing_dac
VENA en_a 0 0
VENB en_b 0 0
XEMPH {emphasis_pins} en_a en_b imain_copy iemph_a iemph_b vcc vdd 0 emph_dac
{emphasis}
* main path, stage 1 to the pads and the far-end load
RSP source_p inp {SOURCE_OHM}
RSN source_n inn {SOURCE_OHM}
XPRE inp inn stage1p stage1n ib_pre vcc vdd 0 tx_predriver
XDRV stage1p stage1n corep coren imain iemph_a iemph_b ibias3 ibias4 vcc vdd 0 tx_driver
XPADP padp corep vcc vdd 0 tx_pad
XPADN padn coren vcc vdd 0 tx_pad
RCHP padp farp {CHANNEL_OHM}
RCHN padn farn {CHANNEL_OHM}
RLOAD farp farn {LOAD_OHM}

* replica
XREP one irep ibias3 ibias4 sink_line vrepp vrepn vrefp vrefn vcc vdd 0 replica
* synchroniser input
XSYNCP sync decision vdd vdd sg13_lv_pmos w=1u l=0.13u
XSYNCN sync decision 0 0 sg13_lv_nmos w=0.5u l=0.13u

* stimulus
{stimulus}"""


def static_stimulus(vcc):
    """Static inputs of the operating points; the control block sets them point by point."""
    return (f"VONE one 0 0\nVCROSS cross 0 0\nVCLK clk 0 0\n"
            f"VIP source_p 0 {vcc - INPUT_SWING:.6g}\nVIN source_n 0 {vcc:.6g}\n")


def point_commands(point, vcc, vdd):
    """Control lines that set one operating point, with the corner's supplies unless it has its own."""
    high = vcc if point.vcc_v is None else point.vcc_v
    low = vdd if point.vdd_v is None else point.vdd_v
    return [
        f"alter vswing_code dc = {point.code}",
        f"alter vreplica_code dc = {point.code if point.replica_code is None else point.replica_code}",
        f"alter vone dc = {low * point.one:.9g}",
        f"alter vip dc = {high - INPUT_SWING * (1 - point.one):.9g}",
        f"alter vin dc = {high - INPUT_SWING * point.one:.9g}",
        f"alter rload = {point.load_ohm:g}",
        f"alter vcc dc = {high:.9g}",
        f"alter vdd dc = {low:.9g}",
    ]


def solve(temp_c, deck_temp_c=None):
    """Control lines that solve the circuit at temp_c, and the index of that solution.

    deck_temp_c is the temperature the deck's header sets, by default temp_c. An op found no
    solution at ss_hot (100 C), where Newton met NaN in the devices' thermal nodes, so a point
    above 27 C, and every point of a deck above 27 C, is reached by a two-point dc sweep of temp
    from 27 C. Otherwise a point is solved at its own temperature, which took a third of the
    time of the sweep from 27 C at ff_cold, and op serves only at the deck's own temperature. A
    sweep of one value leaves scalars, which take no index.
    """
    deck_temp_c = temp_c if deck_temp_c is None else deck_temp_c
    if math.isclose(temp_c, START_C) and math.isclose(deck_temp_c, START_C):
        return ["op"], ""
    if temp_c > START_C or deck_temp_c > START_C:
        if math.isclose(temp_c, START_C):
            return [f"dc temp {START_C:g} {START_C:g} 1"], ""
        return [f"dc temp {START_C:g} {temp_c:g} {temp_c - START_C:g}"], "[1]"
    return [f"dc temp {temp_c:g} {temp_c:g} 1"], ""


def idle_nodesets(vdd, synchroniser=True):
    """Nodeset lines that start the comparator idle, with its decision held at one."""
    return [f".nodeset v({node})={vdd * share:.6g}" for node, share in COMPARATOR_IDLE.items()
            if synchroniser or node != "sync"]


def start_nodesets(vdd, starts=()):
    """Nodeset lines of the deck: starts, with the comparator's idle state on its own nodes."""
    idle = idle_nodesets(vdd)
    held = {line.split("=")[0] for line in idle}
    return [line for line in starts if line.split("=")[0] not in held] + idle


def solver_starts(netlist, text, lines):
    """The nodeset lines that KLU takes, for the circuit text over the cells in netlist."""
    return spice.klu_nodesets(lines, Path(netlist).read_text(), text)


def deck(header, netlist, temp_c, vcc, vdd, plan=None, state=None, slopes=False, starts=()):
    """The characterisation deck: the points of plan one after another in one ngspice session.

    Without a plan the deck holds points(slopes). With state, the node voltages of the check
    point are written there, for the nodesets of a later run. starts are nodeset lines of a
    first guess; the comparator's idle state overrides them on its own nodes.
    """
    plan = points(slopes) if plan is None else plan
    text = circuit(static_stimulus(vcc))
    starts = "\n".join(solver_starts(netlist, text, start_nodesets(vdd, starts)))
    control = ["set wr_vecnames", "set wr_singlescale"]
    for index, point in enumerate(plan):
        control += point_commands(point, vcc, vdd)
        lines, last = solve(temp_c if point.temp_c is None else point.temp_c, temp_c)
        control += lines
        control += [f"let main_v = v(padp){last} - v(padn){last}",
                    f"let replica_v = v(vrepp){last} - v(vrepn){last}",
                    f"let reference_v = v(vrefp){last} - v(vrefn){last}",
                    f"let tap_v = v(xcmp.tap_a){last} - v(xcmp.tap_b){last}",
                    f"echo point {index} $&main_v $&replica_v $&reference_v $&tap_v"]
        if state is not None and point.name == CHECK_POINT:
            control.append(f"wrdata {state} all")
    control = "\n".join(control)
    return f"""* loop plant characterisation
.include {header}
.include {netlist}
{text}
{starts}
{KLU}
.control
{control}
.endc
.end
"""


def nodesets(path, first=False):
    """Nodeset lines from the last row of a wrdata table with vector names, or its first row.

    Branch currents, the sweep scale and the deck's own vectors are left out.
    """
    path = Path(path)
    if not path.exists():
        raise CharacteriseError(f"missing state table: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharacteriseError(f"{path} holds no state")
    names, values = lines[0], lines[1] if first else lines[-1]
    if len(names) != len(values):
        raise CharacteriseError(f"{path}: {len(names)} names and {len(values)} values")
    result = []
    for name, value in zip(names[1:], values[1:]):
        if "#" in name or "(" in name or "sweep" in name or name in VALUES:
            continue
        node = name
        try:
            number = float(value)
        except ValueError as error:
            raise CharacteriseError(f"{path}: garbled value {value!r} of {name}") from error
        if not math.isfinite(number):
            raise CharacteriseError(f"{path}: {name} is {value}")
        result.append(f".nodeset v({node})={number:.9g}")
    if not result:
        raise CharacteriseError(f"{path} names no node")
    return result


# readings

def read_points(log, expected=None):
    """Readings of every operating point from the log, by point name.

    Each point must appear exactly once, in order, with four finite numbers.
    """
    expected = points() if expected is None else expected
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 2 + len(VALUES):
            raise CharacteriseError(f"garbled line {line!r}")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError as error:
            raise CharacteriseError(f"garbled line {line!r}") from error
        if index in found or not 0 <= index < len(expected):
            raise CharacteriseError(f"point {index} out of place in the log")
        if index != len(found):
            raise CharacteriseError(f"point {index} comes before point {len(found)}")
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"point {index} holds a value that is not finite")
        found[index] = dict(zip(VALUES, values))
    if len(found) != len(expected):
        raise CharacteriseError(f"{len(found)} points in the log, expected {len(expected)}")
    return {point.name: found[index] for index, point in enumerate(expected)}


# figures

def parallel(a, b):
    return a * b / (a + b)


def pair(readings, prefix, name):
    """(value at one, value at zero) of a point pair."""
    try:
        return readings[f"{prefix}_1"][name], readings[f"{prefix}_0"][name]
    except KeyError as error:
        raise CharacteriseError(f"missing reading {error}") from None


def amplitude(at_one, at_zero, what):
    """Half the difference of a differential output at one and at zero; it must change sign."""
    if not at_one > 0 > at_zero:
        raise CharacteriseError(f"{what} does not follow the replica input: {at_one * 1e3:+.1f} mV "
                                f"at one and {at_zero * 1e3:+.1f} mV at zero")
    return (at_one - at_zero) / 2


def pad_load(load_ohm):
    """Differential load at the pads: the far-end load behind both channel lines."""
    return load_ohm + 2 * CHANNEL_OHM


def norton(swing_low, swing_high, load_low=LOAD_OHM, load_high=LOAD_STEP_OHM):
    """(pad current in A, termination per side in ohm) from the swings into two far-end loads.

    Each side is a current source in parallel with its back termination, so the differential
    swing is I x (2 Rterm || Rload).
    """
    if not (swing_low > 0 and swing_high > swing_low and load_high > load_low > 0):
        raise CharacteriseError(f"swings of {swing_low:.4g} V and {swing_high:.4g} V into "
                                f"{load_low:g} and {load_high:g} ohm give no Norton source")
    slope = (1 / swing_low - 1 / swing_high) / (1 / load_low - 1 / load_high)
    offset = 1 / swing_low - slope / load_low
    if slope <= 0 or offset <= 0:
        raise CharacteriseError("the pads read as no current source behind a termination")
    current = 1 / slope
    rterm = slope / (2 * offset)
    if not RTERM_RANGE_OHM[0] <= rterm <= RTERM_RANGE_OHM[1]:
        raise CharacteriseError(f"back termination reads {rterm:.1f} ohm")
    return current, rterm


def line(codes, values, what):
    """(value at code 0, value per code) of a straight line through two codes."""
    (code_a, code_b), (value_a, value_b) = codes, values
    if code_b == code_a:
        raise CharacteriseError(f"{what}: two readings at one code")
    slope = (value_b - value_a) / (code_b - code_a)
    if slope <= 0:
        raise CharacteriseError(f"{what} does not rise with the code")
    return value_a - slope * code_a, slope


def taps(readings):
    """(replica tap, reference tap, tap offset in V) from a least-squares fit over the points.

    The tap difference is tap_replica x replica - tap_reference x reference + offset.
    """
    rows, target = [], []
    for values in readings.values():
        rows.append([values["replica_v"], -values["reference_v"], 1.0])
        target.append(values["tap_v"])
    rows, target = np.array(rows), np.array(target)
    if np.linalg.matrix_rank(rows) < 3:
        raise CharacteriseError("the points do not separate the replica and reference taps")
    (tap_replica, tap_reference, offset), *_ = np.linalg.lstsq(rows, target, rcond=None)
    residual = np.max(np.abs(rows @ [tap_replica, tap_reference, offset] - target))
    for name, value in (("replica", tap_replica), ("reference", tap_reference)):
        if not TAP_RANGE[0] <= value <= TAP_RANGE[1]:
            raise CharacteriseError(f"the {name} tap reads {value:.4f}")
    if residual > 1e-3:
        raise CharacteriseError(f"the taps fit the points only within {residual * 1e3:.2f} mV")
    return float(tap_replica), float(tap_reference), float(offset)


def plant_params(readings, temp_c, vcc, vdd, rppd_tc_per_c=model.PlantParams.rppd_tc_per_c):
    """PlantParams of one fit, at temp_c and the corner's supplies, with every slope at zero.

    The swing DAC is given as the pad current it drives (main_gain = 1), taken from the pads'
    Norton source. The replica runs on the main DAC's line times its ratio, with its gain set
    so that its output is right at the balance code. Offsets that do not change sign with the
    replica input (the taps' own and the reference's asymmetry) are carried in the replica
    offset, as the loop sees them in the same place. The latch offset is left at zero here.
    """
    def swing(prefix):
        at_one, at_zero = pair(readings, prefix, "main_v")
        return 2 * amplitude(at_one, at_zero, "the main path")

    def replica(prefix):
        return amplitude(*pair(readings, prefix, "replica_v"), "the replica")

    def reference(prefix):
        return amplitude(*pair(readings, prefix, "reference_v"), "the reference drop")

    def replica_offset(prefix):
        at_one, at_zero = pair(readings, prefix, "replica_v")
        return (at_one + at_zero) / 2

    def reference_shift(prefix):
        at_one, at_zero = pair(readings, prefix, "reference_v")
        return (at_one + at_zero) / 2

    base = f"code{SLOPE_CODE}"
    current, rterm = norton(swing(base), swing("load"), pad_load(LOAD_OHM), pad_load(LOAD_STEP_OHM))
    pad_ohm = parallel(2 * rterm, pad_load(LOAD_OHM))

    # main line as pad current, replica and reference amplitudes
    prefixes = [f"code{code}" for code in FIT_CODES]
    zero_a, lsb_a = line(FIT_CODES, [swing(prefix) / pad_ohm for prefix in prefixes],
                         "the main path")
    replica_zero, replica_lsb = line(FIT_CODES, [replica(prefix) for prefix in prefixes],
                                     "the replica")
    reference_v = float(np.mean([reference(prefix) for prefix in prefixes]))
    fitted = {name: values for name, values in readings.items() if name.startswith("code")}
    tap_replica, tap_reference, tap_offset = taps(fitted)

    # balance code and the replica at it
    balance = (tap_reference * reference_v / tap_replica - replica_zero) / replica_lsb
    if not 0 <= balance <= 2 ** SWING_BITS - 1:
        raise CharacteriseError(f"the replica meets the reference at code {balance:.1f}")
    replica_load = parallel(REPLICA_RTERM_OHM, REPLICA_RLOAD_OHM)
    main_at_balance = zero_a + lsb_a * balance
    replica_gain = ((replica_zero + replica_lsb * balance)
                    / (REPLICA_RATIO * main_at_balance * replica_load))
    offsets = [replica_offset(prefix) for prefix in prefixes]
    shifts = [reference_shift(prefix) for prefix in prefixes]
    weight = (balance - FIT_CODES[0]) / (FIT_CODES[1] - FIT_CODES[0])
    own_offset = offsets[0] + weight * (offsets[1] - offsets[0])
    shift = shifts[0] + weight * (shifts[1] - shifts[0])
    replica_offset_v = own_offset + (tap_offset - tap_reference * shift) / tap_replica

    params = model.PlantParams(
        temp_ref_c=temp_c, vcc_nominal_v=vcc, vdd_nominal_v=vdd,
        dac_zero_ma=zero_a * 1e3, dac_lsb_ua=lsb_a * 1e6,
        main_gain=1.0,
        rterm_ohm=rterm, rload_ohm=pad_load(LOAD_OHM) / 2, rppd_tc_per_c=rppd_tc_per_c,
        replica_ratio=REPLICA_RATIO, replica_gain=replica_gain,
        replica_rterm_ohm=REPLICA_RTERM_OHM, replica_rload_ohm=REPLICA_RLOAD_OHM,
        replica_offset_mv=replica_offset_v * 1e3,
        iref_ua=IREF_UA,
        rref_ohm=reference_v / (IREF_UA * 1e-6),
        tap_replica=tap_replica, tap_reference=tap_reference,
        comparator_offset_mv=0.0, comparator_noise_mv=0.0)

    # main pad current over eight times the replica's at the balance. The replica's loads are
    # drawn at the termination's length, so they scale with the fitted termination.
    replica_at_balance = replica_zero + replica_lsb * balance
    replica_current = replica_at_balance / (replica_load * rterm / TERMINATION_OHM)
    extras = {
        "current_error_pct": (main_at_balance / (replica_current / REPLICA_RATIO) - 1) * 100,
        "balance_code": float(balance),
        "norton_pad_ma": current * 1e3,
        "replica_lsb_share": replica_lsb / replica_zero - lsb_a / zero_a,
    }
    return params, extras


def at_temperature(readings, temp_c):
    """The readings of one fit of a characterisation with slopes, under the names of a plain fit."""
    prefix = f"{tag(temp_c)}_"
    found = {name[len(prefix):]: values for name, values in readings.items()
             if name.startswith(prefix)}
    if not found:
        raise CharacteriseError(f"no readings at {temp_c:g} C")
    return found


def step_ratios(readings, temp_c, supply, sign):
    """(main, replica over reference) after a supply step over before it, at the step's code."""
    prefix = f"{tag(temp_c)}_"
    base, stepped = f"{prefix}code{SLOPE_CODE}", f"{prefix}{supply}_{side(sign)}"
    values = {}
    for name, what in (("main_v", "the main path"), ("replica_v", "the replica"),
                       ("reference_v", "the reference drop")):
        before = amplitude(*pair(readings, base, name), what)
        after = amplitude(*pair(readings, stepped, name), what)
        values[name] = after / before
    return values["main_v"], values["replica_v"] / values["reference_v"]


def check_steps(steps, vcc, vdd):
    """Each supply must be stepped, each step away from the corner's supply on that supply alone."""
    for supply, sign, vcc_v, vdd_v in steps:
        if supply not in SUPPLY_NAMES or sign not in (1, -1):
            raise CharacteriseError(f"step {supply} {sign} is not a supply and a sign")
        moved = vcc_v - vcc if supply == "vcc" else vdd_v - vdd
        other = vdd_v - vdd if supply == "vcc" else vcc_v - vcc
        if moved * sign <= 0 or other != 0:
            raise CharacteriseError(f"step {supply} {side(sign)} goes to {vcc_v:g} V and "
                                    f"{vdd_v:g} V from {vcc:g} V and {vdd:g} V")
    for supply in SUPPLY_NAMES:
        if not any(step[0] == supply for step in steps):
            raise CharacteriseError(f"no step of {supply}, so its slopes cannot be taken")


def ramp_plant(readings, vcc, vdd, steps, rppd_tc_per_c=model.PlantParams.rppd_tc_per_c):
    """PlantParams interpolated through the fits at TEMPS_C, with the supply slopes of the steps.

    The plant is the fit at REFERENCE_C. At the other two temperatures each line's segment is
    set so that the plant gives that temperature's own fit exactly where it matters to the loop:
    IREF gives the reference drop, the replica line the balance code, and the main line the swing
    at that balance code. The supply slopes are taken at each step's own end points at the
    first and last temperature. The main line's from the pad swing, and the replica line's from
    the replica over the reference, because the reference has no supply terms in the plant. A
    side of a supply that no step takes gets the slope of the other side.
    """
    check_steps(steps, vcc, vdd)
    fits = {temp_c: plant_params(at_temperature(readings, temp_c), temp_c, vcc, vdd, rppd_tc_per_c)
            for temp_c in TEMPS_C}
    base, base_extras = fits[REFERENCE_C]
    changes = {"temp_cold_c": TEMPS_C[0], "temp_hot_c": TEMPS_C[-1]}
    for temp_c, edge in EDGES.items():
        direct, extras = fits[temp_c]
        span = temp_c - REFERENCE_C
        balance = extras["balance_code"]

        # IREF, then the replica line from the balance, then the main line from the swing
        drop = direct.iref_ua * direct.rref_ohm
        plain = base.iref_ua * base.rref_ohm * model.rppd_factor(base, temp_c)
        changes[f"iref_temp_{edge}_per_c"] = (drop / plain - 1) / span
        with_iref = replace(base, **changes)
        free = model.balance_code(with_iref, temp_c, vcc, vdd)
        line_at = base.dac_zero_ma + 1e-3 * base.dac_lsb_ua * balance
        free_at = base.dac_zero_ma + 1e-3 * base.dac_lsb_ua * free
        changes[f"replica_line_temp_{edge}_per_c"] = (free_at / line_at - 1) / span
        swing = model.swing_mvppd(direct, balance, temp_c, vcc, vdd)
        plain_swing = model.swing_mvppd(with_iref, balance, temp_c, vcc, vdd)
        changes[f"main_line_temp_{edge}_per_c"] = (swing / plain_swing - 1) / span

        # supply slopes at the step's end points
        for supply, sign, vcc_v, vdd_v in steps:
            moved = vcc_v - vcc if supply == "vcc" else vdd_v - vdd
            main, replica = step_ratios(readings, temp_c, supply, sign)
            for name, ratio in (("main_line", main), ("replica_line", replica)):
                slope = (ratio - 1) / moved
                changes[f"{name}_{supply}_{side(sign)}_{edge}_per_v"] = slope
                other = f"{name}_{supply}_{side(-sign)}_{edge}_per_v"
                if not any(step[0] == supply and step[1] == -sign for step in steps):
                    changes[other] = slope

    params = replace(base, **changes)
    extras = dict(base_extras)
    for temp_c, (_, fit_extras) in fits.items():
        extras[f"balance_code_{tag(temp_c)}"] = fit_extras["balance_code"]
        extras[f"plant_balance_code_{tag(temp_c)}"] = model.balance_code(params, temp_c, vcc, vdd)
        extras[f"current_error_{tag(temp_c)}_pct"] = fit_extras["current_error_pct"]
    return params, extras


# starts

def nominal_header(text):
    """The corner's header without mismatch: its model sections without _mismatch, no seed."""
    lines, sections = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".option"] and any(field.startswith("seed") for field in fields[1:]):
            continue
        if fields[:1] == [".lib"] and len(fields) == 3 and fields[2].endswith("_mismatch"):
            line = f"{fields[0]} {fields[1]} {fields[2][:-len('_mismatch')]}"
            sections += 1
        lines.append(line)
    if not sections:
        raise CharacteriseError("the header names no mismatch section")
    return "\n".join(lines) + "\n"


def start_solve(temp_c, cold=False):
    """Control lines that solve the start deck.

    The points start from the first row of a plain start, which a hot deck solves at START_C, and
    from the last row of a cold start, which sweeps up from COLD_START_C to START_C.
    """
    if not math.isfinite(temp_c):
        raise CharacteriseError(f"start at {temp_c} C")
    if not cold:
        return solve(temp_c)[0]
    if temp_c <= START_C:
        raise CharacteriseError(f"a cold start serves no deck at {temp_c:g} C")
    return [spice.temperature_sweep(START_C, COLD_START_C)]


def check_point_deck(header, netlist, temp_c, vcc, vdd, state, cold=False):
    """The check point alone, its node voltages written to state."""
    point = next(point for point in points(False) if point.name == CHECK_POINT)
    lines = start_solve(temp_c, cold)
    control = (["set wr_vecnames", "set wr_singlescale"]
               + point_commands(point, vcc, vdd) + lines
               + [f"wrdata {state} all"])
    text = circuit(static_stimulus(vcc))
    starts = "\n".join(solver_starts(netlist, text, idle_nodesets(vdd)))
    control = "\n".join(control)
    return f"""* nominal start of the loop characterisation
.include {header}
.include {netlist}
{text}
{starts}
{KLU}
.control
{control}
.endc
.end
"""


def check_point_starts(header, netlist, folder, temp_c, vcc, vdd):
    """Nodeset lines from the check point solved without mismatch.

    Several ss_hot mismatch samples found no operating point at 27 C from scratch (in bias_gen's
    reference device), while the same deck started from the nominal circuit's node voltages did.
    On nominal devices at tt the code 48 points found none from scratch either, while the check
    point (code 80) did, so every characterisation starts from it. A hot deck whose start finds no
    operating point at START_C is started once more from COLD_START_C.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "header.spice"
    text = Path(header).read_text()
    nominal.write_text(nominal_header(text) if "_mismatch" in text else text)
    path = folder / "start.sp"
    path.write_text(check_point_deck(nominal, netlist, temp_c, vcc, vdd, folder / "state.txt"))
    try:
        spice.run(path)
    except spice.SimulationError:
        if temp_c <= START_C:
            raise
    else:
        # A hot deck reaches every point by a sweep from 27 C, so its points start from that row.
        return nodesets(folder / "state.txt", first=True)

    # cold start of a hot deck
    path = folder / "cold_start.sp"
    path.write_text(check_point_deck(nominal, netlist, temp_c, vcc, vdd, folder / "cold_state.txt",
                                     cold=True))
    spice.run(path)
    return nodesets(folder / "cold_state.txt")


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(header, netlist, folder, temp_c, vcc, vdd, slopes=True, steps=(), starts=None):
    """Runs the characterisation deck and returns (PlantParams, extras, readings, CPU seconds).

    Without slopes the plant is one fit at temp_c, and the node voltages of its check point are
    left in folder/state.txt. With slopes it is interpolated through TEMPS_C with the supply
    slopes of steps, each (supply, sign, vcc_v, vdd_v) as the drift run takes it.
    """
    if slopes:
        check_steps(steps, vcc, vdd)
    plan = points(slopes, steps)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if starts is None:
        starts = check_point_starts(header, netlist, folder / "start", temp_c, vcc, vdd)
    path = folder / "characterise.sp"
    path.write_text(deck(header, netlist, temp_c, vcc, vdd, plan, state=folder / "state.txt",
                         starts=starts))
    before = cpu_seconds()
    log = spice.run(path)
    readings = read_points(log, plan)
    if slopes:
        params, extras = ramp_plant(readings, vcc, vdd, steps)
    else:
        params, extras = plant_params(readings, temp_c, vcc, vdd)
    return params, extras, readings, cpu_seconds() - before
