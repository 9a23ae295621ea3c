import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import block_measure as measure  # noqa: E402
import replica_cmp  # noqa: E402
import swing_comparator  # noqa: E402
from enspex import characterise as char  # noqa: E402
from enspex import plant  # noqa: E402

NOMINAL = (27.0, 2.5, 1.2)


# plant whose replica error moves 1 mV a code, 0 mV at code 64
def linear_plant(offset_mv, tap=0.5):
    return plant.PlantParams(
        dac_zero_ma=0.0, dac_lsb_ua=1.0, main_gain=1.0, replica_ratio=1.0, replica_gain=1.0,
        replica_rterm_ohm=2000.0, replica_rload_ohm=2000.0, iref_ua=1.0, rref_ohm=64000.0,
        tap_replica=tap, tap_reference=tap, comparator_offset_mv=offset_mv)


def replica_error_mv(params, code):
    return (plant.replica_mv(params, code, 1, *NOMINAL) - plant.reference_mv(params, NOMINAL[0]))


def plant_trips(params, one, cross):
    """Code at which the plant's decision changes over the whole code range."""
    taken = [plant.decide(params, code, one, cross, *NOMINAL) for code in range(128)]
    changes = [code for code in range(1, 128) if taken[code] != taken[code - 1]]
    assert len(changes) == 1
    return changes[0]


def test_linear_plant_is_one_millivolt_a_code():
    params = linear_plant(0.0)
    assert replica_error_mv(params, 64) == pytest.approx(0.0)
    assert replica_error_mv(params, 70) == pytest.approx(6.0)


@pytest.mark.parametrize("offset_mv", [3.05, -3.05])
def test_offsets_read_the_plant_decision_in_its_own_sign(offset_mv):
    # decisions of the plant's comparator on the bench's two sweeps give its offset back,
    # referred to the replica: the tap of 0.25 makes it four times the latch's
    tap = 0.25
    params = linear_plant(offset_mv, tap)
    codes = np.arange(30, 99)
    levels = np.array([replica_error_mv(params, code) for code in codes]) * 1e-3
    straight = [plant.decide(params, code, 1, 0, *NOMINAL) for code in codes]
    crossed = [plant.decide(params, code, 1, 1, *NOMINAL) for code in codes]
    trip_straight, _ = measure.trip_level(levels, straight, rising=True)
    trip_crossed, _ = measure.trip_level(levels, crossed, rising=False)
    comparator, divider = measure.offsets(trip_straight, trip_crossed)
    assert comparator * 1e3 == pytest.approx(offset_mv / tap, abs=0.5)
    assert divider == pytest.approx(0.0, abs=0.5e-3)
    assert swing_comparator.plant_offset_mv(comparator, tap) == pytest.approx(offset_mv, abs=0.13)


def test_positive_offset_moves_each_state_trip_its_own_way():
    base, moved = linear_plant(0.0), linear_plant(5.0)
    # with one, a high decision says the replica is above the reference, so it comes sooner
    # straight and later crossed; with zero the replica's sign turns and so do the moves
    assert plant_trips(moved, 1, 0) < plant_trips(base, 1, 0)
    assert plant_trips(moved, 1, 1) > plant_trips(base, 1, 1)
    assert plant_trips(moved, 0, 0) > plant_trips(base, 0, 0)
    assert plant_trips(moved, 0, 1) < plant_trips(base, 0, 1)
    # a tap of one half: 5 mV after the taps is 10 mV, ten codes, at the replica
    assert plant_trips(base, 1, 0) - plant_trips(moved, 1, 0) == 10


def test_plant_offset_known_answer_and_bad_input():
    assert swing_comparator.plant_offset_mv(0.004, 0.5) == pytest.approx(2.0)
    assert swing_comparator.plant_offset_mv(-0.004, 0.25) == pytest.approx(-1.0)
    for offset, tap in ((float("nan"), 0.5), (0.004, 0.0), (0.004, -0.5), (0.004, float("inf"))):
        with pytest.raises(measure.MeasureError):
            swing_comparator.plant_offset_mv(offset, tap)


# waveform figures

def waveform(straight_trip_mv, crossed_trip_mv, vdd=1.2):
    """Comparator output of the two sweeps, each decision held for its period."""
    levels = replica_cmp.sweep_levels()
    straight = (levels * 1e3 > straight_trip_mv).astype(int)
    crossed = (levels * 1e3 < crossed_trip_mv).astype(int)
    decisions = np.concatenate([straight, crossed])
    time = np.linspace(0.0, replica_cmp.FIRST_EDGE + (decisions.size + 1) * replica_cmp.PERIOD, 40000)
    index = np.floor((time - replica_cmp.FIRST_EDGE) / replica_cmp.PERIOD - 0.5).astype(int)
    out = np.where((index >= 0) & (index < decisions.size),
                   decisions[np.clip(index, 0, decisions.size - 1)], 0) * vdd
    return time, out


@pytest.mark.parametrize("straight, crossed", [(-6.5, 2.5), (2.5, -6.5)])
def test_figures_known_trips_both_orders(straight, crossed):
    found = replica_cmp.figures(*waveform(straight, crossed), 1.2)
    assert found["trip_straight"] * 1e3 == pytest.approx(straight)
    assert found["trip_crossed"] * 1e3 == pytest.approx(crossed)
    assert found["comparator_offset"] * 1e3 == pytest.approx((crossed - straight) / 2)
    assert found["divider_offset"] * 1e3 == pytest.approx((crossed + straight) / 2)
    assert found["mixed_band"] == 0


