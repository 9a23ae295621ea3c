import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import drift  # noqa: E402
from enspex import plant  # noqa: E402
from enspex.drift import DriftError  # noqa: E402

CASES = Path(__file__).parent / "cases"
TRAINED_SWING = 600.0


def record(t_us, state="ready", swing=TRAINED_SWING, temp=27.0, vcc=2.5, vdd=1.2, code=64,
           trips=(63, 63, 63, 63)):
    return {"t_us": t_us, "temp_c": temp, "vcc_v": vcc, "vdd_v": vdd, "state": state,
            "swing_code": code, "replica_code": code, "trips": list(trips), "swing_mvppd": swing,
            "cal_done": int(state == "ready"), "cal_fail": int(state == "failed"),
            "loop_fault": 0, "en_a": 0, "en_b": 0, "code_a": 0, "code_b": 0}


def trace(later, before=None):
    """Settle and calibration records, the trained record at 10 us, then the later records."""
    records = before if before is not None else [
        record(1.0, "settle", swing=700.0, temp=-40.0),
        record(5.0, "calibrate", swing=500.0, temp=150.0, vcc=3.0),
    ]
    records = records + [record(10.0)]
    for index, values in enumerate(later):
        records.append(record(11.0 + index, **values))
    return {"plant": {}, "schedule": {}, "records": records}


# swing excursion

def test_excursion_known_answer():
    result = drift.figures(trace([{"swing": 606.0}, {"swing": 618.0}, {"swing": 603.0}]))
    assert result["swing_drift_pct"] == pytest.approx(3.0, abs=1e-9)
    assert result["swing_excursion_pct"] == pytest.approx(3.0, abs=1e-9)
    assert result["worst_t_us"] == 12.0
    assert result["worst_swing_mvppd"] == 618.0


@pytest.mark.parametrize("swings, percent, when", [
    ((612.0, 582.0), -3.0, 12.0),
    ((582.0, 612.0), -3.0, 11.0),
    ((618.0, 591.0), 3.0, 11.0),
    ((591.0, 618.0), 3.0, 12.0),
])
def test_worst_excursion_high_or_low_early_or_late(swings, percent, when):
    result = drift.figures(trace([{"swing": swing} for swing in swings]))
    assert result["swing_excursion_pct"] == pytest.approx(percent, abs=1e-9)
    assert result["swing_drift_pct"] == pytest.approx(abs(percent), abs=1e-9)
    assert result["worst_t_us"] == when


def test_trained_value_is_the_first_ready_record():
    # settle and calibration records at other swings come before training and do not count
    result = drift.figures(trace([{"swing": 603.0}, {"swing": 597.0}]))
    assert result["trained"]["swing_mvppd"] == TRAINED_SWING
    assert result["trained"]["t_us"] == 10.0
    assert result["swing_drift_pct"] == pytest.approx(0.5, abs=1e-9)


def test_trained_codes():
    data = trace([{"swing": 601.0}])
    data["records"][2].update(swing_code=64, replica_code=53, trips=[52, 61, 74, 65])
    trained = drift.trained_state(data["records"])
    assert (trained["swing_code"], trained["replica_code"]) == (64, 53)
    assert trained["trips"] == [52, 61, 74, 65]
    assert (trained["cal_done"], trained["cal_fail"]) == (1, 0)


def test_mean_code():
    assert drift.mean_code([63, 63, 63, 63]) == 64
    assert drift.mean_code([52, 61, 74, 65]) == 64
    assert drift.mean_code([10, 10, 10, 13]) == 11
    assert drift.mean_code([127, 127, 127, 127]) == 127


# ramp span and supply step

def test_ramp_span_counts_after_training_only():
    result = drift.figures(trace([{"temp": 0.0}, {"temp": 50.0}, {"temp": 100.0}]))
    assert result["ramp_span_c"] == 100.0
    result = drift.figures(trace([{"temp": 10.0}, {"temp": 90.0}]))
    assert result["ramp_span_c"] == 80.0


