"""Stage 4 at the top emphasis setting: junction stress, steering, compression and peak at the pads."""
import os
import sys
from pathlib import Path

import numpy as np

import buffer_deck as deck
import buffer_measure as measure
from enspex import characterise, spice, stress

UI = 100e-12
SLOW_BIT = 10e-9
# Two measured bits, one period of the 100 Mb/s pattern, after one bit that recovers from the PRBS.
# The bench fails when a settled level still drifts, because a settled pattern only repeats itself.
SLOW_BITS = 3
SETTLED_SHARE = 2e-3
# The last slow bit is held past its settling window, because the last time point of a run can fall
# a rounding step short of the stop time and the window check then refuses it.
HOLD = 1e-9
MAX_STEP = "4p"
COUNT4 = 32

# Index 31 of the emphasis table in double mode puts code 31 on both paths.
TOP_CODES = (31, 31)
# tails of the main and emphasis lines, by the tx_driver port their bases sit on
TAIL_LINES = {"main": "imain", "a": "iemph_a", "b": "iemph_b"}

# instances as the bench deck connects them
PREDRIVER = ("tx_predriver", "xpre", ["inp", "inn", "s1p", "s1n", "ibpre", "vccb", "vdd", "0"])
DRIVER = ("tx_driver", "xdrv", ["s1p", "s1n", "corep", "coren", "imain", "iemph_a", "iemph_b", "ibias3", "ibias4",
                                "vccb", "vdd", "0"])
SWEEP = np.arange(30e-6, 120.01e-6, 2e-6)


def device_at(path, quantity):
    return f"@q.{path}.qnpn13g2[{quantity}]"


def conditions():
    """(temperature in C, vcc, vdd) of the corner."""
    names = ("SIGNOFF_TEMP", "SIGNOFF_VCC", "SIGNOFF_VDD")
    try:
        return tuple(float(os.environ[name]) for name in names)
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"corner conditions missing from the environment: {error}") from None


def swing_bound(header, netlist, folder):
    """The parts of the swing bound at the corner, and the characterisation's CPU seconds.

    The loop plant is characterised on the corner's nominal devices, without slopes, and the bound
    starts from its swing at the balance code.
    """
    temp_c, vcc, vdd = conditions()
    params, _, _, cpu = characterise.characterise(header, netlist, folder / "characterise", temp_c, vcc, vdd,
                                                  slopes=False)
    nominal, step, balance = stress.calibrated_swing(params, temp_c, vcc, vdd)
    parts = stress.swing_bound(nominal, step, stress.random_share(), stress.SUPPLY_STEP_PCT)
    parts["balance_code"] = balance
    return parts, cpu


def calibrate(header, netlist, folder, swing, tails):
    """IREF of the bias_gen copies that feed imain and the emphasis lines, from DC sweeps.

    The main line is raised until the settled swing reaches swing (V peak to peak). The emphasis
    lines are then raised until both emphasis tails together carry the top index's share of the
    main tail found there. tails holds the tail devices of each line, as TAIL_LINES names them.
    """
    ratio = stress.emphasis_ratio(TOP_CODES)
    sums = {path: " + ".join(device_at(name, "ic") for name in names) for path, names in tails.items()}
    saves = " ".join(device_at(name, "ic") for names in tails.values() for name in names)
    servos = " ".join(f"v(iref_{name}) v(xbias{name}.ref_line)" for name in ("main", "emph"))
    keys = ("imain", "main", "emphasis", "main_servo", "emphasis_servo")
    tables = {key: folder / f"stress_dc_{key}.txt" for key in keys}
    control = f"""save v(padp) v(padn) {servos} {saves}
dc IREFmain {SWEEP[0]:.4e} {SWEEP[-1]:.4e} 2e-6
let differential = abs(v(padp) - v(padn))
let tail = {sums['main']}
let headroom = v(iref_main) - v(xbiasmain.ref_line)
wrdata {tables['imain']} differential
wrdata {tables['main']} tail
wrdata {tables['main_servo']} headroom
dc IREFemph {SWEEP[0]:.4e} {SWEEP[-1]:.4e} 2e-6
let tail = {sums['a']} + {sums['b']}
let headroom = v(iref_emph) - v(xbiasemph.ref_line)
wrdata {tables['emphasis']} tail
wrdata {tables['emphasis_servo']} headroom
"""
    lines = deck.bias_gen_lines(main=50e-6, emphasis=50e-6)
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=lines, driver="selector",
                            extra=deck.KLU)
    text = deck.swap(text, ".tran", "* .tran")
    deck.run(text, folder, "stress_dc")

    # At ff_hot_lowsupply the stand-ins' servos reach the end of their range below about 36 uA,
    # where the tails stay flat, so each search starts where its stand-in follows IREF again.
    reference, columns = spice.read_wrdata(tables["imain"], 1)
    start = measure.servo_start(spice.read_wrdata(tables["main_servo"], 1)[1][:, 0])
    found = {"main": measure.first_crossing(reference[start:], columns[start:, 0], swing / 2)}
    reference, columns = spice.read_wrdata(tables["main"], 1)
    main_tail = float(np.interp(found["main"], reference, columns[:, 0]))
    reference, columns = spice.read_wrdata(tables["emphasis"], 1)
    start = measure.servo_start(spice.read_wrdata(tables["emphasis_servo"], 1)[1][:, 0])
    found["emphasis"] = measure.first_crossing(reference[start:], columns[start:, 0], main_tail * ratio)
    return found, main_tail


