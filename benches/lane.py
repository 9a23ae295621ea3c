"""Lane transient: PRBS7 words through the transistor data path, pads and channel."""
import os

# BLAS threads fight the ngspice runs for the cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import json  # noqa: E402
import signal  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import model as model_bench  # noqa: E402
import model_decks as decks  # noqa: E402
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

SOURCES = ROOT / "benches" / "sources.spice"

# Words 0 and 1 fill the pipeline, words 2 to 5 are compared (128 bits).
SETTLE_WORDS = 2
CHECK_WORDS = 4
DELAY_BUDGET = 7e-9
MAX_STEP = 5e-12
# The transient solves with KLU, which took 82 CPU-s for the first 3 ns at tt against 131 s with the
# default solver. The start operating points keep the default, because HBT operating points can fail
# under KLU.
KLU = "klu"
# Plain Newton iterations never converge on the lane deck, even from its own solution, and gmin
# stepping starts again from the nodesets, so the deck skips them. They took 232 of the 765 CPU-s
# of the ss_hot operating point, and the tt operating point is the same to the last digit without.
LANE_OPTIONS = f"{KLU} noopiter"
ACTIVE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13g2")
MAX_WARNINGS = 2000000
DROPPED_FOR_CMOS = ("cml_tree", "tx_predriver", "tx_driver", "tx_pad")

# First bit of a word, from its launch at the pins to the middle of its UI at the far end, in bits:
#   10  launch to the 32:16 capture, when ck312 falls
#    8  32:16 to the 16:8 capture, when ck625 falls
#    8  16:8 to the 8:4 capture, on the rising edge of the 1.25 GHz clock
#    4  8:4 selector, half a 1.25 GHz period
#    2  4:2 capture, on the falling edge of the 2.5 GHz clock
#    2  4:2 selector
#    1  2:1 capture, on the falling edge of the 5 GHz clock
#    1  2:1 selector
#   17  channel (1.633 ns), buffer and pads (about 0.05 ns) and half a UI to the eye centre
# The search spans one 1.25 GHz slot either way, far short of the 127-bit pattern, so a stream that
# slips reads as errors near this latency. All eight streams slipping together read as a latency
# 8 bits off, which latency_bits shows.
EXPECTED_LATENCY_BITS = 10 + 8 + 8 + 4 + 2 + 2 + 1 + 1 + 17
LATENCY_SPAN_BITS = 8
POSITIONS = 8
PHASE_STEPS = 20

CMOS_CLOCKS = [("ck312", 312.5e6), ("ck625", 625e6)]
CML_CLOCKS = [("c1", 1.25e9), ("c2", 2.5e9), ("c5", 5e9)]

# CML clocks are sines around vcc - 0.35 V with 0.2 V a side, the CMOS clocks rail to rail with
# 60 ps edges. Runs outside CI can give the 5 GHz clock a duty cycle (high share) and seeded rms
# jitter.
CML_MIDDLE = "vcc-0.35"
CML_AMPLITUDE = 0.2
CMOS_RISE = 60e-12
C5_DUTY = float(os.environ.get("LANE_C5_DUTY", "0.5"))
C5_JITTER = float(os.environ.get("LANE_C5_JITTER_PS", "0")) * 1e-12
JITTER_SEED = 2026
JITTER_FROM = 1e-9

# Pins fed by bench sources through SOURCE_OHMS, with the source node behind each; the power they
# deliver into the chip counts in the energy, because the CML clock inputs sink a DC bias current.
CLOCK_PINS = {"ck312": ("ck312", "ck312b"), "ck625": ("ck625", "ck625b"),
              "c1": ("c1p", "c1n"), "c2": ("c2p", "c2n"), "c5": ("c5p", "c5n")}
INPUT_PINS = {f"w{bit}": f"w{bit}s" for bit in range(WORD_BITS)}
INPUT_PINS.update({pin: f"x{clock}.{side}s" for clock, pins in CLOCK_PINS.items() for pin, side in zip(pins, "pn")})