@pytest.mark.parametrize("later, supply, percent, when", [
    ([{"temp": 100.0}, {"temp": 100.0, "vcc": 2.625}], "vcc", 5.0, 12.0),
    ([{"temp": 100.0}, {"temp": 100.0, "vdd": 1.14}], "vdd", -5.0, 12.0),
    ([{"temp": 100.0}, {"temp": 100.0, "vcc": 2.75}], "vcc", 10.0, 12.0),
    ([{"temp": 100.0}, {"temp": 100.0, "vdd": 1.26}, {"temp": 100.0, "vdd": 1.26, "vcc": 2.55}],
     "vdd", 5.0, 12.0),
    ([{"temp": 100.0, "vcc": 2.55}, {"temp": 100.0, "vcc": 2.55, "vdd": 1.26}], "vdd", 5.0, 12.0),
])
def test_supply_step(later, supply, percent, when):
    result = drift.figures(trace(later))
    assert result["supply_stepped"] == supply
    assert result["supply_step_pct"] == pytest.approx(abs(percent), abs=1e-9)
    assert result["step_sign"] == (1 if percent > 0 else -1)
    assert result["step_t_us"] == when


def test_no_supply_step_reads_zero():
    result = drift.figures(trace([{"temp": 0.0}, {"temp": 100.0}]))
    assert result["supply_step_pct"] == 0.0
    assert result["supply_stepped"] is None


def test_supply_values_before_training_do_not_count():
    # the calibration record sits at 3.0 V, 20% away, but comes before training
    result = drift.figures(trace([{"temp": 100.0}]))
    assert result["supply_step_pct"] == 0.0


# missing, empty and garbled traces

def test_missing_trace(tmp_path):
    with pytest.raises(DriftError, match="missing"):
        drift.figures(tmp_path / "trace.json")


def test_garbled_trace_file():
    with pytest.raises(DriftError, match="garbled"):
        drift.figures(CASES / "drift_trace_garbled.json")


def test_empty_trace():
    with pytest.raises(DriftError, match="no records"):
        drift.figures({"records": []})
    with pytest.raises(DriftError, match="list of records"):
        drift.figures({"plant": {}})


@pytest.mark.parametrize("field, value", [
    ("swing_mvppd", None), ("swing_mvppd", "600"), ("swing_mvppd", float("nan")),
    ("swing_mvppd", -600.0), ("temp_c", None), ("swing_code", 128), ("swing_code", 63.5),
    ("trips", [63, 63, 63]), ("state", "bogus"), ("cal_done", 2), ("t_us", 9.0),
])
def test_garbled_record(field, value):
    data = trace([{"swing": 601.0}, {"swing": 602.0}])
    data["records"][3][field] = value
    with pytest.raises(DriftError):
        drift.figures(data)


def test_missing_field():
    data = trace([{"swing": 601.0}])
    del data["records"][3]["vcc_v"]
    with pytest.raises(DriftError, match="vcc_v"):
        drift.figures(data)


def test_trace_that_never_trained():
    data = trace([])
    data["records"] = data["records"][:2]
    with pytest.raises(DriftError, match="before calibration"):
        drift.figures(data)


def test_failed_calibration_has_no_drift_figure():
    data = trace([], before=[record(1.0, "settle"), record(5.0, "calibrate")])
    data["records"][2] = record(10.0, "failed")
    assert drift.trained_state(data["records"])["cal_fail"] == 1
    with pytest.raises(DriftError, match="calibration failed"):
        drift.figures(data)


def test_ready_code_must_be_the_trip_mean():
    data = trace([{"swing": 601.0}])
    data["records"][2]["swing_code"] = 66
    with pytest.raises(DriftError, match="mean"):
        drift.figures(data)


def test_loop_fault_anywhere_in_the_run_counts():
    assert drift.figures(trace([{"swing": 601.0}]))["loop_fault"] == 0
    for index in (0, 1):
        data = trace([{"swing": 601.0}, {"swing": 602.0}])
        data["records"][3 + index]["loop_fault"] = 1
        assert drift.figures(data)["loop_fault"] == 1


