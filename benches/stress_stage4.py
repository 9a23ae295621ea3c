"""Stage 4 at the top emphasis setting: junction stress, steering, compression and peak at the pads."""
import os
import sys

import numpy as np

import buffer_deck as deck
import buffer_measure as measure
from enspex import spice

UI = 100e-12
SLOW_BIT = 10e-9
COUNT4 = 32

# Emphasis full scale: twice the main tail in all, split evenly over the two paths.
EMPHASIS_RATIO = 2.0
EMPHASIS_TAILS = {"main": ["XQ2T0", "XQ2T1", "XQ2T2"], "a": ["XQAT0", "XQAT1", "XQAT2"],
                  "b": ["XQBT0", "XQBT1", "XQBT2"]}

# The main tail is raised until the settled swing reaches 660 mVppd, the top of the specification's swing range,
# to stand in for the swing code at the upper edge of its window.
SWING_TOP = 0.66

# first device of every other group in stage 1 and tx_driver, both sides
OTHERS = ["xpre.xqp0", "xpre.xqn0", "xpre.xqt0",
          "xdrv.xq2p0", "xdrv.xq2n0", "xdrv.xq2t0",
          "xdrv.xqap0", "xdrv.xqan0", "xdrv.xqat0", "xdrv.xqbp0", "xdrv.xqbn0", "xdrv.xqbt0",
          "xdrv.xq3p0", "xdrv.xq3n0", "xdrv.xq3tp0", "xdrv.xq3tn0",
          "xdrv.xqfp0", "xdrv.xqfn0", "xdrv.xqftp0", "xdrv.xqftn0"]

SWEEP = np.arange(30e-6, 120.01e-6, 2e-6)

LIMITS = {"vbc_internal_max_v": 0.5, "vce_max_v": 1.6, "steering_max": 0.88, "compression_db": 1.0}
# the pad peak is held to 2.6 times the low-frequency amplitude at ss_cold only
PEAK_LIMIT = {"ss_cold": 2.6}


def device_at(path, quantity):
    return f"@q.{path}.qnpn13g2[{quantity}]"


# Bench copies of the line references are kept here, because the main line and each emphasis line
# must be set on their own, which bias_gen cannot do.
def calibrate(header, netlist, folder):
    """Reference currents for the raised main line and for full-scale emphasis lines, from DC sweeps.

    The main line is raised until the settled swing reaches SWING_TOP. Each emphasis path is then set
    to the main tail current found there, so the top setting keeps its ratio of two to the main tail.
    """
    tails = {path: " + ".join(device_at(f"xdrv.{name.lower()}", "ic") for name in names)
             for path, names in EMPHASIS_TAILS.items()}
    saves = " ".join(device_at(f"xdrv.{name.lower()}", "ic") for names in EMPHASIS_TAILS.values() for name in names)
    tables = {key: folder / f"stress_dc_{key}.txt" for key in ("imain", "main", "a", "b")}
    control = f"""save v(padp) v(padn) {saves}
dc IREFimain {SWEEP[0]:.4e} {SWEEP[-1]:.4e} 2e-6
let differential = abs(v(padp) - v(padn))
let tail = {tails['main']}
wrdata {tables['imain']} differential
wrdata {tables['main']} tail
dc IREFiemph_a {SWEEP[0]:.4e} {SWEEP[-1]:.4e} 2e-6
let tail = {tails['a']}
wrdata {tables['a']} tail
dc IREFiemph_b {SWEEP[0]:.4e} {SWEEP[-1]:.4e} 2e-6
let tail = {tails['b']}
wrdata {tables['b']} tail
"""
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control)
    text = deck.swap(text, ".tran", "* .tran")
    deck.run(text, folder, "stress_dc")

    reference, columns = spice.read_wrdata(tables["imain"], 1)
    found = {"imain": measure.first_crossing(reference, columns[:, 0], SWING_TOP / 2)}
    reference, columns = spice.read_wrdata(tables["main"], 1)
    main_tail = float(np.interp(found["imain"], reference, columns[:, 0]))
    for path in ("a", "b"):
        reference, columns = spice.read_wrdata(tables[path], 1)
        found[path] = measure.first_crossing(reference, columns[:, 0], main_tail * EMPHASIS_RATIO / 2)
    return found, main_tail


def pattern():
    """Long runs, isolated bits, 1010 at 10 Gb/s, a PRBS7 period, then 1010 at 100 Mb/s."""
    runs = [(0, 2e-9), (1, 2e-9), (0, UI), (1, 2e-9), (0, 2e-9), (1, UI), (0, 2e-9)]
    fast = [((k + 1) % 2, UI) for k in range(40)]
    prbs = [(bit, UI) for bit in measure.prbs7(127)]
    slow = [((k + 1) % 2, SLOW_BIT) for k in range(5)]
    marks = {}
    time = 0.0
    for name, part in (("runs", runs), ("fast", fast), ("prbs", prbs), ("slow", slow)):
        marks[name] = time
        time += sum(duration for _, duration in part)
    marks["stop"] = time
    return runs + fast + prbs + slow, marks


