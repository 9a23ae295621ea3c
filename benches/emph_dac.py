"""emph_dac transfer: both paths over every code at three swing codes, and the floor with en low."""
import sys

import numpy as np

import block_deck as deck
import block_measure as measure
from enspex import spice

CODES = range(2 ** deck.EMPHASIS_BITS)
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
    control = ""
    tables = []
    for swing in SWING_CODES:
        table = folder / f"emph_dac_{swing}.txt"
        tables.append(table)
        control += (f"alter vswing_code dc = {swing}\ndc vcode_a 0 {len(CODES) - 1} 1\n" + sums()
                    + f"wrdata {table} m a b\n")
    # en low at the top code and the nominal swing code
    control += (f"alter vswing_code dc = {deck.NOMINAL_SWING}\nalter vcode_a dc = {len(CODES) - 1}\n"
                "alter vena dc = 0\nalter venb dc = 0\nop\n" + sums() + "echo row $&m $&a $&b\n")
    text = f"""* emph_dac transfer
.include {header}
.include {netlist}
{deck.params(enable_a=1, enable_b=1)}{deck.controls(swing_code=deck.NOMINAL_SWING, code_a=0)}
VCC vcc 0 {{vcc}}
VDD vdd 0 {{vdd}}
{deck.bias_lines()}{deck.dac_lines(replica="swing_code", emphasis_b="code_a")}{tails()}
.control
{control}.endc
.end
"""
    log, cpu = deck.run(text, folder, "emph_dac")

    ratios = {}
    for swing, table in zip(SWING_CODES, tables):
        codes, columns = spice.read_wrdata(table, 3)
        if not np.allclose(codes, np.array(CODES), atol=1e-6):
            raise measure.MeasureError(f"{table.name}: not one point for every code")
        main_current = columns[:, 0]
        if np.ptp(main_current) > 1e-3 * np.mean(main_current):
            raise measure.MeasureError(f"{table.name}: the main tail moves with the emphasis code")
        ratios[swing] = (columns[:, 1] / main_current, columns[:, 2] / main_current)
    off = np.array(deck.rows(log, 3))
    if off.shape[0] != 1:
        raise measure.MeasureError("expected one row with en low")
    main_off, path_a_off, path_b_off = off[0]

    path_a, path_b = ratios[deck.NOMINAL_SWING]
    steps_a = measure.steps_pct(path_a, 1)
    steps_b = measure.steps_pct(path_b, 1)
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