# figures over the runs

def run_result(name, drift_pct, end_c=100.0, fault=0, span=100.0, step=5.0):
    return {"name": name, "swing_drift_pct": drift_pct, "end_c": end_c, "loop_fault": fault,
            "ramp_span_c": span, "supply_step_pct": step}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_run_without_fault(order):
    runs = [run_result("a", 3.0), run_result("b", 4.5, end_c=0.0), run_result("c", 2.0)][::order]
    result = drift.summary(runs)
    assert result["swing_drift_pct"] == 4.5 and result["worst"]["name"] == "b"
    assert (result["drift_runs"], result["drift_loop_fault"]) == (3, 0)


def test_a_faulted_run_counts_and_gives_no_figure():
    runs = [run_result("a", 3.0), run_result("b", 9.0, fault=1), run_result("c", 1.0, fault=1)]
    result = drift.summary(runs)
    assert result["drift_loop_fault"] == 2 and result["drift_runs"] == 3
    assert result["swing_drift_pct"] == 3.0 and result["worst"]["name"] == "a"
    every = drift.summary([run_result("a", 3.0, fault=1)])
    assert every["drift_loop_fault"] == 1 and every["swing_drift_pct"] is None
    assert every["worst"] is None


def test_summary_span_and_step():
    runs = [run_result("a", 1.0, end_c=0.0, span=27.0, step=5.0),
            run_result("b", 1.0, span=100.0, step=4.9), run_result("c", 1.0, span=99.0)]
    result = drift.summary(runs)
    assert result["ramp_span_c"] == 99.0 and result["supply_step_pct"] == 4.9
    with pytest.raises(DriftError):
        drift.summary([])
    with pytest.raises(DriftError, match="ramp"):
        drift.summary([run_result("a", 1.0, end_c=0.0)])


# steps, ramp time and schedule

def test_supply_steps_at_tt_go_both_ways():
    steps = drift.supply_steps(2.5, 1.2)
    assert [(supply, sign) for supply, sign, _, _ in steps] == [
        ("vcc", 1), ("vcc", -1), ("vdd", 1), ("vdd", -1)]
    assert steps[0][2:] == (pytest.approx(2.625), 1.2)
    assert steps[1][2:] == (pytest.approx(2.375), 1.2)
    assert steps[2][2:] == (2.5, pytest.approx(1.26))
    assert steps[3][2:] == (2.5, pytest.approx(1.14))


@pytest.mark.parametrize("vcc, vdd, signs", [(2.375, 1.14, 1), (2.625, 1.26, -1)])
def test_supply_steps_at_the_ends_of_the_range_go_inward(vcc, vdd, signs):
    steps = drift.supply_steps(vcc, vdd)
    assert [(supply, sign) for supply, sign, _, _ in steps] == [("vcc", signs), ("vdd", signs)]
    assert steps[0][2:] == (pytest.approx(vcc * (1 + 0.05 * signs)), vdd)
    assert steps[1][2:] == (vcc, pytest.approx(vdd * (1 + 0.05 * signs)))
    for supply, _, after_vcc, after_vdd in steps:
        low, high = drift.supply_range(supply)
        assert low <= (after_vcc if supply == "vcc" else after_vdd) <= high


@pytest.mark.parametrize("vcc, vdd", [(2.7, 1.2), (2.5, 1.1), (2.5, 1.3)])
def test_supply_outside_its_range_fails(vcc, vdd):
    with pytest.raises(DriftError, match="outside"):
        drift.supply_steps(vcc, vdd)


def test_ramp_time():
    assert drift.ramp_time(plant.PlantParams(), 2.5, 1.2) == drift.RAMP_MIN_US
    sloped = plant.PlantParams(main_gain_temp_per_c=-1.2e-3, replica_gain_temp_per_c=-1.2e-3)
    # tail current at balance, 6 mA over the replica gain factor at 0 and 100 C
    codes = [(6.0 / (1 - 1.2e-3 * (temp - 27.0)) - 3.6) / 0.0378 for temp in (0.0, 100.0)]
    expected = 4 * 64 * 64 * 0.0064 * (codes[1] - codes[0])
    assert drift.ramp_time(sloped, 2.5, 1.2) == pytest.approx(expected, rel=1e-9)
    assert 2000.0 < expected < 2300.0


