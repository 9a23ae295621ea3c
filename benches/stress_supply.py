"""Supply sequencing of the output buffer: sg13_lv terminal voltages with bias_gen through every supply,
IREF and enable state."""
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

# supply states for the DC points: (vcc on, vdd on, IREF on, en on); en can be high only with vdd up
STATES = [(1, 0, 0, 0), (1, 1, 0, 1), (1, 1, 0, 0), (1, 1, 1, 0), (0, 1, 1, 1), (0, 1, 0, 0), (1, 1, 1, 1)]

# Start of each ramp in the transient orders. IREF comes from the chip's bias block on vdd. In
# iref_last vcc rises with vdd up, IREF open and en low, and IREF and then en come up after it.
ORDERS = {
    "vcc_first": {"vcc": 0.0, "vdd": HOLD, "iref": HOLD + RAMP, "en": HOLD},
    "vdd_first": {"vcc": HOLD, "vdd": 0.0, "iref": RAMP, "en": 0.0},
    "iref_last": {"vcc": HOLD, "vdd": 0.0, "iref": 2 * HOLD, "en": 3 * HOLD},
}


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


def stop_time(starts):
    """End of a transient order: the last ramp, then HOLD for the lines to settle."""
    return max(starts.values()) + RAMP + HOLD


def sequenced(text, starts):
    """Supplies, IREF and en as ramps from their start times; the input source follows vcc."""
    if set(starts) != {"vcc", "vdd", "iref", "en"}:
        raise measure.MeasureError(f"an order needs vcc, vdd, iref and en, not {sorted(starts)}")
    if starts["en"] < starts["vdd"]:
        raise measure.MeasureError("en cannot rise before vdd")
    text = deck.swap(text, "VCCB vccb 0 {vcc}", f"VCCB vccb 0 {ramp(starts['vcc'], '{vcc}')}")
    text = deck.swap(text, "VCCR vccr 0 {vcc}", "VCCR vccr vccb 0")
    text = deck.swap(text, "VDD vdd 0 {vdd}", f"VDD vdd 0 {ramp(starts['vdd'], '{vdd}')}")
    text = deck.swap(text, "VTP tp 0 {vcc}", "VTP tp vccb 0")
    text = deck.swap(text, "VTN tn 0 {vcc}", "VTN tn vccb 0")
    text = deck.swap(text, "IREF 0 iref 50u", f"IREF 0 iref {ramp(starts['iref'], f'{REFERENCE:.4e}')}")
    return deck.swap(text, "VEN en 0 {vdd}", f"VEN en 0 {ramp(starts['en'], '{vdd}')}")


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
    starts = ORDERS[order]
    stop = stop_time(starts)
    names, lets = pair_expressions(devices)
    table = folder / f"stress_supply_{order}.txt"
    control = "run\n" + "\n".join(lets) + f"\nwrdata {table} {' '.join(names)}\n"
    # Gear integration, because the trapezoidal rule stalled on bias_gen's followers as IREF came up.
    text = deck.buffer_deck(header, netlist, [(1, stop)], stop, step="50p", max_step="2n", control=control,
                            lines=deck.bias_gen_lines(), extra=".option method=gear\n")
    text = sequenced(text, starts)
    deck.run(text, folder, f"stress_supply_{order}")
    _, columns = spice.read_wrdata(table, len(names))
    return worst(columns)


def supplies():
    try:
        return float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"supply values missing from the environment: {error}")


# A state whose operating point the default solver does not find is solved once more under KLU.
# At ss_hot the state with vdd and IREF up and en low failed after gmin and source stepping in the
# clean-clone CI run of ada2cde, and KLU solved it alone; the same state reached by a temperature
# sweep from 27 C read the same terminal voltages within 0.1 mV (doc/failures/stress_supply_state_op.md).
RETRY_OPTION = ".option klu\n"


def static_deck(header, netlist, folder, devices, indices, extra=""):
    """The operating point deck of the states at indices, and each state's table."""
    names, lets = pair_expressions(devices)
    vcc, vdd = supplies()
    control = ""
    tables = {}
    for index in indices:
        vcc_on, vdd_on, iref_on, en_on = STATES[index]
        if en_on and not vdd_on:
            raise measure.MeasureError("en cannot be high with vdd down")
        table = folder / f"stress_supply_state{index}.txt"
        table.unlink(missing_ok=True)
        tables[index] = table
        control += (f"alter VCCB dc = {vcc_on * vcc}\nalter VDD dc = {vdd_on * vdd}\n"
                    f"alter IREF dc = {iref_on * REFERENCE:.4e}\nalter VEN dc = {en_on * vdd}\nop\n"
                    + "\n".join(lets) + f"\nwrdata {table} {' '.join(names)}\n")
    text = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, control=control, lines=deck.bias_gen_lines(),
                            extra=extra)
    text = deck.swap(text, ".tran", "* .tran")
    text = deck.swap(text, "VCCR vccr 0 {vcc}", "VCCR vccr vccb 0")
    text = deck.swap(text, "VTP tp 0 {vcc}", "VTP tp vccb 0")
    text = deck.swap(text, "VTN tn 0 {vcc}", "VTN tn vccb 0")
    return text, tables


def static(header, netlist, folder, devices):
    """Operating points in each supply state, which reach the level a floating node settles to."""
    names, _ = pair_expressions(devices)
    text, tables = static_deck(header, netlist, folder, devices, range(len(STATES)))
    try:
        deck.run(text, folder, "stress_supply_static")
    except spice.SimulationError as error:
        missing = spice.unfinished_tables([tables[index] for index in range(len(STATES))])
        if not missing or len(missing) == len(STATES):
            raise
        print(f"# supply states {missing} without an operating point ({error}); rerun under KLU", file=sys.stderr)
        retry, _ = static_deck(header, netlist, folder, devices, missing, extra=RETRY_OPTION)
        deck.run(retry, folder, "stress_supply_static_retry")
    results = []
    for index in range(len(STATES)):
        _, columns = spice.read_wrdata(tables[index], len(names))
        results.append(worst(columns))
    return results


def figures(states, orders, devices):
    """Printed figures from the worst terminal voltage of each operating point and transient order."""
    if len(states) != len(STATES) or set(orders) != set(ORDERS):
        raise measure.MeasureError(f"{len(states)} supply states and the orders {sorted(orders)}")
    if not devices:
        raise measure.MeasureError("no sg13_lv device was checked")
    result = {}
    for (vcc_on, vdd_on, iref_on, en_on), value in zip(STATES, states):
        result[f"lv_state_vcc{vcc_on}_vdd{vdd_on}_iref{iref_on}_en{en_on}_v"] = float(value)
    for order in ORDERS:
        result[f"lv_{order}_v"] = float(orders[order])
    largest = max(list(states) + list(orders.values()))
    result["lv_terminal_max_v"] = float(largest)
    result["lv_limit_misses"] = int(largest > LIMIT)
    result["lv_devices"] = len(devices)
    return result


def main():
    header, netlist, folder = deck.environment()
    sample = deck.buffer_deck(header, netlist, [(1, 1e-9)], 1e-9, lines=deck.bias_gen_lines())
    devices = buffer_devices(Path(netlist).read_text(), sample)
    states = static(header, netlist, folder, devices)
    orders = {order: transient(header, netlist, folder, order, devices) for order in ORDERS}
    for name, value in figures(states, orders, devices).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {deck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"stress_supply failed: {error}")
        sys.exit(1)