# supply probes in lane_top, by the block they feed; replica_cmp shares the replica's
BLOCK_PROBES = {"bias_gen": "bias", "cmos_tree": "cmos", "cml_tree": "cml", "tx_predriver": "pre",
                "tx_driver": "drv", "tx_pad": "pad", "swing_dac": "swing", "emph_dac": "emph", "replica": "rep"}

# Emphasis index of the lane in double mode; the emphasis table gives its code pair.
EMPHASIS_INDEX = decks.EMPHASIS_INDEX
emphasis_codes = decks.emphasis_codes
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
    """Zero crossings of the true side at 50% duty, rising on EDGE + k * period, as cml_clock has them.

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


def jitter_source(name, period, stop, jitter):
    """PWL of the sine's delay in ps, one point a crossing, from seeded draws."""
    nominal = clock_crossings(period, stop)
    moved = clock_crossings(period, stop, jitter)
    points = [(0.0, 0.0)] + [(time, (shift) * 1e12) for time, shift in zip(nominal, moved - nominal) if time > 0]
    text = " ".join(f"{time:.6g} {value:.4f}" for time, value in points)
    return f"V{name} {name} 0 PWL({text})"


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


def bench_lines(words, stop, controls, duty=C5_DUTY, jitter=C5_JITTER):
    if not 0 < duty < 1 or not jitter >= 0:
        raise ValueError(f"5 GHz clock duty {duty} must lie between 0 and 1, and its jitter {jitter} s "
                         "must not be negative")
    lines = ["* supplies through the package"]
    for supply in ("vcc", "vdd"):
        lines += [f"V{supply} {supply}b 0 {{{supply}}}", f"Xp{supply} {supply}b {supply} package_path"]
    lines += ["", "* far-end supplies", "Vfcc vccf 0 {vcc}", "Vfdd vddf 0 {vdd}", "",
              "* reference and enable", "Iref 0 iref 50u", "Rref iref 0 1Meg", "Ven en 0 {vdd}", "",
              "* DAC, replica and comparator controls"]
    lines += [f"V{pin} {pin} 0 {{{level}*vdd}}" for pin, level in controls]

    lines += ["", "* CMOS clocks"]
    for name, frequency in CMOS_CLOCKS:
        lines.append(f"X{name} {' '.join(CLOCK_PINS[name])} cmos_clock freq={frequency:.6g} high={{vdd}} "
                     f"edge={EDGE:.6g} rise={CMOS_RISE:.6g}")

    lines += ["", "* CML clocks"]
    if jitter > 0:
        lines.append(jitter_source("c5jit", 1 / 5e9, stop, jitter))
    for name, frequency in CML_CLOCKS:
        clock_duty, jitter_node = (duty, "c5jit" if jitter > 0 else "0") if name == "c5" else (0.5, "0")
        lines.append(f"X{name} {' '.join(CLOCK_PINS[name])} {jitter_node} cml_clock freq={frequency:.6g} "
                     f"mid={{{CML_MIDDLE}}} amp={CML_AMPLITUDE:g} edge={EDGE:.6g} duty={clock_duty:g}")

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
    return parents + [ROOT / "channel" / "host_channel.spice", SOURCES]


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
    compared = CHECK_WORDS * WORD_BITS
    sent = bits[first:first + compared]
    start = launch_time(SETTLE_WORDS)
    count = int((time[-1] - start - UI) / UI)

    def check_at(phase):
        received = measure.sample_bits(time, far, UI, phase, start, count)
        return measure.compare_bits(bits, received, first, compared, EXPECTED_LATENCY_BITS, LATENCY_SPAN_BITS,
                                    POSITIONS)

    # coarse phase scan: the centre of the longest run of phases with the fewest errors
    checks = [check_at((step + 0.5) * UI / PHASE_STEPS) for step in range(PHASE_STEPS)]
    centre = best_phase([check.errors for check in checks])
    phase = (centre + 0.5) * UI / PHASE_STEPS
    latency = checks[centre].latency

    # eye on the aligned bits, one UI centred on the coarse phase
    eye_start = start + latency * UI + phase - UI / 2
    result = measure.eye(time, far, UI, eye_start, sent)

    # bits at the eye's best phase
    check = check_at((phase - UI / 2 + result.phase) % UI)

    # far-end centre over the compared bits, which moves while the channel still settles
    sample_start = start + latency * UI + (phase - UI / 2 + result.phase) % UI
    drift = measure.centre_drift(time, far, UI, sample_start, sent)

    # far-end mean over whole PRBS7 periods, from one word before the compared bits to the end of the run
    first_period = min(sample_start, time[-1] - prbs.PERIOD * UI) - WORD_BITS * UI
    periods = int((time[-1] - first_period - prbs.PERIOD * UI) / UI) + 1
    means = measure.period_means(time, far, UI, first_period, prbs.PERIOD, periods)

    supplies = [(column(names, data, "v(vccb)"), -column(names, data, "i(vvcc)")),
                (column(names, data, "v(vddb)"), -column(names, data, "i(vvdd)"))]
    inputs = []
    for pin, source in INPUT_PINS.items():
        pin_voltage = column(names, data, f"v({pin})")
        source_voltage = column(names, data, f"v({source})")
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
        **{f"bit_errors_at_{position}": errors for position, errors in enumerate(check.by_position)},
        "latency_bits": check.latency,
        "expected_latency_bits": EXPECTED_LATENCY_BITS,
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
        "latency_ns": (check.latency * UI + (phase - UI / 2 + result.phase) % UI) * 1e9,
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
                   | set(INPUT_PINS) | set(INPUT_PINS.values()))

    # Both the transistor lane and the model's fit run at the codes that training finds here.
    first = model_bench.cpu_seconds()
    swing_code, replica_code = trained_codes(header, cells, folder / "loop")
    bias = decks.lane_bias(swing_code, replica_code)
    loop_cpu = model_bench.cpu_seconds() - first

    # The model's data-path fit needs only block runs, so it runs beside the transient in a second process.
    fit_folder = folder / "model"
    fit_folder.mkdir(exist_ok=True)
    command = fit_command(fit_folder, bias)

    def transient():
        controls = control_levels(bias.swing_code, bias.replica_code, (bias.code_a, bias.code_b))
        bench = bench_lines(words, stop, controls)

        before = model_bench.cpu_seconds()
        state = start_state(folder, header, cells, includes, bench)
        netlists = [cells, *includes]
        active = {net for device in lane_devices(netlists, ACTIVE_MODELS) for net in device[1:]}
        resistive = {net for device in lane_devices(netlists, ("rppd",), 3) for net in device[1:3]}
        top = next(path for path in includes if Path(path).name == "lane_top.spice")
        start = spice.nodesets(settable(state, resistive, active, source_nodes(bench, Path(top).read_text())))
        deck = write_deck(folder / "lane.sp", header, cells, includes, bench,
                          f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}", saves, start, solver=LANE_OPTIONS)
        log_text = spice.run(deck)
        cpu = model_bench.cpu_seconds() - before

        figures = analyse(folder / "lane.raw", deck.read_text(), log_text, words, stop, devices)
        figures["cpu_seconds_per_ns"] = cpu / (stop * 1e9)
        figures["swing_code"] = bias.swing_code
        figures["replica_code"] = bias.replica_code
        figures["c5_duty"] = C5_DUTY
        figures["c5_jitter_ps"] = C5_JITTER * 1e12
        return figures

    figures, lane_cpu, fit_cpu = beside(command, fit_folder / "fit.log", transient)
    fit = json.loads((fit_folder / FIT_FIGURES).read_text())
    figures.update(comparison(fit, figures["eye_height_mv"], bias))
    figures["loop_cpu_seconds"] = loop_cpu
    figures["lane_process_cpu_seconds"] = loop_cpu + lane_cpu
    figures["fit_process_cpu_seconds"] = fit_cpu
    figures["cpu_seconds"] = loop_cpu + lane_cpu + fit_cpu
    return figures


