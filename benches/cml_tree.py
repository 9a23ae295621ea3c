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
from enspex import spice  # noqa: E402
from enspex.prbs import prbs7  # noqa: E402
import cml_measure as measure  # noqa: E402

UNIT = 100e-12
SLOT = 800e-12
EDGE_T0 = 2e-9
DATA_EDGE = 60e-12
CLOCKS = [("c1", 1.25e9, 60e-12), ("c2", 2.5e9, 40e-12), ("c5", 5e9, 30e-12)]

# Slot i of the streams is captured on the 1.25 GHz falling edge at 0.8 ns * (i + 1), and bit n
# leaves in [1.8 ns + n * UNIT, 1.9 ns + n * UNIT] plus the tree delay.
FIRST_WINDOW = 1.8e-9
SETTLE_BITS = 22
CHECKED_BITS = 140
SHIFTS = range(-3, 4)
STEP_MAX = "5p"
RAMP = "0.3n"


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
    """Top-level CML stream, one bit a slot, through 50 ohm."""
    lines = []
    for side in ("p", "n"):
        levels = [0.0 if (bit if side == "p" else 1 - bit) else -0.3 for bit in bits]
        points = [(0.0, levels[0])]
        for slot in range(1, len(bits)):
            if bits[slot] != bits[slot - 1]:
                start = first_slot + slot * SLOT
                points.append((start, levels[slot - 1]))
                points.append((start + DATA_EDGE, levels[slot]))
        text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"Vd{side}{index} d{side}{index}_s vcc pwl({text})")
        lines.append(f"Rd{side}{index} d{side}{index}_s a{side}{index} 50")
    return lines


def write_deck(folder, header, netlist, sequence, stop, launch):
    slots = len(sequence) // 8
    lines = [
        "* cml_tree PRBS7 at 10 Gb/s",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlists' / 'cml_mux2.spice'}",
        f".include {ROOT / 'netlists' / 'cml_tree.spice'}",
        "",
        "* Supplies and reference ramp up from zero and every bench signal rides on vcc, so the",
        "* operating point is the one at zero. At full supply the self-heating npn model sends the",
        "* first Newton step into NaN. Devices then start cold, and the supply current still rises",
        "* by about 1% between 4 and 18 ns. The vcc current includes the 1 mA that each clk_ef",
        "* input sinks from its clock source.",
        f"Vcc vcc 0 pwl(0 0 {RAMP} {{vcc}})",
        f"Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"Vref vref 0 pwl(0 0 {RAMP} {{vcc}})",
        f"Vload vload 0 pwl(0 0 {RAMP} {{vcc}})",
        "",
        "* npn line, bench copy of the reference",
        f"Iref vref line_ref pwl(0 0 {RAMP} 50u)",
        "XQREF line_ref line_ref line_e 0 npn13G2",
        "XRREF line_e 0 0 rppd w=0.5u l=9.6u",
        "Etree ib_tree 0 line_ref 0 1",
        "Eclk ib_clk 0 line_ref 0 1",
        "",
        "* clocks",
    ]
    for name, frequency, edge in CLOCKS:
        lines += clock_lines(name, frequency, edge)
    lines += ["", "* streams: stream s carries bits s, s+8, s+16, ..."]
    for index in range(8):
        bits = [sequence[8 * slot + index] for slot in range(slots)]
        lines += stream_lines(index, bits, EDGE_T0 + launch - 2 * SLOT)
    ports = " ".join(f"ap{index} an{index}" for index in range(8))
    lines += [
        "",
        "* tree",
        f"XT {ports} c1p c1n c2p c2n c5p c5n qp qn ib_tree ib_clk vcc vdd 0 cml_tree",
        "",
        "* load: tx_predriver on its own supply, with its line",
        "Epre ib_pre 0 line_ref 0 1",
        "XPRE qp qn prep pren ib_pre vload vdd 0 tx_predriver",
        "",
        ".control",
        f"tran 1p {stop:.4e} 0 {STEP_MAX}",
        f"meas tran icc_a avg i(vcc) from=4n to={stop:.4e}",
        "wrdata tree_out.txt v(qp) v(qn)",
        ".endc",
        ".end",
    ]
    path = folder / "cml_tree.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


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
    deck = write_deck(folder, header, netlist, sequence, stop, launch)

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
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / simulated_ns:.2f}")
    if errors:
        print(f"received {''.join(map(str, received))}")
        print(f"expected {''.join(map(str, sequence[offset:offset + CHECKED_BITS]))}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
