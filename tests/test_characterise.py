import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from enspex import characterise as char
from enspex import plant as model

# a made-up circuit with round figures
TAP_REPLICA = 0.23
TAP_REFERENCE = 0.24
TAP_OFFSET = 1.0e-3
REFERENCE = 0.30
REFERENCE_SHIFT = 2.0e-3
REPLICA_OFFSET = 5.0e-3
RTERM = 50.0


def pad_current(code, scale=1.0):
    return 12e-3 * (96 + code) / 160 * scale


def replica_amplitude(code, scale=1.0):
    return 0.3 * 1.02 * (96 + code) / 160 * scale


def main_swing(code, load=100.0, scale=1.0):
    """Swing at the pads, with the far-end load behind both channel lines."""
    load += 2 * char.CHANNEL_OHM
    return pad_current(code, scale) * (2 * RTERM * load) / (2 * RTERM + load)


def reading(code, one, load=100.0, main_scale=1.0, replica_scale=1.0, reference_scale=1.0):
    sign = 1 if one else -1
    replica = sign * replica_amplitude(code, replica_scale) + REPLICA_OFFSET
    reference = sign * REFERENCE * reference_scale + REFERENCE_SHIFT
    return {
        "main_v": sign * main_swing(code, load, main_scale) / 2,
        "replica_v": replica,
        "reference_v": reference,
        "tap_v": TAP_REPLICA * replica - TAP_REFERENCE * reference + TAP_OFFSET,
    }


# the made-up circuit at 0 and 100 C against 27 C
TEMPERATURES = {
    0.0: dict(main_scale=0.98, replica_scale=0.97, reference_scale=0.995),
    27.0: dict(main_scale=1.0, replica_scale=1.0, reference_scale=1.0),
    100.0: dict(main_scale=1.03, replica_scale=1.05, reference_scale=1.01),
}

# supply steps of a slow corner (vcc 2.375 V, vdd 1.14 V) and what each does, per temperature
VCC, VDD = 2.375, 1.14
SLOW_STEPS = (("vcc", 1, 2.49375, VDD), ("vdd", 1, VCC, 1.197))
TT_STEPS = (("vcc", 1, 2.625, 1.2), ("vcc", -1, 2.375, 1.2), ("vdd", 1, 2.5, 1.26),
            ("vdd", -1, 2.5, 1.14))
STEP_SCALES = {
    ("vcc_up", 0.0): dict(main_scale=1.004, replica_scale=1.006, reference_scale=1.001),
    ("vcc_up", 100.0): dict(main_scale=1.008, replica_scale=1.009, reference_scale=1.002),
    ("vcc_down", 0.0): dict(main_scale=0.990, replica_scale=0.992, reference_scale=0.999),
    ("vcc_down", 100.0): dict(main_scale=0.985, replica_scale=0.990, reference_scale=0.998),
    ("vdd_up", 0.0): dict(main_scale=1.025, replica_scale=1.005, reference_scale=1.0),
    ("vdd_up", 100.0): dict(main_scale=1.02, replica_scale=1.004, reference_scale=1.0),
    ("vdd_down", 0.0): dict(main_scale=0.97, replica_scale=0.996, reference_scale=1.0),
    ("vdd_down", 100.0): dict(main_scale=0.975, replica_scale=0.995, reference_scale=1.0),
}


def scaled(first, second):
    return {name: first[name] * second[name] for name in first}


def readings(slopes=False, steps=SLOW_STEPS):
    result = {}
    for point in char.points(slopes, steps):
        scales = dict(main_scale=1.0, replica_scale=1.0, reference_scale=1.0)
        if point.temp_c is not None:
            scales = dict(TEMPERATURES[point.temp_c])
            step = "_".join(point.name.split("_")[1:3])
            if (step, point.temp_c) in STEP_SCALES:
                scales = scaled(scales, STEP_SCALES[step, point.temp_c])
        result[point.name] = reading(point.code, point.one, point.load_ohm, **scales)
    return result


