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
        lines.append(f"point {index} {index} "
                     + " ".join(f"{entry[name]:.9g}" for name in char.VALUES))
    return "\n".join(lines) + "\n"


def test_points_pair_one_and_zero():
    names = [point.name for point in char.points()]
    assert len(names) == len(set(names))
    for name in names:
        stem = name[:-2]
        assert f"{stem}_1" in names and f"{stem}_0" in names
    short = [point.name for point in char.points(False)]
    assert len(short) == 6 and set(short) < set(names)
    # the check point closes its run at the corner's temperature in both lists
    for expected in (char.points(False), char.points()):
        assert any(step == 0 and expected[last].name == char.CHECK_POINT
                   for _, last, step in char.runs(expected, 27.0))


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
                text.replace("point 4 4 ", "point 4 3 ", 1),
                text.replace("point 4 4 ", "point 4 ", 1),
                text + "point 0 1 2 3 4\n",
                ""):
        with pytest.raises(char.CharacteriseError):
            char.read_points(bad)


def test_norton_known_answer():
    current, rterm = char.norton(main_swing(80), main_swing(80, load=200.0))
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
    # 0.6 V over twice 0.306 V of replica, at any code
    assert extras["main_over_replica_pct"] == pytest.approx((0.6 / 0.612 - 1) * 100, rel=1e-9)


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


def test_solve_sweeps_from_27_c():
    assert char.solve(27.0) == (["op"], "")
    assert char.solve(100.0) == (["dc temp 27 100 73"], "[1]")
    assert char.solve(0.0) == (["dc temp 27 0 -27"], "[1]")


def test_sweep_of_the_points():
    assert char.sweep(0, 5, 27.0) == ("dc vpoint 0 5 1", 1, 0)
    # 27 C first for every point, read on the odd rows
    assert char.sweep(0, 5, 100.0) == ("dc temp 27 100 73 vpoint 0 5 1", 2, 1)
    assert char.sweep(10, 11, 32.0) == ("dc temp 27 32 5 vpoint 10 11 1", 2, 1)
    # a cold corner starts at its own temperature
    assert char.sweep(3, 3, 0.0) == ("dc vpoint 3 3 1", 1, 0)


def test_runs_break_at_code_input_and_temperature():
    assert char.runs(char.points(False), 27.0) == [(0, 0, 0.0), (1, 1, 0.0), (2, 3, 0.0),
                                                   (4, 5, 0.0)]
    expected = char.points()
    assert char.runs(expected, 0.0) == [(0, 0, 0.0), (1, 1, 0.0), (2, 5, 0.0), (6, 9, 0.0),
                                        (10, 10, char.TEMP_STEP_C), (11, 11, char.TEMP_STEP_C)]
    for first, last, _ in char.runs(expected, 0.0):
        run = expected[first:last + 1]
        assert len({(point.code, point.one, point.temp_step_c) for point in run}) == 1
    shuffled = [expected[0], expected[2], expected[1]]
    assert char.runs(shuffled, 27.0) == [(0, 0, 0.0), (1, 1, 0.0), (2, 2, 0.0)]


def test_runs_above_27_c_hold_one_point():
    assert char.runs(char.points(False), 100.0) == [(index, index, 0.0) for index in range(6)]
    assert char.runs(char.points(False), 27.0 + 1e-12)[2] == (2, 3, 0.0)
    assert not char.hot(27.0) and char.hot(27.5) and not char.hot(0.0)


def evaluate(expression, at):
    """Value of a pwl(v(point), ...) table at an index, read back from the deck text."""
    head = f"pwl(v({char.POINT_NODE}), "
    assert expression.startswith(head) and expression.endswith(")")
    numbers = [float(field) for field in expression[len(head):-1].split(",")]
    table = dict(zip(numbers[0::2], numbers[1::2]))
    return table[at]


def test_table_known_answer_and_short_table():
    assert char.table([48, 80.5]) == "pwl(v(point), 0, 48, 1, 80.5)"
    with pytest.raises(char.CharacteriseError):
        char.table([48])
    with pytest.raises(char.CharacteriseError):
        char.table([])


