"""swing_dac transfer: main and replica tail currents over every code, one operating point a code."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

CODES = range(2 ** deck.SWING_BITS)
# an eighth of the main line's three tails
REPLICA_SCALE = 8
# stage 2's emitters sit near 1.4 V, so the bench tails' collectors do too
TAIL_COLLECTOR = 1.4


def tails():
    """The line loads as drawn in tx_driver and replica, with an ammeter in each collector."""
    lines = [f"VTAIL tail_collector 0 {TAIL_COLLECTOR}"]
    for index in range(3):
        lines += [f"VM{index} tail_collector main_c{index} 0",
                  f"XQM{index} main_c{index} imain main_e{index} 0 npn13G2",
                  f"XRM{index} main_e{index} 0 0 rppd w=4u l=0.5u"]
    lines += ["VR tail_collector rep_c 0", "XQR rep_c irep rep_e 0 npn13G2",
              "XRR rep_e 0 0 rppd w=2u l=1.015u"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = deck.environment()
    table = folder / "swing_dac.txt"
    text = f"""* swing_dac transfer
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1)}{deck.controls(swing_code=deck.NOMINAL_SWING, code_a=0, code_b=0)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines(replica="swing_code")}{tails()}
.control
dc vswing_code 0 {len(CODES) - 1} 1
let main = vm0#branch + vm1#branch + vm2#branch
let replica = vr#branch
wrdata {table} main replica
.endc
.end
"""
    log, cpu = deck.run(text, folder, "swing_dac")
    codes, columns = spice.read_wrdata(table, 2)
    if not np.allclose(codes, np.array(CODES), atol=1e-6):
        raise measure.MeasureError("the sweep does not hold one point for every code")
    main_current, replica_current = columns[:, 0], columns[:, 1]
    nominal = main_current[deck.NOMINAL_SWING]
    steps = measure.steps_pct(main_current, nominal)

    print(f"main_code0_ma = {main_current[0] * 1e3:.4f}")
    print(f"main_nominal_ma = {nominal * 1e3:.4f}")
    print(f"main_code127_ma = {main_current[-1] * 1e3:.4f}")
    print(f"range_low = {main_current[0] / nominal:.4f}")
    print(f"range_high = {main_current[-1] / nominal:.4f}")
    print(f"step_max_pct = {np.max(steps):.4f}")
    print(f"step_min_pct = {np.min(steps):.4f}")
    print(f"replica_ratio_error_pct = {measure.ratio_error_pct(main_current, replica_current, REPLICA_SCALE):.4f}")
    nominal_error = measure.ratio_error_pct(main_current[[deck.NOMINAL_SWING] * 2],
                                            replica_current[[deck.NOMINAL_SWING] * 2], REPLICA_SCALE)
    print(f"replica_ratio_error_nominal_pct = {nominal_error:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swing_dac failed: {error}")
        sys.exit(1)
