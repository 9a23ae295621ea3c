"""CMOS serialiser tree with its level shifters, driven by PRBS7 words."""
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enspex import spice  # noqa: E402

WORD_PERIOD = 3.2e-9
SLOT = 0.8e-9
FIRST_EDGE = 2.0e-9
WORD_LAUNCH = 0.6e-9
FIRST_LAUNCH = FIRST_EDGE + WORD_LAUNCH - WORD_PERIOD
CAPTURE_AFTER = 0.4e-9
WORDS = 10
SKIP_WORDS = 2
STREAMS = 8
STEP = 5e-12
RAMP = 0.2e-9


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


def compare_streams(time, diffs, slots, skip_words=SKIP_WORDS):
    """Bit errors, bits compared and glitches of the differential streams against the slots."""
    errors = 0
    checked = 0
    glitches = 0
    for s in range(STREAMS):
        times = np.array([start + CAPTURE_AFTER for n, j, start, bits in slots if n >= skip_words])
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

BIAS = "XBIAS iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 en vload vddb 0 bias_gen"


def deck_text(header, netlist, data, vdd, settled, stop, table):
    lines = ["cmos_tree bench", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'netlists' / 'cmos_tree.spice'}", ""]
    lines += ["* supplies, reference and enable",
              "* The operating point is taken with the tree's vdd at zero, which then ramps up. With vdd",
              "* up, ngspice finds no operating point for the bistable latches at every corner. bias_gen",
              "* has its own vdd, up from the start, because its NMOS lines took over 10 ns to settle",
              "* from the vdd-off floor at ss_hot.",
              "vcc vcc 0 {vcc}", "vload vload 0 {vcc}",
              f"vdd vdd 0 PWL(0 0 {RAMP:.4e} {{vdd}})", "vddb vddb 0 {vdd}",
              "iref 0 iref 50u", "rref iref 0 1Meg", "ven en 0 {vdd}", "", "* bias lines, on the load supplies", BIAS, ""]

    lines.append("* clocks, rising at 2 ns")
    half = 25e-12
    for name, period, start_high in (("ck312", 3.2e-9, True), ("ck625", 1.6e-9, False)):
        first = (FIRST_EDGE - half) % (period / 2)
        width = period / 2 - 50e-12
        true_levels = ("{vdd}", "0") if start_high else ("0", "{vdd}")
        comp_levels = true_levels[::-1]
        lines.append(f"v{name} {name}_s 0 PULSE({true_levels[0]} {true_levels[1]} {first:.4e} 50p 50p {width:.4e} {period:.4e})")
        lines.append(f"v{name}b {name}b_s 0 PULSE({comp_levels[0]} {comp_levels[1]} {first:.4e} 50p 50p {width:.4e} {period:.4e})")
        lines.append(f"r{name} {name}_s {name} 50")
        lines.append(f"r{name}b {name}b_s {name}b 50")
    lines.append("")

    lines.append("* word bits")
    for k in range(32):
        lines.append(f"vw{k} w{k}_s 0 PWL({word_pwl(data[:, k], vdd, FIRST_LAUNCH, WORD_PERIOD)})")
        lines.append(f"rw{k} w{k}_s w{k} 50")
    lines.append("")

    ports = " ".join(f"w{k}" for k in range(32))
    outs = " ".join(f"qp{s} qn{s}" for s in range(STREAMS))
    lines += ["* tree", f"XDUT {ports} ck312 ck312b ck625 ck625b {outs} ib_lvl vcc vdd 0 cmos_tree", ""]

    lines += ["* 8:4 input latches on their own supply, with their clock buffer"]
    period = 1 / 1.25e9
    edge = 60e-12
    shape = f"{(FIRST_EDGE - edge / 2) % period:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e}"
    lines += [f"vc1p c1p_s vload PULSE(-0.55 -0.15 {shape})",
              f"vc1n c1n_s vload PULSE(-0.15 -0.55 {shape})",
              "rc1p c1p_s c1p 50", "rc1n c1n_s c1n 50",
              "XCK1 c1p c1n k1p k1n ib_clk vload vdd 0 clk_ef",
              "XCWKP k1p 0 cparasitic c=30f", "XCWKN k1n 0 cparasitic c=30f"]
    for s in range(STREAMS):
        lines.append(f"XLOAD{s} qp{s} qn{s} k1p k1n lp{s} ln{s} ib_tree vload vdd 0 cml_latch itail=0.3m")
    lines.append("")

    probes = [f"v(qp{s}) v(qn{s})" for s in range(STREAMS)]
    probes += ["v(ck625)", "v(ck625b)", "v(ck312)", "v(ck312b)"]
    probes += [f"v(xdut.s16_{t})" for t in range(16)]
    for s in range(STREAMS):
        probes += [f"v(xdut.s8_{s})", f"v(xdut.s8b_{s})", f"v(xdut.xlvl_{s}.ep)", f"v(xdut.xlvl_{s}.en)",
                   f"v(xdut.xlvl_{s}.tail)", f"v(xdut.xlvl_{s}.vb)"]
    lines += [f".tran {STEP:.4e} {stop:.4e}", ".control", "run",
              f"wrdata {table} " + " ".join(probes),
              f"meas tran idd avg i(vdd) from={settled:.4e} to={settled + 2 * WORD_PERIOD:.4e}",
              f"meas tran icc avg i(vcc) from={settled:.4e} to={settled + 2 * WORD_PERIOD:.4e}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
        instances = len(re.findall(rf"^\s*X\S+\s.*\s{name}\s*$", text, re.MULTILINE))
        total += instances * len(device.findall(Path(path).read_text()))
    return total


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
    table = folder / "cmos_tree.txt"
    deck = folder / "cmos_tree.sp"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck.write_text(deck_text(header, netlist, data, vdd, settled, stop, table.name))
    log = spice.run(deck)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime - usage.ru_utime - usage.ru_stime
    currents = spice.measures(log, ["idd", "icc"])

    time, wave = spice.read_wrdata(table, 2 * STREAMS + 4 + 16 + 6 * STREAMS)
    diffs = wave[:, 0:2 * STREAMS:2] - wave[:, 1:2 * STREAMS:2]
    ck625, ck312 = wave[:, 2 * STREAMS], wave[:, 2 * STREAMS + 2]
    stream16 = wave[:, 2 * STREAMS + 4:2 * STREAMS + 20]
    shifter = wave[:, 2 * STREAMS + 20:].reshape(time.size, STREAMS, 6)

    # bit check
    errors, checked, glitches = compare_streams(time, diffs, slots)
    show("stream_errors", errors)
    show("bits_checked", checked)
    show("stream_glitches", glitches)

    # launch to output delays
    edges625, _ = crossings(time, ck625, vdd / 2)
    out_delays = []
    for s in range(STREAMS):
        at, _ = crossings(time, diffs[:, s])
        out_delays.append(launch_delays(edges625, at[at > settled]))
    out_delays = np.concatenate(out_delays)
    show("delay_min_ps", np.min(out_delays) * 1e12)
    show("delay_max_ps", np.max(out_delays) * 1e12)

    edges312, _ = crossings(time, ck312, vdd / 2)
    mid_delays = []
    for t in range(16):
        at, _ = crossings(time, stream16[:, t], vdd / 2)
        mid_delays.append(launch_delays(edges312, at[at > settled]))
    mid_delays = np.concatenate(mid_delays)
    show("delay_32to16_min_ps", np.min(mid_delays) * 1e12)
    show("delay_32to16_max_ps", np.max(mid_delays) * 1e12)

    # levels at the capture instants
    late_window = time > settled
    capture = np.array([start + CAPTURE_AFTER for n, j, start, bits in slots if n >= SKIP_WORDS])
    sides = np.stack([sample(time, wave[:, k], capture) for k in range(2 * STREAMS)])
    high = np.maximum(sides[0::2], sides[1::2])
    low = np.minimum(sides[0::2], sides[1::2])
    show("swing_min_mv", np.min(high - low) * 1e3)
    show("swing_max_mv", np.max(high - low) * 1e3)
    show("high_drop_max_mv", np.max(vcc - high) * 1e3)

    # crossing level of each stream against its own common mode
    offsets = []
    for s in range(STREAMS):
        stream_high, stream_low = np.median(high[s]), np.median(low[s])
        offsets.append(crossing_offsets(time[late_window], wave[late_window, 2 * s], wave[late_window, 2 * s + 1],
                                        stream_high, stream_low))
    offsets = np.concatenate(offsets)
    show("cross_offset_min_mv", np.min(offsets) * 1e3)
    show("cross_offset_max_mv", np.max(offsets) * 1e3)

    # level shifter device stress
    late = time > settled
    cascode = [cascode_stress(shifter[late, s], wave[late, 2 * s], wave[late, 2 * s + 1]) for s in range(STREAMS)]
    show("lvl_nmos_max_v", max(switch_stress(shifter[late, s]) for s in range(STREAMS)))
    show("lvl_npn_vce_max_v", max(vce for vce, vbc in cascode))
    show("lvl_npn_vbc_max_v", max(vbc for vce, vbc in cascode))

    # supplies and cost
    show("idd_ma", -currents["idd"] * 1e3)
    show("icc_ma", -currents["icc"] * 1e3)
    show("mos_count", mos_count({"ser_slice": ROOT / "cells" / "ser_slice.spice",
                                 "lvl_up": ROOT / "cells" / "lvl_up.spice"},
                                ROOT / "netlists" / "cmos_tree.spice"))
    show("cpu_s", cpu)
    show("cpu_per_ns_s", cpu / (stop * 1e9))
    return 0 if errors == 0 and glitches == 0 else 1


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
