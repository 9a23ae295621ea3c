"""swing_dac transfer: main and replica tail currents at the ends and at every carry of the code."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

# steps at every carry of the binary code, where a binary DAC has its worst steps, and at the ends
STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (64, 65), (95, 96), (126, 127)]
CODES = sorted({code for step in STEPS for code in step})
# tail units of the main path and of the replica, an eighth as a count
MAIN_UNITS = 24
REPLICA_UNITS = 3
REPLICA_SCALE = MAIN_UNITS // REPLICA_UNITS
# stage 2's emitters sit near 1.4 V, so the bench tails' collectors do too
TAIL_COLLECTOR = 1.4


def tails():
    """The line loads as drawn in tx_driver and replica, with an ammeter in each collector."""
    lines = [f"VTAIL tail_collector 0 {TAIL_COLLECTOR}", "VM tail_collector main_c 0",
             "VR tail_collector rep_c 0"]
    for index in range(MAIN_UNITS):
        lines += [f"XQM{index} main_c imain main_e{index} 0 npn13G2",
                  f"XRM{index} main_e{index} 0 0 rppd w=2u l=9u"]
    for index in range(REPLICA_UNITS):
        lines += [f"XQR{index} rep_c irep rep_e{index} 0 npn13G2",
                  f"XRR{index} rep_e{index} 0 0 rppd w=2u l=9u"]
    return "\n".join(lines) + "\n"


def solve_lines(temp_c):
    """(command, index of its last point) that solves the deck at temp_c.

    Above 27 C a plain op found no solution for some codes at ss_hot, so the temperature is swept
    up from 27 C, as in the loop characterisation.
    """
    if temp_c <= spice.START_C:
        return "op", ""
    sweep = spice.temperature_sweep(temp_c)
    start, stop, step = (float(field) for field in sweep.split()[2:5])
    return sweep, f"[{round((stop - start) / step)}]"


def main():
    header, netlist, folder = deck.environment()
    vdd = deck.supply("vdd")
    solve, last = solve_lines(deck.supply("temp"))
    control = ""
    for code in CODES:
        control += deck.alter_code("sc", code, deck.SWING_BITS, vdd) + deck.alter_code("rc", code, deck.SWING_BITS, vdd)
        control += (f"{solve}\nlet main = vm#branch{last}\nlet replica = vr#branch{last}\n"
                    f"echo row {code} $&main $&replica\n")
    text = f"""* swing_dac transfer
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines()}{tails()}
.control
{control}.endc
.end
"""
    log, cpu = deck.run(text, folder, "swing_dac")
    rows = np.array(deck.rows(log, 3))
    if [int(code) for code in rows[:, 0]] != CODES:
        raise measure.MeasureError("the log does not hold one row for every code")
    current = {int(code): (main, replica) for code, main, replica in rows}
    main_current = np.array([current[code][0] for code in CODES])
    replica_current = np.array([current[code][1] for code in CODES])
    nominal = current[deck.NOMINAL_SWING][0]
    steps = np.array([measure.steps_pct([current[low][0], current[high][0]], nominal)[0] for low, high in STEPS])

    print(f"main_code0_ma = {main_current[0] * 1e3:.4f}")
    print(f"main_nominal_ma = {nominal * 1e3:.4f}")
    print(f"main_code127_ma = {main_current[-1] * 1e3:.4f}")
    print(f"range_low = {main_current[0] / nominal:.4f}")
    print(f"range_high = {main_current[-1] / nominal:.4f}")
    print(f"step_max_pct = {np.max(steps):.4f}")
    print(f"step_min_pct = {np.min(steps):.4f}")
    print(f"replica_ratio_error_pct = {measure.ratio_error_pct(main_current, replica_current, REPLICA_SCALE):.4f}")
    nominal_error = measure.ratio_error_pct([nominal] * 2, [current[deck.NOMINAL_SWING][1]] * 2, REPLICA_SCALE)
    print(f"replica_ratio_error_nominal_pct = {nominal_error:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swing_dac failed: {error}")
        sys.exit(1)
