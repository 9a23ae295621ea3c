"""Boost at 5 GHz over DC for every index of the emphasis table, double mode, and single mode's range.

Boost is the fundamental of 1010 at 10 Gb/s over that of 1010 at 100 Mb/s, at the pads into
100 Ohm. Set EMPH_CANDIDATES to a file of code pairs to measure those instead (the table
generator does), and the boosts are written to $SIGNOFF_DIR/candidates.csv.
"""
import os
import sys
from pathlib import Path

import numpy as np

import block_deck as deck
import block_measure as measure
import buffer_measure
from buffer_deck import KLU, cpu_seconds
from enspex import spice

# Truncation error sets the time step at the edges. At reltol 1e-3 and trtol 7 (ngspice's defaults)
# the boost at ff_cold read -0.0125 and 7.5185 dB at indices 0 and 31, against -0.0308 and 7.6255 dB
# with a 1 ps step limit, and Gear read +0.3281 and 7.7169 dB; reltol 1e-4 with trtol 1 reads
# -0.0310 and 7.6206 dB for about twice the CPU (doc/failures/buffer_boost_accuracy.md).
ACCURACY = ".option reltol=1e-4 trtol=1\n"
# The retry of runs that stopped: the default solver and Gear integration at that accuracy. At fast
# devices, 100 C and the low supplies, single runs stopped in bias_gen's reference device, whose
# nodes stay flat through the runs that complete (doc/failures/buffer_boost_accuracy.md).
GEAR = ".option method=gear\n"

TABLE = deck.ROOT / "rtl" / "emph_table.sv"
UI = 100e-12
SLOW_BIT = 10e-9
WARM = 1e-9
FAST_BITS = 30
FAST_SETTLE_BITS = 10
REST = 3e-9
# The step limit binds only in the flat parts, where 200 ps moved the boosts by at most 0.005 dB
# from 40 ps at tt.
MAX_STEP = "200p"
# the last selector of the CML tree drives stage 1: 0.3 V from about 300 Ohm, 30 ps edges
SOURCE_OHMS = 300
SWING = 0.3
EDGE = 30e-12


def stimulus():
    """PWL points (time, level 0 or 1): WARM at 0, 1010 at 10 Gb/s, a rest at 0, then 10 at 100 Mb/s.

    Returns the points, the start of the slow period and the end of the run.
    """
    bits = [((k + 1) % 2, UI) for k in range(FAST_BITS)] + [(0, REST), (1, SLOW_BIT), (0, SLOW_BIT)]
    points = [(0.0, 0)]
    level = 0
    time = WARM
    slow_start = WARM + FAST_BITS * UI + REST
    for bit, duration in bits:
        if bit != level:
            points += [(time, level), (time + EDGE, bit)]
            level = bit
        time += duration
    points.append((time, level))
    return points, slow_start, time


def source_text(points):
    high = " ".join(f"{time:.6e} {{vcc-{SWING}+{SWING}*{level}}}" for time, level in points)
    low = " ".join(f"{time:.6e} {{vcc-{SWING}*{level}}}" for time, level in points)
    return f"VDP source_p 0 PWL({high})\nVDN source_n 0 PWL({low})\n"


def settings(pairs, stop, numbers=None):
    """Control lines running the stimulus at each (code_a, code_b, enable_b), as pads_NUMBER."""
    vdd = deck.supply("vdd")
    numbers = range(len(pairs)) if numbers is None else numbers
    # pads only, and each run's plot freed once written
    lines = ["save v(padp) v(padn)"]
    for number, (code_a, code_b, enable_b) in zip(numbers, pairs):
        lines += [deck.alter_code("ea", code_a, deck.EMPHASIS_BITS, vdd).strip(),
                  deck.alter_code("eb", code_b, deck.EMPHASIS_BITS, vdd).strip(),
                  f"alter venb dc = {vdd * enable_b:g}",
                  f"tran 2p {stop:.6e} 0 {MAX_STEP}",
                  f"wrdata pads_{number}.txt v(padp)-v(padn)",
                  "destroy all"]
    return "\n".join(lines) + "\n"


def missing_runs(folder, count, stop=None):
    """Numbers of the runs whose pads table is missing, empty or garbled, or, with stop given,
    ends short of it, as the table of a transient that ngspice aborted does."""
    return spice.unfinished_tables([Path(folder) / f"pads_{number}.txt" for number in range(count)], stop)


