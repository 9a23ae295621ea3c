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


# step choice, ramp time and schedule

@pytest.mark.parametrize("changes, choice", [
    (dict(main_gain_vcc_per_v=0.16), ("vcc", 1)),
    (dict(main_gain_vcc_per_v=-0.16), ("vcc", -1)),
    (dict(main_gain_vcc_per_v=0.08, dac_vdd_per_v=-0.4), ("vdd", -1)),
    (dict(main_gain_vcc_per_v=-0.3, dac_vdd_per_v=0.2), ("vcc", -1)),
])
def test_choose_step(changes, choice):
    params = plant.PlantParams(**changes)
    trained = plant.swing_mvppd(params, 64, 27.0, 2.5, 1.2)
    assert drift.choose_step(params, 64, trained, 2.5, 1.2) == choice


def test_ramp_time():
    assert drift.ramp_time(plant.PlantParams(), 2.5, 1.2) == drift.RAMP_MIN_US
    sloped = plant.PlantParams(main_gain_temp_per_c=-1.2e-3, replica_gain_temp_per_c=-1.2e-3)
    # tail current at balance, 6 mA over the replica gain factor at 0 and 100 C
    codes = [(6.0 / (1 - 1.2e-3 * (temp - 27.0)) - 3.6) / 0.0378 for temp in (0.0, 100.0)]
    expected = 4 * 64 * 64 * 0.0064 * (codes[1] - codes[0])
    assert drift.ramp_time(sloped, 2.5, 1.2) == pytest.approx(expected, rel=1e-9)
    assert 2000.0 < expected < 2300.0


def test_drift_schedule():
    schedule, ramp_end, step = drift.drift_schedule((100.0, 2.375, 1.14), 300.0, 1000.0, 50.0,
                                                    None, 400.0, "vdd", -1, 3)
    points = schedule["points"]
    assert [point[0] for point in points] == [0.0, 300.0, 1300.0, 1350.0, 2350.0, 2400.0, 2400.0]
    assert [point[1] for point in points] == [100.0, 100.0, 0.0, 0.0, 100.0, 100.0, 100.0]
    assert points[-2][2:] == [2.375, 1.14]
    assert points[-1][2:] == [2.375, pytest.approx(1.14 * 0.95)]
    assert (ramp_end, step, schedule["stop_us"], schedule["seed"]) == (2350.0, 2400.0, 2800.0, 3)


def test_offsets_are_shares_of_swing():
    sample = drift.with_offsets(plant.PlantParams(), -0.03, 0.04)
    # reference drop 50 uA x 6 kohm, the comparator's at the 0.5 tap
    assert sample.comparator_offset_mv == pytest.approx(-4.5)
    assert sample.replica_offset_mv == pytest.approx(12.0)


# the real logic

def test_train_and_drift_at_defaults(tmp_path):
    params = plant.PlantParams()
    trained = drift.train(params, 1, tmp_path / "train")
    assert (trained["cal_done"], trained["cal_fail"]) == (1, 0)
    assert trained["swing_code"] == 64 and trained["trips"] == [63, 63, 63, 63]
    # 2 x gain 2 x (3.6 mA + 64 x 37.8 uA) x (50 || 50)
    assert trained["swing_mvppd"] == pytest.approx(2 * 2 * (3.6 + 64 * 0.0378) * 25.0)

    result = drift.drift(params, 1, tmp_path / "drift", ramp_us=200.0, hold_rounds=2,
                         step_hold_rounds=3)
    assert result["trained"]["swing_code"] == trained["swing_code"]
    assert result["trained"]["swing_mvppd"] == trained["swing_mvppd"]
    # Nothing but the termination's TC moves the swing at the defaults, so the code holds and
    # the largest excursion is (50.6205 || 50) against 25 ohm at 100 C.
    hot = 50.0 * (1 + 170e-6 * 73)
    expected = 100.0 * (hot * 50.0 / (hot + 50.0) / 25.0 - 1)
    assert result["swing_excursion_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["ramp_span_c"] == 100.0
    assert result["supply_step_pct"] == pytest.approx(5.0)
    assert (result["supply_stepped"], result["step_code"], result["loop_fault"]) == ("vcc", 64, 0)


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


def stand_in(code_at, calls):
    """A run that answers every decision with a code that depends on time alone."""
    def run(params, schedule, trace, work):
        calls.append(schedule)
        records = []
        t_us = 0.2
        while t_us < schedule["stop_us"]:
            temp, vcc, vdd = conditions_at(schedule["points"], t_us)
            state = "settle" if t_us < 26.0 else "calibrate" if t_us < 210.0 else "ready"
            code = code_at(t_us) if state == "ready" else 64
            item = record(t_us, state, plant.swing_mvppd(params, code, temp, vcc, vdd), temp,
                          vcc, vdd, code, [code - 1] * 4)
            records.append(item)
            t_us += drift.DECISION_US
        return {"plant": {}, "schedule": schedule, "records": records}, 0.0
    return run


def planned_step():
    _, ramp_end, step = drift.drift_schedule((27.0, 2.5, 1.2), 262.144, 200.0,
                                             2 * drift.ROUND_US, None, 0.0, "vcc", 1, 1)
    return ramp_end, step


@pytest.mark.parametrize("drop_before, passes", [(20.0, 2), (-20.0, 1)])
def test_step_lands_on_the_upper_code(monkeypatch, tmp_path, drop_before, passes):
    # The code dithers between 64 and 65 after the ramp, holds 65 from 30 us before the
    # planned step, and falls to 64 before the step (a second pass moves the step back) or
    # after it (one pass).
    ramp_end, step = planned_step()
    drop = step - drop_before

    def code_at(t_us):
        if ramp_end <= t_us < step - 30.0:
            return 65 if int((t_us - ramp_end) / 6.5536) % 2 == 0 else 64
        return 65 if ramp_end <= t_us < drop else 64

    calls = []
    monkeypatch.setattr(drift, "run", stand_in(code_at, calls))
    result = drift.drift(plant.PlantParams(), 1, tmp_path, ramp_us=200.0, hold_rounds=2,
                         step_hold_rounds=3)
    assert result["passes"] == len(calls) == passes
    assert result["upper_code"] == 65 and result["step_code"] == 65
    assert result["step_t_us"] < drop
    assert result["supply_step_pct"] == pytest.approx(5.0)
    trained = plant.swing_mvppd(plant.PlantParams(), 64, 27.0, 2.5, 1.2)
    stepped = plant.swing_mvppd(plant.PlantParams(), 65, 100.0, 2.625, 1.2)
    assert result["swing_excursion_pct"] == pytest.approx(100.0 * (stepped / trained - 1))