def main():
    header, netlist, folder = deck.environment()
    references, main_tail = calibrate(header, netlist, folder)

    intervals, marks = pattern()
    stage4 = [f"xdrv.xq4{side}{k}" for side in "pn" for k in range(COUNT4)]
    watched = stage4 + OTHERS
    vbc = [device_at(path, "vbc") for path in watched]
    vbe = [device_at(path, "vbe") for path in watched]
    current_p = " + ".join(device_at(f"xdrv.xq4p{k}", "ic") for k in range(COUNT4))
    current_n = " + ".join(device_at(f"xdrv.xq4n{k}", "ic") for k in range(COUNT4))
    table = folder / "stress_stage4.txt"
    junction_tables = [folder / "stress_stage4_vbc.txt", folder / "stress_stage4_vbe.txt"]
    gain_table = folder / "stress_stage4_gain.txt"
    stage4_ic = " ".join(device_at(path, "ic") for path in stage4)
    control = f"""save v(padp) v(padn) v(xdrv.stage2p) v(xdrv.stage2n) {' '.join(vbc)} {' '.join(vbe)} {stage4_ic}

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
wrdata {junction_tables[0]} {' '.join(vbc)}
wrdata {junction_tables[1]} {' '.join(vbe)}
"""
    emphasis = (references["a"], references["b"])
    text = deck.buffer_deck(header, netlist, intervals, marks["stop"], emphasis=emphasis, control=control)
    text = deck.swap(text, f"IREFimain vccr nrefimain {50e-6:.6e}", f"IREFimain vccr nrefimain {references['imain']:.6e}")
    log, cpu = deck.run(text, folder, "stress_stage4")

    time, columns = spice.read_wrdata(table, 4)
    pads, stage2, current_p, current_n = columns.T
    _, vbc_columns = spice.read_wrdata(junction_tables[0], len(watched))
    _, vbe_columns = spice.read_wrdata(junction_tables[1], len(watched))
    vce_columns = vbe_columns - vbc_columns

    edges = [marks["slow"] + k * SLOW_BIT for k in range(6)]
    swing = measure.swing(measure.settled_levels(time, pads, edges, 0.3)[1:])
    swing2 = measure.swing(measure.settled_levels(time, stage2, edges, 0.3)[1:])
    pad_peak = measure.peak(time, pads, marks["runs"], marks["slow"])
    stage2_peak = measure.peak(time, stage2, marks["runs"], marks["slow"])

    # compression: the 1010 fundamental at the pads against the stage 2 fundamental through the small-signal gain
    _, gain = spice.read_wrdata(gain_table, 1)
    fast_stage2 = measure.fundamental(time, stage2, 1 / (2 * UI), marks["fast"] + 20 * UI, 10)
    fast_amplitude = measure.fundamental(time, pads, 1 / (2 * UI), marks["fast"] + 20 * UI, 10)
    compression = measure.compression_db(fast_stage2 * float(gain[0, 0]), fast_amplitude)
    peak_shortfall = measure.compression_db(stage2_peak * swing / swing2, pad_peak)

    tail = current_p + current_n
    steering = np.max(np.abs(current_p - current_n) / tail)
    slow_amplitude = measure.fundamental(time, pads, 1 / (2 * SLOW_BIT), marks["slow"] + SLOW_BIT, 2)

    count = len(stage4)
    others_vbc = np.max(vbc_columns[:, count:], axis=0)
    others_vce = np.max(vce_columns[:, count:], axis=0)
    figures = {
        "vbc_internal_max_v": float(np.max(vbc_columns[:, :count])),
        "vce_max_v": float(np.max(vce_columns[:, :count])),
        "steering_max": float(steering),
        "compression_db": compression,
        "peak_shortfall_db": peak_shortfall,
        "peak_ratio": pad_peak / (swing / 2),
        "boost_top_db": measure.boost_db(fast_amplitude, slow_amplitude),
        "swing_mvppd": swing * 1e3,
        "tail_ma": float(np.mean(tail)) * 1e3,
        "stage2_peak_ratio": stage2_peak / (swing2 / 2),
        "others_vbc_internal_max_v": float(np.max(others_vbc)),
        "others_vce_max_v": float(np.max(others_vce)),
    }
    limits = dict(LIMITS)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in PEAK_LIMIT:
        limits["peak_ratio"] = PEAK_LIMIT[corner]
    figures["stage4_limit_misses"] = sum(figures[name] > limit for name, limit in limits.items())
    figures["others_limit_misses"] = int(np.sum(others_vbc > LIMITS["vbc_internal_max_v"])
                                         + np.sum(others_vce > LIMITS["vce_max_v"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for key, value in references.items():
        print(f"reference_{key}_ua = {value * 1e6:.2f}")
    print(f"main_tail_ma = {main_tail * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print("internal Vbc and Vce of the other groups: " + ", ".join(
        f"{path} {b:.3f} {c:.3f}" for path, b, c in zip(OTHERS, others_vbc, others_vce)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"stress_stage4 failed: {error}")
        sys.exit(1)