def boosts(folder, count, slow_start):
    result = []
    for number in range(count):
        time, columns = spice.read_wrdata(folder / f"pads_{number}.txt", 1)
        start = WARM + FAST_SETTLE_BITS * UI
        periods = (FAST_BITS - FAST_SETTLE_BITS) // 2
        fast = buffer_measure.fundamental(time, columns[:, 0], 1 / (2 * UI), start, periods)
        slow = buffer_measure.fundamental(time, columns[:, 0], 1 / (2 * SLOW_BIT), slow_start, 1)
        result.append(buffer_measure.boost_db(fast, slow))
    return result


def main():
    header, netlist, folder = deck.environment()
    candidates = os.environ.get("EMPH_CANDIDATES")
    if candidates:
        pairs = [tuple(int(field) for field in line.split(",")) + (1,)
                 for line in Path(candidates).read_text().split() if line.strip()]
    else:
        table = measure.read_table(TABLE.read_text())
        # double mode over the table, then single mode (path A alone) at its lowest and top code
        pairs = [(code_a, code_b, 1) for code_a, code_b in table] + [(0, 0, 0), (31, 0, 0)]

    points, slow_start, stop = stimulus()
    for number in range(len(pairs)):
        (folder / f"pads_{number}.txt").unlink(missing_ok=True)
    control = settings(pairs, stop)
    text = f"""* boost over the emphasis codes
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines()}
* stage 1 input from the selector's impedance
{source_text(points)}RSP source_p inp {SOURCE_OHMS}
RSN source_n inn {SOURCE_OHMS}

* stage 1, tx_driver, pads and the 100 Ohm load
XPRE inp inn stage1p stage1n ib_pre vcc vdd 0 tx_predriver
XDRV stage1p stage1n corep coren imain iemph_a iemph_b ibias3 ibias4 vcc vdd 0 tx_driver
XPADP padp corep vcc vdd 0 tx_pad
XPADN padn coren vcc vdd 0 tx_pad
RLOAD padp padn 100
{ACCURACY}{KLU}.control
{control}.endc
.end
"""
    # An HBT operating point can fail under KLU (index 20 at tt on the unit cells), and at fast
    # devices, 100 C and the low supplies six of the top indices stopped on a timestep in bias_gen's
    # idle servo under either solver with trapezoidal integration. The runs that wrote no table, or
    # one that ends short of the stop time, are run once more with the default solver and Gear
    # integration. Any still missing or short fails.
    before = cpu_seconds()
    try:
        deck.run(text, folder, "buffer")
    except spice.SimulationError as error:
        missing = missing_runs(folder, len(pairs), stop)
        if not missing or len(missing) == len(pairs):
            raise
        print(f"buffer runs {missing} stopped under KLU ({error}); "
              "rerun with the default solver and Gear")
        for number in missing:
            (folder / f"pads_{number}.txt").unlink(missing_ok=True)
        retry = text.replace(KLU, GEAR).replace(control, settings([pairs[number] for number in missing],
                                                                   stop, missing))
        deck.run(retry, folder, "buffer_retry")
        still = missing_runs(folder, len(pairs), stop)
        if still:
            raise spice.SimulationError(f"buffer runs {still} stopped again with Gear")
    cpu = cpu_seconds() - before
    values = boosts(folder, len(pairs), slow_start)

    if candidates:
        rows = [f"{code_a},{code_b},{boost:.5f}" for (code_a, code_b, _), boost in zip(pairs, values)]
        (folder / "candidates.csv").write_text("\n".join(rows) + "\n")
        for (code_a, code_b, _), boost in zip(pairs, values):
            print(f"boost_a{code_a}_b{code_b}_db = {boost:.4f}")
    else:
        double = values[:32]
        step_max, step_min = measure.boost_steps(double)
        print(f"boost_min_db = {min(double):.4f}")
        print(f"boost_max_db = {max(double):.4f}")
        print(f"boost_step_max_db = {step_max:.4f}")
        print(f"boost_step_min_db = {step_min:.4f}")
        print(f"boost_index0_db = {double[0]:.4f}")
        print(f"boost_index31_db = {double[-1]:.4f}")
        print(f"single_min_db = {values[32]:.4f}")
        print(f"single_max_db = {values[33]:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, buffer_measure.MeasureError, OSError) as error:
        print(f"buffer failed: {error}")
        sys.exit(1)