def test_drift_schedule_to_the_top_of_the_ramp():
    step = ("vdd", 1, 2.375, 1.197)
    schedule, holds, step_us = drift.drift_schedule((100.0, 2.375, 1.14), 300.0, 1000.0, 50.0,
                                                    100.0, step, None, 400.0, 3)
    points = schedule["points"]
    assert [point[0] for point in points] == [0.0, 300.0, 1300.0, 1350.0, 2350.0, 2400.0, 2400.0]
    assert [point[1] for point in points] == [100.0, 100.0, 0.0, 0.0, 100.0, 100.0, 100.0]
    assert points[-2][2:] == [2.375, 1.14]
    assert points[-1][2:] == [2.375, 1.197]
    assert holds == {0.0: (1300.0, 1350.0), 100.0: (2350.0, 2400.0)}
    assert (step_us, schedule["stop_us"], schedule["seed"]) == (2400.0, 2800.0, 3)


def test_drift_schedule_at_the_foot_of_the_ramp():
    step = ("vcc", -1, 2.49375, 1.26)
    schedule, holds, step_us = drift.drift_schedule((0.0, 2.625, 1.26), 300.0, 1000.0, 50.0,
                                                    0.0, step, 340.0, 400.0, 3)
    points = schedule["points"]
    assert [point[0] for point in points] == [0.0, 300.0, 300.0, 340.0, 340.0]
    assert [point[1] for point in points] == [0.0] * 5
    assert points[-2][2:] == [2.625, 1.26] and points[-1][2:] == [2.49375, 1.26]
    assert (holds[0.0], step_us, schedule["stop_us"]) == ((300.0, 350.0), 340.0, 740.0)


def test_drift_schedule_without_a_step_stops_at_the_top():
    schedule, _, step_us = drift.drift_schedule((27.0, 2.5, 1.2), 300.0, 1000.0, 50.0, 100.0)
    assert step_us == schedule["stop_us"] == 300.0 + 270.0 + 50.0 + 1000.0 + 50.0
    assert all(point[2:] == [2.5, 1.2] for point in schedule["points"])


@pytest.mark.parametrize("end_c, step_us", [(0.0, 200.0), (0.0, 360.0), (100.0, 1300.0), (50.0, None)])
def test_drift_schedule_refuses_a_step_outside_its_hold(end_c, step_us):
    with pytest.raises(DriftError):
        drift.drift_schedule((0.0, 2.5, 1.2), 300.0, 1000.0, 50.0, end_c, ("vcc", 1, 2.625, 1.2),
                             step_us, 400.0, 1)


def test_target_code_is_the_end_of_the_dither_the_step_takes_furthest():
    params = plant.PlantParams(main_line_vdd_up_hot_per_v=0.5, main_line_vdd_down_hot_per_v=0.5)
    trained = plant.swing_mvppd(params, 64, 27.0, 2.5, 1.2)
    for codes in ([64, 65, 64], [65, 64, 65]):
        assert drift.target_code(params, codes, trained, 100.0, ("vdd", 1, 2.5, 1.26)) == 65
        assert drift.target_code(params, codes, trained, 100.0, ("vdd", -1, 2.5, 1.14)) == 64


def test_step_instants():
    records = [record(float(t), code=code) for t, code in
               zip(range(10), (60, 61, 61, 62, 61, 61, 61, 62, 61, 61))]
    assert drift.step_instants(records, (1.0, 8.0), 61) == [5.5, 4.5, 1.5]
    assert drift.step_instants(records, (1.0, 9.0), 61) == [8.5, 5.5, 4.5, 1.5]
    with pytest.raises(DriftError, match="never held"):
        drift.step_instants(records, (1.0, 8.0), 63)
    with pytest.raises(DriftError, match="no hold"):
        drift.step_instants(records, (3.2, 3.8), 61)


