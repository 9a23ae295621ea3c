"""CML 8:1 tree at 10 Gb/s: PRBS7 on eight 1.25 Gb/s streams, output checked bit by bit."""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from enspex import measure as lane_measure  # noqa: E402
from enspex import spice  # noqa: E402
from enspex.prbs import prbs7  # noqa: E402
import cml_measure as measure  # noqa: E402

UNIT = 100e-12
SLOT = 800e-12
EDGE_T0 = 2e-9
DATA_EDGE = 60e-12
# lvl_up's load current for 0.3 V on its 640 ohm, and its cascode collector and wire to the 8:4
STREAM_CURRENT = 0.47e-3
STREAM_FARADS = 18e-15
MAX_WARNINGS = 100000
TREE_PORTS = (" ".join(f"ap{index} an{index}" for index in range(8))
              + " c1p c1n c2p c2n c5p c5n qp qn ib_tree ib_clk vcc vdd 0")
CLOCKS = [("c1", 1.25e9, 60e-12), ("c2", 2.5e9, 40e-12), ("c5", 5e9, 30e-12)]

# Slot i of the streams is captured on the 1.25 GHz falling edge at 0.8 ns * (i + 1), and bit n
# leaves in [1.8 ns + n * UNIT, 1.9 ns + n * UNIT] plus the tree delay.
FIRST_WINDOW = 1.8e-9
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


def clock_lines(name, frequency, edge):
    """Differential trapezoid from vcc-0.55 to vcc-0.15 V, edges centred on the aligned instants."""
    period = 1 / frequency
    delay = (EDGE_T0 - edge / 2) % period
    width = period / 2 - edge
    low, high = -0.55, -0.15
    shape = f"{delay:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e}"
    return [
        f"V{name}p {name}p_s vcc pulse({low:.4f} {high:.4f} {shape})",
        f"V{name}n {name}n_s vcc pulse({high:.4f} {low:.4f} {shape})",
        f"R{name}p {name}p_s {name}p 50",
        f"R{name}n {name}n_s {name}n 50",
    ]


def stream_lines(index, bits, first_slot):
    """Stream as lvl_up drives it: its rppd loads from vcc, a switched 0.47 mA sink and its output capacitance."""
    lines = []
    for side in ("p", "n"):
        levels = [0.0 if (bit if side == "p" else 1 - bit) else STREAM_CURRENT for bit in bits]
        points = [(0.0, levels[0])]
        for slot in range(1, len(bits)):
            if bits[slot] != bits[slot - 1]:
                start = first_slot + slot * SLOT
                points.append((start, levels[slot - 1]))
                points.append((start + DATA_EDGE, levels[slot]))
        text = " ".join(f"{t:.4e} {v:.4e}" for t, v in points)
        node = f"a{side}{index}"
        lines.append(f"XRD{side}{index} vcc {node} 0 rppd w=1u l=2.2u")
        lines.append(f"Id{side}{index} {node} 0 pwl({text})")
        lines.append(f"XCD{side}{index} {node} 0 cparasitic c={STREAM_FARADS * 1e15:.0f}f")
    return lines


def write_deck(folder, header, netlist, sequence, stop, launch, saves):
    slots = len(sequence) // 8
    lines = [
        "* cml_tree PRBS7 at 10 Gb/s",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlists' / 'cml_mux2.spice'}",
        f".include {ROOT / 'netlists' / 'cml_tree.spice'}",
        "",
        "* supplies, reference and enable",
        "Vcc vcc 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vcc}",
        "Iref 0 iref 50u",
        "Rref iref 0 1Meg",
        "Ven en 0 {vdd}",
        "",
        "* bias lines from bias_gen",
        "XBIAS iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 en vcc vdd 0 bias_gen",
        "",
        "* Gear, because with the trapezoidal rule the run stopped on a timestep at 0.31 ns in an npn",
        "* that was off and idle (ff MOS at 100 C on the low supplies).",
        f".option warn=1 maxwarns={MAX_WARNINGS} method=gear",
        "",
        "* clocks",
    ]
    for name, frequency, edge in CLOCKS:
        lines += clock_lines(name, frequency, edge)
    lines += ["", "* streams: stream s carries bits s, s+8, s+16, ..."]
    for index in range(8):
        bits = [sequence[8 * slot + index] for slot in range(slots)]
        lines += stream_lines(index, bits, EDGE_T0 + launch - 2 * SLOT)
    lines += [
        "",
        "* tree",
        f"XT {TREE_PORTS} cml_tree",
        "",
        "* load: tx_predriver on its own supply",
        "XPRE qp qn prep pren ib_pre vload vdd 0 tx_predriver",
        "",
        ".control",
        "save " + " ".join(saves),
        f"tran 1p {stop:.4e} 0 {STEP_MAX}",
        f"meas tran icc_a avg i(vcc) from=4n to={stop:.4e}",
        "wrdata tree_out.txt v(qp) v(qn)",
        "write tree_soa.raw",
        ".endc",
        ".end",
    ]
    path = folder / "cml_tree.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def tree_devices(netlist, ports, models):
    """Every device of the given models under the tree instance, with its nets in ngspice's flat names."""
    text = "\n".join(Path(path).read_text() for path in
                     [netlist, ROOT / "netlists" / "cml_mux2.spice", ROOT / "netlists" / "cml_tree.spice"])
    return lane_measure.mos_devices(text + f"\nXT {ports} cml_tree\n", models=models)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--launch-ps", type=float, default=250.0,
                        help="stream launch after the 625 MHz edges (CMOS delay 150 to 350 ps)")
    launch = parser.parse_args().launch_ps * 1e-12
    header, netlist, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)

    last_bit = SETTLE_BITS + CHECKED_BITS + max(SHIFTS)
    slots = last_bit // 8 + 3
    sequence = prbs7(8 * slots)
    stop = FIRST_WINDOW + (SETTLE_BITS + CHECKED_BITS + 2) * UNIT
    devices = tree_devices(netlist, TREE_PORTS, ("npn13g2",))
    lv = tree_devices(netlist, TREE_PORTS, ("sg13_lv_nmos", "sg13_lv_pmos"))
    nodes = sorted(({net for _, collector, _, emitter, _ in devices for net in (collector, emitter)}
                    | {net for device in lv for net in device[1:]}) - {"0"})
    saves = ["v(qp)", "v(qn)", "i(vcc)"] + [f"v({net})" for net in nodes]
    saves += [f"@q.{name}.qnpn13g2[vbc]" for name, *_ in devices]
    deck = write_deck(folder, header, netlist, sequence, stop, launch, saves)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spice.run(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    current = spice.measures(text, ["icc_a"])

    time, columns = spice.read_wrdata(folder / "tree_out.txt", 2)
    differential = columns[:, 0] - columns[:, 1]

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

    # device limits, terminal Vce and internal Vbc of every npn in the tree and its clock buffers
    names, table = lane_measure.read_ngspice_raw(folder / "tree_soa.raw")
    vectors = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time_axis = vectors.pop("time")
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
    print(f"icc_ma = {-current['icc_a'] * 1e3:.2f}")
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
