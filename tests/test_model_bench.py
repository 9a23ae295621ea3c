import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
import model_decks as decks  # noqa: E402
from enspex import model, model_drift, prbs, spice  # noqa: E402


# decks

def test_record_parts_hold_the_prbs_period():
    bits = decks.record_bits()
    parts = decks.record_parts()
    first, last = parts["prbs"]
    assert list(bits[first:last]) == list(prbs.prbs7(prbs.PERIOD))
    assert parts["step"][1] == first
    assert set(bits[:parts["step"][0]]) == {0}


def test_mode_lines_cut_the_right_tails():
    assert " imain 0 0 " in decks.MODE_LINES["off"]
    assert " imain iemph_a 0 " in decks.MODE_LINES["single"]
    assert " imain iemph_a iemph_b " in decks.MODE_LINES["double"]


def test_record_deck_per_mode(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    text, bits, stop = decks.buffer_record_deck(header, netlist, "single", tmp_path / "t.txt")
    assert decks.MODE_LINES["single"] in text
    assert decks.DRIVER not in text
    assert stop == pytest.approx(len(bits) * decks.UI)
    with pytest.raises(ValueError):
        decks.buffer_record_deck(header, netlist, "boost", tmp_path / "t.txt")


def test_transfer_decks(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    near = decks.transfer_deck(header, netlist, "near", tmp_path / "near.txt")
    far = decks.transfer_deck(header, netlist, "far", tmp_path / "far.txt")
    for text in (near, far):
        assert "ITP 0 corep AC 1\n" in text and "ITN 0 coren AC 1 180\n" in text
        assert "AC 0.5" not in text
        assert "\n.tran" not in text
    assert "host_channel" not in near and "RLOAD padp padn 100" in near
    assert "Xchannel padp padn farp farn 0 host_channel" in far and "RLOAD" not in far
    first, last = decks.transfer_grid()
    assert last / first == decks.TRANSFER_POINTS
    assert f"ac lin {decks.TRANSFER_POINTS} {first:.10e}" in near
    with pytest.raises(ValueError):
        decks.transfer_deck(header, netlist, "middle", tmp_path / "x.txt")


def test_read_record_refuses_a_short_table(tmp_path):
    table = tmp_path / "rec.txt"
    table.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(spice.SimulationError):
        decks.read_record(table)
    with pytest.raises(spice.SimulationError):
        decks.read_record(tmp_path / "missing.txt")


# lane comparison

def simple_fitted(gain=0.5):
    """Fast stage 1, hard main pair, a 0.3 V two-pole post response and a channel of gain.

    The channel rolls off as a Gaussian, so that nothing of it is left at the top of the grid.
    """
    limiter = model.Limiter(0.25, 0.01, 1e-12, 1e-12, 0.0, 0.0, 30e-12, 0.0, 100e-12)
    age = np.arange(model.POST_TAPS) * model.STEP
    post = age * np.exp(-age / 5e-12)
    post *= 0.3 / post.sum()
    paths = {"a": model.Path(0.8, 35e-12, 1e-12, 0.0, 0.05, 0.0), "b": model.Path(0.9, 100e-12, 1e-12, 0.0, 0.05, 0.0)}
    buffer = model.Buffer(limiter, 0.001, paths, post)
    spacing = 1 / (decks.TRANSFER_PERIOD_POINTS * model.STEP)
    frequency = spacing * np.arange(1, decks.TRANSFER_POINTS + 1)
    transfer = (frequency, gain * np.exp(-2j * np.pi * frequency * 1.2e-9 - (frequency / 20e9) ** 2))
    return {"serial": model.Edges(0.3, 20e-12, 3e-12, 5e-12), "buffer": buffer, "transfer": transfer}


def test_lane_eye_known_height():
    bits = prbs.prbs7(200)
    assert bench.lane_eye(simple_fitted(), bits, 64, 128, mode="off") == pytest.approx(300.0, abs=1.0)
    assert bench.lane_eye(simple_fitted(1.0), bits, 64, 128, mode="off") == pytest.approx(600.0, abs=2.0)


def test_lane_eye_takes_a_long_stream():
    bits = prbs.prbs7(352)
    assert bench.lane_eye(simple_fitted(), bits, 64, 128, mode="off") == pytest.approx(300.0, abs=1.0)


def test_lane_eye_bit_window():
    bits = prbs.prbs7(200)
    with pytest.raises(model.ModelError):
        bench.lane_eye(simple_fitted(), bits, 100, 128)
    with pytest.raises(model.ModelError):
        bench.lane_eye(simple_fitted(), bits, -1, 128)


def test_prbs_eye_is_the_steady_period():
    eye = bench.prbs_eye(simple_fitted(), "double")
    assert eye.height == pytest.approx(0.3, abs=0.001)


# drift

def test_schedule_ramp_and_step_at_nominal():
    plan = model_drift.schedule(2.5, 1.2)
    points = plan["points"]
    temperatures = [point["temperature_c"] for point in points]
    assert min(temperatures) == 0 and max(temperatures) == 100
    step = [index for index in range(1, len(points)) if points[index]["vcc_v"] != points[index - 1]["vcc_v"]]
    assert len(step) == 1
    before, after = points[step[0] - 1], points[step[0]]
    assert after["time_s"] == before["time_s"]
    assert before["temperature_c"] == 100
    assert after["vcc_v"] == pytest.approx(2.375)
    assert after["vdd_v"] == pytest.approx(1.14)
    ramp_end = [point["time_s"] for point in points if point["temperature_c"] == 100][0]
    assert after["time_s"] > ramp_end


def test_schedule_low_corner_steps_up():
    points = model_drift.schedule(2.375, 1.14)["points"]
    assert points[-1]["vcc_v"] == pytest.approx(2.5)
    assert points[-1]["vdd_v"] == pytest.approx(1.2)


def trace(swings, trained_at=1e-3):
    times = np.linspace(0, 3e-3, len(swings))
    return [{"time_s": t, "swing": s, "temperature_c": 100 * min(max((t - trained_at) / 1e-3, 0), 1),
             "vcc_v": 2.5 if t < 2.5e-3 else 2.375} for t, s in zip(times, swings)]


def test_drift_figures_known_answer_both_signs():
    plan = {"trained_at_s": 1e-3}
    up = model_drift.figures(trace([0.6] * 5 + [0.61, 0.62, 0.57, 0.6, 0.6]), plan)
    assert up["swing_drift_pct"] == pytest.approx(5.0)
    down = model_drift.figures(trace([0.6] * 5 + [0.61, 0.63, 0.58, 0.6, 0.6]), plan)
    assert down["swing_drift_pct"] == pytest.approx(5.0)
    small = model_drift.figures(trace([0.6] * 5 + [0.612] * 5), plan)
    assert small["swing_drift_pct"] == pytest.approx(2.0)
    assert up["ramp_span_c"] == pytest.approx(100.0)
    assert up["supply_step_pct"] == pytest.approx(5.0)
    assert up["trained_swing_mvppd"] == pytest.approx(600.0)


def test_drift_figures_reject_garbled_traces():
    plan = {"trained_at_s": 1e-3}
    good = trace([0.6] * 10)
    missing = [dict(entry) for entry in good]
    del missing[4]["swing"]
    with pytest.raises(model_drift.DriftError):
        model_drift.figures(missing, plan)
    with pytest.raises(model_drift.DriftError):
        model_drift.figures(good[::-1], plan)
    with pytest.raises(model_drift.DriftError):
        model_drift.figures(good[6:], plan)
    with pytest.raises(model_drift.DriftError):
        model_drift.figures(good[:2], plan)
    nan = [dict(entry) for entry in good]
    nan[7]["swing"] = float("nan")
    with pytest.raises(model_drift.DriftError):
        model_drift.figures(nan, plan)


def test_plant_parameters_list_what_is_missing():
    parameters = model_drift.plant_parameters({"buffer": {"swing_mvppd": 603.0}}, "tt")
    assert parameters["missing"] == ["swing_dac", "replica", "replica_cmp"]
    assert parameters["blocks"]["buffer"]["swing_mvppd"] == 603.0
    complete = {name: {} for name in model_drift.PLANT_BLOCKS}
    assert model_drift.plant_parameters(complete)["missing"] == []


def test_lane_comparison_error(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "characterise", lambda header, netlist, folder: (simple_fitted(), {"x": 1.0}, {}))
    bits = prbs.prbs7(200)
    result = bench.lane_comparison("h", "n", tmp_path, bits, 64, 128, 250.0)
    assert result["model_eye_height_mv"] == pytest.approx(300.0, abs=1.0)
    assert result["model_eye_error_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["x"] == 1.0
    with pytest.raises(model.ModelError):
        bench.lane_comparison("h", "n", tmp_path, bits, 64, 128, 0.0)


def synthetic_records(fitted, source):
    bits = decks.record_bits()
    grid = model.grid(len(bits) * decks.UI)
    x = model.source(grid, bits, 0.0, source)
    return {mode: (grid, {"pads": model.buffer_pads(x, fitted["buffer"], mode)}) for mode in decks.MODES}, bits


def test_compare_buffer_reads_only_the_prbs_part():
    fitted = simple_fitted()
    source = model.Edges(0.3, 25e-12, 2e-12, 0.0)
    records, bits = synthetic_records(fitted, source)
    parts = decks.record_parts()
    grid, values = records["double"]
    inside_prbs = np.flatnonzero(grid >= (parts["prbs"][0] + 20) * decks.UI)[0]
    inside_step = np.flatnonzero(grid >= (parts["step"][0] + 3) * decks.UI)[0]
    values["pads"] = values["pads"].copy()
    values["pads"][inside_prbs] += 0.03
    values["pads"][inside_step] += 0.3
    errors, traces = bench.compare_buffer(records, bits, source, fitted["buffer"])
    # swing 0.6 V from the 12-bit runs of the step part
    assert traces["double"][3] == pytest.approx(0.6, abs=1e-3)
    assert errors["double"] == pytest.approx(5.0, abs=0.05)
    assert errors["off"] == pytest.approx(0.0, abs=0.01)
