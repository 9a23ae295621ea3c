"""Model bench: training and drift of the real logic on the loop plant; with MODEL_DATA_PATH=1 also the
data-path fit, buffer comparison in each mode and far-end eyes."""
import os

# BLAS threads fight the ngspice runs for the cores and slow the fits by an order of magnitude
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import json  # noqa: E402
import resource  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import buffer_deck  # noqa: E402
import model_decks as decks  # noqa: E402
from enspex import characterise as plant_fit, drift, logic_sim, model, prbs, spice  # noqa: E402
from enspex import plant as loop_plant  # noqa: E402

UI = decks.UI
EYE_PERIODS = 2
# the low-frequency swing is read on the 12-bit runs, where both emphasis paths have decayed
LONG_RUN = 10
# bits run past the compared ones, to cover the delay of the path and channel (about 18 UI)
TAIL_BITS = 40


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def simulate(text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    spice.run(deck)


def on_grid(time, values, stop):
    grid = model.grid(stop)
    if time[-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"record ends at {time[-1]:.4g} s of {stop:.4g} s")
    return grid, {name: np.interp(grid, time, value) for name, value in values.items()}


def window(grid, part):
    first, last = part
    return (grid >= first * UI) & (grid < last * UI)


# characterisation

def serialiser(header, netlist, folder):
    table = folder / "tree.txt"
    text, bits, stop = decks.tree_deck(header, netlist, table)
    try:
        simulate(text, folder, "tree")
    except spice.SimulationError as error:
        # KLU found no operating point for the tree at slow MOS and npn13G2 with fast passives, on a
        # singular matrix in one of the streams' rppd (doc/failures/model_tree_klu_start.md), so a
        # tree deck that stops runs once more on the default solver; a second stop fails.
        print(f"# tree stopped under KLU ({error}); rerun with the default solver", file=sys.stderr)
        table.unlink(missing_ok=True)
        text, bits, stop = decks.tree_deck(header, netlist, table, klu=False)
        simulate(text, folder, "tree_default")
    time, serial = decks.read_tree(table)
    grid, values = on_grid(time, {"serial": serial}, stop)
    fit = (grid >= decks.TREE_FIRST + decks.TREE_SETTLE_BITS * UI)
    edges = model.fit_edges(grid[fit], values["serial"][fit], bits, decks.TREE_FIRST, decks.TREE_DATA_EDGE / 2,
                            skewed=True, search_bits=3)
    fitted = model.source(grid, bits, decks.TREE_FIRST, edges)
    swing = 2 * edges.amplitude
    error = model.error_share_pct(fitted[fit], values["serial"][fit], swing)
    return edges, error


def buffer_records(header, netlist, folder, bias):
    records = {}
    for mode in decks.MODES:
        table = folder / f"buffer_{mode}.txt"
        text, bits, stop = decks.buffer_record_deck(header, netlist, mode, table, bias)
        simulate(text, folder, f"buffer_{mode}")
        records[mode] = on_grid(*decks.read_record(table), stop)
    return records, bits


def characterise_buffer(records, bits):
    """Source, stage 1, both high-pass nodes and the summing node, fitted on the step part of each record."""
    parts = decks.record_parts()
    grid = records["off"][0]
    fit = grid < parts["step"][1] * UI
    bench_source = model.fit_edges(grid[fit], records["off"][1]["input"][fit], bits, 0.0, buffer_deck.EDGE)
    x = model.source(grid, bits, 0.0, bench_source)

    measured = [values for _, values in records.values()]
    limiter = model.fit_stage1([x[fit]] * len(measured), [values["stage1"][fit] for values in measured])
    v1 = model.stage1(x, limiter)
    paths = {name: model.fit_path([v1[fit]] * len(measured), [values[f"filter_{name}"][fit] for values in measured])
             for name in ("a", "b")}
    buffer = model.fit_buffer(limiter, paths, {mode: (x[fit], values["pads"][fit])
                                               for mode, (_, values) in records.items()})
    return bench_source, buffer


def compare_buffer(records, bits, bench_source, buffer):
    """Worst error of the model's pads against the transistor pads over PRBS7, share of swing, each mode."""
    parts = decks.record_parts()
    errors = {}
    traces = {}
    for mode, (grid, values) in records.items():
        x = model.source(grid, bits, 0.0, bench_source)
        pads = model.buffer_pads(x, buffer, mode)
        steps = window(grid, parts["step"])
        swing = model.settled_swing(grid[steps], values["pads"][steps], bits[parts["step"][0]:parts["step"][1]],
                                    parts["step"][0] * UI, run=LONG_RUN)
        inside = window(grid, parts["prbs"])
        errors[mode] = model.error_share_pct(pads[inside], values["pads"][inside], swing)
        traces[mode] = (grid[inside], values["pads"][inside], pads[inside], swing)
    return errors, traces


def channel_transfer(header, netlist, folder, bias):
    responses = {}
    for end in ("near", "far"):
        table = folder / f"transfer_{end}.txt"
        simulate(decks.transfer_deck(header, netlist, end, table, bias), folder, f"transfer_{end}")
        responses[end] = decks.read_transfer(table)
    frequency, near = responses["near"]
    far_frequency, far = responses["far"]
    if not np.allclose(frequency, far_frequency, rtol=1e-9, atol=0):
        raise spice.SimulationError("near and far ac runs differ in their frequencies")
    return model.transfer_ratio(frequency, near, far)


def characterise(header, netlist, folder, bias):
    """Every block bench of the model at this corner and bias, the fits and the buffer comparison."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    serial_edges, serial_error = serialiser(header, netlist, folder)
    records, bits = buffer_records(header, netlist, folder, bias)
    bench_source, buffer = characterise_buffer(records, bits)
    errors, traces = compare_buffer(records, bits, bench_source, buffer)
    transfer = channel_transfer(header, netlist, folder, bias)
    fitted = {"serial": serial_edges, "bench_source": bench_source, "buffer": buffer, "transfer": transfer}
    figures = {"serial_model_error_pct": serial_error,
               **{f"buffer_model_error_{mode}_pct": error for mode, error in errors.items()},
               "buffer_model_error_pct": max(errors.values()),
               "buffer_swing_mvppd": traces["off"][3] * 1e3, **bias.as_dict()}
    return fitted, figures, traces


# model runs

def far_end(fitted, bits, mode="double"):
    """Far-end waveform of the model for bits leaving the serialiser from t = 0."""
    stop = (len(bits) + 30) * UI
    grid = model.grid(stop)
    x = model.source(grid, bits, 0.0, fitted["serial"])
    pads = model.buffer_pads(x, fitted["buffer"], mode)
    return grid, model.far_end(pads, *fitted["transfer"])


def prbs_eye(fitted, mode="double", waveform=False):
    """Far-end eye over the last of EYE_PERIODS PRBS7 periods, so the pattern is in its steady state."""
    bits = np.tile(prbs.prbs7(prbs.PERIOD), EYE_PERIODS)
    grid, far = far_end(fitted, bits, mode)
    checked = bits[-prbs.PERIOD:]
    eye = model.aligned_eye(grid, far, checked, (EYE_PERIODS - 1) * prbs.PERIOD * UI)
    return (eye, grid, far) if waveform else eye


def lane_eye(fitted, bits, first, count, mode="double"):
    """Model far-end eye height in mV for the lane's own bits, compared over bits[first:first + count]."""
    bits = np.asarray(bits)
    if first < 0 or count < 2 or first + count > len(bits):
        raise model.ModelError(f"bits {first} to {first + count} are not inside the {len(bits)} sent")
    grid, far = far_end(fitted, bits[:first + count + TAIL_BITS], mode)
    return model.aligned_eye(grid, far, bits[first:first + count], first * UI).height * 1e3


def lane_comparison(header, netlist, folder, bias, bits, first, count, transistor_eye_mv):
    """The model at the lane's corner and bias, its eye for the lane's bits and its error against the transistor eye."""
    fitted, figures, _ = characterise(header, netlist, folder, bias)
    height = lane_eye(fitted, bits, first, count)
    return {**figures, "model_eye_height_mv": height,
            "model_eye_error_pct": model.eye_error_pct(height, transistor_eye_mv)}


# drift

def corner_conditions():
    """(temperature, vcc, vdd) of the corner that signoff runs."""
    try:
        return tuple(float(os.environ[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VCC", "SIGNOFF_VDD"))
    except KeyError as missing:
        raise model.ModelError(f"{missing} not set (run through signoff sim)") from None


def loop_drift(header, netlist, folder):
    """Training and drift of the real logic on the loop plant characterised at this corner.

    The plant is characterised at 0, 27 and 100 C with the slopes of the supply steps that the
    drift runs take. A drift run in which loop_fault rose is counted in drift_loop_fault and
    gives no swing drift, and swing_drift_pct is left out when every run faulted.
    """
    temp_c, vcc, vdd = corner_conditions()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    steps = drift.supply_steps(vcc, vdd)
    params, extras, readings, _ = plant_fit.characterise(
        header, netlist, folder / "plant", temp_c, vcc, vdd, slopes=True, steps=steps)
    (folder / "plant" / "readings.json").write_text(json.dumps(
        {"conditions": [temp_c, vcc, vdd], "steps": steps, "readings": readings}, indent=1))
    (folder / "plant" / "plant.json").write_text(json.dumps(loop_plant.dump(params), indent=1))
    result = drift.drift(params, seed, folder / "drift", conditions=(temp_c, vcc, vdd))
    return loop_figures(result, extras, folder)


def loop_figures(result, extras, folder):
    """The model's loop figures from a drift result and the plant's extras; writes the runs' summary."""
    runs = [{name: value for name, value in run.items() if name != "trace"} for run in result["runs"]]
    (folder / "drift_runs.json").write_text(json.dumps(runs, indent=1, default=str))
    worst = result["worst"]
    if worst is not None:
        (folder / "drift_trace.json").write_text(json.dumps(worst["trace"]))
    trained = result["trained"]
    figures = {"drift_loop_fault": result["drift_loop_fault"], "drift_runs": result["drift_runs"],
               "ramp_span_c": result["ramp_span_c"], "supply_step_pct": result["supply_step_pct"],
               "trained_swing_code": trained["swing_code"],
               "trained_replica_code": trained["replica_code"]}
    if result["swing_drift_pct"] is not None:
        figures["swing_drift_pct"] = result["swing_drift_pct"]
    for temp_c in plant_fit.TEMPS_C:
        figures[f"balance_code_{temp_c:g}c"] = extras[f"balance_code_{plant_fit.tag(temp_c)}"]
    return figures


def whole_model():
    """True when MODEL_DATA_PATH=1 asks for the data-path fit, eyes and traces beside the loop."""
    value = os.environ.get("MODEL_DATA_PATH", "0").strip()
    if value not in ("0", "1", ""):
        raise model.ModelError(f"MODEL_DATA_PATH is '{value}', expected 0 or 1")
    return value == "1"


def data_path(header, netlist, folder, bias):
    """Data-path fit at bias, buffer comparison and far-end eye in each mode, with the traces for the plots."""
    fitted, figures, traces = characterise(header, netlist, folder, bias)
    saved = {}
    for mode in decks.MODES:
        eye, grid, far = prbs_eye(fitted, mode, waveform=True)
        figures[f"model_eye_height_{mode}_mv"] = eye.height * 1e3
        figures[f"model_eye_width_{mode}_ui"] = eye.width_ui
        time, measured, modelled, swing = traces[mode]
        saved.update({f"{mode}_time": time, f"{mode}_transistor": measured, f"{mode}_model": modelled,
                      f"{mode}_swing": swing, f"{mode}_far": far, f"{mode}_far_time": grid,
                      f"{mode}_eye_phase": eye.phase})
    np.savez_compressed(folder / "model_traces.npz", **saved)
    figures["model_eye_height_mv"] = figures["model_eye_height_double_mv"]
    figures["model_eye_width_ui"] = figures["model_eye_width_double_ui"]
    (folder / "model_fit.json").write_text(json.dumps(
        {"serial": vars(fitted["serial"]), "bench_source": vars(fitted["bench_source"]),
         "buffer": fitted["buffer"].as_dict(), "bias": bias.as_dict()}, indent=1, default=float))
    return figures


def main():
    header, netlist, folder = buffer_deck.environment()
    whole = whole_model()
    before = cpu_seconds()

    # The loop comes first: it is the shorter part, and the bench stops here when it fails.
    figures = loop_drift(header, netlist, folder)

    # No model row judges the data path, and the lane bench fits its own, so only a whole-model
    # run (make model) spends the CPU on it. It is fitted at the codes that training just found.
    if whole:
        bias = decks.lane_bias(figures["trained_swing_code"], figures["trained_replica_code"])
        figures = {**data_path(header, netlist, folder, bias), **figures}
    figures["cpu_s"] = cpu_seconds() - before
    for name, value in figures.items():
        if not np.isfinite(value):
            raise model.ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    if "swing_drift_pct" not in figures:
        print("model failed: every drift run raised loop_fault, so there is no drift figure",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError, plant_fit.CharacteriseError, drift.DriftError,
            logic_sim.LogicSimError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
