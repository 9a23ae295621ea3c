"""Bias enable stress: bias_gen feeding its loads through power-up in either supply order with en
held low, then raised."""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from enspex import measure, spice  # noqa: E402

RAMP = 100e-9
SECOND_SUPPLY = 400e-9
EN_RISE = 1100e-9
EN_EDGE = 1e-9
STOP = 1250e-9
MAX_STEP = 200e-12
# At the default reltol, Gear stopped the vdd-first power-up at ff MOS, 100 C and low supplies on a
# NaN in a unit tail's self-heating node, with nothing in the circuit moving faster than the ramp.
RELTOL = 5e-4
LV_LIMIT = 1.32
# The bench tails and stage 4 sit past Vce 1.6 V through power-up, about 100000 lines in the first
# 300 ns, so maxwarns has to be far above that for the list of bias_gen devices to be whole.
MAX_WARNINGS = 5000000

# npn lines: (line, 2 mA bench tails beside the real cells on it)
NPN_LINES = [("ib_tree", 14), ("ib_clk", 4), ("ib_pre", 0), ("imain", 0), ("iemph_a", 0), ("iemph_b", 0),
             ("ibias3", 0)]
# NMOS lines: (line, 0.5 mA bench tails with a resistor from vcc)
NMOS_LINES = [("ib_lvl", 7), ("ibias4", 0)]
# The extra ib_lvl loads are lvl_up cells, whose NMOS drains sit under npn cascodes.
LINES = [line for line, _ in NPN_LINES + NMOS_LINES]
EMPHASIS = ("iemph_a", "iemph_b")

# IREF comes from the chip's bias block on vdd, so it follows vdd.
ORDERS = {"vcc_first": {"vcc": 0.0, "vdd": SECOND_SUPPLY}, "vdd_first": {"vcc": SECOND_SUPPLY, "vdd": 0.0}}

# A line floats when its unit tail carries less than this share of its en-high current.
FLOAT_SHARE = 1 / 32


def largest_terminal_voltage(time, nodes, devices):
    """(volts, device) of the largest voltage between two terminals of any device at any time."""
    if not devices:
        raise ValueError("no devices given")
    time = np.asarray(time, dtype=float)
    ground = np.zeros_like(time)
    lookup = {"0": ground, "vss": ground}
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"node {name}: bad waveform")
        lookup[str(name).lower()] = values
    worst = (-1.0, None)
    for name, *terminals in devices:
        missing = [node for node in terminals if str(node).lower() not in lookup]
        if missing:
            raise ValueError(f"{name}: nodes {missing} not saved")
        levels = np.array([lookup[str(node).lower()] for node in terminals])
        spread = float(np.max(levels.max(axis=0) - levels.min(axis=0)))
        if spread > worst[0]:
            worst = (spread, name)
    return worst


def npn_extremes(time, nodes, devices):
    """Largest Vce and largest forward Vbc (terminal voltages) over the given (name, c, b, e, bn)."""
    if not devices:
        raise ValueError("no devices given")
    ground = np.zeros_like(np.asarray(time, dtype=float))

    def level(node):
        if node in ("0", "vss"):
            return ground
        if node not in nodes:
            raise ValueError(f"node {node} not saved")
        return np.asarray(nodes[node], dtype=float)

    vce = max((float(np.max(level(c) - level(e))), name) for name, c, _, e, _ in devices)
    vbc = max((float(np.max(level(b) - level(c))), name) for name, c, b, _, _ in devices)
    return vce, vbc


def floating_lines(low, high, share=FLOAT_SHARE):
    """Lines whose unit tail current with en low is below share of the en-high current."""
    if set(low) != set(high) or not low:
        raise ValueError("en-low and en-high currents must name the same lines")
    floating = []
    for line in low:
        if not np.isfinite(low[line]) or not np.isfinite(high[line]) or high[line] <= 0:
            raise ValueError(f"{line}: currents {low[line]}, {high[line]}")
        if low[line] < share * high[line]:
            floating.append(line)
    return floating


def ramp(start, level):
    return f"pwl(0 0 {start:.4g} 0 {start + RAMP:.4g} {level})"


