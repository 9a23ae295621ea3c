"""Differential output return loss of tx_driver with stage 1 ahead of it and both pads, 10 MHz to 5 GHz."""
import sys

import numpy as np

import buffer_deck as deck
import buffer_measure as measure
from enspex import spice

START = 10e6
STOP = 5e9
POINTS = 500
REFERENCE = 100.0


def main():
    header, netlist, folder = deck.environment()

    # differential test current into the outer side of the pads, far load taken off
    table = folder / "rl.txt"
    control = f"""ac lin {POINTS} {START:.4e} {STOP:.4e}
let zreal = real(v(padp) - v(padn))
let zimag = imag(v(padp) - v(padn))
wrdata {table} zreal zimag
"""
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=deck.bias_gen_lines(),
                            driver="selector")
    text = deck.swap(text, ".tran", "* .tran")
    text = deck.swap(text, "RLOAD padp padn 100\n", "ITP 0 padp AC 1\nITN 0 padn AC 1 180\n")
    text = deck.swap(text, "VDP dp tp AC 0.5", "VDP dp tp")
    text = deck.swap(text, "VDN dn tn AC 0.5 180", "VDN dn tn")
    _, cpu = deck.run(text, folder, "rl")

    frequency, columns = spice.read_wrdata(table, 2)
    impedance = columns[:, 0] + 1j * columns[:, 1]
    worst = measure.return_loss_db(frequency, impedance, REFERENCE, START, STOP)
    at_stop = measure.return_loss_db(frequency[-2:], impedance[-2:], REFERENCE, frequency[-2], STOP)
    index = int(np.argmax(np.abs((impedance - REFERENCE) / (impedance + REFERENCE))))
    # each pad against ground, from the differential admittance at the top of the band
    capacitance = float(np.imag(2 / impedance[-1]) / (2 * np.pi * frequency[-1]))

    print(f"return_loss_db = {worst:.3f}")
    print(f"return_loss_5ghz_db = {at_stop:.3f}")
    print(f"worst_frequency_ghz = {frequency[index] / 1e9:.3f}")
    print(f"resistance_dc_ohm = {float(np.real(impedance[0])):.2f}")
    print(f"pad_cap_5ghz_ff = {capacitance * 1e15:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"rl failed: {error}")
        sys.exit(1)
