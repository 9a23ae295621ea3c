import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import swing  # noqa: E402
from enspex import characterise as char  # noqa: E402
from enspex import spice  # noqa: E402


def levels(one, zero):
    return f"noise\nlevel 1 {one}\ncheck 1 2 3\nlevel 0 {zero}\n"


def test_level_swing_known_answer():
    assert swing.level_swing(levels(0.30, -0.30)) == pytest.approx(0.60, rel=1e-12)
    assert swing.level_swing(levels(0.40, -0.20)) == pytest.approx(0.60, rel=1e-12)
    assert swing.level_swing(levels(0.20, -0.10)) == pytest.approx(0.30, rel=1e-12)


def test_level_swing_takes_the_levels_by_name_in_either_order():
    log = "level 0 -0.25\nlevel 1 0.35\n"
    assert swing.level_swing(log) == pytest.approx(0.60, rel=1e-12)


def test_level_swing_wrong_way_round_fails():
    with pytest.raises(swing.MeasureError):
        swing.level_swing(levels(-0.30, 0.30))
    with pytest.raises(swing.MeasureError):
        swing.level_swing(levels(0.30, 0.30))


def test_level_swing_missing_garbled_or_repeated_fails():
    for log in ("", "level 1 0.3\n", "level 0 -0.3\n", "level 1 0.3\nlevel 0 x\n",
                "level 1 0.3\nlevel 0 -0.3 0.1\n", "level 1 0.3\nlevel 2 -0.3\n",
                "level 1 0.3\nlevel 1 0.3\nlevel 0 -0.3\n", "level 1 nan\nlevel 0 -0.3\n"):
        with pytest.raises(swing.MeasureError):
            swing.level_swing(log)


@pytest.mark.parametrize("name", ["main_v", "replica_v", "tap_v"])
def test_same_draw_holds_the_runs_within_ten_microvolts(name):
    first = {"main_v": 0.35, "replica_v": 0.39, "tap_v": 0.0166}
    near = dict(first, **{name: first[name] + 9.5e-6})
    far = dict(first, **{name: first[name] - 10.5e-6})
    assert swing.same_draw(first, near) == pytest.approx(9.5, rel=1e-6)
    assert swing.same_draw(near, first) == pytest.approx(9.5, rel=1e-6)
    with pytest.raises(swing.MeasureError):
        swing.same_draw(first, far)
    with pytest.raises(swing.MeasureError):
        swing.same_draw(far, first)
    with pytest.raises(swing.MeasureError):
        swing.same_draw(first, {key: value for key, value in first.items() if key != name})


def test_check_values_and_difference():
    log = "noise\ncheck 0.35 0.39 0.0166\nmore\n"
    first = swing.check_values(log)
    assert first == {"main_v": 0.35, "replica_v": 0.39, "tap_v": 0.0166}
    second = dict(first, replica_v=0.39 + 4e-6)
    assert swing.mismatch_difference_uv(first, second) == pytest.approx(4.0)
    assert swing.mismatch_difference_uv(second, first) == pytest.approx(4.0)
    with pytest.raises(swing.MeasureError):
        swing.mismatch_difference_uv(first, {"main_v": 0.35, "replica_v": 0.39})


def test_check_values_missing_or_garbled_fails():
    for log in ("", "check 0.35 0.39\n", "check 0.35 x 0.1\n", "check 1 2 3\ncheck 1 2 3\n"):
        with pytest.raises(swing.MeasureError):
            swing.check_values(log)


def test_both_decks_hold_the_same_devices_in_the_same_order(cells_netlist):
    def devices(text):
        return [line for line in text.splitlines()
                if line[:1] and line[:1] in "XRC" and "cparasitic" not in line]

    characterisation = char.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, slopes=False)
    transient = swing.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, 70, 66,
                           [".nodeset v(xdrv.emit2)=1.5"])
    assert devices(characterisation) == devices(transient)
    assert devices(transient)


def test_check_point_is_a_characterisation_point():
    assert swing.CHECK_POINT in [point.name for point in char.points(False)]
    check = next(point for point in char.points(False) if point.name == swing.CHECK_POINT)
    assert check.one == 1 and check.load_ohm == char.LOAD_OHM


def test_swing_is_read_across_the_far_end_load_at_the_trained_codes(cells_netlist):
    text = swing.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, 70, 66, [])
    lines = text.splitlines()
    reads = [line for line in lines if line.startswith("let far_v")]
    assert reads == ["let far_v = v(farp) - v(farn)"] * 2
    assert [line for line in lines if line.startswith("echo level")] == ["echo level 1 $&far_v",
                                                                         "echo level 0 $&far_v"]
    first = lines.index("echo level 1 $&far_v")
    block = lines[lines.index("echo check $&main_v $&replica_v $&tap_v"):first]
    assert "alter vswing_code dc = 70" in block and "alter vreplica_code dc = 66" in block
    assert "alter vone dc = 1.2" in block and "alter vip dc = 2.5" in block
    second = lines[first:lines.index("echo level 0 $&far_v")]
    assert "alter vone dc = 0" in second and "alter vip dc = 2.2" in second


def test_hot_levels_are_read_at_the_deck_temperature(cells_netlist):
    text = swing.deck("/h.spice", cells_netlist, 100.0, 2.375, 1.14, 70, 66, [])
    assert text.count("dc temp 27 100 73") == 3
    assert text.count("let far_v = v(farp)[1] - v(farn)[1]") == 2


