"""Comparator offset of one swing sample, from a trip search under the sample's own seed."""
import math
from pathlib import Path

import block_measure as measure
import replica_cmp

# The trip search must read the comparator's nodes at the swing bench's check point within this.
# The two solutions differ by a few uV (4.1 uV on one tt sample), while another draw moves the
# taps by the followers' spread, about 1.3 mV.
CHECK_LIMIT_UV = 50.0


def state_values(path):
    """Node voltages by name from the last row of a wrdata table with vector names."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"missing state table: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path} holds no state")
    names, values = lines[0], lines[-1]
    if len(names) != len(values):
        raise measure.MeasureError(f"{path}: {len(names)} names and {len(values)} values")
    result = {}
    for name, value in zip(names, values):
        try:
            result[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"{path}: garbled value {value!r} of {name}") from error
    return result


def check_point(state):
    """(trip search inputs, pin voltages, comparator nodes) of the check point's state.

    The sweep runs about the replica's and the reference's own common modes there, with the
    reference's own drop as the target.
    """
    wanted = list(replica_cmp.CHECK_PINS) + [f"xcmp.{node}" for node in replica_cmp.CHECK_NODES]
    missing = [name for name in wanted if name not in state]
    if missing:
        raise measure.MeasureError(f"the state holds no {', '.join(missing)}")
    if not all(math.isfinite(state[name]) for name in wanted):
        raise measure.MeasureError("a state value is not finite")
    pins = {name: state[name] for name in replica_cmp.CHECK_PINS}
    target = pins["vrefp"] - pins["vrefn"]
    if not 0.1 < target < 0.6:
        raise measure.MeasureError(f"the reference reads {target * 1e3:.1f} mV at the check point")
    inputs = replica_cmp.Inputs(replica_cm=(pins["vrepp"] + pins["vrepn"]) / 2,
                                reference_cm=(pins["vrefp"] + pins["vrefn"]) / 2, target=target)
    nodes = {node: state[f"xcmp.{node}"] for node in replica_cmp.CHECK_NODES}
    return inputs, pins, nodes


def same_comparator(expected, found, limit=CHECK_LIMIT_UV):
    """Largest difference in uV between two readings of the comparator's nodes, within limit."""
    for reading in (expected, found):
        if any(node not in reading or not math.isfinite(reading[node])
               for node in replica_cmp.CHECK_NODES):
            raise measure.MeasureError("a comparator check reading is missing or not finite")
    difference = max(abs(expected[node] - found[node]) for node in replica_cmp.CHECK_NODES) * 1e6
    if difference > limit:
        raise measure.MeasureError(f"the trip search reads the comparator {difference:.1f} uV away "
                                   "from the swing circuit, so it did not see the same draw")
    return difference


def same_comparator_passes(expected, readings, limit=CHECK_LIMIT_UV):
    """Largest difference in uV over the trip search's passes, each within limit."""
    if readings is None or len(readings) != len(replica_cmp.PASSES):
        raise measure.MeasureError("the trip search needs one comparator check reading a pass")
    return max(same_comparator(expected, found, limit) for found in readings)


def plant_offset_mv(offset_v, tap_replica):
    """The offset at the replica in V as the plant's comparator_offset_mv, after the taps."""
    if not (math.isfinite(offset_v) and math.isfinite(tap_replica) and tap_replica > 0):
        raise measure.MeasureError("the offset needs a finite value and a positive replica tap")
    return offset_v * tap_replica * 1e3


def sample_figures(found, tap_replica, difference, cpu):
    """The sample's figures in mV from the trip search's figures in V."""
    return {"offset_mv": found["comparator_offset"] * 1e3,
            "plant_offset_mv": plant_offset_mv(found["comparator_offset"], tap_replica),
            "divider_offset_mv": found["divider_offset"] * 1e3,
            "check_uv": difference, "cpu_s": cpu}


def measure_offset(header, netlist, folder, vdd, state_path, tap_replica):
    """The sample's comparator offset at the replica and in the plant, with its check and CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs, pins, nodes = check_point(state_values(state_path))
    found, checked, cpu = replica_cmp.measure_trips(header, netlist, folder, vdd, inputs, pins)
    difference = same_comparator_passes(nodes, checked)
    return sample_figures(found, tap_replica, difference, cpu)
