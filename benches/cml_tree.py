"""CML 8:1 tree at 10 Gb/s: PRBS7 on eight 1.25 Gb/s streams from lvl_up, output checked bit by bit."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from enspex import measure as lane_measure  # noqa: E402
from enspex import spice, timing  # noqa: E402
from enspex.prbs import prbs7  # noqa: E402
import cml_measure as measure  # noqa: E402

UNIT = 100e-12
SLOT = 800e-12
EDGE_T0 = 2e-9
MAX_WARNINGS = 100000
TREE_PORTS = (" ".join(f"ap{index} an{index}" for index in range(8))
              + " c1p c1n c2p c2n c5p c5n qp qn ib_tree ib_clk vcc_tree vdd 0")
CLOCKS = [("c1", "1.25g"), ("c2", "2.5g"), ("c5", "5g")]
INCLUDES = [ROOT / "benches" / "sources.spice", ROOT / "netlists" / "decoupling.spice",
            ROOT / "netlists" / "cml_mux2.spice", ROOT / "netlists" / "cml_tree.spice"]

# The streams come from eight lvl_up stages whose inputs switch as the 16:8 slice outputs do, both
# sides starting together and rising faster than they fall, so they cross above vdd/2. Half the
# 8:4 muxes (streams 0, 2, 4, 6) get the earliest launch and fastest edges of the cmos_tree bench
# over the four corners (ff_cold, first crossing 221 ps after the 625 MHz source edge, 36 and 55 ps
# from 20 to 80%), and the other half the latest and slowest (ss_hot, last crossing 531 ps, 68 and
# 107 ps), so the 8:4 margins hold with the CMOS side at any corner. Those figures are the schematic
# runs of commit 56fee18. Launch is where both sides start to move, and the edges run from 0 to 100%.
EARLY = (190e-12, 60e-12, 90e-12)
LATE = (440e-12, 115e-12, 180e-12)
FIRST_LAUNCH = EDGE_T0 - 2 * SLOT

# Bit n of the sequence leaves the 2:1 stage 1.8 ns + n x 100 ps after the first 625 MHz edge
# that launches streams into the 8:4 stage.
FIRST_WINDOW = FIRST_LAUNCH + 1.8e-9
SETTLE_BITS = 22
CHECKED_BITS = 140
SHIFTS = range(-3, 4)
STEP_MAX = "5p"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not set: {', '.join(missing)} (run through signoff sim)")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).exists():
            raise SystemExit(f"missing: {os.environ[name]}")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def launch(index):
    """Launch delay after the 625 MHz edges, rise and fall time of stream index."""
    return EARLY if index % 2 == 0 else LATE


def stream_points(bits, first, rise, fall):
    """PWL of the true input (0 or 1) of one lvl_up: slot k starts at first + k SLOT."""
    points = [(0.0, float(bits[0]))]
    for slot in range(1, len(bits)):
        if bits[slot] != bits[slot - 1]:
            start = first + slot * SLOT
            points.append((start, float(bits[slot - 1])))
            points.append((start + (rise if bits[slot] else fall), float(bits[slot])))
    return points


def stream_lines(index, bits):
    """lvl_up stage of stream index, its inputs switching as a 16:8 slice output does."""
    lines = []
    for name, levels in (("d", bits), ("db", [1 - bit for bit in bits])):
        delay, rise, fall = launch(index)
        points = stream_points(levels, FIRST_LAUNCH + delay, rise, fall)
        text = " ".join(f"{t:.4e} {{{v:g}*vdd}}" for t, v in points)
        lines.append(f"V{name}{index} {name}{index} 0 pwl({text})")
        lines.append(f"XW{name}{index} {name}{index} 0 cparasitic c=5f")
    lines.append(f"XLVL{index} d{index} db{index} ap{index} an{index} ib_lvl vcc_lvl vdd 0 lvl_up")
    lines += [f"XWA{side}{index} a{side}{index} 0 cparasitic c=10f" for side in "pn"]
    return lines


def bench_lines(sequence, load):
    """Supplies through the package, bias, the lane's clock sources, the streams, tree and load."""
    slots = len(sequence) // 8
    lines = [
        "* supplies through the package, with the lane's decoupling",
        "Vvcc vccp 0 {vcc}", "Xpvcc vccp vcc package_path",
        "Vvdd vddp 0 {vdd}", "Xpvdd vddp vdd package_path",
        "Xdecap vcc vdd 0 decoupling",
        "Vtree_cc vcc vcc_tree 0", "Vlvl_cc vcc vcc_lvl 0", "Vload_cc vcc vcc_load 0",
        "",
        "* reference and enable",
        "Iref 0 iref 50u",
        "Rref iref 0 1Meg",
        "Ven en 0 {vdd}",
        "",
        "* bias lines from bias_gen",
        "XBIAS iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 sink_line en vcc vdd 0 bias_gen",
        "",
        "* clocks, rising at 2 ns",
    ]
    lines += [f"X{name} {name}p {name}n 0 cml_clock freq={frequency} mid={{vcc-0.35}} amp=0.2 edge=2n"
              for name, frequency in CLOCKS]
    lines += ["", "* streams: stream s carries bits s, s+8, s+16, ..."]
    for index in range(8):
        lines += stream_lines(index, [sequence[8 * slot + index] for slot in range(slots)])
    lines += ["", "* tree", f"XT {TREE_PORTS} cml_tree", "", "* load"]
    return lines + [load]