def log_text(values, expected=None):
    expected = char.points() if expected is None else expected
    lines = ["Circuit: * loop plant characterisation"]
    for index, point in enumerate(expected):
        entry = values[point.name]
        lines.append(f"point {index} " + " ".join(f"{entry[name]:.9g}" for name in char.VALUES))
    return "\n".join(lines) + "\n"


def test_points_pair_one_and_zero():
    for plan in (char.points(), char.points(True, SLOW_STEPS), char.points(True, TT_STEPS)):
        names = [point.name for point in plan]
        assert len(names) == len(set(names))
        for name in names:
            stem = name[:-2]
            assert f"{stem}_1" in names and f"{stem}_0" in names
    assert len(char.points()) == 6


def test_points_with_slopes_at_three_temperatures_and_steps_at_the_ends():
    plan = char.points(True, TT_STEPS)
    assert len(plan) == 3 * 6 + 2 * 4 * 2
    assert {point.temp_c for point in plan} == {0.0, 27.0, 100.0}
    stepped = [point for point in plan if point.vcc_v is not None]
    assert {point.temp_c for point in stepped} == {0.0, 100.0}
    down = [point for point in plan if point.name == "t100_vdd_down_1"]
    assert (down[0].vcc_v, down[0].vdd_v, down[0].code) == (2.5, 1.14, char.SLOPE_CODE)
    assert [point.name for point in plan if point.temp_c == 27.0] == [
        f"t27_{point.name}" for point in char.points()]


def test_read_points_round_trip():
    values = readings()
    parsed = char.read_points(log_text(values))
    assert parsed.keys() == values.keys()
    for name in values:
        for key in char.VALUES:
            assert parsed[name][key] == pytest.approx(values[name][key], rel=1e-8)


def test_read_points_missing_point_fails():
    text = log_text(readings())
    lines = [line for line in text.splitlines() if not line.startswith("point 5 ")]
    with pytest.raises(char.CharacteriseError):
        char.read_points("\n".join(lines))


def test_read_points_garbled_fails():
    text = log_text(readings())
    for bad in (text.replace("point 3 ", "point 3 x", 1),
                text.replace("point 3 ", "point 3 nan ", 1),
                text.replace("point 2 ", "point 3 ", 1),
                text + "point 0 1 2 3 4\n",
                ""):
        with pytest.raises(char.CharacteriseError):
            char.read_points(bad)


def test_norton_known_answer():
    current, rterm = char.norton(main_swing(80), main_swing(80, load=200.0),
                                 char.pad_load(100.0), char.pad_load(200.0))
    assert current == pytest.approx(pad_current(80), rel=1e-9)
    assert rterm == pytest.approx(RTERM, rel=1e-9)


def test_norton_rejects_swapped_or_odd_readings():
    with pytest.raises(char.CharacteriseError):
        char.norton(main_swing(80, load=200.0), main_swing(80))
    with pytest.raises(char.CharacteriseError):
        char.norton(-main_swing(80), main_swing(80, load=200.0))
    # a termination of 200 ohm is no working back termination
    with pytest.raises(char.CharacteriseError):
        char.norton(0.012 * 200 * 100 / 300, 0.012 * 200 * 200 / 400)


def test_line_and_sign():
    assert char.line((48, 80), (1.0, 1.64), "x") == pytest.approx((0.04, 0.02))
    with pytest.raises(char.CharacteriseError):
        char.line((48, 80), (1.64, 1.0), "x")
    with pytest.raises(char.CharacteriseError):
        char.line((48, 48), (1.0, 1.64), "x")


def test_taps_known_answer():
    values = {name: entry for name, entry in readings().items() if name.startswith("code")}
    replica, reference, offset = char.taps(values)
    assert replica == pytest.approx(TAP_REPLICA, rel=1e-6)
    assert reference == pytest.approx(TAP_REFERENCE, rel=1e-6)
    assert offset == pytest.approx(TAP_OFFSET - 0.0, abs=1e-9)