def test_figures_fail_past_the_sweep_or_on_a_short_run():
    with pytest.raises(measure.MeasureError):
        replica_cmp.figures(*waveform(replica_cmp.SPAN * 1e3 + 5, 0.5), 1.2)
    time, out = waveform(0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        replica_cmp.figures(time[: time.size // 2], out[: time.size // 2], 1.2)


# decks

def kit_instances(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(("X", "x"))]


def test_trip_deck_places_the_comparator_first():
    inputs = replica_cmp.nominal_inputs(2.5)
    text = replica_cmp.trip_deck("/h.spice", "/n.spice", "/t.txt", inputs)
    assert kit_instances(text)[0] == "replica_cmp"
    assert "echo check" not in text and "VGATE gate 0 1" in text
    assert f"{2.5 - replica_cmp.DROP} + (0.3 + v(excess)) / 2" in text


def test_trip_deck_with_check_solves_the_held_inputs_first():
    pins = {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66, "vrefn": 1.36}
    text = replica_cmp.trip_deck("/h.spice", "/n.spice", "/t.txt", replica_cmp.nominal_inputs(2.5),
                                 pins)
    assert "VGATE gate 0 0" in text
    assert text.index("echo check") < text.index("alter vgate dc = 1") < text.index("tran ")
    assert "(1 - v(gate)) * 1.36" in text.split("BFN")[1].splitlines()[0]
    with pytest.raises(measure.MeasureError):
        replica_cmp.trip_deck("/h.spice", "/n.spice", "/t.txt", replica_cmp.nominal_inputs(2.5),
                              {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66})


def test_swing_circuit_places_the_comparator_first():
    text = char.circuit(char.static_stimulus(2.5))
    assert kit_instances(text)[0] == "replica_cmp"
    assert sum(name == "replica_cmp" for name in kit_instances(text)) == 1


def test_check_values_single_line():
    log = "x\ncheck 1.5 1.4 0.6 0.55\n"
    assert replica_cmp.check_values(log) == {"sum_a": 1.5, "sum_b": 1.4, "tap_a": 0.6, "tap_b": 0.55}
    for bad in ("x\n", log + log, "check 1.5 1.4 0.6\n", "check 1.5 1.4 0.6 abc\n",
                "check 1.5 1.4 0.6 nan\n"):
        with pytest.raises(measure.MeasureError):
            replica_cmp.check_values(bad)


# the swing sample's check point

def state_text(**changes):
    values = {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66, "vrefn": 1.36, "xcmp.sum_a": 1.505,
              "xcmp.sum_b": 1.505, "xcmp.tap_a": 0.61, "xcmp.tap_b": 0.608, "padp": 2.1}
    values.update(changes)
    names = " ".join(values)
    return f"{names}\n{' '.join(str(value) for value in values.values())}\n"


def test_check_point_inputs_and_nodes(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(state_text())
    inputs, pins, nodes = swing_comparator.check_point(swing_comparator.state_values(path))
    assert inputs.replica_cm == pytest.approx(1.5)
    assert inputs.reference_cm == pytest.approx(1.51)
    assert inputs.target == pytest.approx(0.30)
    assert pins["vrefn"] == 1.36 and nodes["tap_b"] == 0.608


def test_check_point_fails_on_missing_or_garbled_state(tmp_path):
    path = tmp_path / "state.txt"
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)
    path.write_text(state_text().replace("xcmp.tap_a", "xcmp.other"))
    with pytest.raises(measure.MeasureError):
        swing_comparator.check_point(swing_comparator.state_values(path))
    path.write_text(state_text(vrefp="abc"))
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)
    path.write_text(state_text(vrefp=1.36, vrefn=1.66))
    with pytest.raises(measure.MeasureError):
        swing_comparator.check_point(swing_comparator.state_values(path))
    path.write_text("vrepp vrepn\n")
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)


def test_same_comparator_limit_both_orders():
    expected = {"sum_a": 1.5, "sum_b": 1.4, "tap_a": 0.6, "tap_b": 0.55}
    near = dict(expected, tap_b=0.55 + 40e-6)
    far = dict(expected, tap_a=0.6 + 60e-6)
    assert swing_comparator.same_comparator(expected, near) == pytest.approx(40.0, abs=1e-3)
    assert swing_comparator.same_comparator(near, expected) == pytest.approx(40.0, abs=1e-3)
    for first, second in ((expected, far), (far, expected)):
        with pytest.raises(measure.MeasureError, match="same draw"):
            swing_comparator.same_comparator(first, second)
    with pytest.raises(measure.MeasureError):
        swing_comparator.same_comparator(expected, {"sum_a": 1.5})
    with pytest.raises(measure.MeasureError):
        swing_comparator.same_comparator(expected, dict(expected, sum_b=float("nan")))


def test_sample_figures_in_millivolts():
    found = {"comparator_offset": -0.0075, "divider_offset": 0.002}
    figures = swing_comparator.sample_figures(found, 0.48, 4.3, 35.0)
    assert figures["offset_mv"] == pytest.approx(-7.5)
    assert figures["plant_offset_mv"] == pytest.approx(-3.6)
    assert figures["divider_offset_mv"] == pytest.approx(2.0)
    assert figures["check_uv"] == 4.3 and figures["cpu_s"] == 35.0
