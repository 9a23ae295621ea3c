"""swing_dac transfer: main and replica tail currents at the ends and at every carry of the code."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

# steps at every carry of the binary code, where a binary DAC has its worst steps, and at the ends
STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (64, 65), (95, 96), (126, 127)]
CODES = sorted({code for step in STEPS for code in step})
# an eighth of the main line's three tails
REPLICA_SCALE = 8
# the replica's stage 2 tail, four devices over four pieces each
REPLICA_TAILS = 4
REPLICA_PIECES = 4
# stage 2's emitters sit near 1.4 V, so the bench tails' collectors do too
TAIL_COLLECTOR = 1.4


def tails():
    """The line loads as drawn in tx_driver and replica, with an ammeter in each collector."""
    lines = [f"VTAIL tail_collector 0 {TAIL_COLLECTOR}"]
    for index in range(3):
        lines += [f"VM{index} tail_collector main_c{index} 0",
                  f"XQM{index} main_c{index} imain main_e{index} 0 npn13G2",
                  f"XRM{index} main_e{index} 0 0 rppd w=4u l=0.5u"]
    lines.append("VR tail_collector rep_c 0")
    for index in range(REPLICA_TAILS):
        nodes = [f"rep_e{index}_{piece}" for piece in range(REPLICA_PIECES)] + ["0"]
        lines.append(f"XQR{index} rep_c irep {nodes[0]} 0 npn13G2")
        lines += [f"XRR{index}_{piece} {nodes[piece]} {nodes[piece + 1]} 0 rppd w=2u l=2.14u"
                  for piece in range(REPLICA_PIECES)]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = deck.environment()
    vdd = deck.supply("vdd")
    control = ""
    for code in CODES:
        control += deck.alter_code("sc", code, deck.SWING_BITS, vdd) + deck.alter_code("rc", code, deck.SWING_BITS, vdd)
        control += ("op\nlet main = vm0#branch + vm1#branch + vm2#branch\nlet replica = vr#branch\n"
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