def test_taps_need_a_reference_that_moves():
    values = {name: dict(entry, reference_v=REFERENCE)
              for name, entry in readings().items() if name.startswith("code")}
    with pytest.raises(char.CharacteriseError):
        char.taps(values)


def test_plant_matches_the_circuit_at_every_fit_code():
    params, extras = char.plant_params(readings(), 27.0, 2.5, 1.2)
    assert params.main_gain == 1.0
    assert params.rterm_ohm == pytest.approx(RTERM, rel=1e-9)
    assert params.dac_zero_ma == pytest.approx(7.2, rel=1e-9)
    assert params.dac_lsb_ua == pytest.approx(75.0, rel=1e-9)
    for code in (48, 64, 80):
        assert model.swing_mvppd(params, code, 27.0, 2.5, 1.2) == pytest.approx(
            main_swing(code) * 1e3, rel=1e-9)
    assert extras["norton_pad_ma"] == pytest.approx(pad_current(80) * 1e3, rel=1e-9)
    # 12 mA of pad current at code 64 against 0.306 V over the replica's 200 ohm, times eight
    assert extras["current_error_pct"] == pytest.approx((12e-3 / (8 * 0.306 / 200) - 1) * 100,
                                                        rel=1e-9)


def test_plant_gives_the_circuit_tap_in_every_state():
    params, extras = char.plant_params(readings(), 27.0, 2.5, 1.2)
    for code in (48, 64, 80):
        for one in (1, 0):
            expected = reading(code, one)["tap_v"] * 1e3
            for cross in (0, 1):
                got = model.comparator_input_mv(params, code, one, cross, 27.0, 2.5, 1.2)
                assert got == pytest.approx(-expected if cross else expected, abs=1e-6)
    # the balance is where the offset-free replica meets the reference at the taps
    balance = (TAP_REFERENCE * REFERENCE / TAP_REPLICA / (0.3 * 1.02) * 160) - 96
    assert extras["balance_code"] == pytest.approx(balance, rel=1e-9)
    assert model.balance_code(params, 27.0, 2.5, 1.2) == pytest.approx(balance, rel=1e-9)
    assert params.replica_offset_mv == pytest.approx(
        1e3 * (REPLICA_OFFSET + (TAP_OFFSET - TAP_REFERENCE * REFERENCE_SHIFT) / TAP_REPLICA),
        rel=1e-9)


def direct_balance(temp_c):
    scales = TEMPERATURES[temp_c]
    return (TAP_REFERENCE * REFERENCE * scales["reference_scale"] / TAP_REPLICA
            / (0.3 * 1.02 * scales["replica_scale"]) * 160) - 96


def test_plant_without_slopes_is_flat():
    params, _ = char.plant_params(readings(), 27.0, 2.5, 1.2)
    flat = model.PlantParams()
    for name in model.PlantParams.__dataclass_fields__:
        if name.endswith(("_per_c", "_per_v")) and name != "rppd_tc_per_c":
            assert getattr(params, name) == getattr(flat, name) == 0.0
    assert model.swing_mvppd(params, 64, 27.0, 2.5, 1.2) == pytest.approx(main_swing(64) * 1e3)


@pytest.mark.parametrize("temp_c", [0.0, 100.0])
def test_ramp_plant_meets_each_temperature_fit(temp_c):
    params, extras = char.ramp_plant(readings(True), VCC, VDD, SLOW_STEPS)
    assert params.temp_ref_c == 27.0 and (params.temp_cold_c, params.temp_hot_c) == (0.0, 100.0)
    balance = direct_balance(temp_c)
    assert extras[f"balance_code_t{temp_c:g}"] == pytest.approx(balance, rel=1e-9)
    assert model.balance_code(params, temp_c, VCC, VDD) == pytest.approx(balance, rel=1e-9)
    assert extras[f"plant_balance_code_t{temp_c:g}"] == pytest.approx(balance, rel=1e-9)
    # the swing at that balance is the circuit's own at that temperature
    scale = TEMPERATURES[temp_c]["main_scale"]
    assert model.swing_mvppd(params, balance, temp_c, VCC, VDD) == pytest.approx(
        main_swing(balance, scale=scale) * 1e3, rel=1e-9)
    # and at 27 C the plant is the plain fit there
    assert model.balance_code(params, 27.0, VCC, VDD) == pytest.approx(direct_balance(27.0))


