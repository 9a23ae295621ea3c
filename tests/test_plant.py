import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import plant  # noqa: E402

P = plant.PlantParams()
NOMINAL = (27.0, 2.5, 1.2)


def above(params, code, one, cross, conditions=NOMINAL):
    """The logic's reading of a decision: the comparator bit with crossing and input undone."""
    bit = plant.decide(params, code, one, cross, *conditions)
    return bit ^ cross ^ (1 - one)


def test_swing_known_answers():
    # 2 x gain 2 x 3.6 mA x (50 || 50) at code 0
    assert plant.swing_mvppd(P, 0, *NOMINAL) == pytest.approx(360.0)
    assert plant.swing_mvppd(P, 2400 / 37.8, *NOMINAL) == pytest.approx(600.0)
    assert plant.swing_mvppd(P, 127, *NOMINAL) == pytest.approx(2 * 2 * (3.6 + 4.8006) * 25)


def test_swing_follows_termination_and_its_tc():
    high = plant.PlantParams(rterm_ohm=55.8)
    assert plant.swing_mvppd(high, 0, *NOMINAL) == pytest.approx(2 * 2 * 3.6 * 55.8 * 50 / 105.8)
    hot = plant.swing_mvppd(P, 64, 127.0, 2.5, 1.2)
    rt = 50 * (1 + 170e-6 * 100)
    assert hot == pytest.approx(plant.swing_mvppd(P, 64, *NOMINAL) * (rt * 50 / (rt + 50)) / 25)
    assert hot > plant.swing_mvppd(P, 64, 0.0, 2.5, 1.2)


def test_slopes_have_their_sign():
    sloped = plant.PlantParams(main_gain_temp_per_c=-6e-4, main_gain_vcc_per_v=0.1,
                               dac_vdd_per_v=0.2, rppd_tc_per_c=0.0)
    base = plant.swing_mvppd(sloped, 64, *NOMINAL)
    assert plant.swing_mvppd(sloped, 64, 127.0, 2.5, 1.2) == pytest.approx(base * 0.94)
    assert plant.swing_mvppd(sloped, 64, 27.0, 2.6, 1.2) == pytest.approx(base * 1.01)
    assert plant.swing_mvppd(sloped, 64, 27.0, 2.5, 1.3) == pytest.approx(base * 1.02)


def test_replica_and_reference():
    # 2 x 0.125 x 3.6 mA into 400 || 400
    assert plant.replica_mv(P, 0, 1, *NOMINAL) == pytest.approx(180.0)
    assert plant.replica_mv(P, 0, 0, *NOMINAL) == pytest.approx(-180.0)
    offset = plant.PlantParams(replica_offset_mv=5.0)
    assert plant.replica_mv(offset, 0, 1, *NOMINAL) == pytest.approx(185.0)
    assert plant.replica_mv(offset, 0, 0, *NOMINAL) == pytest.approx(-175.0)
    assert plant.reference_mv(P, 27.0) == pytest.approx(300.0)
    assert plant.reference_mv(P, 127.0) == pytest.approx(300.0 * 1.017)


def test_comparator_input_and_crossing():
    assert plant.comparator_input_mv(P, 0, 1, 0, *NOMINAL) == pytest.approx(-60.0)
    assert plant.comparator_input_mv(P, 0, 1, 1, *NOMINAL) == pytest.approx(60.0)
    assert plant.comparator_input_mv(P, 0, 0, 0, *NOMINAL) == pytest.approx(60.0)
    assert plant.comparator_input_mv(P, 0, 0, 1, *NOMINAL) == pytest.approx(-60.0)
    assert plant.decide(P, 0, 1, 0, *NOMINAL) == 0
    assert plant.decide(plant.PlantParams(comparator_offset_mv=61.0), 0, 1, 0, *NOMINAL) == 1


def test_balance_code():
    code = plant.balance_code(P, *NOMINAL)
    assert code == pytest.approx(2400 / 37.8)
    assert plant.replica_mv(P, code, 1, *NOMINAL) == pytest.approx(plant.reference_mv(P, 27.0))
    hot = plant.PlantParams(replica_gain_temp_per_c=-6e-4)
    assert plant.balance_code(hot, 127.0, 2.5, 1.2) > code


def test_four_states_read_the_same_above_and_below():
    code = plant.balance_code(P, *NOMINAL)
    for one in (0, 1):
        for cross in (0, 1):
            assert above(P, int(code), one, cross) == 0
            assert above(P, int(code) + 1, one, cross) == 1


def test_offsets_split_the_trip_codes():
    # a comparator offset moves the straight and crossed trips apart, a replica offset
    # moves the one and zero trips apart, each by offset / tap over the replica's slope
    slope = plant.replica_mv(P, 1, 1, *NOMINAL) - plant.replica_mv(P, 0, 1, *NOMINAL)

    def trip(params, one, cross):
        return next(code for code in range(128) if above(params, code, one, cross))

    comparator = plant.PlantParams(comparator_offset_mv=4.5)
    assert trip(comparator, 1, 0) - trip(P, 1, 0) == -round(9.0 / slope)
    assert trip(comparator, 1, 1) - trip(P, 1, 1) == round(9.0 / slope)
    replica = plant.PlantParams(replica_offset_mv=12.0)
    assert trip(replica, 1, 0) - trip(P, 1, 0) == -round(12.0 / slope)
    assert trip(replica, 0, 0) - trip(P, 0, 0) == round(12.0 / slope)