LOAD = "XPRE qp qn prep pren ib_pre vcc_load vdd 0 tx_predriver"


def write_deck(folder, header, netlist, sequence, stop, saves):
    lines = ["* cml_tree PRBS7 at 10 Gb/s", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in INCLUDES]
    lines += [
        "",
        "* Gear, because with the trapezoidal rule the run stopped on a timestep at 0.31 ns in an npn",
        "* that was off and idle (ff MOS at 100 C on the low supplies).",
        f".option warn=1 maxwarns={MAX_WARNINGS} method=gear",
        "",
    ]
    lines += bench_lines(sequence, LOAD)
    lines += [
        "",
        ".control",
        "save " + " ".join(saves),
        f"tran 1p {stop:.4e} 0 {STEP_MAX}",
        f"meas tran icc_a avg i(vtree_cc) from=4n to={stop:.4e}",
        "write tree_soa.raw",
        ".endc",
        ".end",
    ]
    path = folder / "cml_tree.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def tree_devices(netlist, sequence, models):
    """Every device of the given models in the bench, with its nets in ngspice's flat names."""
    text = "\n".join(Path(path).read_text() for path in [netlist] + INCLUDES)
    top = "\n".join(line for line in bench_lines(sequence, LOAD) if line.upper().startswith("X"))
    return lane_measure.mos_devices(text + "\n" + top + "\n", models=models)


def boundary(time, vectors, data, clock, start, stop):
    """Least setup and hold of differential data pairs captured when a differential clock falls.

    data and clock are (true, complement) node names.
    """
    def pair(nodes):
        return vectors[f"v({nodes[0]})"] - vectors[f"v({nodes[1]})"]
    return timing.least(timing.capture_margins(time, pair(nodes), pair(clock), 0.0, 0.0, -1, start, stop)
                        for nodes in data)


