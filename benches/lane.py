"""Lane transient: PRBS7 words through the transistor data path, pads and channel."""
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from enspex import measure, prbs, spice  # noqa: E402

UI = 100e-12
WORD_BITS = 32
WORD = WORD_BITS * UI
EDGE = 2e-9
LAUNCH = 0.6e-9
DATA_EDGE = 80e-12
CMOS_EDGE = 50e-12
SOURCE_OHMS = 50
SEED = 0x7F

# Words 0 and 1 fill the pipeline, words 2 to 5 are compared (128 bits).
SETTLE_WORDS = 2
CHECK_WORDS = 4
DELAY_BUDGET = 7e-9
MAX_STEP = 2e-12
MAX_WARNINGS = 2000000
DROPPED_FOR_CMOS = ("cml_tree", "tx_predriver", "tx_driver", "tx_pad")

# Latencies are searched below the PRBS7 period, so a wrong alignment can never match.
MAX_LATENCY_BITS = 120
PHASE_STEPS = 20

CMOS_CLOCKS = [("ck312", 312.5e6), ("ck625", 625e6)]
CML_CLOCKS = [("c1", 1.25e9, 60e-12), ("c2", 2.5e9, 40e-12), ("c5", 5e9, 30e-12)]

# Pins fed by bench sources through SOURCE_OHMS; the power they deliver into the chip counts in the
# energy, because the CML clock inputs sink a DC bias current from their sources.
INPUT_PINS = ([f"w{bit}" for bit in range(WORD_BITS)]
              + ["ck312", "ck312b", "ck625", "ck625b", "c1p", "c1n", "c2p", "c2n", "c5p", "c5n"])

# DAC, replica and comparator controls, held static: swing code 46 (the replica's trip at tt) on both
# the main and replica DACs, emphasis codes 31 on both paths in double mode, comparator idle
STATIC_CODES = ([(f"swing{bit}", (46 >> bit) & 1) for bit in range(7)]
                + [(f"rep{bit}", (46 >> bit) & 1) for bit in range(7)]
                + [(f"code_a{bit}", 1) for bit in range(5)] + [(f"code_b{bit}", 1) for bit in range(5)]
                + [("en_a", 1), ("en_b", 1), ("one", 1), ("cross", 0), ("cmp_clk", 0)])

LANE_PORTS = ([f"w{bit}" for bit in range(WORD_BITS)]
              + ["ck312", "ck312b", "ck625", "ck625b", "c1p", "c1n", "c2p", "c2n", "c5p", "c5n",
                 "padp", "padn", "iref", "en"] + [pin for pin, _ in STATIC_CODES]
              + ["cmp_out", "vcc", "vdd", "0"])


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

def clock_source(name, node, period, edge, low, high, invert):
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


def bench_lines(words, stop):
    lines = ["* supplies through the package", "Vvcc vccb 0 {vcc}", "Rvcc vccb vcc 0.2",
             "Vvdd vddb 0 {vdd}", "Rvdd vddb vdd 0.2", "",
             "* far-end supplies", "Vfcc vccf 0 {vcc}", "Vfdd vddf 0 {vdd}", "",
             "* reference and enable", "Iref 0 iref 50u", "Rref iref 0 1Meg", "Ven en 0 {vdd}", "",
             "* static codes"] + [f"V{pin} {pin} 0 {{{level}*vdd}}" for pin, level in STATIC_CODES] + ["",
             "* CMOS clocks"]
    for name, frequency in CMOS_CLOCKS:
        for suffix, invert in (("", False), ("b", True)):
            node = f"{name}{suffix}"
            lines.append(clock_source(node, f"{node}s", 1 / frequency, CMOS_EDGE, 0, "{vdd}", invert))
            lines.append(f"R{node} {node}s {node} {SOURCE_OHMS}")
    lines += ["", "* CML clocks"]
    for name, frequency, edge in CML_CLOCKS:
        for suffix, invert in (("p", False), ("n", True)):
            node = f"{name}{suffix}"
            lines.append(clock_source(node, f"{node}s", 1 / frequency, edge,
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

def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def instance_parts(tokens):
    """(name, nodes, subcircuit) of an X line."""
    names = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token.lower())
    if len(names) < 2:
        raise ValueError(f"instance without nodes: {' '.join(tokens)}")
    return tokens[0].lower(), names[:-1], names[-1]


def read_subckts(paths):
    """Ports and X lines of every .subckt in the files."""
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: nested .subckt {tokens[1]}")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                current = (tokens[1].lower(), ports, [])
            elif head == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and head.startswith("x"):
                current[2].append(instance_parts(tokens))
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} not closed")
    return subckts


