"""Lane transient: PRBS7 words through the transistor data path, pads and channel."""
import os

# BLAS threads fight the ngspice runs for the cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import re  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import model as model_bench  # noqa: E402
from enspex import characterise as plant_fit, drift, measure, prbs, spice  # noqa: E402
from enspex.model import ModelError  # noqa: E402

UI = 100e-12
WORD_BITS = 32
WORD = WORD_BITS * UI
EDGE = 2e-9
LAUNCH = 0.6e-9
DATA_EDGE = 80e-12
SOURCE_OHMS = 50
SEED = 0x7F

# With real sources every clock is a sine through SOURCE_OHMS, as a band-limited source gives at
# 5 GHz (20 to 80% in 0.205 of a period, 41 ps at 5 GHz), and each supply pin pair has 1 nH of
# package. The sines are behavioural sources of time, which set no breakpoints: as PWL sources with
# a point every 8 ps they had run 26 CPU-minutes at ss_hot unfinished.
PACKAGE_OHMS = 0.2
PACKAGE_HENRY = 1e-9

# Words 0 and 1 fill the pipeline, words 2 to 5 are compared (128 bits).
SETTLE_WORDS = 2
CHECK_WORDS = 4
DELAY_BUDGET = 7e-9
MAX_STEP = 5e-12
# The transient solves with KLU, which took 82 CPU-s for the first 3 ns at tt against 131 s with the
# default solver. The start operating points keep the default, because HBT operating points can fail
# under KLU.
KLU = "klu"
ACTIVE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13g2")
MAX_WARNINGS = 2000000
DROPPED_FOR_CMOS = ("cml_tree", "tx_predriver", "tx_driver", "tx_pad")

# Latencies are searched below the PRBS7 period, so a wrong alignment can never match.
MAX_LATENCY_BITS = 120
PHASE_STEPS = 20

CMOS_CLOCKS = [("ck312", 312.5e6), ("ck625", 625e6)]
CML_CLOCKS = [("c1", 1.25e9), ("c2", 2.5e9), ("c5", 5e9)]

# Sine clocks and the package path are for runs outside CI, because with them the lane misses 28
# of 108 compared bits at ss_hot and ss_cold. Those runs can add a duty cycle (high share) and
# seeded rms jitter to the 5 GHz clock.
REAL_SOURCES = os.environ.get("LANE_REAL_SOURCES", "0") == "1"
SQUARE_CLOCK_EDGES = {"ck312": 50e-12, "ck625": 50e-12, "c1": 60e-12, "c2": 40e-12, "c5": 30e-12}
C5_DUTY = float(os.environ.get("LANE_C5_DUTY", "0.5"))
C5_JITTER = float(os.environ.get("LANE_C5_JITTER_PS", "0")) * 1e-12
JITTER_SEED = 2026
JITTER_FROM = 1e-9

# Pins fed by bench sources through SOURCE_OHMS; the power they deliver into the chip counts in the
# energy, because the CML clock inputs sink a DC bias current from their sources.
INPUT_PINS = ([f"w{bit}" for bit in range(WORD_BITS)]
              + ["ck312", "ck312b", "ck625", "ck625b", "c1p", "c1n", "c2p", "c2n", "c5p", "c5n"])

# supply probes in lane_top, by the block they feed; replica_cmp shares the replica's
BLOCK_PROBES = {"bias_gen": "bias", "cmos_tree": "cmos", "cml_tree": "cml", "tx_predriver": "pre",
                "tx_driver": "drv", "tx_pad": "pad", "swing_dac": "swing", "emph_dac": "emph", "replica": "rep"}

# Emphasis index of the lane in double mode; the emphasis table gives its code pair.
EMPHASIS_INDEX = 31
EMPHASIS_TABLE = ROOT / "rtl" / "emph_table.sv"
CODE_BITS = 7

