"""Supply sequencing of the output buffer: sg13_lv terminal voltages with vcc up and vdd or IREF down."""
import os
import sys
from pathlib import Path

import numpy as np

import buffer_deck as deck
import buffer_measure as measure
from enspex import spice
from enspex.measure import mos_devices

# stage 1, tx_driver and the pads; bias_gen's own devices are held by the enable stress bench
BUFFER_INSTANCES = ("xpre.", "xdrv.", "xpadp.", "xpadn.")
LIMIT = 1.32

RAMP = 100e-9
HOLD = 1e-6
REFERENCE = 50e-6

# supply states for the DC points: (vcc on, vdd on, IREF on)
STATES = [(1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 1, 0), (1, 1, 1)]


def buffer_devices(netlist_text, deck_text):
    """Every sg13_lv device of the buffer instances in a deck, as (name, d, g, s, b)."""
    try:
        devices = mos_devices(netlist_text + "\n" + deck_text)
    except ValueError as error:
        raise measure.MeasureError(f"netlist: {error}") from None
    devices = [device for device in devices if device[0].startswith(BUFFER_INSTANCES)]
    if not devices:
        raise measure.MeasureError("no sg13_lv device in the buffer")
    return devices


def terminal_pairs(device):
    _, *nodes = device
    return [(a, b) for index, a in enumerate(nodes) for b in nodes[index + 1:] if a != b]