def test_far_end_swing_divides_by_the_channel():
    assert swing.far_end(600.0) == pytest.approx(600.0 * 100 / 107.36)


HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.include /kit/sg13g2_bondpad.lib
.option seed=3 
.temp 100
"""


def test_nominal_header_drops_mismatch_and_seed():
    text = char.nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text and "seed" not in text
    assert ".temp 100" in text and ".include /kit/sg13g2_bondpad.lib" in text


def test_nominal_header_without_mismatch_fails():
    with pytest.raises(char.CharacteriseError):
        char.nominal_header(char.nominal_header(HEADER))


def test_start_deck_solves_the_check_point_and_writes_its_state(cells_netlist):
    text = char.check_point_deck("/h.spice", cells_netlist, 100.0, 2.375, 1.14, "/s.txt")
    assert "alter vswing_code dc = 80" in text and "alter vone dc = 1.14" in text
    assert "dc temp 27 100 73" in text and "wrdata /s.txt all" in text


def test_cold_start_deck_sweeps_up_to_the_start_of_the_points(cells_netlist):
    text = char.check_point_deck("/h.spice", cells_netlist, 100.0, 2.375, 1.14, "/s.txt", cold=True)
    assert text.index("dc temp 0 27 6.75") < text.index("wrdata /s.txt all")
    assert "dc temp 27 100" not in text


@pytest.mark.parametrize("temp_c, cold, lines", [
    (100.0, False, ["dc temp 27 100 73"]),
    (100.0, True, ["dc temp 0 27 6.75"]),
    (27.0, False, ["op"]),
    (0.0, False, ["dc temp 0 0 1"]),
])
def test_start_lines(temp_c, cold, lines):
    assert char.start_solve(temp_c, cold) == lines


@pytest.mark.parametrize("temp_c, cold", [
    (float("nan"), False), (float("inf"), True), (27.0, True), (0.0, True),
])
def test_start_at_a_garbled_temperature_or_a_cold_start_below_27_fails(temp_c, cold):
    with pytest.raises(char.CharacteriseError):
        char.start_solve(temp_c, cold)


def fake_runs(monkeypatch, failing):
    """spice.run that fails on the decks named in failing and writes a two-row state otherwise."""
    ran = []

    def run(path):
        path = Path(path)
        ran.append(path.name)
        if path.stem in failing:
            raise spice.SimulationError(f"{path.name}: 'timestep too small'")
        state = path.parent / ("cold_state.txt" if path.stem == "cold_start" else "state.txt")
        state.write_text("temp-sweep a\n27 0.25\n100 0.5\n")
        return ""

    monkeypatch.setattr(char.spice, "run", run)
    return ran


def test_hot_start_falls_back_on_the_cold_start(tmp_path, monkeypatch, cells_netlist):
    header = tmp_path / "h.spice"
    header.write_text(HEADER)
    ran = fake_runs(monkeypatch, {"start"})
    lines = char.check_point_starts(header, cells_netlist, tmp_path / "run", 100.0, 2.375, 1.14)
    assert ran == ["start.sp", "cold_start.sp"]
    assert lines == [".nodeset v(a)=0.5"]


def test_hot_start_that_solves_takes_its_first_row(tmp_path, monkeypatch, cells_netlist):
    header = tmp_path / "h.spice"
    header.write_text(HEADER)
    ran = fake_runs(monkeypatch, set())
    lines = char.check_point_starts(header, cells_netlist, tmp_path / "run", 100.0, 2.375, 1.14)
    assert ran == ["start.sp"] and lines == [".nodeset v(a)=0.25"]


@pytest.mark.parametrize("temp_c, failing", [(100.0, {"start", "cold_start"}), (27.0, {"start"}),
                                             (0.0, {"start"})])
def test_start_without_an_operating_point_fails(tmp_path, monkeypatch, cells_netlist, temp_c, failing):
    header = tmp_path / "h.spice"
    header.write_text(HEADER)
    ran = fake_runs(monkeypatch, failing)
    with pytest.raises(spice.SimulationError):
        char.check_point_starts(header, cells_netlist, tmp_path / "run", temp_c, 2.375, 1.14)
    assert "cold_start.sp" in ran if temp_c > 27 else ran == ["start.sp"]


def test_characterisation_starts_yield_to_the_comparator_idle_state(cells_netlist):
    idle = char.idle_nodesets(1.2)
    text = char.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, slopes=False,
                     starts=[".nodeset v(decision)=0", ".nodeset v(xdrv.emit2)=1.6"])
    assert ".nodeset v(xdrv.emit2)=1.6" in text
    assert ".nodeset v(decision)=0" not in text
    assert all(line in text for line in idle)


def test_level_deck_takes_the_characterisation_nodesets(cells_netlist):
    starts = char.start_nodesets(1.2, [".nodeset v(xdrv.emit2)=1.6", ".nodeset v(decision)=0"])
    characterisation = char.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, slopes=False,
                                 starts=[".nodeset v(xdrv.emit2)=1.6", ".nodeset v(decision)=0"])
    transient = swing.deck("/h.spice", cells_netlist, 27.0, 2.5, 1.2, 70, 66, starts)

    def nodesets(text):
        return [line for line in text.splitlines() if line.startswith(".nodeset")]

    assert nodesets(transient) == nodesets(characterisation)
    assert ".nodeset v(xdrv.emit2)=1.6" in nodesets(transient)
