import math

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


# steps about the corner: swing +1% over 5 C, replica +2%, reference +0.5%; vcc 2%: swing
# +0.4%, replica +0.6%, reference +0.1%; vdd 2%: swing -0.3%, replica -0.2%, reference 0
STEPS = {
    "temp": dict(main_scale=1.01, replica_scale=1.02, reference_scale=1.005),
    "vcc": dict(main_scale=1.004, replica_scale=1.006, reference_scale=1.001),
    "vdd": dict(main_scale=0.997, replica_scale=0.998, reference_scale=1.0),
}


def readings(slopes=True):
    result = {}
    for point in char.points(slopes):
        step = point.name.split("_")[0]
        result[point.name] = reading(point.code, point.one, point.load_ohm, **STEPS.get(step, {}))
    return result


def log_text(values, expected=None):
    expected = char.points() if expected is None else expected
    lines = ["Circuit: * loop plant characterisation"]
    for index, point in enumerate(expected):
        entry = values[point.name]
        lines.append(f"point {index} " + " ".join(f"{entry[name]:.9g}" for name in char.VALUES))
    return "\n".join(lines) + "\n"


def test_points_pair_one_and_zero():
    names = [point.name for point in char.points()]
    assert len(names) == len(set(names))
    for name in names:
        stem = name[:-2]
        assert f"{stem}_1" in names and f"{stem}_0" in names
    assert [point.name for point in char.points(False)] == names[:6]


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


def test_plant_slopes_known_answer():
    params, extras = char.plant_params(readings(), 27.0, 2.5, 1.2)
    tc = params.rppd_tc_per_c
    share = 50.0 / (RTERM + 50.0)
    assert params.dac_temp_per_c == pytest.approx(0.01 / 5 - tc * share, rel=1e-9)
    assert params.replica_gain_temp_per_c == pytest.approx(
        0.02 / 5 - params.dac_temp_per_c - tc, rel=1e-9)
    assert params.iref_temp_per_c == pytest.approx(0.005 / 5 - tc, rel=1e-9)
    assert params.main_gain_vcc_per_v == pytest.approx(0.004 / 0.05, rel=1e-9)
    assert params.replica_gain_vcc_per_v == pytest.approx(0.006 / 0.05 - 0.001 / 0.05, rel=1e-9)
    assert params.dac_vdd_per_v == pytest.approx(-0.003 / 0.024, rel=1e-9)
    assert extras["replica_vdd_left_per_v"] == pytest.approx(
        -0.002 / 0.024 + 0.003 / 0.024, rel=1e-9)
    # the model then moves the swing by the measured step
    before = model.swing_mvppd(params, 80, 27.0, 2.5, 1.2)
    after = model.swing_mvppd(params, 80, 32.0, 2.5, 1.2)
    assert after / before == pytest.approx(1.01, rel=1e-3)


def test_plant_without_slopes_is_flat():
    params, _ = char.plant_params(readings(False), 27.0, 2.5, 1.2, slopes=False)
    for name in ("dac_temp_per_c", "dac_vdd_per_v", "main_gain_vcc_per_v",
                 "replica_gain_temp_per_c", "replica_gain_vcc_per_v", "iref_temp_per_c"):
        assert getattr(params, name) == 0.0
    assert model.swing_mvppd(params, 64, 27.0, 2.5, 1.2) == pytest.approx(main_swing(64) * 1e3)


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


def test_deck_holds_every_point_and_each_cell_once():
    text = char.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2)
    assert text.count("echo point") == len(char.points())
    for cell in ("bias_gen", "swing_dac", "emph_dac", "tx_predriver", "tx_driver", "replica",
                 "replica_cmp"):
        assert sum(line.split()[-1] == cell for line in text.splitlines()
                   if line.startswith("X")) == 1
    assert math.isclose(text.count(" tx_pad\n"), 2)


def test_solve_sweeps_from_27_c_only_when_hot():
    assert char.solve(27.0) == (["op"], "")
    assert char.solve(100.0) == (["dc temp 27 100 73"], "[1]")
    assert char.solve(32.0) == (["dc temp 27 32 5"], "[1]")
    # a cold point is solved where it is, and its scalars take no index
    assert char.solve(0.0) == (["dc temp 0 0 1"], "")
    assert char.solve(5.0) == (["dc temp 5 5 1"], "")
    text = char.deck("/h.spice", "/n.spice", 0.0, 2.625, 1.26)
    assert text.count("dc temp 0 0 1") == 10 and text.count("dc temp 5 5 1") == 2
    assert "let main_v = v(padp) - v(padn)" in text and "[1]" not in text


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


def test_deck_writes_the_state_at_the_check_point():
    text = char.deck("/h.spice", "/n.spice", 100.0, 2.375, 1.14, slopes=False, state="/s.txt")
    lines = text.splitlines()
    index = lines.index("wrdata /s.txt all")
    check = [point.name for point in char.points(False)].index(char.CHECK_POINT)
    assert lines[index - 1] == f"echo point {check} $&main_v $&replica_v $&reference_v $&tap_v"
    assert text.count("dc temp 27 100 73") == len(char.points(False))


def test_idle_nodesets_hold_one_consistent_state():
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
    text = char.deck("/h.spice", "/n.spice", 0.0, 2.625, 1.26)
    assert text.index(".nodeset v(xcmp.hold)=1.26") < text.index(".control")


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_current_error_follows_the_replica_both_ways(scale):
    values = {point.name: reading(point.code, point.one, point.load_ohm, replica_scale=scale)
              for point in char.points(False)}
    params, extras = char.plant_params(values, 27.0, 2.5, 1.2, slopes=False)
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