def worst(values):
    """Largest magnitude over every column of a 2-D array of pair voltages."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite terminal voltages")
    return float(np.max(np.abs(values)))


def ramp(start, high):
    return f"PWL(0 0 {start:.4e} 0 {start + RAMP:.4e} {high})"


def sequenced(text, vcc_start, vdd_start):
    """Supplies and IREF as ramps; IREF and en follow vdd, and the input source follows vcc."""
    text = deck.swap(text, "VCCB vccb 0 {vcc}", f"VCCB vccb 0 {ramp(vcc_start, '{vcc}')}")
    text = deck.swap(text, "VCCR vccr 0 {vcc}", "VCCR vccr vccb 0")
    text = deck.swap(text, "VDD vdd 0 {vdd}", f"VDD vdd 0 {ramp(vdd_start, '{vdd}')}")
    text = deck.swap(text, "VTP tp 0 {vcc}", "VTP tp vccb 0")
    text = deck.swap(text, "VTN tn 0 {vcc}", "VTN tn vccb 0")
    text = deck.swap(text, "IREF 0 iref 50u", f"IREF 0 iref {ramp(vdd_start + RAMP, f'{REFERENCE:.4e}')}")
    return deck.swap(text, "VEN en 0 {vdd}", "VEN en vdd 0")


def pair_expressions(devices):
    names = []
    lets = []
    for device in devices:
        for a, b in terminal_pairs(device):
            name = f"pair{len(names)}"
            left = "0" if a == "0" else f"v({a})"
            right = "0" if b == "0" else f"v({b})"
            lets.append(f"let {name} = {left} - {right}")
            names.append(name)
    return names, lets


def transient(header, netlist, folder, order, devices):
    first, second = (0.0, HOLD) if order == "vcc_first" else (HOLD, 0.0)
    stop = 2 * HOLD + 2 * RAMP
    names, lets = pair_expressions(devices)
    table = folder / f"stress_supply_{order}.txt"
    control = "run\n" + "\n".join(lets) + f"\nwrdata {table} {' '.join(names)}\n"
    # Gear integration, because the trapezoidal rule stalled on bias_gen's followers as IREF came up.
    text = deck.buffer_deck(header, netlist, [(1, stop)], stop, step="50p", max_step="2n", control=control,
                            lines=deck.bias_gen_lines(), extra=".option method=gear\n")
    text = sequenced(text, first, second)
    deck.run(text, folder, f"stress_supply_{order}")
    _, columns = spice.read_wrdata(table, len(names))
    return worst(columns)


def supplies():
    try:
        return float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"supply values missing from the environment: {error}")


def static(header, netlist, folder, devices):
    """Operating points in each supply state, which reach the level a floating node settles to."""
    names, lets = pair_expressions(devices)
    vcc, vdd = supplies()
    control = ""
    tables = []
    for index, (vcc_on, vdd_on, iref_on) in enumerate(STATES):
        table = folder / f"stress_supply_state{index}.txt"
        tables.append(table)
        control += (f"alter VCCB dc = {vcc_on * vcc}\nalter VDD dc = {vdd_on * vdd}\n"
                    f"alter IREF dc = {iref_on * REFERENCE:.4e}\nop\n" + "\n".join(lets) + f"\nwrdata {table} {' '.join(names)}\n")
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=deck.bias_gen_lines())
    text = deck.swap(text, ".tran", "* .tran")
    text = deck.swap(text, "VEN en 0 {vdd}", "VEN en vdd 0")
    text = deck.swap(text, "VCCR vccr 0 {vcc}", "VCCR vccr vccb 0")
    text = deck.swap(text, "VTP tp 0 {vcc}", "VTP tp vccb 0")
    text = deck.swap(text, "VTN tn 0 {vcc}", "VTN tn vccb 0")
    deck.run(text, folder, "stress_supply_static")
    results = []
    for table in tables:
        _, columns = spice.read_wrdata(table, len(names))
        results.append(worst(columns))
    return results


def lines_off(header, netlist, folder, devices):
    """Every line at zero with vcc up, vdd down then up, as if bias_gen were down."""
    names, lets = pair_expressions(devices)
    _, vdd = supplies()
    lines = "".join(deck.npn_line(name, 0.0) for name in ("ibpre", "imain", "iemph_a", "iemph_b", "ibias3"))
    lines += deck.nmos_line("ibias4", 0.0)
    tables = [folder / f"stress_supply_lines_off{index}.txt" for index in range(2)]
    control = "".join(f"alter VDD dc = {level}\nop\n" + "\n".join(lets) + f"\nwrdata {table} {' '.join(names)}\n"
                      for level, table in zip((0.0, vdd), tables))
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=lines)
    text = deck.swap(text, ".tran", "* .tran")
    deck.run(text, folder, "stress_supply_lines_off")
    results = []
    for table in tables:
        _, columns = spice.read_wrdata(table, len(names))
        results.append(worst(columns))
    return results


def figures(states, off, vcc_first, vdd_first, devices):
    """Printed figures from the worst terminal voltage of each run."""
    if len(states) != len(STATES) or len(off) != 2:
        raise measure.MeasureError(f"{len(states)} supply states and {len(off)} lines-off points")
    result = {}
    for (vcc_on, vdd_on, iref_on), value in zip(STATES, states):
        result[f"lv_state_vcc{vcc_on}_vdd{vdd_on}_iref{iref_on}_v"] = float(value)
    result["lv_vcc_first_v"] = float(vcc_first)
    result["lv_vdd_first_v"] = float(vdd_first)
    result["lv_lines_off_vdd0_v"] = float(off[0])
    result["lv_lines_off_vdd1_v"] = float(off[1])
    largest = max(list(states) + list(off) + [vcc_first, vdd_first])
    result["lv_terminal_max_v"] = float(largest)
    result["lv_limit_misses"] = int(largest > LIMIT)
    result["lv_devices"] = len(devices)
    return result


def main():
    header, netlist, folder = deck.environment()
    sample = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, lines=deck.bias_gen_lines())
    devices = buffer_devices(Path(netlist).read_text(), sample)
    states = static(header, netlist, folder, devices)
    off = lines_off(header, netlist, folder, devices)
    vcc_first = transient(header, netlist, folder, "vcc_first", devices)
    vdd_first = transient(header, netlist, folder, "vdd_first", devices)
    for name, value in figures(states, off, vcc_first, vdd_first, devices).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"stress_supply failed: {error}")
        sys.exit(1)