def pattern():
    """Long runs, isolated bits, 1010 at 10 Gb/s, a PRBS7 period, 1010 at 100 Mb/s, then a held bit.

    marks["slow"] to marks["end"] holds the slow bits, and the run stops at marks["stop"].
    """
    runs = [(0, 2e-9), (1, 2e-9), (0, UI), (1, 2e-9), (0, 2e-9), (1, UI), (0, 2e-9)]
    fast = [((k + 1) % 2, UI) for k in range(40)]
    prbs = [(bit, UI) for bit in measure.prbs7(127)]
    slow = [((k + 1) % 2, SLOW_BIT) for k in range(SLOW_BITS)]
    hold = [(slow[-1][0], HOLD)]
    marks = {}
    time = 0.0
    for name, part in (("runs", runs), ("fast", fast), ("prbs", prbs), ("slow", slow), ("end", hold)):
        marks[name] = time
        time += sum(duration for _, duration in part)
    marks["stop"] = time
    return runs + fast + prbs + slow + hold, marks


def slow_edges(marks):
    """Bit boundaries of the 100 Mb/s part, the last one ahead of the end of the run."""
    edges = [marks["slow"] + k * SLOW_BIT for k in range(SLOW_BITS + 1)]
    if edges[-1] > marks["end"] * (1 + 1e-12) or marks["stop"] - edges[-1] < HOLD / 2:
        raise measure.MeasureError("the slow bits do not end ahead of the end of the run")
    return edges