def beside(command, log, work):
    """work() while command runs in a second process: (work's result, its CPU, the command's CPU).

    The command's CPU is what its wait adds to the children's usage, its own ngspice runs included.
    A failure of either side fails the whole, and a failed work() stops the command first.
    """
    before = model_bench.cpu_seconds()
    with open(log, "w") as out:
        other = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    try:
        result = work()
    except BaseException:
        other.terminate()
        other.wait()
        raise
    middle = model_bench.cpu_seconds()
    code = other.wait()
    after = model_bench.cpu_seconds()
    if code != 0:
        raise spice.SimulationError(f"{' '.join(str(part) for part in command[1:])} exited {code} (see {log})")
    return result, middle - before, after - middle


FIT_FIGURES = "fit.json"


def fit_command(folder, bias):
    """The second process: `lane.py fit DIR SWING REPLICA CODE_A CODE_B`."""
    codes = (bias.swing_code, bias.replica_code, bias.code_a, bias.code_b)
    return [sys.executable, str(Path(__file__).resolve()), "fit", str(folder), *(str(code) for code in codes)]


def fit(header, cells, folder, bias):
    """The model's data path fitted at this corner and bias, and its far-end eye on the lane's compared bits."""
    stop = stop_time()
    bits = sent_bits(lane_words(int(stop / WORD) + 3))
    fitted, figures, _ = model_bench.characterise(header, cells, folder, bias)
    height = model_bench.lane_eye(fitted, bits, SETTLE_WORDS * WORD_BITS, CHECK_WORDS * WORD_BITS)
    return {**figures, "model_eye_height_mv": height}