def test_ramp_plant_is_piecewise():
    params, _ = char.ramp_plant(readings(True), VCC, VDD, SLOW_STEPS)
    balances = [model.balance_code(params, temp, VCC, VDD) for temp in (0.0, 13.5, 27.0)]
    hot = [model.balance_code(params, temp, VCC, VDD) for temp in (27.0, 63.5, 100.0)]
    # each segment is straight in the line current, so its middle lies near the mean of its ends
    assert balances[1] == pytest.approx((balances[0] + balances[2]) / 2, abs=0.2)
    assert hot[1] == pytest.approx((hot[0] + hot[2]) / 2, abs=0.3)
    # the cold segment's slope carried on to 100 C misses the fit there
    cold = params.replica_line_temp_cold_per_c
    assert cold != pytest.approx(params.replica_line_temp_hot_per_c, rel=0.1)


def test_ramp_plant_supply_slopes_at_the_step_end_points():
    params, _ = char.ramp_plant(readings(True), VCC, VDD, SLOW_STEPS)
    moved = {"vcc": 2.49375 - VCC, "vdd": 1.197 - VDD}
    for temp_c, edge in ((0.0, "cold"), (100.0, "hot")):
        for supply in ("vcc", "vdd"):
            scales = STEP_SCALES[f"{supply}_up", temp_c]
            main = (scales["main_scale"] - 1) / moved[supply]
            replica = (scales["replica_scale"] / scales["reference_scale"] - 1) / moved[supply]
            for side in ("up", "down"):
                assert getattr(params, f"main_line_{supply}_{side}_{edge}_per_v") == pytest.approx(
                    main, rel=1e-9)
                assert getattr(params, f"replica_line_{supply}_{side}_{edge}_per_v") == \
                    pytest.approx(replica, rel=1e-9)
    # the plant then moves the swing and the balance by the circuit's own step
    for temp_c in (0.0, 100.0):
        code = model.balance_code(params, temp_c, VCC, VDD)
        scales = STEP_SCALES["vdd_up", temp_c]
        before = model.swing_mvppd(params, code, temp_c, VCC, VDD)
        assert model.swing_mvppd(params, code, temp_c, VCC, 1.197) == pytest.approx(
            before * scales["main_scale"], rel=1e-9)


def test_ramp_plant_takes_each_side_at_tt():
    params, _ = char.ramp_plant(readings(True, TT_STEPS), 2.5, 1.2, TT_STEPS)
    assert params.main_line_vdd_up_hot_per_v == pytest.approx(0.02 / 0.06, rel=1e-9)
    assert params.main_line_vdd_down_hot_per_v == pytest.approx(-0.025 / -0.06, rel=1e-9)
    assert params.main_line_vcc_down_cold_per_v == pytest.approx(-0.01 / -0.125, rel=1e-9)
    assert params.replica_line_vcc_down_cold_per_v == pytest.approx(
        (0.992 / 0.999 - 1) / -0.125, rel=1e-9)
    swing = model.swing_mvppd(params, 60, 100.0, 2.5, 1.2)
    assert model.swing_mvppd(params, 60, 100.0, 2.5, 1.14) == pytest.approx(swing * 0.975)
    assert model.swing_mvppd(params, 60, 100.0, 2.5, 1.26) == pytest.approx(swing * 1.02)


