"""emph_dac transfer: both paths at every carry of the code at three swing codes, and the floor with en low."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

# steps at every carry of the code and at the top, where a binary DAC has its worst steps
STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (30, 31)]
CODES = sorted({code for step in STEPS for code in step})
SWING_CODES = (0, deck.NOMINAL_SWING, 2 ** deck.SWING_BITS - 1)
TAIL_COLLECTOR = 1.4


def tails():
    """Three tx_driver tails on each of imain, iemph_a and iemph_b, with an ammeter in each collector."""
    lines = [f"VTAIL tail_collector 0 {TAIL_COLLECTOR}"]
    for line, tag in (("imain", "m"), ("iemph_a", "a"), ("iemph_b", "b")):
        for index in range(3):
            lines += [f"V{tag}{index} tail_collector {tag}_c{index} 0",
                      f"XQ{tag}{index} {tag}_c{index} {line} {tag}_e{index} 0 npn13G2",
                      f"XR{tag}{index} {tag}_e{index} 0 0 rppd w=4u l=0.5u"]
    lines += ["VR tail_collector rep_c 0", "XQR rep_c irep rep_e 0 npn13G2",
              "XRR rep_e 0 0 rppd w=2u l=1.015u"]
    return "\n".join(lines) + "\n"


def sums():
    return "".join(f"let {tag} = v{tag}0#branch + v{tag}1#branch + v{tag}2#branch\n" for tag in "mab")


def main():
    header, netlist, folder = deck.environment()
    vdd = deck.supply("vdd")
    control = ""
    for swing in SWING_CODES:
        control += deck.alter_code("sc", swing, deck.SWING_BITS, vdd) + deck.alter_code("rc", swing, deck.SWING_BITS, vdd)
        for code in CODES:
            control += deck.alter_code("ea", code, deck.EMPHASIS_BITS, vdd)
            control += deck.alter_code("eb", code, deck.EMPHASIS_BITS, vdd)
            control += "op\n" + sums() + f"echo row {swing} {code} 1 $&m $&a $&b\n"
    # en low at the top code and the nominal swing code
    control += deck.alter_code("sc", deck.NOMINAL_SWING, deck.SWING_BITS, vdd)
    control += deck.alter_code("rc", deck.NOMINAL_SWING, deck.SWING_BITS, vdd)
    control += ("alter vena dc = 0\nalter venb dc = 0\nop\n" + sums()
                + f"echo row {deck.NOMINAL_SWING} {CODES[-1]} 0 $&m $&a $&b\n")
    text = f"""* emph_dac transfer
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines(swing=SWING_CODES[0], replica=SWING_CODES[0])}{tails()}
.control
{control}.endc
.end
"""
    log, cpu = deck.run(text, folder, "emph_dac")

    rows = deck.rows(log, 6)
    expected = [(swing, code, 1) for swing in SWING_CODES for code in CODES]
    expected.append((deck.NOMINAL_SWING, CODES[-1], 0))
    if [tuple(int(value) for value in row[:3]) for row in rows] != expected:
        raise measure.MeasureError("the log does not hold one row for every setting")
    ratios = {}
    for swing in SWING_CODES:
        block = np.array([row[3:] for row in rows[:-1] if int(row[0]) == swing])
        main_current = block[:, 0]
        if np.ptp(main_current) > 1e-3 * np.mean(main_current):
            raise measure.MeasureError(f"the main tail moves with the emphasis code at swing code {swing}")
        ratios[swing] = (block[:, 1] / main_current, block[:, 2] / main_current)
    main_off, path_a_off, path_b_off = rows[-1][3:]

    path_a, path_b = ratios[deck.NOMINAL_SWING]
    index = {code: number for number, code in enumerate(CODES)}
    steps_a = np.array([(path_a[index[high]] - path_a[index[low]]) * 100 for low, high in STEPS])
    steps_b = np.array([(path_b[index[high]] - path_b[index[low]]) * 100 for low, high in STEPS])
    full_scale = [ratios[swing][0][-1] for swing in SWING_CODES]
    print(f"full_ratio_a = {path_a[-1]:.4f}")
    print(f"full_ratio_b = {path_b[-1]:.4f}")
    print(f"floor_ratio_a = {path_a[0]:.4f}")
    print(f"floor_ratio_b = {path_b[0]:.4f}")
    print(f"off_ratio_a = {path_a_off / main_off:.4f}")
    print(f"off_ratio_b = {path_b_off / main_off:.4f}")
    print(f"step_max_pct = {max(np.max(steps_a), np.max(steps_b)):.4f}")
    print(f"step_min_pct = {min(np.min(steps_a), np.min(steps_b)):.4f}")
    print(f"full_ratio_code0_pct = {(full_scale[0] / full_scale[1] - 1) * 100:.4f}")
    print(f"full_ratio_code127_pct = {(full_scale[2] / full_scale[1] - 1) * 100:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"emph_dac failed: {error}")
        sys.exit(1)
