"""Output buffer at one corner: low-frequency swing, boost at 5 GHz, PRBS7 peak and supply current."""

# Bias lines the buffer needs from bias_gen. Every npn line sits at the standard level, Vbe(50 uA) plus
# 0.25 V, and the emitter resistors in the cells set these currents (tt):
#   ib_pre   6 mA   3 tails of 2 mA            imain    6 mA   3 tails of 2 mA
#   iemph_a  6 mA   3 tails of 2 mA            iemph_b  6 mA   3 tails of 2 mA
#   ibias3  28 mA   4 tails of 2 mA and 12 follower tails of 1.67 mA
#   ibias4  40 mA   NMOS line, 800 fingers of the 2 um reference
# The emphasis pair is the double-emphasis setting of the first cut, so en must leave both emphasis
# lines at the standard level. Base current drawn from each line: ibias3 60 uA at tt and 87 uA at
# ss_cold, each of the others 15 uA at tt and 22 uA at ss_cold.

import sys

import numpy as np

import buffer_deck as deck
import buffer_measure as measure
from enspex import spice

UI = 100e-12
SLOW_BIT = 10e-9
OMEGA = 2 * np.pi * 5e9


def capacitance(header, netlist, folder):
    """Capacitance at the driver side of each pad, per side at 5 GHz."""
    # pads and load taken off, differential test current
    output_table = folder / "buffer_tt_cout.txt"
    control = f"""ac lin 1 5e9 5e9
let admittance = 1 / v(corep)
let cap = imag(admittance) / {OMEGA:.6e}
wrdata {output_table} cap
"""
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=deck.bias_gen_lines(),
                            driver="selector")
    text = deck.swap(text, ".tran", "* .tran")
    text = deck.swap(text, "XPADP padp corep vccb vdd 0 tx_pad\nXPADN padn coren vccb vdd 0 tx_pad\n",
                        "ITP 0 corep AC 1\nITN 0 coren AC 1 180\n")
    text = deck.swap(text, "RLOAD padp padn 100\n", "")
    text = deck.swap(text, "VDP dp tp AC 0.5", "VDP dp tp")
    text = deck.swap(text, "VDN dn tn AC 0.5 180", "VDN dn tn")
    deck.run(text, folder, "buffer_tt_cout")
    _, columns = spice.read_wrdata(output_table, 1)
    return float(columns[0, 0])


def main():
    header, netlist, folder = deck.environment()

    # stimulus
    warm = [(0, 1e-9)] + [(k % 2, UI) for k in range(20)]
    prbs = [(bit, UI) for bit in measure.prbs7(127)]
    fast = [((k + 1) % 2, UI) for k in range(40)]
    slow = [((k + 1) % 2, SLOW_BIT) for k in range(5)]
    intervals = warm + prbs + fast + slow
    prbs_start = sum(d for _, d in warm)
    fast_start = prbs_start + 127 * UI
    slow_start = fast_start + 40 * UI
    stop = slow_start + 5 * SLOW_BIT

    table = folder / "buffer_tt.txt"
    control = f"""run
let differential = v(padp) - v(padn)
let supply = -i(vccb)
let stage1 = v(s1p) - v(s1n)
wrdata {table} differential supply stage1
"""
    # Gear, because the trapezoidal rule stopped on a timestep at 39.7 ns in stage 2 at ff MOS, 100 C
    # and low supply, where Gear runs through.
    text = deck.buffer_deck(header, netlist, intervals, stop, control=control, lines=deck.bias_gen_lines(),
                            driver="selector", extra=".option method=gear\n")
    log, cpu = deck.run(text, folder, "buffer_tt")
    time, columns = spice.read_wrdata(table, 3)
    differential, current, stage1 = columns[:, 0], columns[:, 1], columns[:, 2]

    # low-frequency level from the settled tops of the 100 Mb/s 1010
    edges = [slow_start + k * SLOW_BIT for k in range(6)]
    levels = measure.settled_levels(time, differential, edges, 0.3)
    swing = measure.swing(levels[1:])

    # boost: fundamentals of 1010 at 10 Gb/s and at 100 Mb/s
    fast_amplitude = measure.fundamental(time, differential, 1 / (2 * UI), fast_start + 20 * UI, 10)
    slow_amplitude = measure.fundamental(time, differential, 1 / (2 * SLOW_BIT), slow_start + SLOW_BIT, 2)
    boost = measure.boost_db(fast_amplitude, slow_amplitude)

    # stage 1 half a bit after its crossing, after a 10 ns run, against its settled level
    first_bit = min(measure.first_bit_ratio(time, stage1, edge - 0.5e-9, edge + SLOW_BIT - 0.5e-9, UI / 2)
                    for edge in edges[1:5])

    peak = measure.peak(time, differential, prbs_start, fast_start)
    supply = measure.average(time, current, prbs_start, fast_start)

    output_cap = capacitance(header, netlist, folder)

    print(f"swing_mvppd = {swing * 1e3:.2f}")
    print(f"boost_db = {boost:.3f}")
    print(f"fundamental_fast_mv = {fast_amplitude * 1e3:.2f}")
    print(f"fundamental_slow_mv = {slow_amplitude * 1e3:.2f}")
    print(f"stage1_first_bit_ratio = {first_bit:.3f}")
    print(f"prbs_peak_ratio = {peak / (swing / 2):.3f}")
    print(f"supply_ma = {supply * 1e3:.2f}")
    print(f"driver_pad_cap_ff = {output_cap * 1e15:.1f}")
    print(f"simulated_ns = {stop * 1e9:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"buffer_tt failed: {error}")
        sys.exit(1)