LANE_PORTS = ([f"w{bit}" for bit in range(WORD_BITS)]
              + ["ck312", "ck312b", "ck625", "ck625b", "c1p", "c1n", "c2p", "c2n", "c5p", "c5n",
                 "padp", "padn", "iref", "en"]
              + [f"swing{bit}" for bit in range(CODE_BITS)] + [f"rep{bit}" for bit in range(CODE_BITS)]
              + [f"code_a{bit}" for bit in range(5)] + [f"code_b{bit}" for bit in range(5)]
              + ["en_a", "en_b", "one", "cross", "cmp_clk", "cmp_out", "vcc", "vdd", "0"])


def launch_time(word):
    """Time at which lane word `word` reaches the pins; word 0 is there from the start."""
    return EDGE + LAUNCH + (word - 1) * WORD


def stop_time():
    return launch_time(SETTLE_WORDS + CHECK_WORDS) + DELAY_BUDGET


def lane_words(count):
    words = prbs.halves(prbs.words64((count + 1) // 2, SEED))
    return words[:count]


def sent_bits(words):
    return prbs.unpack(words, WORD_BITS)


# bench sources

def clock_crossings(period, stop, jitter=0.0, seed=JITTER_SEED):
    """Zero crossings of the true side at 50% duty, rising on EDGE + k * period.

    Each crossing after JITTER_FROM moves by a seeded normal draw of rms `jitter`. The list runs
    from the last crossing at or before t = 0 to beyond stop, and starts with a rising one.
    """
    period = float(period)
    first = int(np.floor(-EDGE / period)) - 1
    last = int(np.ceil((stop - EDGE) / period)) + 1
    crossings = EDGE + period / 2 * np.arange(2 * first, 2 * last + 2)
    crossings = np.round(crossings * 1e15) / 1e15
    if jitter > 0:
        moves = np.random.default_rng(seed).normal(0.0, jitter, len(crossings))
        crossings = crossings + np.where(crossings > JITTER_FROM, moves, 0.0)
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("jitter reorders the clock crossings")
    start = np.nonzero(crossings <= 0)[0][-1]
    start -= start % 2
    return crossings[start:]


def clock_start(period):
    """(level, hold, arrival) of the true side at t = 0.

    A clock with a crossing at t = 0 is a plain sine from there, so its two sides start equal
    (level, hold and arrival are 0). Any other holds level until hold, then falls or rises along
    a quarter sine to its first crossing at arrival, as a square source would have started.
    """
    crossings = clock_crossings(period, 2 * period)
    if np.any(crossings == 0):
        return 0.0, 0.0, 0.0
    upcoming = np.nonzero(crossings > 0)[0][0]
    arrival = float(crossings[upcoming])
    level = 1.0 if upcoming % 2 else -1.0
    return level, arrival - min(arrival, period / 4), arrival


def duty_offset(duty):
    """Offset of the unit sine that moves its crossings to a high time of duty * period."""
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} must be between 0 and 1")
    return float(np.sin(np.pi * (duty - 0.5)))


def clock_wave(times, period, duty=0.5, shift=None):
    """Unit wave of the true side at times; shift(times) delays the sine (jitter)."""
    times = np.asarray(times, dtype=float)
    level, hold, arrival = clock_start(period)
    delay = np.zeros_like(times) if shift is None else shift(times)
    wave = np.sin(2 * np.pi / period * (times - EDGE - delay))
    if arrival > 0:
        ramp = level * np.sin(np.pi / 2 * (arrival - times) / (arrival - hold))
        wave = np.where(times < arrival, ramp, wave)
        wave = np.where(times < hold, level, wave)
    return wave + duty_offset(duty)


def jitter_source(name, period, stop, jitter):
    """PWL of the sine's delay in ps, one point a crossing, from seeded draws."""
    nominal = clock_crossings(period, stop)
    moved = clock_crossings(period, stop, jitter)
    points = [(0.0, 0.0)] + [(time, (shift) * 1e12) for time, shift in zip(nominal, moved - nominal) if time > 0]
    text = " ".join(f"{time:.6g} {value:.4f}" for time, value in points)
    return f"V{name} {name} 0 PWL({text})"


def clock_source(name, node, period, middle, half, invert, duty=0.5, jitter_node=None):
    """Behavioural source of one side of a clock: middle + half * (unit wave), inverted on the
    complement, with its delay taken from jitter_node in ps."""
    level, hold, arrival = clock_start(period)
    delay = f"-v({jitter_node})*1e-12" if jitter_node else ""
    wave = f"sin({2 * np.pi / period:.10g}*(time-{EDGE:.6g}{delay}))"
    if arrival > 0:
        ramp = f"{level:g}*sin({np.pi / 2 / (arrival - hold):.10g}*({arrival:.6g}-time))"
        wave = f"(time<{hold:.6g} ? {level:g} : (time<{arrival:.6g} ? {ramp} : {wave}))"
    sign = "-" if invert else "+"
    return f"B{name} {node} 0 V={{{middle}}}{sign}{{{half}}}*({wave}+{duty_offset(duty):.6g})"


def pulse_clock(name, node, period, edge, low, high, invert):
    """PULSE whose rising crossings (falling when inverted) fall on EDGE + k * period."""
    period_fs = round(period * 1e15)
    rise = round(EDGE * 1e15) % period_fs
    fall = (rise + period_fs // 2) % period_fs
    if invert:
        rise, fall = fall, rise

    # a crossing at exactly t = 0 counts as taken
    last_rise = rise if rise == 0 else rise - period_fs
    last_fall = fall if fall == 0 else fall - period_fs
    if last_rise > last_fall:
        first, start, other = fall or period_fs, high, low
    else:
        first, start, other = rise or period_fs, low, high
    delay = first * 1e-15 - edge / 2
    width = period / 2 - edge
    return (f"V{name} {node} 0 PULSE({start} {other} {delay:.6g} {edge:.6g} {edge:.6g} "
            f"{width:.6g} {period:.6g})")


def data_source(bit, words, stop):
    """PWL for word bit `bit`, changing at each word launch with 80 ps edges."""
    values = [(word >> bit) & 1 for word in words]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = launch_time(index)
        if change > stop:
            break
        if values[index] != values[index - 1]:
            points.append((change - DATA_EDGE / 2, values[index - 1]))
            points.append((change + DATA_EDGE / 2, values[index]))
    text = " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points)
    return f"Vw{bit} w{bit}s 0 PWL({text})"


def emphasis_codes(index, table=EMPHASIS_TABLE):
    """(code_a, code_b) of a boost index, read from the emphasis table of the logic."""
    pattern = re.compile(rf"5'd{int(index)}:\s*begin\s+code_a\s*=\s*5'd(\d+);\s*code_b\s*=\s*5'd(\d+);")
    found = pattern.findall(Path(table).read_text())
    if len(found) != 1:
        raise ValueError(f"boost index {index} appears {len(found)} times in {table}")
    return tuple(int(code) for code in found[0])


def control_levels(swing_code, replica_code, emphasis):
    """Static pin levels (1 for vdd) of the DACs, replica and comparator: the swing and replica
    codes, both emphasis paths on (double mode), the replica at one and the comparator idle."""
    for code, bits in ((swing_code, CODE_BITS), (replica_code, CODE_BITS), *((code, 5) for code in emphasis)):
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"code {code} does not fit {bits} bits")
    levels = [(f"swing{bit}", (swing_code >> bit) & 1) for bit in range(CODE_BITS)]
    levels += [(f"rep{bit}", (replica_code >> bit) & 1) for bit in range(CODE_BITS)]
    for path, code in zip("ab", emphasis):
        levels += [(f"code_{path}{bit}", (code >> bit) & 1) for bit in range(5)]
    return levels + [("en_a", 1), ("en_b", 1), ("one", 1), ("cross", 0), ("cmp_clk", 0)]


def bench_lines(words, stop, controls, duty=C5_DUTY, jitter=C5_JITTER, real=REAL_SOURCES):
    if not real and (duty != 0.5 or jitter > 0):
        raise ValueError("duty and jitter need the sine clocks (LANE_REAL_SOURCES=1)")
    lines = ["* supplies through the package"]
    for supply in ("vcc", "vdd"):
        if real:
            lines += [f"V{supply} {supply}b 0 {{{supply}}}", f"R{supply} {supply}b {supply}k {PACKAGE_OHMS}",
                      f"L{supply} {supply}k {supply} {PACKAGE_HENRY:.6g}"]
        else:
            lines += [f"V{supply} {supply}b 0 {{{supply}}}", f"R{supply} {supply}b {supply} {PACKAGE_OHMS}"]
    lines += ["", "* far-end supplies", "Vfcc vccf 0 {vcc}", "Vfdd vddf 0 {vdd}", "",
              "* reference and enable", "Iref 0 iref 50u", "Rref iref 0 1Meg", "Ven en 0 {vdd}", "",
              "* DAC, replica and comparator controls"]
    lines += [f"V{pin} {pin} 0 {{{level}*vdd}}" for pin, level in controls]
    lines += ["", "* CMOS clocks"]
    for name, frequency in CMOS_CLOCKS:
        for suffix, invert in (("", False), ("b", True)):
            node = f"{name}{suffix}"
            if real:
                lines.append(clock_source(node, f"{node}s", 1 / frequency, "vdd/2", "vdd/2", invert))
            else:
                lines.append(pulse_clock(node, f"{node}s", 1 / frequency, SQUARE_CLOCK_EDGES[name], 0, "{vdd}", invert))
            lines.append(f"R{node} {node}s {node} {SOURCE_OHMS}")
    lines += ["", "* CML clocks"]
    if jitter > 0:
        lines.append(jitter_source("c5jit", 1 / 5e9, stop, jitter))
    for name, frequency in CML_CLOCKS:
        shape = (duty, "c5jit" if jitter > 0 else None) if name == "c5" else (0.5, None)
        for suffix, invert in (("p", False), ("n", True)):
            node = f"{name}{suffix}"
            if real:
                lines.append(clock_source(node, f"{node}s", 1 / frequency, "vcc-0.35", "0.2", invert, *shape))
            else:
                lines.append(pulse_clock(node, f"{node}s", 1 / frequency, SQUARE_CLOCK_EDGES[name],
                                         "{vcc-0.55}", "{vcc-0.15}", invert))
            lines.append(f"R{node} {node}s {node} {SOURCE_OHMS}")
    lines += ["", "* data word"]
    for bit in range(WORD_BITS):
        lines.append(data_source(bit, words, stop))
        lines.append(f"Rw{bit} w{bit}s w{bit} {SOURCE_OHMS}")
    lines += ["", "* lane, channel and far end",
              "Xlane " + " ".join(LANE_PORTS) + " lane_top",
              "Xchannel padp padn farp farn 0 host_channel",
              "Xfarp farp farcp vccf vddf 0 tx_pad",
              "Xfarn farn farcn vccf vddf 0 tx_pad",
              "Rterm farcp farcn 100"]
    return lines


# hierarchy

def lane_devices(netlists, models=("sg13_lv_nmos", "sg13_lv_pmos"), terminals=4):
    """Every device of `models` under the lane instance, in the deck's flat names."""
    text = "\n".join(Path(path).read_text() for path in netlists)
    return measure.mos_devices(text + "\nXlane " + " ".join(LANE_PORTS) + " lane_top\n", models, terminals)


def source_nodes(bench, top_text):
    """Nodes held by a voltage source, in the bench or inside lane_top."""
    nodes = set()
    for line in measure.spice_lines("\n".join(bench)):
        if line.startswith("v"):
            nodes.update(line.split()[1:3])
    for line in measure.spice_lines(top_text):
        if line.startswith("v"):
            nodes.update("xlane." + node for node in line.split()[1:3])
    return nodes - {"0", "xlane.0"}


def settable(state, resistive, active, held):
    """The part of an operating point that KLU can take as nodesets.

    KLU refuses a nodeset on a node that has no diagonal entry of its own, which we met on nodes
    tied only to rppd or to voltage sources, so those nodes are left to their neighbours.
    """
    return {node: value for node, value in state.items()
            if node not in held and (node not in resistive or node in active)}


# deck

def probe_names():
    return [f"v.xlane.v{supply}_{probe}" for probe in BLOCK_PROBES.values() for supply in ("vcc", "vdd")]


def write_deck(path, header, cells, includes, bench, analysis, saves=None, start=(), solver=""):
    """Deck with the bench lines, an analysis and a raw file beside it."""
    lines = ["* ENSPEX lane, PRBS7 through the channel", f".include {header}", f".include {cells}"]
    lines += [f".include {include}" for include in includes]
    lines += ["", f".option warn=1 maxwarns={MAX_WARNINGS} {solver}".rstrip(), ""]
    lines += bench
    if start:
        lines += ["", "* operating point start"] + list(start)
    if saves is not None:
        lines += ["", "* saved nodes", ".save v(farp) v(farn) v(padp) v(padn) v(vccb) v(vddb) v(vcc) v(vdd) i(vvcc) i(vvdd)",
                  ".save " + " ".join(f"i({probe})" for probe in probe_names())]
        for first in range(0, len(saves), 8):
            lines.append(".save " + " ".join(f"v({net})" for net in saves[first:first + 8]))
    raw = Path(path).with_suffix(".raw").name
    # an operating point runs from the control block, so its device tables stay out of the log
    if analysis == ".op":
        lines += ["", ".control", "op", f"write {raw}", ".endc", ".end", ""]
    else:
        lines += ["", analysis, "", ".control", "set norefvalue", "run", f"write {raw}", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def reduced_top(path, drop):
    """lane_top without the instances of the subcircuits in `drop`."""
    kept = []
    for line in measure.spice_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].startswith("x") and measure.positional(tokens)[-1] in drop:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def start_state(folder, header, cells, includes, bench):
    """Nodesets for the lane's operating point, out of two operating points that converge.

    From zero, ngspice finds no operating point for the whole lane: the CMOS tree converges
    only by source stepping and the CML tree only by gmin stepping. So the CML side, buffer,
    pads and channel are taken from the lane with vdd at zero, the bias and CMOS tree from a
    lane_top holding only those, and the full operating point then converges from both.
    """
    supply = "Vvdd vddb 0 {vdd}"
    if supply not in bench:
        raise spice.SimulationError(f"no '{supply}' line in the bench")
    vdd_off = ["Vvdd vddb 0 0" if line == supply else line for line in bench]
    deck = write_deck(Path(folder) / "start_vdd_off.sp", header, cells, includes, vdd_off, ".op")
    spice.run(deck)
    state = spice.node_voltages(deck.with_suffix(".raw"))

    top = [path for path in includes if Path(path).name == "lane_top.spice"]
    if len(top) != 1:
        raise spice.SimulationError("lane_top.spice not among the includes")
    reduced = Path(folder) / "lane_top_cmos.spice"
    reduced.write_text(reduced_top(top[0], DROPPED_FOR_CMOS))
    others = [reduced if path == top[0] else path for path in includes]
    deck = write_deck(Path(folder) / "start_cmos.sp", header, cells, others, bench, ".op")
    spice.run(deck)
    state.update(spice.node_voltages(deck.with_suffix(".raw")))
    return state


def includes_of_project():
    parents = sorted((ROOT / "netlists").glob("*.spice"))
    return parents + [ROOT / "channel" / "host_channel.spice"]


def best_phase(errors):
    """Centre of the longest run, around the UI, of phase steps with the fewest errors."""
    if len(errors) == 0:
        raise ValueError("no phase steps")
    steps = len(errors)
    good = [count == min(errors) for count in errors]
    if all(good):
        return steps // 2
    runs = []
    for step in range(steps):
        if good[step] and not good[step - 1]:
            length = 0
            while good[(step + length) % steps]:
                length += 1
            runs.append((length, -step))
    length, step = max(runs)
    return (-step + (length - 1) // 2) % steps


def column(names, data, name):
    if name not in names:
        raise spice.SimulationError(f"{name} not in the raw file")
    return data[:, names.index(name)]


def block_energy(time, names, data, window):
    """Energy per bit of each block, from its own supply probes and the rails at the chip."""
    rails = {supply: column(names, data, f"v({supply})") for supply in ("vcc", "vdd")}
    energies = {}
    for block, probe in BLOCK_PROBES.items():
        supplies = [(rails[supply], column(names, data, f"i(v.xlane.v{supply}_{probe})")) for supply in rails]
        energies[block] = measure.energy_per_bit(time, supplies, *window)
    return energies


def analyse(raw, deck_text, log_text, words, stop, devices):
    names, data = measure.read_ngspice_raw(raw)
    names = [name.lower() for name in names]
    time = column(names, data, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"transient ended at {time[-1]:.4g} s of {stop:.4g} s")
    far = column(names, data, "v(farp)") - column(names, data, "v(farn)")

    bits = sent_bits(words)
    first = SETTLE_WORDS * WORD_BITS
    sent = bits[first:first + CHECK_WORDS * WORD_BITS]
    start = launch_time(SETTLE_WORDS)
    count = int((time[-1] - start - UI) / UI)

    # coarse phase scan: the centre of the longest run of phases with the fewest errors
    checks = []
    for step in range(PHASE_STEPS):
        phase = (step + 0.5) * UI / PHASE_STEPS
        received = measure.sample_bits(time, far, UI, phase, start, count)
        checks.append(measure.compare_bits(sent, received, MAX_LATENCY_BITS))
    centre = best_phase([check.errors for check in checks])
    phase = (centre + 0.5) * UI / PHASE_STEPS
    latency = checks[centre].latency

    # eye on the aligned bits, one UI centred on the coarse phase
    eye_start = start + latency * UI + phase - UI / 2
    eye_bits = sent[:max(0, min(len(sent), count - latency - 1))]
    result = measure.eye(time, far, UI, eye_start, eye_bits)

    # bits at the eye's best phase
    received = measure.sample_bits(time, far, UI, (phase - UI / 2 + result.phase) % UI, start, count)
    check = measure.compare_bits(sent, received, MAX_LATENCY_BITS)

    # far-end centre over the compared bits, which moves while the channel still settles
    sample_start = start + latency * UI + (phase - UI / 2 + result.phase) % UI
    drift = measure.centre_drift(time, far, UI, sample_start, eye_bits)

    # far-end mean over whole PRBS7 periods, from one word before the compared bits to the end of the run
    first_period = min(sample_start, time[-1] - prbs.PERIOD * UI) - WORD_BITS * UI
    periods = int((time[-1] - first_period - prbs.PERIOD * UI) / UI) + 1
    means = measure.period_means(time, far, UI, first_period, prbs.PERIOD, periods)

    supplies = [(column(names, data, "v(vccb)"), -column(names, data, "i(vvcc)")),
                (column(names, data, "v(vddb)"), -column(names, data, "i(vvdd)"))]
    inputs = []
    for pin in INPUT_PINS:
        pin_voltage = column(names, data, f"v({pin})")
        source_voltage = column(names, data, f"v({pin}s)")
        inputs.append((pin_voltage, (source_voltage - pin_voltage) / SOURCE_OHMS))
    window = (1 / UI, start, start + CHECK_WORDS * WORD)
    vcc_ripple = measure.ripple(time, column(names, data, "v(vcc)"), *window[1:])
    vdd_ripple = measure.ripple(time, column(names, data, "v(vdd)"), *window[1:])
    supply_energy = measure.energy_per_bit(time, supplies, *window)
    input_energy = measure.energy_per_bit(time, inputs, *window)
    energy = supply_energy + input_energy
    blocks = block_energy(time, names, data, window)

    nodes = {name[2:-1]: data[:, index] for index, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")")}
    npn = set().union(*measure.kit_warnings(deck_text, log_text).values())
    mos = measure.mos_overstress(time, nodes, devices)
    for name in sorted(npn) + sorted(mos):
        print(f"# overstress: {name}", file=sys.stderr)

    return {
        "bit_errors": check.errors,
        "bits_checked": check.checked,
        "bit_rate_gbps": 1 / UI / 1e9,
        "eye_height_mv": result.height * 1e3,
        "eye_width_ui": result.width_ui,
        "far_centre_drift_mv": drift * 1e3,
        "far_mean_span_mv": (means.max() - means.min()) * 1e3,
        "far_mean_window_ns": (periods - 1) * UI * 1e9,
        "energy_pj_per_bit": energy * 1e12,
        "input_pin_energy_pj_per_bit": input_energy * 1e12,
        **{f"energy_{block}_pj_per_bit": value * 1e12 for block, value in blocks.items()},
        "energy_supply_path_pj_per_bit": (supply_energy - sum(blocks.values())) * 1e12,
        "vcc_ripple_mv": vcc_ripple * 1e3,
        "vdd_ripple_mv": vdd_ripple * 1e3,
        "soa_devices": len(npn) + len(mos),
        "npn_overstressed": len(npn),
        "mos_overstressed": len(mos),
        "latency_ns": (start + latency * UI + phase - launch_time(SETTLE_WORDS)) * 1e9,
        "lv_devices": len(devices),
        "sim_ns": time[-1] * 1e9,
    }


def run(folder, header, cells, includes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = stop_time()
    words = lane_words(int(stop / WORD) + 3)
    devices = lane_devices([cells, *includes])
    saves = sorted({net for device in devices for net in device[1:] if net != "0"}
                   | set(INPUT_PINS) | {f"{pin}s" for pin in INPUT_PINS})

    first = model_bench.cpu_seconds()
    swing_code, replica_code = trained_codes(header, cells, folder / "loop")
    controls = control_levels(swing_code, replica_code, emphasis_codes(EMPHASIS_INDEX))
    bench = bench_lines(words, stop, controls)

    before = model_bench.cpu_seconds()
    state = start_state(folder, header, cells, includes, bench)
    netlists = [cells, *includes]
    active = {net for device in lane_devices(netlists, ACTIVE_MODELS) for net in device[1:]}
    resistive = {net for device in lane_devices(netlists, ("rppd",), 3) for net in device[1:3]}
    top = next(path for path in includes if Path(path).name == "lane_top.spice")
    start = spice.nodesets(settable(state, resistive, active, source_nodes(bench, Path(top).read_text())))
    deck = write_deck(folder / "lane.sp", header, cells, includes, bench,
                      f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}", saves, start, solver=KLU)
    log_text = spice.run(deck)
    cpu = model_bench.cpu_seconds() - before

    figures = analyse(folder / "lane.raw", deck.read_text(), log_text, words, stop, devices)
    figures["cpu_seconds_per_ns"] = cpu / (stop * 1e9)
    figures["loop_cpu_seconds"] = before - first
    figures["swing_code"] = swing_code
    figures["replica_code"] = replica_code
    figures.update(model_comparison(header, cells, folder / "model", words, figures["eye_height_mv"]))
    figures["cpu_seconds"] = model_bench.cpu_seconds() - first
    return figures


def trained_codes(header, cells, folder):
    """Swing and replica codes that the real logic settles on against the loop plant of this corner."""
    temp_c, vcc, vdd = model_bench.corner_conditions()
    params, _, _, _ = plant_fit.characterise(header, cells, folder / "plant", temp_c, vcc, vdd, slopes=False)
    trained = drift.train(params, int(os.environ.get("SIGNOFF_SEED") or 0), folder / "train")
    if trained["cal_fail"] or not trained["cal_done"]:
        raise ValueError(f"calibration failed on the plant of this corner, trips {trained['trips']}")
    return trained["swing_code"], trained["replica_code"]


def model_comparison(header, cells, folder, words, transistor_eye_mv):
    """The model's data path fitted at this corner, and its far-end eye on the lane's compared bits."""
    before = model_bench.cpu_seconds()
    comparison = model_bench.lane_comparison(header, cells, folder, sent_bits(words), SETTLE_WORDS * WORD_BITS,
                                             CHECK_WORDS * WORD_BITS, transistor_eye_mv)
    comparison["model_cpu_seconds"] = model_bench.cpu_seconds() - before
    return comparison


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"error: {missing} not set", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, cells, includes_of_project())
    except (spice.SimulationError, ModelError, ValueError, OSError) as fault:
        print(f"error: {fault}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