@pytest.mark.parametrize("steps", [
    (),
    (("vcc", 1, 2.49375, VDD),),
    (("vcc", 1, 2.49375, VDD), ("vdd", 1, VCC, 1.083)),
    (("vcc", 1, 2.49375, VDD), ("vdd", 1, 2.4, 1.197)),
    (("vcc", 1, 2.49375, VDD), ("vdd", 2, VCC, 1.197)),
    (("vcc", 1, 2.49375, VDD), ("vss", 1, VCC, 1.197)),
])
def test_ramp_plant_needs_a_step_of_each_supply_that_goes_its_way(steps):
    with pytest.raises(char.CharacteriseError):
        char.ramp_plant(readings(True), VCC, VDD, steps)


def test_ramp_plant_missing_step_reading_fails():
    values = readings(True)
    del values["t100_vdd_up_0"]
    with pytest.raises(char.CharacteriseError):
        char.ramp_plant(values, VCC, VDD, SLOW_STEPS)
    values = readings(True)
    for name in [name for name in values if name.startswith("t0_")]:
        del values[name]
    with pytest.raises(char.CharacteriseError):
        char.ramp_plant(values, VCC, VDD, SLOW_STEPS)


def test_reference_that_does_not_follow_the_input_fails():
    values = readings()
    for name, entry in values.items():
        if name.endswith("_0"):
            entry["reference_v"] = -entry["reference_v"] + 2 * REFERENCE_SHIFT
    with pytest.raises(char.CharacteriseError, match="reference drop does not follow"):
        char.plant_params(values, 27.0, 2.5, 1.2)


def test_swapped_main_or_replica_fails():
    for key in ("main_v", "replica_v"):
        values = readings()
        for name in values:
            if name.startswith("code48"):
                values[name][key] = -values[name][key]
        with pytest.raises(char.CharacteriseError):
            char.plant_params(values, 27.0, 2.5, 1.2)


def test_missing_point_fails():
    values = readings()
    del values["load_0"]
    with pytest.raises(char.CharacteriseError):
        char.plant_params(values, 27.0, 2.5, 1.2)


def test_balance_outside_the_code_range_fails():
    values = readings()
    for entry in values.values():
        entry["reference_v"] *= 3
        entry["tap_v"] = (TAP_REPLICA * entry["replica_v"] - TAP_REFERENCE * entry["reference_v"]
                          + TAP_OFFSET)
    with pytest.raises(char.CharacteriseError, match="meets the reference"):
        char.plant_params(values, 27.0, 2.5, 1.2)


def test_deck_holds_every_point_and_each_cell_once(cells_netlist):
    plan = char.points(True, TT_STEPS)
    text = char.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, plan)
    assert text.count("echo point") == len(plan)
    for cell in ("bias_gen", "swing_dac", "emph_dac", "tx_predriver", "tx_driver", "replica",
                 "replica_cmp"):
        assert sum(line.split()[-1] == cell for line in text.splitlines()
                   if line.startswith("X")) == 1
    assert math.isclose(text.count(" tx_pad\n"), 2)


