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

# The swing is the far-end level with stage 1 held at one less the level held at zero, each an
# operating point at the trained codes. On two ss_hot samples a square wave of 200 ns runs read
# the same within 0.02 mV, and its transient took about fifteen times the CPU of the two points.
LEVELS = (1, 0)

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


def deck(header, netlist, temp_c, vcc, vdd, swing_code, replica_code, nodesets=()):
    """The check point first, then the far-end level at the trained codes with stage 1 at one and zero.

    The swing is read across the 100 ohm far-end load, behind the channel's DC resistance in
    each line, because the specification's swing is the one a receiver sees at low frequency.

    The deck takes the characterisation's own nodesets, so that its check point follows the same
    Newton steps and reads the same to the microvolt.
    """
    check = next(point for point in characterise.points(False) if point.name == CHECK_POINT)
    control = characterise.point_commands(check, vcc, vdd)
    lines, last = characterise.solve(temp_c)
    control += lines
    control += [f"let main_v = v(padp){last} - v(padn){last}",
                f"let replica_v = v(vrepp){last} - v(vrepn){last}",
                f"let tap_v = v(xcmp.tap_a){last} - v(xcmp.tap_b){last}",
                "echo check $&main_v $&replica_v $&tap_v"]
    for one in LEVELS:
        level = characterise.Point(f"level_{one}", swing_code, one, replica_code=replica_code)
        control += characterise.point_commands(level, vcc, vdd) + lines
        control += [f"let far_v = v(farp){last} - v(farn){last}", f"echo level {one} $&far_v"]
    text = characterise.circuit(characterise.static_stimulus(vcc))
    starts = "\n".join(characterise.solver_starts(netlist, text, nodesets))
    control = "\n".join(control)
    return f"""* calibrated swing
.include {header}
.include {netlist}
{text}
{starts}
{characterise.KLU}
.control
{control}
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


def level_swing(log):
    """Far-end level at one less the level at zero, from the deck's two level lines, in V."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["level"]:
            continue
        if len(fields) != 3 or fields[1] not in ("0", "1") or fields[1] in found:
            raise MeasureError(f"garbled or repeated level line {line!r}")
        try:
            found[fields[1]] = float(fields[2])
        except ValueError as error:
            raise MeasureError(f"garbled level line {line!r}") from error
    if set(found) != {"0", "1"} or not all(np.isfinite(value) for value in found.values()):
        raise MeasureError("the log holds no finite level at both one and zero")
    swing = found["1"] - found["0"]
    if swing <= 0:
        raise MeasureError(f"the far end swings {swing * 1e3:.2f} mV, the wrong way round")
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

    path = folder / "swing.sp"
    path.write_text(deck(header, netlist, temp_c, vcc, vdd, swing_code, replica_code,
                         characterise.start_nodesets(vdd, starts)))
    before = characterise.cpu_seconds()
    log = spice.run(path)
    level_cpu = characterise.cpu_seconds() - before
    difference = same_draw(readings[CHECK_POINT], check_values(log))
    swing = level_swing(log)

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
    print(f"level_cpu_s = {level_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, characterise.CharacteriseError, drift.DriftError,
            logic_sim.LogicSimError, MeasureError, block_measure.MeasureError) as error:
        print(f"swing failed: {error}")
        sys.exit(1)