def main():
    header, netlist, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)

    last_bit = SETTLE_BITS + CHECKED_BITS + max(SHIFTS)
    slots = last_bit // 8 + 3
    sequence = prbs7(8 * slots)
    stop = FIRST_WINDOW + (SETTLE_BITS + CHECKED_BITS + 2) * UNIT
    devices = tree_devices(netlist, sequence, ("npn13g2",))
    lv = tree_devices(netlist, sequence, ("sg13_lv_nmos", "sg13_lv_pmos"))
    clocks = [f"xt.k{rate}{side}" for rate in (1, 2, 5) for side in "pn"]
    nodes = sorted(({net for _, collector, _, emitter, _ in devices for net in (collector, emitter)}
                    | {net for device in lv for net in device[1:]} | set(clocks)
                    | {f"a{side}{index}" for side in "pn" for index in range(8)}
                    | {f"xt.{stage}{index}{side}" for stage, count in (("s", 4), ("u", 2)) for index in range(count)
                       for side in "pn"}) - {"0"})
    saves = ["v(qp)", "v(qn)", "i(vtree_cc)"] + [f"v({net})" for net in nodes]
    saves += [f"@q.{name}.qnpn13g2[vbc]" for name, *_ in devices]
    deck = write_deck(folder, header, netlist, sequence, stop, saves)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spice.run(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return report(folder, sequence, stop, text, cpu, devices, lv)


def report(folder, sequence, stop, text, cpu, devices, lv):
    """Figures of a finished run; 1 when a bit or a device limit fails."""
    current = spice.measures(text, ["icc_a"])

    names, table = lane_measure.read_ngspice_raw(folder / "tree_soa.raw")
    vectors = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = vectors.pop("time")
    if time[-1] < stop * (1 - 1e-6):
        raise SystemExit(f"record ends at {time[-1]:.4g} s of {stop:.4g} s")
    differential = vectors["v(qp)"] - vectors["v(qn)"]

    # eye centre, half a bit from the mean crossing
    start = FIRST_WINDOW + SETTLE_BITS * UNIT
    times, _ = measure.crossings(time, differential)
    phase = measure.eye_phase(times, UNIT, start)
    first = start + (phase + UNIT / 2) % UNIT
    received = measure.sample_bits(time, differential, UNIT, first, CHECKED_BITS)
    offsets = [SETTLE_BITS + shift for shift in SHIFTS]
    offset, errors = measure.align(received, sequence, offsets)

    # levels inside runs, edges between them
    values = np.interp(first + UNIT * np.arange(CHECKED_BITS), time, differential)
    run = np.r_[False, received[1:] == received[:-1]]
    highs = values[run & (received == 1)]
    lows = values[run & (received == 0)]
    if len(highs) < 5 or len(lows) < 5:
        raise SystemExit("too few runs to read the output levels")
    high, low = float(np.median(highs)), float(np.median(lows))
    window = time >= start
    rise, fall = measure.edge_times(time[window], differential[window], low, high)

    # setup and hold at each boundary, at the capturing latches' own pins
    # The window ends a slot and more before the record, so no capture counts its hold to the end.
    end = stop - SLOT - 0.2e-9
    hand_off = boundary(time, vectors, [(f"ap{k}", f"an{k}") for k in range(8)], ("xt.k1p", "xt.k1n"), start, end)
    quarter = boundary(time, vectors, [(f"xt.s{k}p", f"xt.s{k}n") for k in range(4)], ("xt.k2p", "xt.k2n"), start, end)
    half = boundary(time, vectors, [(f"xt.u{k}p", f"xt.u{k}n") for k in range(2)], ("xt.k5p", "xt.k5n"), start, end)

    # device limits, terminal Vce and internal Vbc of every npn in the bench, sg13_lv terminals
    time_axis = time
    stress = measure.npn_stress(time_axis, vectors, devices, 0.0)
    warned = lane_measure.npn_overstress(text, MAX_WARNINGS)
    lv_nodes = {net: vectors[f"v({net})"] for device in lv for net in device[1:] if net != "0"}
    lv_stressed = lane_measure.mos_overstress(time_axis, lv_nodes, lv)

    simulated_ns = stop * 1e9
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {CHECKED_BITS}")
    print(f"latency_shift_bits = {offset - SETTLE_BITS}")
    print(f"eye_phase_ps = {phase * 1e12:.1f}")
    print(f"swing_mvppd = {(high - low) * 1e3:.1f}")
    print(f"rise_20_80_ps = {np.mean(rise) * 1e12:.1f}")
    print(f"fall_20_80_ps = {np.mean(fall) * 1e12:.1f}")
    print(f"edge_20_80_max_ps = {max(rise.max(), fall.max()) * 1e12:.1f}")
    print(f"icc_ma = {current['icc_a'] * 1e3:.2f}")
    for name, margins in (("16_to_84", hand_off), ("84_to_42", quarter), ("42_to_21", half)):
        print(f"setup_{name}_ps = {margins.setup * 1e12:.1f}")
        print(f"hold_{name}_ps = {margins.hold * 1e12:.1f}")
    print(f"npn_checked = {stress['count']}")
    print(f"npn_vce_max_v = {stress['vce_max']:.4f}")
    print(f"npn_vbc_internal_max_v = {stress['vbc_max']:.4f}")
    print(f"npn_kit_warnings = {len(warned)}")
    print(f"lv_checked = {len(lv)}")
    print(f"lv_overstressed = {len(lv_stressed)}")
    print(f"# largest Vce {stress['vce_device']}, largest internal Vbc {stress['vbc_device']}", file=sys.stderr)
    for name in lv_stressed:
        print(f"# sg13_lv past 1.32 V: {name}", file=sys.stderr)
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / simulated_ns:.2f}")
    failed = errors or warned or lv_stressed or stress["vce_max"] > 1.6 or stress["vbc_max"] > 0.5
    if errors:
        print(f"received {''.join(map(str, received))}")
        print(f"expected {''.join(map(str, sequence[offset:offset + CHECKED_BITS]))}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