def bench_lines(order="vcc_first"):
    on = ORDERS[order]
    lines = ["* supplies, bias_gen on its own pair of sources",
             f"Vvcc vcc 0 {ramp(on['vcc'], '{vcc}')}", f"Vvdd vdd 0 {ramp(on['vdd'], '{vdd}')}",
             f"Vvccb vccb 0 {ramp(on['vcc'], '{vcc}')}", f"Vvddb vddb 0 {ramp(on['vdd'], '{vdd}')}",
             f"Iref 0 iref {ramp(on['vdd'], '50u')}", "Rref iref 0 1Meg",
             f"Ven en_source 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + EN_EDGE:.4g} {{vdd}})", "Ren en_source en 50", "",
             "XB iref ib_tree ib_clk ib_lvl ib_pre imain iemph_a iemph_b ibias3 ibias4 sink_line en vccb vddb 0 bias_gen",
             "",
             "* buffer at static top-level input, pads into 100 Ohm differential",
             "Btop top 0 v=v(vcc)", "Blow low 0 v=max(v(vcc) - 0.3, 0)",
             "Rinp top inp 50", "Rinn low inn 50",
             "Xpre inp inn prep pren ib_pre vcc vdd 0 tx_predriver",
             "Xdrv prep pren corep coren imain iemph_a iemph_b ibias3 ibias4 vcc vdd 0 tx_driver",
             "Xpadp padp corep vcc vdd 0 tx_pad", "Xpadn padn coren vcc vdd 0 tx_pad",
             "Rload padp padn 100", "",
             "* one mux and one clock buffer at static levels",
             "Rckp top ckp 50", "Rckn low ckn 50",
             "Xmux inp inn inn inp ckp ckn muxp muxn ib_tree vcc vdd 0 cml_mux2",
             "Bclkh clkh 0 v=max(v(vcc) - 0.15, 0)", "Bclkl clkl 0 v=max(v(vcc) - 0.55, 0)",
             "Rcp clkh cp 50", "Rcn clkl cn 50",
             "Xclk cp cn clkp clkn ib_clk vcc vdd 0 clk_ef", "",
             "* one level shifter at static CMOS input",
             "Bd d 0 v=v(vdd)", "Vdb db 0 0",
             "Xlvl d db lvlp lvln ib_lvl vcc vdd 0 lvl_up", "",
             "* rest of the loads"]
    for line, count in NPN_LINES:
        for index in range(count):
            lines.append(f"Xload_{line}_{index} {line} vcc 0 stress_tail2m")
    for index in range(dict(NMOS_LINES)["ib_lvl"]):
        lines.append(f"Xload_lvl_{index} d db lvl{index}p lvl{index}n ib_lvl vcc vdd 0 lvl_up")
    lines += ["", "* unit tails with probes"]
    for line, _ in NPN_LINES:
        lines += [f"Xunit_{line} {line} probe_{line} 0 stress_unit1m", f"Vprobe_{line} vcc probe_{line} 0"]
    for line, _ in NMOS_LINES:
        lines += [f"Xunit_{line} probe_{line} {line} 0 0 sg13_lv_nmos w=20u l=0.5u",
                  f"Rprobe_{line} vdd probe_{line}_r 1", f"Vprobe_{line} probe_{line}_r probe_{line} 0"]
    lines += ["", "* bench copies of the references",
              f"Icopy 0 copy {ramp(on['vdd'], '50u')}", "Xcopy copy copy copy_emitter 0 npn13G2",
              "Xcopy_r copy_emitter 0 0 rppd w=1u l=19.14u", "Ecopy copy_line 0 copy 0 1",
              "Xunit_copy copy_line probe_copy 0 stress_unit1m", "Vprobe_copy vcc probe_copy 0",
              f"Incopy vdd ncopy {ramp(on['vdd'], '50u')}", "Xncopy ncopy ncopy 0 0 sg13_lv_nmos w=2u l=0.5u",
              "Xunit_ncopy probe_ncopy ncopy 0 0 sg13_lv_nmos w=20u l=0.5u",
              "Rprobe_ncopy vdd probe_ncopy_r 1", "Vprobe_ncopy probe_ncopy_r probe_ncopy 0"]
    return lines


BENCH_CELLS = """
* 2 mA bench tail with a collector resistor
.subckt stress_tail2m line vcc vss
XQ collector line emitter vss npn13G2
XRE emitter vss vss rppd w=4u l=0.92u
XRC vcc collector vss rppd w=2u l=3.6u
.ends stress_tail2m

* 1 mA unit tail, collector through a resistor to a probe
.subckt stress_unit1m line probe vss
XQ collector line emitter vss npn13G2
XRE emitter vss vss rppd w=2u l=1.07u
XRC probe collector vss rppd w=2u l=3.6u
.ends stress_unit1m
"""


def write_deck(folder, header, cells, includes, devices, order):
    saves = {net for device in devices for net in device[1:] if net not in ("0", "vss")}
    saves |= set(LINES) | {"vcc", "vdd", "iref", "en"}
    lines = ["* bias enable stress", f".include {header}", f".include {cells}"]
    lines += [f".include {path}" for path in includes]
    options = f".option warn=1 maxwarns={MAX_WARNINGS} method=gear reltol={RELTOL:g}"
    lines += [BENCH_CELLS, options, ""] + bench_lines(order) + [""]
    probes = [f"i(vprobe_{line})" for line in LINES] + ["i(vprobe_copy)", "i(vprobe_ncopy)", "i(vvccb)",
                                                        "i(vvddb)"]
    ordered = sorted(saves)
    for start in range(0, len(ordered), 8):
        lines.append(".save " + " ".join(f"v({net})" for net in ordered[start:start + 8]))
    lines.append(".save " + " ".join(probes))
    lines += [f".tran 10p {STOP:.6g} 0 {MAX_STEP:.6g} uic", "", ".control", "set norefvalue", "run",
              f"write {order}.raw", ".endc", ".end", ""]
    deck = Path(folder) / f"{order}.sp"
    deck.write_text("\n".join(lines))
    return deck, "\n".join(lines)


