"""CMOS serialiser tree with its level shifters, driven by PRBS7 words."""
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from enspex import measure as lane_measure  # noqa: E402
from enspex import spice, timing  # noqa: E402
import cml_measure  # noqa: E402

WORD_PERIOD = 3.2e-9
SLOT = 0.8e-9
FIRST_EDGE = 2.0e-9
WORD_LAUNCH = 0.6e-9
FIRST_LAUNCH = FIRST_EDGE + WORD_LAUNCH - WORD_PERIOD
WORDS = 10
SKIP_WORDS = 2
STREAMS = 8
STEP = 5e-12


class CheckError(RuntimeError):
    pass


# stimulus

def prbs7(count, state=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1, in the order they are sent."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def words(count):
    """count words of 32 bits, bit k of a word sent k-th."""
    return prbs7(32 * count).reshape(count, 32)


def word_pwl(bits, vdd, launch, period, edge=80e-12):
    """PWL points of one word bit, whose value n is launched at launch + n period."""
    points = [(0.0, bits[0] * vdd)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = launch + n * period
            points.append((centre - edge / 2, bits[n - 1] * vdd))
            points.append((centre + edge / 2, bits[n] * vdd))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def expected_streams(data):
    """Bit and slot start of every stream slot: stream s carries bits s, s+8, s+16, s+24 of each word."""
    count = data.shape[0]
    slots = []
    for n in range(count):
        for j in range(4):
            # launching ck312 edge, 32:16 capture half a word later, 16:8 capture a slot after that
            start = FIRST_LAUNCH - WORD_LAUNCH + WORD_PERIOD / 2 + SLOT + WORD_PERIOD * n + SLOT * j
            slots.append((n, j, start, data[n, [s + 8 * j for s in range(STREAMS)]]))
    return slots


# waveform measures

def crossings(time, wave, level=0.0):
    """Times where wave crosses level, by linear interpolation, with the direction (+1 rising)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.size < 2 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise CheckError("waveform is empty, uneven or not finite")
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), np.where(v1 > v0, 1, -1)


def sample(time, wave, at):
    """Wave interpolated at the times in at."""
    time = np.asarray(time, dtype=float)
    if np.min(at) < time[0] or np.max(at) > time[-1]:
        raise CheckError("sample time outside the waveform")
    return np.interp(at, time, wave)


def launch_delays(edges, events):
    """Delay from the latest clock edge at or before each event; an event before every edge fails."""
    edges = np.sort(np.asarray(edges, dtype=float))
    events = np.asarray(events, dtype=float)
    if edges.size == 0 or events.size == 0:
        raise CheckError("no clock edge or no data crossing")
    place = np.searchsorted(edges, events, side="right") - 1
    if np.any(place < 0):
        raise CheckError("data crossing before the first clock edge")
    return events - edges[place]


def capture_times(slots, edges, skip_words=SKIP_WORDS):
    """Capture instant of each compared slot: the first capture edge after half the slot.

    The 8:4 latches close on the 1.25 GHz edge that ends the slot, so an instant before half
    the slot, or a slot without one, fails.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    starts = np.array([start for n, j, start, bits in slots if n >= skip_words])
    place = np.searchsorted(edges, starts + SLOT / 2)
    if starts.size == 0 or np.any(place >= edges.size):
        raise CheckError("a compared slot has no capture edge")
    found = edges[place]
    if np.any(found > starts + 1.5 * SLOT):
        raise CheckError("a compared slot has no capture edge within it")
    return found


def compare_streams(time, diffs, slots, captures, skip_words=SKIP_WORDS):
    """Bit errors, bits compared and glitches of the differential streams against the slots,
    sampled at the capture instants of the compared slots."""
    errors = 0
    checked = 0
    glitches = 0
    for s in range(STREAMS):
        times = np.asarray(captures, dtype=float)
        want = np.array([bits[s] for n, j, start, bits in slots if n >= skip_words])
        got = (sample(time, diffs[:, s], times) > 0).astype(int)
        errors += int(np.sum(got != want))
        checked += want.size
        window = (time >= times[0]) & (time <= times[-1])
        crossed, _ = crossings(time[window], diffs[window, s])
        glitches += max(0, crossed.size - int(np.sum(want[1:] != want[:-1])))
    return errors, checked, glitches


def crossing_offsets(time, positive, negative, high, low):
    """Level of the two sides where they cross, less their common mode (high + low) / 2.

    A positive offset means both sides are above the common mode at the crossing, so both are
    briefly high at each edge.
    """
    finite(time, positive, negative)
    if not high > low:
        raise CheckError("high level must exceed low level")
    at, _ = crossings(time, np.asarray(positive) - np.asarray(negative))
    if at.size == 0:
        raise CheckError("the two sides never cross")
    return sample(time, positive, at) - (high + low) / 2


# deck

BIAS = "XBIAS iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 sink_line en vcc vdd 0 bias_gen"
CMOS_CLOCKS = (("ck312", "312.5meg"), ("ck625", "625meg"))
MAX_WARNINGS = 100000

# the 8:4 stage of the CML tree, which loads the level shifters in the lane
LOAD = ["XCK1 c1n c1p k1p k1n ib_clk vcc_load vdd 0 clk_ef",
        "XCWKP k1p 0 cparasitic c=30f", "XCWKN k1n 0 cparasitic c=30f"]
LOAD += [f"XM{m} qp{m} qn{m} qp{m + 4} qn{m + 4} k1p k1n m{m}p m{m}n ib_tree vcc_load vdd 0 cml_mux2 ilatch=0.3m isel=0.4m"
         for m in range(4)]
LOAD += [f"XCWM{m}{side} m{m}{side} 0 cparasitic c=8f" for m in range(4) for side in "pn"]


def deck_lines(data, vdd, vdd_on=True, load=True):
    """Bench lines: supplies through the package, bias, the lane's clock sources, words, tree and load.

    The start decks take vdd off (vdd_on) or leave the 8:4 stage out (load).
    """
    lines = ["* supplies through the package, with the lane's decoupling",
             "Vvcc vccp 0 {vcc}", "Xpvcc vccp vcc package_path",
             f"Vvdd vddp 0 {'{vdd}' if vdd_on else 0}", "Xpvdd vddp vdd package_path",
             "Xdecap vcc vdd 0 decoupling",
             "Vtree_cc vcc vcc_tree 0", "Vtree_dd vdd vdd_tree 0", "Vload_cc vcc vcc_load 0", "",
             "* reference and enable", "iref 0 iref 50u", "rref iref 0 1Meg", "ven en 0 {vdd}", "",
             "* bias lines", BIAS, "", "* clocks, rising at 2 ns"]
    for name, frequency in CMOS_CLOCKS:
        lines.append(f"X{name} {name} {name}b cmos_clock freq={frequency} high={{vdd}} edge=2n rise=60p")
    lines += ["Xc1 c1p c1n 0 cml_clock freq=1.25g mid={vcc-0.35} amp=0.2 edge=2n", "", "* word bits"]
    for k in range(32):
        lines.append(f"vw{k} w{k}_s 0 PWL({word_pwl(data[:, k], vdd, FIRST_LAUNCH, WORD_PERIOD)})")
        lines.append(f"rw{k} w{k}_s w{k} 50")
    ports = " ".join(f"w{k}" for k in range(32))
    outs = " ".join(f"qp{s} qn{s}" for s in range(STREAMS))
    lines += ["", "* tree", f"XDUT {ports} ck312 ck312b ck625 ck625b {outs} ib_lvl vcc_tree vdd_tree 0 cmos_tree", ""]
    if load:
        lines += ["* 8:4 stage with its clock buffer"] + LOAD
    return lines


def deck_head(header, netlist):
    lines = ["cmos_tree bench", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in INCLUDES]
    return lines + ["", f".option warn=1 maxwarns={MAX_WARNINGS}", ""]


def start_state(folder, header, netlist, data, vdd):
    """Nodesets for the bench's operating point, out of two operating points that converge.

    The tree's latches are bistable, and from zero ngspice finds no operating point of the whole
    bench, so the CML side is taken with vdd off and the tree from a bench without the 8:4 stage.
    """
    state = {}
    for name, vdd_on, load in (("start_vdd_off", False, True), ("start_no_load", True, False)):
        deck = folder / f"{name}.sp"
        lines = deck_head(header, netlist) + deck_lines(data, vdd, vdd_on, load)
        lines += ["", ".control", "op", f"write {name}.raw", ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck)
        found = spice.node_voltages(folder / f"{name}.raw")
        if not found:
            raise CheckError(f"{name} wrote no node voltages")
        state.update(found)
    return spice.nodesets(state)


def deck_text(header, netlist, data, vdd, settled, stop, saves, raw, start=()):
    lines = deck_head(header, netlist) + deck_lines(data, vdd) + [""] + list(start)
    lines += ["", ".control", "save " + " ".join(saves), f"tran {STEP:.4e} {stop:.4e}",
              f"meas tran idd avg i(vtree_dd) from={settled:.4e} to={settled + 2 * WORD_PERIOD:.4e}",
              f"meas tran icc avg i(vtree_cc) from={settled:.4e} to={settled + 2 * WORD_PERIOD:.4e}",
              f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


INCLUDES = [ROOT / "benches" / "sources.spice", ROOT / "netlists" / "decoupling.spice",
            ROOT / "netlists" / "cml_mux2.spice", ROOT / "netlists" / "cmos_tree.spice"]


def deck_devices(netlist, data, vdd, models):
    """Devices of the given models in the bench, in ngspice's flat names."""
    text = "\n".join(Path(path).read_text() for path in [netlist] + INCLUDES)
    top = "\n".join(line for line in deck_lines(data, vdd) if line.upper().startswith("X"))
    return lane_measure.mos_devices(text + "\n" + top + "\n", models=models)


def finite(*arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise CheckError("waveform is empty or not finite")


def switch_stress(nodes):
    """Largest terminal-to-terminal voltage of the lvl_up switch pair, tail and bleeds.

    nodes holds d, db, ep, en, tail and vb against time; sources and bulks are at tail or vss.
    """
    finite(nodes)
    d, db, ep, en, tail, _ = (nodes[:, k] for k in range(6))
    pairs = [en - d, ep - db, en - tail, ep - tail, d - tail, db - tail, en, ep, d, db, tail]
    return float(max(np.max(np.abs(x)) for x in pairs))


def cascode_stress(nodes, qp, qn):
    """Largest Vce and largest terminal Vbc of the two lvl_up cascodes (qp over ep, qn over en)."""
    finite(nodes, qp, qn)
    _, _, ep, en, _, vb = (nodes[:, k] for k in range(6))
    vce = max(np.max(qp - ep), np.max(qn - en))
    vbc = max(np.max(vb - qp), np.max(vb - qn))
    return float(vce), float(vbc)


def mos_count(cells, tree):
    """sg13_lv devices in the tree: its own plus those of every cell instance."""
    device = re.compile(r"^\s*X\S+\s.*\bsg13_lv_[np]mos\b", re.MULTILINE | re.IGNORECASE)
    text = Path(tree).read_text()
    total = len(device.findall(text))
    for name, path in cells.items():
        instances = len(re.findall(rf"^\s*X\S+\s.*\s{name}(\s+\w+=\S+)*\s*$", text, re.MULTILINE))
        total += instances * len(device.findall(Path(path).read_text()))
    return total


def boundary(time, data, clock, data_level, clock_level, edge, start, stop):
    """Least setup and hold over several data nodes captured by one clock node."""
    return timing.least(timing.capture_margins(time, wave, clock, data_level, clock_level, edge, start, stop)
                        for wave in data)


def edge_delays(time, clock, wave, level, start=0.0):
    """Delays of the rising and of the falling crossings of wave after start, each from the latest
    clock crossing before it."""
    edges, _ = crossings(time, clock, level)
    at, direction = crossings(time, wave, level)
    late = at > start
    return launch_delays(edges, at[late & (direction > 0)]), launch_delays(edges, at[late & (direction < 0)])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])

    data = words(WORDS)
    slots = expected_streams(data)
    stop = slots[-1][2] + SLOT + 0.1e-9
    settled = min(start for n, j, start, bits in slots if n == SKIP_WORDS) - SLOT / 2
    last = slots[-1][2] + SLOT
    npn = deck_devices(netlist, data, vdd, ("npn13g2",))
    mos = deck_devices(netlist, data, vdd, ("sg13_lv_nmos", "sg13_lv_pmos"))
    nodes = sorted(({net for _, c, _, e, _ in npn for net in (c, e)} | {net for device in mos for net in device[1:]}
                    | {"ck312", "ck625", "k1p", "k1n"} | {f"w{k}" for k in range(32)}
                    | {f"qp{s}" for s in range(STREAMS)} | {f"qn{s}" for s in range(STREAMS)}
                    | {f"xdut.s16_{t}" for t in range(16)} | {f"xdut.{name}" for name in ("c312", "c312b", "c625", "c625b")}
                    | {f"xdut.xlvl_{s}.vb" for s in range(STREAMS)}) - {"0"})
    saves = ["i(vtree_dd)", "i(vtree_cc)"] + [f"v({net})" for net in nodes]
    saves += [f"@q.{name}.qnpn13g2[vbc]" for name, *_ in npn]
    raw = folder / "cmos_tree.raw"
    deck = folder / "cmos_tree.sp"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = start_state(folder, header, netlist, data, vdd)
    deck.write_text(deck_text(header, netlist, data, vdd, settled, stop, saves, raw.name, start))
    log = spice.run(deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime - usage.ru_utime - usage.ru_stime
    return report(folder, data, vdd, vcc, log, cpu, raw, npn, mos)


def report(folder, data, vdd, vcc, log, cpu, raw, npn, mos):
    """Figures of a finished run; 1 when a stream, glitch or device limit fails."""
    slots = expected_streams(data)
    stop = slots[-1][2] + SLOT + 0.1e-9
    settled = min(start for n, j, start, bits in slots if n == SKIP_WORDS) - SLOT / 2
    currents = spice.measures(log, ["idd", "icc"])

    names, table = lane_measure.read_ngspice_raw(raw)
    vectors = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = vectors.pop("time")
    if time[-1] < stop * (1 - 1e-6):
        raise CheckError(f"record ends at {time[-1]:.4g} s of {stop:.4g} s")

    def v(net):
        key = f"v({net})"
        if key not in vectors:
            raise CheckError(f"{key} not in the raw file")
        return vectors[key]

    diffs = np.stack([v(f"qp{s}") - v(f"qn{s}") for s in range(STREAMS)], axis=1)
    half = vdd / 2

    # bit check at the 8:4 capture instants
    edges, direction = crossings(time, v("k1p") - v("k1n"))
    capture = capture_times(slots, edges[direction < 0])
    errors, checked, glitches = compare_streams(time, diffs, slots, capture)
    show("stream_errors", errors)
    show("bits_checked", checked)
    show("stream_glitches", glitches)

    # clock buffers, source to slice pins
    for name, source in (("c312", "ck312"), ("c625", "ck625")):
        rise, fall = edge_delays(time, v(source), v(f"xdut.{name}"), half, settled)
        late = np.concatenate([rise, fall])
        show(f"clock_{name[1:]}_delay_min_ps", np.min(late) * 1e12)
        show(f"clock_{name[1:]}_delay_max_ps", np.max(late) * 1e12)

    # 32:16 outputs from their own clock pin, rising and falling apart
    rises, falls = [], []
    for t in range(16):
        rise, fall = edge_delays(time, v("xdut.c312"), v(f"xdut.s16_{t}"), half, settled)
        rises.append(rise)
        falls.append(fall)
    rises, falls = np.concatenate(rises), np.concatenate(falls)
    show("delay_32to16_rise_min_ps", np.min(rises) * 1e12)
    show("delay_32to16_rise_max_ps", np.max(rises) * 1e12)
    show("delay_32to16_fall_min_ps", np.min(falls) * 1e12)
    show("delay_32to16_fall_max_ps", np.max(falls) * 1e12)

    # 16:8 outputs from the 625 MHz source, and their edges, which the cml_tree bench copies
    launches, rise_times, fall_times = [], [], []
    for s in range(STREAMS):
        rise, fall = edge_delays(time, v("ck625"), v(f"xdut.s8_{s}"), half, settled)
        launches += [rise, fall]
        window = time > settled
        rising, falling = cml_measure.edge_times(time[window], v(f"xdut.s8_{s}")[window], 0.0, vdd)
        rise_times.append(rising)
        fall_times.append(falling)
    launches = np.concatenate(launches)
    show("delay_16to8_min_ps", np.min(launches) * 1e12)
    show("delay_16to8_max_ps", np.max(launches) * 1e12)
    show("edge_16to8_rise_ps", np.mean(np.concatenate(rise_times)) * 1e12)
    show("edge_16to8_fall_ps", np.mean(np.concatenate(fall_times)) * 1e12)

    # 16:8 through lvl_up, from the 625 MHz source
    edges625, _ = crossings(time, v("ck625"), half)
    out_delays = []
    for s in range(STREAMS):
        at, _ = crossings(time, diffs[:, s])
        out_delays.append(launch_delays(edges625, at[at > settled]))
    out_delays = np.concatenate(out_delays)
    show("delay_min_ps", np.min(out_delays) * 1e12)
    show("delay_max_ps", np.max(out_delays) * 1e12)

    # setup and hold at each boundary, at the capturing cell's own pins
    # Each window holds the captures of the compared words only, so no capture near the end of the
    # record counts its hold to the record's end.
    first_word = FIRST_LAUNCH + SKIP_WORDS * WORD_PERIOD
    last_word = FIRST_LAUNCH + (WORDS - 1) * WORD_PERIOD + 0.75 * WORD_PERIOD
    last_slot = slots[-1][2] + SLOT / 2
    words_in = boundary(time, [v(f"w{k}") for k in range(32)], v("xdut.c312b"), half, half, +1, first_word, last_word)
    mid = boundary(time, [v(f"xdut.s16_{t}") for t in range(16)], v("xdut.c625b"), half, half, +1, settled, last_slot)
    handoff = boundary(time, diffs.T, v("k1p") - v("k1n"), 0.0, 0.0, -1, settled, last_slot)
    for name, margins in (("word_to_32", words_in), ("32_to_16", mid), ("16_to_84", handoff)):
        show(f"setup_{name}_ps", margins.setup * 1e12)
        show(f"hold_{name}_ps", margins.hold * 1e12)

    # levels at the capture instants
    late_window = time > settled
    sides = np.stack([sample(time, v(f"q{side}{s}"), capture) for s in range(STREAMS) for side in "pn"])
    high = np.maximum(sides[0::2], sides[1::2])
    low = np.minimum(sides[0::2], sides[1::2])
    show("swing_min_mv", np.min(high - low) * 1e3)
    show("swing_max_mv", np.max(high - low) * 1e3)
    show("high_drop_max_mv", np.max(vcc - high) * 1e3)

    # crossing level of each stream against its own common mode
    offsets = []
    for s in range(STREAMS):
        stream_high, stream_low = np.median(high[s]), np.median(low[s])
        offsets.append(crossing_offsets(time[late_window], v(f"qp{s}")[late_window], v(f"qn{s}")[late_window],
                                        stream_high, stream_low))
    offsets = np.concatenate(offsets)
    show("cross_offset_min_mv", np.min(offsets) * 1e3)
    show("cross_offset_max_mv", np.max(offsets) * 1e3)

    # device limits after the supplies settle: every sg13_lv and npn13G2 in the bench
    late = time > settled
    shifter = [np.stack([v(f"xdut.s8_{s}"), v(f"xdut.s8b_{s}"), v(f"xdut.xlvl_{s}.ep"), v(f"xdut.xlvl_{s}.en"),
                         v(f"xdut.xlvl_{s}.tail"), v(f"xdut.xlvl_{s}.vb")], axis=1)[late] for s in range(STREAMS)]
    cascode = [cascode_stress(shifter[s], v(f"qp{s}")[late], v(f"qn{s}")[late]) for s in range(STREAMS)]
    show("lvl_nmos_max_v", max(switch_stress(shifter[s]) for s in range(STREAMS)))
    show("lvl_npn_vce_max_v", max(vce for vce, vbc in cascode))
    show("lvl_npn_vbc_max_v", max(vbc for vce, vbc in cascode))
    stress = cml_measure.npn_stress(time, vectors, npn, settled)
    warned = lane_measure.npn_overstress(log, MAX_WARNINGS)
    lv_nodes = {net: vectors[f"v({net})"][late] for device in mos for net in device[1:] if net != "0"}
    lv_stressed = lane_measure.mos_overstress(time[late], lv_nodes, mos)
    show("npn_checked", stress["count"])
    show("npn_vce_max_v", stress["vce_max"])
    show("npn_vbc_internal_max_v", stress["vbc_max"])
    show("npn_kit_warnings", len(warned))
    show("lv_checked", len(mos))
    show("lv_overstressed", len(lv_stressed))
    print(f"# largest Vce {stress['vce_device']}, largest internal Vbc {stress['vbc_device']}", file=sys.stderr)
    for name in lv_stressed:
        print(f"# sg13_lv past 1.32 V: {name}", file=sys.stderr)

    # supplies and cost
    show("idd_ma", currents["idd"] * 1e3)
    show("icc_ma", currents["icc"] * 1e3)
    show("mos_count", mos_count({"ser_slice": ROOT / "cells" / "ser_slice.spice",
                                 "lvl_up": ROOT / "cells" / "lvl_up.spice"},
                                ROOT / "netlists" / "cmos_tree.spice"))
    show("cpu_s", cpu)
    show("cpu_per_ns_s", cpu / (stop * 1e9))
    failed = (errors or glitches or warned or lv_stressed or stress["vce_max"] > 1.6 or stress["vbc_max"] > 0.5)
    return 1 if failed else 0


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