def test_offsets_are_shares_of_swing():
    sample = drift.with_offsets(plant.PlantParams(), -0.03, 0.04)
    # reference drop 50 uA x 6 kohm, the comparator's at the 0.5 tap
    assert sample.comparator_offset_mv == pytest.approx(-4.5)
    assert sample.replica_offset_mv == pytest.approx(12.0)


# the real logic

def test_train_and_drift_at_defaults(monkeypatch, tmp_path):
    params = plant.PlantParams()
    trained = drift.train(params, 1, tmp_path / "train")
    assert (trained["cal_done"], trained["cal_fail"]) == (1, 0)
    assert trained["swing_code"] == 64 and trained["trips"] == [63, 63, 63, 63]
    # 2 x gain 2 x (3.6 mA + 64 x 37.8 uA) x (50 || 50)
    assert trained["swing_mvppd"] == pytest.approx(2 * 2 * (3.6 + 64 * 0.0378) * 25.0)

    # one step keeps the run short: the run without a step and one run at each end
    monkeypatch.setattr(drift, "supply_steps", lambda vcc, vdd: [("vcc", 1, 2.625, 1.2)])
    result = drift.drift(params, 1, tmp_path / "drift", ramp_us=200.0, hold_rounds=2,
                         step_hold_rounds=3)
    assert result["trained"]["swing_code"] == trained["swing_code"]
    assert result["trained"]["swing_mvppd"] == trained["swing_mvppd"]
    assert [run["name"] for run in result["runs"]] == ["vcc_up_0c", "vcc_up_100c"]
    # Nothing but the termination's TC moves the swing at the defaults, so the code holds and
    # the largest excursion is (50.6205 || 50) against 25 ohm at 100 C.
    hot = 50.0 * (1 + 170e-6 * 73)
    expected = 100.0 * (hot * 50.0 / (hot + 50.0) / 25.0 - 1)
    assert result["worst"]["swing_excursion_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["swing_drift_pct"] == pytest.approx(expected, rel=1e-6)
    assert (result["ramp_span_c"], result["drift_runs"], result["drift_loop_fault"]) == (100.0, 2, 0)
    assert result["supply_step_pct"] == pytest.approx(5.0)
    for run in result["runs"]:
        assert (run["supply_stepped"], run["step_code"], run["loop_fault"]) == ("vcc", 64, 0)


# step placement, on a stand-in for the simulator

def conditions_at(points, t_us):
    if t_us <= points[0][0]:
        return points[0][1:]
    for before, after in zip(points, points[1:]):
        if t_us <= after[0]:
            span = after[0] - before[0]
            weight = 0.0 if span == 0 else (t_us - before[0]) / span
            return [a + weight * (b - a) for a, b in zip(before[1:], after[1:])]
    return points[-1][1:]


def stand_in(code_at, calls, fault_at=None):
    """A run that answers every decision with a code that depends on time and supplies alone.

    With fault_at, loop_fault rises at that time in every run that gets there.
    """
    def run(params, schedule, trace, work):
        calls.append(schedule)
        records = []
        t_us = 0.2
        while t_us < schedule["stop_us"]:
            temp, vcc, vdd = conditions_at(schedule["points"], t_us)
            state = "settle" if t_us < 26.0 else "calibrate" if t_us < 210.0 else "ready"
            code = code_at(t_us, vdd) if state == "ready" else 64
            item = record(t_us, state, plant.swing_mvppd(params, code, temp, vcc, vdd), temp,
                          vcc, vdd, code, [code - 1] * 4)
            item["loop_fault"] = int(fault_at is not None and t_us >= fault_at)
            records.append(item)
            t_us += drift.DECISION_US
        return {"plant": {}, "schedule": schedule, "records": records}, 0.0
    return run


def dithering(t_us, vdd):
    return 65 if int(t_us / 6.5536) % 2 == 0 else 64


def test_every_step_at_both_ends_on_the_dither(monkeypatch, tmp_path):
    # vdd steps move the swing with the main line, so an up step goes on at code 65, a down
    # step at code 64
    params = plant.PlantParams(main_line_vdd_up_cold_per_v=0.4, main_line_vdd_up_hot_per_v=0.4,
                               main_line_vdd_down_cold_per_v=0.4, main_line_vdd_down_hot_per_v=0.4)
    calls = []
    monkeypatch.setattr(drift, "run", stand_in(dithering, calls))
    result = drift.drift(params, 1, tmp_path, ramp_us=200.0, hold_rounds=2, step_hold_rounds=3)
    names = [run["name"] for run in result["runs"]]
    assert names == [f"{supply}_{way}_{end}c" for end in (0, 100) for supply in ("vcc", "vdd")
                     for way in ("up", "down")]
    assert len(calls) == 1 + 8
    assert calls[0]["stop_us"] == calls[0]["points"][-1][0]
    for run in result["runs"]:
        assert run["step_code"] == run["target_code"] and run["attempts"] == 1
        assert run["supply_step_pct"] == pytest.approx(5.0)
    targets = {run["name"]: run["target_code"] for run in result["runs"]}
    assert targets["vdd_up_100c"] == 65 and targets["vdd_down_100c"] == 64
    assert targets["vdd_up_0c"] == 65 and targets["vdd_down_0c"] == 64
    # each stepped run steps once, at its own end, and lasts the step hold past it
    for schedule, run in zip(calls[1:], result["runs"]):
        step = schedule["points"][-1]
        assert step[1] == run["end_c"]
        assert schedule["stop_us"] == pytest.approx(step[0] + 3 * drift.ROUND_US)
    # trained at code 65 and 27 C, the furthest is code 64 at 0 C after vdd steps down
    trained = result["trained"]["swing_mvppd"]
    assert trained == plant.swing_mvppd(params, 65, 27.0, 2.5, 1.2)
    worst = plant.swing_mvppd(params, 64, 0.0, 2.5, 1.14)
    assert result["swing_drift_pct"] == pytest.approx(100.0 * (1 - worst / trained))
    assert result["worst"]["name"] == "vdd_down_0c"
    assert (result["drift_runs"], result["drift_loop_fault"]) == (8, 0)


def test_a_step_that_moves_the_code_at_once_goes_back_a_pair(monkeypatch, tmp_path):
    # the code falls to 64 as soon as vdd steps up, so the first two instants miss
    def code_at(t_us, vdd):
        return 64 if vdd > 1.2 else dithering(t_us, vdd)

    calls = []
    monkeypatch.setattr(drift, "run", stand_in(code_at, calls))
    monkeypatch.setattr(drift, "supply_steps", lambda vcc, vdd: [("vdd", 1, 2.5, 1.26)])
    with pytest.raises(DriftError, match="never met code 65"):
        drift.drift(plant.PlantParams(main_line_vdd_up_hot_per_v=0.4,
                                      main_line_vdd_up_cold_per_v=0.4), 1, tmp_path,
                    ramp_us=200.0, hold_rounds=2, step_hold_rounds=3)
    assert len(calls) == 1 + drift.STEP_ATTEMPTS


def test_faulted_runs_are_counted(monkeypatch, tmp_path):
    # loop_fault rises on the ramp, so only the runs at the foot of the ramp give a figure
    calls = []
    monkeypatch.setattr(drift, "run", stand_in(dithering, calls, fault_at=600.0))
    result = drift.drift(plant.PlantParams(), 1, tmp_path, ramp_us=200.0, hold_rounds=2,
                         step_hold_rounds=3)
    faulted = [run["name"] for run in result["runs"] if run["loop_fault"]]
    assert faulted == [f"{supply}_{way}_100c" for supply in ("vcc", "vdd") for way in ("up", "down")]
    assert result["drift_loop_fault"] == 4 and result["drift_runs"] == 8
    assert result["worst"]["end_c"] == 0.0