def includes_of_project():
    path = ROOT / "netlists" / "cml_mux2.spice"
    if not path.exists():
        raise spice.SimulationError(f"{path} missing")
    return [path]


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise spice.SimulationError(f"{instant:.4g} s is outside the run")
    return float(np.interp(instant, time, values))


def analyse(raw, deck_text, log_text, devices, npns):
    names, data = measure.read_ngspice_raw(raw)
    names = [name.lower() for name in names]

    def column(name):
        if name not in names:
            raise spice.SimulationError(f"{name} not in the raw file")
        return data[:, names.index(name)]

    time = column("time")
    if time[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"transient ended at {time[-1]:.4g} s")
    nodes = {name[2:-1]: data[:, index] for index, name in enumerate(names) if name.startswith("v(")}
    vmax, device = largest_terminal_voltage(time, nodes, devices)
    print(f"  largest sg13_lv stress on {device}")

    low_at, high_at = EN_RISE - 1e-9, STOP - 1e-9
    figures = {"lv_vmax_v": vmax,
               "lv_devices_over": len(measure.mos_overstress(time, nodes, devices, LV_LIMIT))}
    # npn limits in operation, from en low to the end
    steady = time >= EN_RISE - 100e-9
    vce, vbc = npn_extremes(time[steady], {name: values[steady] for name, values in nodes.items()}, npns)
    print(f"  largest Vce on {vce[1]}, largest Vbc on {vbc[1]}")
    figures["bias_vce_max_v"], figures["bias_vbc_max_v"] = vce[0], vbc[0]

    # Vce over the whole run, supply ramps and IREF's charge-up included
    vce_run, _ = npn_extremes(time, nodes, npns)
    print(f"  largest Vce through power-up on {vce_run[1]}")
    figures["bias_vce_powerup_max_v"] = vce_run[0]
    low, high = {}, {}
    for line in LINES:
        current = column(f"i(vprobe_{line})")
        low[line] = value_at(time, current, low_at)
        high[line] = value_at(time, current, high_at)
    floating = floating_lines(low, high)
    if floating:
        print("  floating: " + " ".join(floating))
    figures["lines_floating"] = len(floating)

    copy = value_at(time, column("i(vprobe_copy)"), high_at)
    ncopy = value_at(time, column("i(vprobe_ncopy)"), high_at)
    for line in LINES:
        figures[f"{line}_v"] = value_at(time, column(f"v({line})"), high_at)
        figures[f"{line}_unit_ma"] = high[line] * 1e3
        reference = ncopy if line in dict(NMOS_LINES) else copy
        figures[f"{line}_error_pct"] = 100 * (high[line] / reference - 1)
    for line in EMPHASIS:
        figures[f"{line}_floor_ratio"] = low[line] / high[line]
    others = [low[line] / high[line] for line in LINES if line not in EMPHASIS]
    settled = time >= STOP - 50e-9
    figures["line_ripple_mv"] = 1e3 * max(float(np.ptp(column(f"v({line})")[settled])) for line in LINES)
    figures["other_lines_en_shift_pct"] = 100 * max(abs(ratio - 1) for ratio in others)
    figures["iref_v"] = value_at(time, column("v(iref)"), high_at)
    figures["bias_vcc_ma"] = value_at(time, column("i(vvccb)"), high_at) * -1e3
    figures["bias_vdd_ma"] = value_at(time, column("i(vvddb)"), high_at) * -1e3

    warned = {name for names in measure.kit_warnings(deck_text, log_text).values() for name in names
              if name.startswith("xb.") or ".xb." in name}
    figures["bias_npn_warnings"] = len(warned)
    return figures


def run(folder, header, cells):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes = includes_of_project()
    netlist = Path(cells).read_text() + "".join(path.read_text() for path in includes)
    text = netlist + BENCH_CELLS + "\n".join(bench_lines("vcc_first"))
    devices = measure.mos_devices(text)
    npns = [device for device in measure.mos_devices(text, models=("npn13g2",)) if device[0].startswith("xb.")]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    for order in ORDERS:
        deck, deck_text = write_deck(folder, header, cells, includes, devices + npns, order)
        log_text = spice.run(deck)
        print(f"{order}:")
        results[order] = analyse(folder / f"{order}.raw", deck_text, log_text, devices, npns)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = dict(results["vcc_first"])
    for order, result in results.items():
        figures[f"lv_vmax_{order}_v"] = result["lv_vmax_v"]
    for name in ("lv_vmax_v", "lv_devices_over", "lines_floating", "bias_vce_max_v", "bias_vbc_max_v",
                 "bias_vce_powerup_max_v", "bias_npn_warnings", "other_lines_en_shift_pct"):
        figures[name] = max(result[name] for result in results.values())
    figures["lv_devices"] = len(devices)
    figures["cpu_seconds"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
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
        figures = run(folder, header, cells)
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