def test_solve_sweeps_from_27_c_only_when_hot(cells_netlist):
    assert char.solve(27.0) == (["op"], "")
    assert char.solve(100.0) == (["dc temp 27 100 73"], "[1]")
    assert char.solve(32.0) == (["dc temp 27 32 5"], "[1]")
    # a cold point is solved where it is, and its scalars take no index
    assert char.solve(0.0) == (["dc temp 0 0 1"], "")
    assert char.solve(5.0) == (["dc temp 5 5 1"], "")
    # op serves only at the deck's own 27 C, and a hot deck reaches every point from 27 C
    assert char.solve(27.0, 0.0) == (["dc temp 27 27 1"], "")
    assert char.solve(0.0, 27.0) == (["dc temp 0 0 1"], "")
    assert char.solve(100.0, 0.0) == (["dc temp 27 100 73"], "[1]")
    assert char.solve(27.0, 100.0) == (["dc temp 27 27 1"], "")
    assert char.solve(0.0, 100.0) == (["dc temp 27 0 -27"], "[1]")
    assert char.solve(100.0, 100.0) == (["dc temp 27 100 73"], "[1]")
    text = char.deck("/h.spice", cells_netlist, 0.0, 2.625, 1.26, char.points())
    assert text.count("dc temp 0 0 1") == 6
    assert "let main_v = v(padp) - v(padn)" in text and "[1]" not in text
    # with slopes every point is solved at its own temperature, whatever the corner's
    steps = (("vcc", -1, 2.49375, 1.26), ("vdd", -1, 2.625, 1.197))
    text = char.deck("/h.spice", cells_netlist, 0.0, 2.625, 1.26, char.points(True, steps))
    assert text.count("dc temp 0 0 1") == 10 and text.count("dc temp 27 27 1") == 6
    assert text.count("dc temp 27 100 73") == 10 and "\nop\n" not in text
    text = char.deck("/h.spice", cells_netlist, 100.0, 2.375, 1.14, char.points(True, SLOW_STEPS))
    assert text.count("dc temp 27 0 -27") == 10 and text.count("dc temp 27 27 1") == 6
    assert text.count("dc temp 27 100 73") == 10 and "\nop\n" not in text
    text = char.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, char.points(True, TT_STEPS))
    assert text.count("\nop\n") == 6 and text.count("dc temp 0 0 1") == 14


def test_point_commands_set_the_step_supplies():
    point = [point for point in char.points(True, SLOW_STEPS) if point.name == "t0_vdd_up_1"][0]
    lines = char.point_commands(point, VCC, VDD)
    assert "alter vdd dc = 1.197" in lines and "alter vcc dc = 2.375" in lines
    assert "alter vone dc = 1.197" in lines
    assert "alter vip dc = 2.375" in lines and "alter vin dc = 2.075" in lines
    base = char.point_commands(char.points()[1], VCC, VDD)
    assert "alter vdd dc = 1.14" in base and "alter vone dc = 0" in base