def test_noise_needs_a_seed():
    noisy = plant.PlantParams(comparator_noise_mv=1.0)
    with pytest.raises(ValueError):
        plant.decide(noisy, 63, 1, 0, *NOMINAL)
    first = [plant.decide(noisy, 63, 1, 0, *NOMINAL, rng=np.random.default_rng(3)) for _ in range(1)]
    again = [plant.decide(noisy, 63, 1, 0, *NOMINAL, rng=np.random.default_rng(3)) for _ in range(1)]
    assert first == again


def test_load(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps({"rterm_ohm": 55.8, "comparator_offset_mv": -4}))
    params = plant.load(path)
    assert params.rterm_ohm == 55.8 and params.comparator_offset_mv == -4.0
    assert plant.load(plant.dump(params)) == params
    for bad in ({"rterm": 50}, {"rterm_ohm": "50"}, {"rterm_ohm": True}):
        with pytest.raises(ValueError):
            plant.load(bad)
    path.write_text("{")
    with pytest.raises(json.JSONDecodeError):
        plant.load(path)


# characterised lines

def test_temperature_segments_take_their_own_slope():
    segmented = plant.PlantParams(main_line_temp_cold_per_c=1e-3, main_line_temp_hot_per_c=-2e-3,
                                  rppd_tc_per_c=0.0)
    base = plant.swing_mvppd(segmented, 64, *NOMINAL)
    assert plant.swing_mvppd(segmented, 64, 0.0, 2.5, 1.2) == pytest.approx(base * (1 - 27e-3))
    assert plant.swing_mvppd(segmented, 64, 100.0, 2.5, 1.2) == pytest.approx(base * (1 - 146e-3))
    assert plant.swing_mvppd(segmented, 64, 63.5, 2.5, 1.2) == pytest.approx(base * (1 - 73e-3))


def test_supply_slopes_by_side_and_temperature():
    sloped = plant.PlantParams(main_line_vdd_up_cold_per_v=0.1, main_line_vdd_up_hot_per_v=0.3,
                               main_line_vdd_down_cold_per_v=-0.2,
                               main_line_vdd_down_hot_per_v=-0.4, rppd_tc_per_c=0.0)
    base = plant.swing_mvppd(sloped, 64, 0.0, 2.5, 1.2)
    assert plant.swing_mvppd(sloped, 64, 0.0, 2.5, 1.26) == pytest.approx(base * 1.006)
    assert plant.swing_mvppd(sloped, 64, 0.0, 2.5, 1.14) == pytest.approx(base * 1.012)
    hot = plant.swing_mvppd(sloped, 64, 100.0, 2.5, 1.2)
    assert plant.swing_mvppd(sloped, 64, 100.0, 2.5, 1.26) == pytest.approx(hot * 1.018)
    assert plant.swing_mvppd(sloped, 64, 100.0, 2.5, 1.14) == pytest.approx(hot * 1.024)
    # halfway between the knots the slope is halfway, and past them it holds
    middle = plant.swing_mvppd(sloped, 64, 50.0, 2.5, 1.2)
    assert plant.swing_mvppd(sloped, 64, 50.0, 2.5, 1.26) == pytest.approx(middle * 1.012)
    far = plant.swing_mvppd(sloped, 64, 120.0, 2.5, 1.2)
    assert plant.swing_mvppd(sloped, 64, 120.0, 2.5, 1.26) == pytest.approx(far * 1.018)


def test_each_line_has_its_own_terms():
    # the main line's vdd slope moves the swing and leaves the balance
    main = plant.PlantParams(main_line_vdd_up_hot_per_v=0.5, main_line_vdd_up_cold_per_v=0.5)
    code = plant.balance_code(main, 27.0, 2.5, 1.26)
    assert code == pytest.approx(plant.balance_code(P, *NOMINAL))
    assert plant.swing_mvppd(main, 64, 27.0, 2.5, 1.26) == pytest.approx(
        plant.swing_mvppd(P, 64, *NOMINAL) * 1.03)
    # the replica line's moves the replica and the balance, and leaves the swing
    replica = plant.PlantParams(replica_line_vcc_up_cold_per_v=0.2,
                                replica_line_vcc_up_hot_per_v=0.2,
                                replica_line_temp_hot_per_c=1e-3)
    assert plant.swing_mvppd(replica, 64, 27.0, 2.6, 1.2) == plant.swing_mvppd(P, 64, 27.0, 2.6, 1.2)
    assert plant.replica_mv(replica, 64, 1, 27.0, 2.6, 1.2) == pytest.approx(
        plant.replica_mv(P, 64, 1, 27.0, 2.6, 1.2) * 1.02)
    hot = plant.balance_code(replica, 77.0, 2.5, 1.2)
    assert plant.replica_mv(replica, hot, 1, 77.0, 2.5, 1.2) == pytest.approx(
        plant.reference_mv(replica, 77.0))
    assert hot < plant.balance_code(P, 77.0, 2.5, 1.2)


def test_iref_segments():
    segmented = plant.PlantParams(iref_temp_cold_per_c=2e-3, iref_temp_hot_per_c=-1e-3,
                                  rppd_tc_per_c=0.0)
    assert plant.reference_mv(segmented, 0.0) == pytest.approx(300.0 * (1 - 54e-3))
    assert plant.reference_mv(segmented, 100.0) == pytest.approx(300.0 * (1 - 73e-3))
