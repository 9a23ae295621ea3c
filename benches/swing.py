"""Calibrated low-frequency swing of one corner or mismatch sample, on transistors."""
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import characterise, drift, logic_sim, spice  # noqa: E402
from enspex import plant as model  # noqa: E402

import block_measure  # noqa: E402
import swing_comparator  # noqa: E402

# slow square wave at stage 1: one, then zero, one and zero again, each run 200 ns
# The pads creep by about 2% of the swing with a time constant near 8 ns after each edge
# (seen at tt), so a run is 25 time constants long.
EDGE = 50e-12
RUN = 200e-9
DELAY = 50e-9
STOP = DELAY + 3 * RUN
# the last 40% of each run counts as settled
SETTLED_SHARE = 0.4
# largest spread between the two zero runs and within a window, as a share of the swing
SETTLE_LIMIT = 0.002

# both runs measure the check point before the swing, to show one mismatch draw
CHECK_POINT = characterise.CHECK_POINT
CHECK_LIMIT_UV = 10.0


class MeasureError(ValueError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing environment: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.exists():
            raise MeasureError(f"missing file: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    temp_c, vdd, vcc = (float(os.environ[name]) for name in names[3:6])
    # A run without mismatch has an empty sample seed. The logic's seed only draws comparator noise,
    # which the characterised plant leaves at zero, so 0 stands in.
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return header, netlist, folder, temp_c, vcc, vdd, seed


def stimulus(vcc, vdd):
    """Replica at one with the comparator idle, and the slow square wave at stage 1."""
    high, low = vcc, vcc - characterise.INPUT_SWING
    timing = f"{DELAY:.6g} {EDGE:.6g} {EDGE:.6g} {RUN - EDGE:.6g} {2 * RUN:.6g}"
    return (f"VONE one 0 {vdd:.6g}\nVCROSS cross 0 0\nVCLK clk 0 0\n"
            f"VIP source_p 0 PULSE({high:.6g} {low:.6g} {timing})\n"
            f"VIN source_n 0 PULSE({low:.6g} {high:.6g} {timing})\n")


def deck(header, netlist, temp_c, vcc, vdd, swing_code, replica_code, table, nodesets=()):
    """The check point first, then the transient at the trained codes.

    The swing is read across the 100 ohm far-end load, behind the channel's DC resistance in
    each line, because the specification's swing is the one a receiver sees at low frequency.

    The deck takes the characterisation's own nodesets, so that its check point follows the same
    Newton steps and reads the same to the microvolt. The transient's operating point starts
    from them too, because the kit's devices at ss_hot gave ngspice no operating point from
    scratch.
    """
    check = characterise.SLOPE_CODE
    lines, last = characterise.solve(temp_c)
    solve = "\n".join(lines)
    starts = "\n".join(nodesets)
    return f"""* calibrated swing
.include {header}
.include {netlist}
{characterise.circuit(stimulus(vcc, vdd))}
{starts}
.control
alter vswing_code dc = {check}
alter vreplica_code dc = {check}
{solve}
let main_v = v(padp){last} - v(padn){last}
let replica_v = v(vrepp){last} - v(vrepn){last}
let tap_v = v(xcmp.tap_a){last} - v(xcmp.tap_b){last}
echo check $&main_v $&replica_v $&tap_v
alter vswing_code dc = {swing_code}
alter vreplica_code dc = {replica_code}
tran 10p {STOP:.6g} 0 1n
wrdata {table} v(farp)-v(farn)
.endc
.end
"""


def check_values(log):
    """Main, replica and tap readings of the check point."""
    lines = [line.split() for line in log.splitlines() if line.split()[:1] == ["check"]]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise MeasureError("the log holds no single check line of three values")
    try:
        values = [float(field) for field in lines[0][1:]]
    except ValueError as error:
        raise MeasureError(f"garbled check line {lines[0]}") from error
    return dict(zip(("main_v", "replica_v", "tap_v"), values))


def mismatch_difference_uv(first, second):
    """Largest difference in uV between the two runs' readings of the check point."""
    names = ("main_v", "replica_v", "tap_v")
    for reading in (first, second):
        if any(name not in reading or not np.isfinite(reading[name]) for name in names):
            raise MeasureError("a check reading is missing or not finite")
    return max(abs(first[name] - second[name]) for name in names) * 1e6


def same_draw(first, second, limit=CHECK_LIMIT_UV):
    """The two runs' difference at the check point in uV, which must lie within limit."""
    difference = mismatch_difference_uv(first, second)
    if difference > limit:
        raise MeasureError(f"the two runs read the check point {difference:.1f} uV apart, "
                           "so they did not see one mismatch draw")
    return difference


def window_mean(time, value, start, stop):
    """Time average over [start, stop] and the spread (max - min) inside it."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples from {start:.3g} s to {stop:.3g} s")
    t, v = time[inside], value[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0])), float(np.max(v) - np.min(v))


def settled_swing(time, diff, delay=DELAY, run=RUN, share=SETTLED_SHARE, limit=SETTLE_LIMIT):
    """Peak-to-peak differential swing of the one, zero, one, zero pattern after its first edge.

    The level of each run is its average over the run's last share. The swing is the one run
    after the first edge against the mean of the zero runs before and after it. The two zero
    runs must agree, and every window must be flat, within limit of the swing.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 10:
        raise MeasureError("the waveform is not two series of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))) or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform holds a value that is not finite or a time step back")
    if time[-1] < delay + 3 * run - 1e-15:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s before the pattern does")
    levels, spreads = [], []
    for index in range(3):
        stop = delay + (index + 1) * run
        level, spread = window_mean(time, diff, stop - share * run, stop)
        levels.append(level)
        spreads.append(spread)
    low_first, high, low_second = levels
    swing = high - (low_first + low_second) / 2
    if swing <= 0:
        raise MeasureError(f"the pads swing {swing * 1e3:.2f} mV, the wrong way round")
    if abs(low_first - low_second) > limit * swing or max(spreads) > limit * swing:
        raise MeasureError("the pads are not settled within their windows")
    return swing


def far_end(pad_swing):
    """Swing across the far-end load from the swing at the pads, through both channel lines."""
    return pad_swing * characterise.LOAD_OHM / characterise.pad_load(characterise.LOAD_OHM)


def main():
    header, netlist, folder, temp_c, vcc, vdd, seed = environment()

    before = characterise.cpu_seconds()
    starts = characterise.check_point_starts(header, netlist, folder / "start", temp_c, vcc, vdd)
    start_cpu = characterise.cpu_seconds() - before
    params, extras, readings, char_cpu = characterise.characterise(
        header, netlist, folder / "characterise", temp_c, vcc, vdd, slopes=False, starts=starts)
    comparator = swing_comparator.measure_offset(header, netlist, folder / "comparator", vdd,
                                                 folder / "characterise" / "state.txt",
                                                 params.tap_replica)
    params = dataclasses.replace(params, comparator_offset_mv=comparator["plant_offset_mv"])

    trained = drift.train(params, seed, folder / "train")
    if trained["cal_fail"] or not trained["cal_done"]:
        raise MeasureError(f"calibration failed on the sample's plant, trips {trained['trips']}")
    swing_code, replica_code = trained["swing_code"], trained["replica_code"]

    table = folder / "swing.txt"
    path = folder / "swing.sp"
    text = deck(header, netlist, temp_c, vcc, vdd, swing_code, replica_code, table,
                characterise.start_nodesets(vdd, starts))
    path.write_text(text)
    before = characterise.cpu_seconds()
    log = spice.run(path)
    tran_cpu = characterise.cpu_seconds() - before
    difference = same_draw(readings[CHECK_POINT], check_values(log))
    time, columns = spice.read_wrdata(table, 1)
    swing = settled_swing(time, columns[:, 0])

    print(f"swing_mvppd = {swing * 1e3:.2f}")
    print(f"swing_code = {swing_code}")
    print(f"replica_code = {replica_code}")
    for index, trip in enumerate(trained["trips"]):
        print(f"trip_code_{index} = {trip}")
    print(f"model_swing_mvppd = {far_end(model.swing_mvppd(params, swing_code, temp_c, vcc, vdd)):.2f}")
    print(f"balance_code = {extras['balance_code']:.2f}")
    print(f"current_error_pct = {extras['current_error_pct']:.3f}")
    print(f"replica_offset_mv = {params.replica_offset_mv:.3f}")
    print(f"comparator_offset_mv = {comparator['offset_mv']:.2f}")
    print(f"comparator_check_uv = {comparator['check_uv']:.3f}")
    print(f"reference_mv = {model.reference_mv(params, temp_c):.2f}")
    print(f"rterm_ohm = {params.rterm_ohm:.2f}")
    print(f"mismatch_check_uv = {difference:.3f}")
    print(f"start_cpu_s = {start_cpu:.1f}")
    print(f"characterise_cpu_s = {char_cpu:.1f}")
    print(f"comparator_cpu_s = {comparator['cpu_s']:.1f}")
    print(f"train_cpu_s = {trained['cpu_s']:.1f}")
    print(f"transient_cpu_s = {tran_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, characterise.CharacteriseError, drift.DriftError,
            logic_sim.LogicSimError, MeasureError, block_measure.MeasureError) as error:
        print(f"swing failed: {error}")
        sys.exit(1)