def flatten(subckts, top, ports):
    """Leaf instances under instance `top` of `lane_top`, as (name, model, ports, nets)."""
    leaves = []

    def walk(name, nodes, model, net_of):
        path = name
        nets = [net_of(node) for node in nodes]
        if model not in subckts:
            leaves.append((path, model, None, nets))
            return
        sub_ports, instances = subckts[model]
        if len(sub_ports) != len(nets):
            raise ValueError(f"{path}: {len(nets)} nodes for the {len(sub_ports)} ports of {model}")
        leaves.append((path, model, sub_ports, nets))
        local = dict(zip(sub_ports, nets))

        def inner(node):
            if node in ("0", "gnd"):
                return "0"
            return local.get(node, f"{path}.{node}")

        for child, child_nodes, child_model in instances:
            walk(f"{path}.{child}", child_nodes, child_model, inner)

    walk(top, ports, "lane_top", lambda node: "0" if node in ("0", "gnd") else node)
    return leaves


def lv_devices(leaves):
    """Every sg13_lv device as (name, d, g, s, b) nets."""
    devices = []
    for path, model, _, nets in leaves:
        if model.startswith("sg13_lv_"):
            if len(nets) != 4:
                raise ValueError(f"{path}: {len(nets)} terminals on {model}")
            devices.append((path, *nets))
    return devices


# deck

def write_deck(path, header, cells, includes, bench, analysis, saves=None, start=()):
    """Deck with the bench lines, an analysis and a raw file beside it."""
    lines = ["* ENSPEX lane, PRBS7 through the channel", f".include {header}", f".include {cells}"]
    lines += [f".include {include}" for include in includes]
    lines += ["", f".option warn=1 maxwarns={MAX_WARNINGS}", ""]
    lines += bench
    if start:
        lines += ["", "* operating point start"] + list(start)
    if saves is not None:
        lines += ["", "* saved nodes", ".save v(farp) v(farn) v(padp) v(padn) v(vccb) v(vddb) i(vvcc) i(vvdd)"]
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
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].lower().startswith("x") and instance_parts(tokens)[2] in drop:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def operating_point(raw):
    names, data = measure.read_ngspice_raw(raw)
    return {name.lower()[2:-1]: data[0, index] for index, name in enumerate(names)
            if name.lower().startswith("v(") and name.endswith(")")}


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
    state = operating_point(deck.with_suffix(".raw"))

    top = [path for path in includes if Path(path).name == "lane_top.spice"]
    if len(top) != 1:
        raise spice.SimulationError("lane_top.spice not among the includes")
    reduced = Path(folder) / "lane_top_cmos.spice"
    reduced.write_text(reduced_top(top[0], DROPPED_FOR_CMOS))
    others = [reduced if path == top[0] else path for path in includes]
    deck = write_deck(Path(folder) / "start_cmos.sp", header, cells, others, bench, ".op")
    spice.run(deck)
    state.update(operating_point(deck.with_suffix(".raw")))
    # nodes inside compiled models cannot take a nodeset
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items()) if "#" not in node]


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


def analyse(raw, log_text, words, stop, devices):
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

    supplies = [(column(names, data, "v(vccb)"), -column(names, data, "i(vvcc)")),
                (column(names, data, "v(vddb)"), -column(names, data, "i(vvdd)"))]
    inputs = []
    for pin in INPUT_PINS:
        pin_voltage = column(names, data, f"v({pin})")
        source_voltage = column(names, data, f"v({pin}s)")
        inputs.append((pin_voltage, (source_voltage - pin_voltage) / SOURCE_OHMS))
    window = (1 / UI, start, start + CHECK_WORDS * WORD)
    supply_energy = measure.energy_per_bit(time, supplies, *window)
    input_energy = measure.energy_per_bit(time, inputs, *window)
    energy = supply_energy + input_energy

    nodes = {name[2:-1]: data[:, index] for index, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")")}
    npn = measure.npn_overstress(log_text, MAX_WARNINGS)
    mos = measure.mos_overstress(time, nodes, devices)
    for name in sorted(npn) + sorted(mos):
        print(f"# overstress: {name}", file=sys.stderr)

    return {
        "bit_errors": check.errors,
        "bits_checked": check.checked,
        "bit_rate_gbps": 1 / UI / 1e9,
        "eye_height_mv": result.height * 1e3,
        "eye_width_ui": result.width_ui,
        "energy_pj_per_bit": energy * 1e12,
        "input_pin_energy_pj_per_bit": input_energy * 1e12,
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
    subckts = read_subckts([cells, *includes])
    for needed in ("lane_top", "host_channel", "tx_pad"):
        if needed not in subckts:
            raise spice.SimulationError(f"no .subckt {needed} in the netlists")
    devices = lv_devices(flatten(subckts, "xlane", LANE_PORTS))
    saves = sorted({net for device in devices for net in device[1:] if net != "0"}
                   | set(INPUT_PINS) | {f"{pin}s" for pin in INPUT_PINS})
    bench = bench_lines(words, stop)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = start_state(folder, header, cells, includes, bench)
    deck = write_deck(folder / "lane.sp", header, cells, includes, bench,
                      f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}", saves, start)
    log_text = spice.run(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures = analyse(folder / "lane.raw", log_text, words, stop, devices)
    figures["cpu_seconds"] = cpu
    figures["cpu_seconds_per_ns"] = cpu / (stop * 1e9)
    return figures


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
    except (spice.SimulationError, ValueError, OSError) as fault:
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