def test_nodesets_from_the_last_row(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text(" temp-sweep  vcc#branch  padp  xdrv.top2  main_v  temp-sweep\n"
                     " 27  -0.1  1.40  2.40  0.3  27\n 100  -0.2  1.50  2.45  0.3  100\n")
    assert char.nodesets(table) == [".nodeset v(padp)=1.5", ".nodeset v(xdrv.top2)=2.45"]


def test_nodesets_missing_or_garbled_fails(tmp_path):
    table = tmp_path / "state.txt"
    with pytest.raises(char.CharacteriseError):
        char.nodesets(table)
    for text in ("", " temp-sweep padp\n", " temp-sweep padp\n 27 1.5 2\n",
                 " temp-sweep padp\n 27 x\n", " temp-sweep padp\n 27 nan\n",
                 " temp-sweep vcc#branch\n 27 -0.1\n"):
        table.write_text(text)
        with pytest.raises(char.CharacteriseError):
            char.nodesets(table)


def test_deck_writes_the_state_at_the_check_point(cells_netlist):
    text = char.deck("/h.spice", cells_netlist, 100.0, 2.375, 1.14, char.points(), state="/s.txt")
    lines = text.splitlines()
    index = lines.index("wrdata /s.txt all")
    check = [point.name for point in char.points()].index(char.CHECK_POINT)
    assert lines[index - 1] == f"echo point {check} $&main_v $&replica_v $&reference_v $&tap_v"
    assert text.count("dc temp 27 100 73") == len(char.points())


def test_idle_nodesets_hold_one_consistent_state(cells_netlist):
    lines = char.idle_nodesets(1.2)
    values = {line.split("v(")[1].split(")")[0]: float(line.split("=")[-1]) for line in lines}
    assert values["xcmp.hold"] == pytest.approx(1.2)
    assert values["xcmp.hold_bar"] == 0
    assert values["xcmp.out_bar"] == 0 and values["decision"] == pytest.approx(1.2)
    # each inverter of the chains sits opposite its input
    for side in "ab":
        assert values[f"xcmp.out{side}"] != values[f"xcmp.buffer_{side}1"]
        assert values[f"xcmp.buffer_{side}1"] != values[f"xcmp.buffer_{side}2"]
        assert values[f"xcmp.buffer_{side}2"] != values[f"xcmp.set_{side}"]
    text = char.deck("/h.spice", cells_netlist, 0.0, 2.625, 1.26, char.points())
    assert text.index(".nodeset v(xcmp.hold)=1.26") < text.index(".control")


def test_idle_nodesets_without_the_synchroniser():
    lines = char.idle_nodesets(1.14, synchroniser=False)
    assert ".nodeset v(decision)=1.14" in lines and ".nodeset v(xcmp.hold_bar)=0" in lines
    assert not any("v(sync)" in line for line in lines)
    assert len(lines) == len(char.idle_nodesets(1.14)) - 1


# the interpolated plant against a direct fit, on stored tt readings

STORED = Path(__file__).parent / "cases" / "plant_readings_tt.json"


def stored_plant():
    data = json.loads(STORED.read_text())
    _, vcc, vdd = data["conditions"]
    steps = [tuple(step) for step in data["steps"]]
    params, extras = char.ramp_plant(data["readings"], vcc, vdd, steps)
    return data, params, extras, vcc, vdd


@pytest.mark.parametrize("temp_c", [0.0, 100.0])
def test_stored_plant_meets_the_direct_fit(temp_c):
    data, params, _, vcc, vdd = stored_plant()
    _, direct = char.plant_params(char.at_temperature(data["readings"], temp_c), temp_c, vcc, vdd)
    assert model.balance_code(params, temp_c, vcc, vdd) == pytest.approx(
        direct["balance_code"], abs=0.01)


def test_stored_plant_from_27_c_slopes_misses_the_direct_fit():
    # the 0 to 27 C segment carried on to 100 C misses the direct fit by about 0.9 codes
    data, params, _, vcc, vdd = stored_plant()
    _, direct = char.plant_params(char.at_temperature(data["readings"], 100.0), 100.0, vcc, vdd)
    carried = replace(params, **{name: getattr(params, name.replace("_hot_", "_cold_"))
                                 for name in model.PlantParams.__dataclass_fields__
                                 if "_temp_hot_" in name})
    assert abs(model.balance_code(carried, 100.0, vcc, vdd) - direct["balance_code"]) > 0.5


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_current_error_follows_the_replica_both_ways(scale):
    values = {point.name: reading(point.code, point.one, point.load_ohm, replica_scale=scale)
              for point in char.points(False)}
    params, extras = char.plant_params(values, 27.0, 2.5, 1.2)
    # the made-up replica carries 2% more than an eighth of the main path before scaling
    expected = (1 / (1.02 * scale) - 1) * 100
    assert extras["current_error_pct"] == pytest.approx(expected, rel=1e-9)


def test_current_error_scales_the_replica_load_with_the_termination(monkeypatch):
    # a termination drawn at 55 ohm reads the fitted 50 ohm as fast rppd, so the replica's
    # loads are taken 10% low and its current 10% high
    monkeypatch.setattr(char, "TERMINATION_OHM", 55.0)
    params, extras = char.plant_params(readings(), 27.0, 2.5, 1.2)
    assert extras["current_error_pct"] == pytest.approx((50 / 55 / 1.02 - 1) * 100, rel=1e-9)


def test_far_end_load_sits_behind_both_channel_lines():
    text = char.circuit("")
    assert f"RCHP padp farp {char.CHANNEL_OHM}" in text
    assert f"RCHN padn farn {char.CHANNEL_OHM}" in text
    assert f"RLOAD farp farn {char.LOAD_OHM}" in text
    assert char.pad_load(100.0) == pytest.approx(107.36)


def test_nodesets_take_the_first_or_the_last_row(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text("temp-sweep v(a) b\n27 1.5 0.25\n100 1.25 0.5\n")
    assert char.nodesets(table) == [".nodeset v(b)=0.5"]
    assert char.nodesets(table, first=True) == [".nodeset v(b)=0.25"]