def comparison(fit_figures, transistor_eye_mv, bias):
    """Model figures with the model's eye error against the transistor eye.

    The fit must carry the codes of the lane deck, so a fit at another bias fails here.
    """
    figures = dict(fit_figures)
    for name, code in bias.as_dict().items():
        if figures.get(name) != code:
            raise ValueError(f"the model was fitted at {name} {figures.get(name)}, the lane runs {code}")
    figures["model_eye_error_pct"] = model_bench.model.eye_error_pct(figures["model_eye_height_mv"], transistor_eye_mv)
    return figures


def trained_codes(header, cells, folder):
    """Swing and replica codes that the real logic settles on against the loop plant of this corner."""
    temp_c, vcc, vdd = model_bench.corner_conditions()
    params, _, _, _ = plant_fit.characterise(header, cells, folder / "plant", temp_c, vcc, vdd, slopes=False)
    trained = drift.train(params, int(os.environ.get("SIGNOFF_SEED") or 0), folder / "train")
    if trained["cal_fail"] or not trained["cal_done"]:
        raise ValueError(f"calibration failed on the plant of this corner, trips {trained['trips']}")
    return trained["swing_code"], trained["replica_code"]


def checked_figures(names, work, faults):
    """work(*values of the environment names), or None after an error on stderr.

    A missing name, one of faults, or a figure that is not finite is an error.
    """
    try:
        values = [os.environ[name] for name in names]
    except KeyError as missing:
        print(f"error: {missing} not set", file=sys.stderr)
        return None
    try:
        figures = work(*values)
    except faults as fault:
        print(f"error: {fault}", file=sys.stderr)
        return None
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return None
    return figures


def fit_main(folder, codes):
    # A stop from the lane process must reach the running ngspice, which subprocess kills on an
    # exception while it waits.
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(1))

    def work(header, cells):
        if len(codes) != 4:
            raise ValueError(f"the fit takes four codes, got {len(codes)}")
        return fit(header, cells, Path(folder), decks.Bias(*(int(code) for code in codes)))

    figures = checked_figures(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"), work,
                              (spice.SimulationError, ModelError, ValueError, OSError))
    if figures is None:
        return 1
    (Path(folder) / FIT_FIGURES).write_text(json.dumps(figures, indent=1))
    return 0


def main():
    figures = checked_figures(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"),
                              lambda header, cells, folder: run(folder, header, cells, includes_of_project()),
                              (spice.SimulationError, ModelError, ValueError, OSError, KeyError))
    if figures is None:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["fit"] and len(sys.argv) >= 3:
        sys.exit(fit_main(sys.argv[2], sys.argv[3:]))
    sys.exit(main())