def test_point_sources_set_each_point_as_alter_did():
    expected = char.points()
    sources, stimulus = char.point_sources(expected, 2.5, 1.2)
    lines = {line.split()[0]: line for line in
             (sources["supplies"] + "\n" + sources["codes"] + "\n" + stimulus).splitlines()}
    assert lines["Vpoint"] == "Vpoint point 0 0"

    def value(name, index):
        return evaluate(lines[name].split("=", 1)[1].split("*", 1)[-1], index)

    for index, point in enumerate(expected):
        vcc = 2.5 * (1 + point.vcc_step)
        vdd = 1.2 * (1 + point.vdd_step)
        assert value("BVCC", index) == pytest.approx(vcc, rel=1e-9)
        assert value("BVDD", index) == pytest.approx(vdd, rel=1e-9)
        assert value("Bswing_code", index) == value("Breplica_code", index) == point.code
        assert value("BONE", index) == pytest.approx(vdd * point.one, rel=1e-9)
        # stage 1 input: the positive side sits low at zero
        assert value("BIP", index) == pytest.approx(vcc - 0.3 * (1 - point.one), rel=1e-9)
        assert value("BIN", index) == pytest.approx(vcc - 0.3 * point.one, rel=1e-9)
        # RLOAD of 100 ohm beside the table's conductance gives the point's load
        conductance = 1 / char.LOAD_OHM + value("BLOAD", index)
        assert 1 / conductance == pytest.approx(point.load_ohm, rel=1e-9)
    assert lines["BLOAD"].startswith("BLOAD padp padn I=(v(padp)-v(padn))*pwl(")


def test_circuit_keeps_the_fixed_sources_by_default():
    text = char.circuit("")
    assert "VCC vcc 0 {vcc}\nVDD vdd 0 {vdd}" in text
    assert "Vswing_code swing_code 0 64" in text and "RLOAD padp padn 100" in text
    sources, _ = char.point_sources(char.points(False), 2.5, 1.2)
    text = char.circuit("", sources)
    assert "\nVCC vcc" not in text and "\nVswing_code" not in text and "\nBVCC vcc 0 V=pwl(" in text
    assert "RLOAD padp padn 100" in text


def test_nodesets_from_the_last_row(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text(" v-sweep  vcc#branch  padp  xdrv.top2  main_v  point  at\n"
                     " 4  -0.1  1.40  2.40  0.3  4  4\n 5  -0.2  1.50  2.45  0.3  5  5\n")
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
    assert lines[index - 1] == (f"echo point {check} $&at $&main_v $&replica_v $&reference_v "
                                "$&tap_v")
    # every point goes through 27 C and is read on the row after
    assert text.count("dc temp 27 100 73 vpoint ") == len(char.points(False))
    assert lines[index - 7] == "dc temp 27 100 73 vpoint 5 5 1"
    assert lines[index - 6] == "let at = v(point)[1]"
    assert lines.count("wrdata /s.txt all") == 1 and "alter" not in text


def test_deck_reads_each_run_on_its_own_rows():
    text = char.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, slopes=True, state="/s.txt")
    lines = text.splitlines()
    assert "dc vpoint 6 9 1" in lines and "dc temp 27 32 5 vpoint 10 10 1" in lines
    after = lines[lines.index("dc vpoint 6 9 1"):]
    assert after[1] == "let at = v(point)[0]" and after[19] == "let at = v(point)[3]"
    assert after[25] == "wrdata /s.txt all"
    hot = lines[lines.index("dc temp 27 32 5 vpoint 11 11 1"):]
    assert hot[1] == "let at = v(point)[1]"
    cold = char.deck("/h.spice", "/n.spice", 0.0, 2.625, 1.26, slopes=False).splitlines()
    assert "dc vpoint 2 3 1" in cold and not any(" temp " in line for line in cold)
    # a run of one point at the corner's temperature leaves scalars
    first = cold[cold.index("dc vpoint 0 0 1"):]
    assert first[1] == "let at = v(point)" and first[2] == "let main_v = v(padp) - v(padn)"
    assert "let at = v(point)[1]" in cold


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