def main():
    header, netlist, folder = deck.environment()
    cells = Path(netlist).read_text()
    npn = {}
    lv = {}
    for subckt, prefix, connections in (PREDRIVER, DRIVER):
        npn.update(measure.npn_terminals(cells, subckt, prefix, connections))
        lv.update(measure.mos_terminals(cells, subckt, prefix, connections))
    stage4 = [f"xdrv.xq4{side}{k}" for side in "pn" for k in range(COUNT4)]
    missing = [path for path in stage4 if path not in npn]
    if missing:
        raise measure.MeasureError(f"stage 4 devices not in the netlist: {missing[:3]}")
    others = sorted(path for path in npn if path not in stage4)
    watched = stage4 + others
    nets = sorted({net for terminals in list(npn.values()) + list(lv.values()) for net in terminals} - {"0"})
    driver = {path: nets_of for path, nets_of in npn.items() if path.startswith("xdrv.")}
    tails = {path: stress.line_tails(driver, line) for path, line in TAIL_LINES.items()}

    bound, characterise_cpu = swing_bound(header, netlist, folder)
    references, main_tail = calibrate(header, netlist, folder, bound["swing_bound_mvppd"] * 1e-3, tails)

    intervals, marks = pattern()
    vbc = [device_at(path, "vbc") for path in watched]
    current_p = " + ".join(device_at(f"xdrv.xq4p{k}", "ic") for k in range(COUNT4))
    current_n = " + ".join(device_at(f"xdrv.xq4n{k}", "ic") for k in range(COUNT4))
    table = folder / "stress_stage4.txt"
    vbc_table = folder / "stress_stage4_vbc.txt"
    net_table = folder / "stress_stage4_nets.txt"
    gain_table = folder / "stress_stage4_gain.txt"
    stage4_ic = " ".join(device_at(path, "ic") for path in stage4)
    net_vectors = " ".join(f"v({net})" for net in nets)
    control = f"""save v(padp) v(padn) v(xdrv.stage2p) v(xdrv.stage2n) {' '.join(vbc)} {stage4_ic} {net_vectors}

* small-signal gain from the stage 2 summing node to the pads, at the operating point of the first bit
ac lin 1 {1 / (2 * UI):.6e} {1 / (2 * UI):.6e}
let gain = mag((v(padp) - v(padn)) / (v(xdrv.stage2p) - v(xdrv.stage2n)))
wrdata {gain_table} gain

run
let pads = v(padp) - v(padn)
let stage2 = v(xdrv.stage2p) - v(xdrv.stage2n)
let ip = {current_p}
let in = {current_n}
wrdata {table} pads stage2 ip in
wrdata {vbc_table} {' '.join(vbc)}
wrdata {net_table} {net_vectors}
"""
    lines = deck.bias_gen_lines(main=references["main"], emphasis=references["emphasis"])
    # The source sets no breakpoints. At ss_hot the run stopped on "timestep too small" at the first step
    # after the corner at 36.9 ns, where ngspice restarts at first order with a tenth of the step, and every
    # retry down to 5e-24 s failed. Without breakpoints the 4 ps limit sets every step.
    text = deck.buffer_deck(header, netlist, intervals, marks["stop"], control=control, lines=lines,
                            driver="selector", max_step=MAX_STEP, extra=deck.KLU, breakpoints=False)
    log, cpu = deck.run(text, folder, "stress_stage4")

    time, columns = spice.read_wrdata(table, 4)
    pads, stage2, current_p, current_n = columns.T
    _, vbc_columns = spice.read_wrdata(vbc_table, len(watched))
    _, net_columns = spice.read_wrdata(net_table, len(nets))
    vbc_max = stress.internal_vbc(stress.table_columns(watched, vbc_columns))
    voltages = stress.table_columns(nets, net_columns)
    terminal = stress.terminal_extremes(voltages, npn)
    lv_worst = stress.lv_terminal_max(voltages, lv)

    edges = slow_edges(marks)
    levels = {
        "swing": measure.swing(measure.settled_levels(time, pads, edges, 0.3)[1:]),
        "stage2_swing": measure.swing(measure.settled_levels(time, stage2, edges, 0.3)[1:]),
        "drift": measure.level_drift(time, pads, edges[1:], 0.3),
        "pad_peak": measure.peak(time, pads, marks["runs"], marks["slow"]),
        "stage2_peak": measure.peak(time, stage2, marks["runs"], marks["slow"]),
        "fast_stage2": measure.fundamental(time, stage2, 1 / (2 * UI), marks["fast"] + 20 * UI, 10),
        "fast_pads": measure.fundamental(time, pads, 1 / (2 * UI), marks["fast"] + 20 * UI, 10),
        "slow_pads": measure.fundamental(time, pads, 1 / (2 * SLOW_BIT), marks["slow"] + SLOW_BIT,
                                         (SLOW_BITS - 1) // 2),
        "gain": float(spice.read_wrdata(gain_table, 1)[1][0, 0]),
    }
    if levels["drift"] > SETTLED_SHARE * levels["swing"]:
        raise measure.MeasureError(f"the slow levels still drift by {levels['drift'] * 1e3:.3f} mV")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    figures = stress.stage4_figures(vbc_max, terminal, lv_worst, stage4, current_p, current_n, levels, corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in bound.items():
        print(f"{name} = {value:.2f}")
    for key, value in references.items():
        print(f"reference_{key}_ua = {value * 1e6:.2f}")
    print(f"main_tail_ma = {main_tail * 1e3:.3f}")
    print(f"characterise_cpu_s = {characterise_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"total_cpu_s = {deck.cpu_seconds():.1f}")
    print("closest other npn (internal Vbc, terminal Vce): " + ", ".join(
        f"{path} {vbc_max[path]:.3f} {terminal[path].vce:.3f}"
        for path in stress.closest_others(vbc_max, terminal, stage4)))
    print("lv devices: " + ", ".join(f"{path} {value:.3f}" for path, value in sorted(lv_worst.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, stress.StressError,
            characterise.CharacteriseError) as error:
        print(f"stress_stage4 failed: {error}")
        sys.exit(1)
