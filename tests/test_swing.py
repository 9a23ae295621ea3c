import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import swing  # noqa: E402
from enspex import characterise as char  # noqa: E402


def pattern(high=0.30, low=-0.30, second_low=None, points=4000):
    """One, zero, one, zero at the bench's timing with 50 ps edges."""
    second_low = low if second_low is None else second_low
    time = np.linspace(0.0, swing.STOP, points)
    levels = [high, low, high, second_low]
    edges = [swing.DELAY + index * swing.RUN for index in range(3)]
    value = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        step = np.clip((time - edge) / swing.EDGE, 0.0, 1.0)
        value = value + step * (levels[index + 1] - levels[index])
    return time, value


def test_settled_swing_known_answer():
    assert swing.settled_swing(*pattern()) == pytest.approx(0.60, rel=1e-6)
    assert swing.settled_swing(*pattern(0.40, -0.20)) == pytest.approx(0.60, rel=1e-6)
    assert swing.settled_swing(*pattern(0.20, -0.10)) == pytest.approx(0.30, rel=1e-6)


def test_settled_swing_takes_the_mean_of_both_zeros_in_either_order():
    for first, second in ((-0.3000, -0.3010), (-0.3010, -0.3000)):
        got = swing.settled_swing(*pattern(0.30, first, second))
        assert got == pytest.approx(0.30 + 0.3005, rel=1e-6)


def test_settled_swing_wrong_way_round_fails():
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(*pattern(-0.30, 0.30))


def test_settled_swing_unsettled_fails():
    time, value = pattern()
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, value + 0.01 * time / swing.STOP)
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(*pattern(0.30, -0.30, -0.31))


def test_settled_swing_bad_input_fails():
    time, value = pattern()
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time[: len(time) // 2], value[: len(time) // 2])
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, broken)
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, value[:-1])
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time[::-1], value)


def bump(time, centre, height, width=2e-9, edge=0.5e-9):
    """A flat-topped bump of the given height, its top width long, centred at centre."""
    distance = np.abs(time - centre)
    return height * np.clip((width / 2 + edge - distance) / edge, 0.0, 1.0)


def window_end(index):
    return swing.DELAY + (index + 1) * swing.RUN


@pytest.mark.parametrize("index", range(3))
def test_settling_window_is_the_last_share_of_each_run(index):
    # a 20 mV disturbance 45% of a run before its end lies outside the window, and one at 35% inside it
    time, value = pattern(points=40001)
    outside = value + bump(time, window_end(index) - 0.45 * swing.RUN, 0.02)
    assert swing.settled_swing(time, outside) == pytest.approx(0.60, rel=1e-9)
    inside = value + bump(time, window_end(index) - 0.35 * swing.RUN, 0.02)
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, inside)


@pytest.mark.parametrize("index", range(3))
def test_flatness_limit_is_a_fifth_of_a_percent_of_the_swing(index):
    # the limit is 1.2 mV on a 600 mV swing: a 0.84 mV bump inside the window passes, 1.8 mV fails
    time, value = pattern(points=40001)
    centre = window_end(index) - 0.2 * swing.RUN
    small = value + bump(time, centre, 0.84e-3)
    assert swing.settled_swing(time, small) == pytest.approx(0.60, rel=1e-4)
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, value + bump(time, centre, 1.8e-3))
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(time, value - bump(time, centre, 1.8e-3))


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_runs_must_agree_within_the_limit_in_either_order(sign):
    near = sign * 0.84e-3
    got = swing.settled_swing(*pattern(0.30, -0.30, -0.30 + near))
    assert got == pytest.approx(0.60 - near / 2, rel=1e-9)
    got = swing.settled_swing(*pattern(0.30, -0.30 + near, -0.30))
    assert got == pytest.approx(0.60 - near / 2, rel=1e-9)
    far = sign * 1.8e-3
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(*pattern(0.30, -0.30, -0.30 + far))
    with pytest.raises(swing.MeasureError):
        swing.settled_swing(*pattern(0.30, -0.30 + far, -0.30))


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


def test_both_decks_hold_the_same_devices_in_the_same_order():
    def devices(text):
        return [line for line in text.splitlines()
                if line[:1] in "XRC" and "cparasitic" not in line]

    characterisation = char.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, slopes=False)
    transient = swing.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, 70, 66, "/t.txt",
                           [".nodeset v(padp)=1.5"])
    assert devices(characterisation) == devices(transient)
    assert devices(transient)


def test_check_point_is_a_characterisation_point():
    assert swing.CHECK_POINT in [point.name for point in char.points(False)]
    check = next(point for point in char.points(False) if point.name == swing.CHECK_POINT)
    assert check.one == 1 and check.load_ohm == char.LOAD_OHM


def test_swing_is_read_across_the_far_end_load():
    text = swing.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, 70, 66, "/t.txt", [])
    written = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert written == ["wrdata /t.txt v(farp)-v(farn)"]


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


def test_start_deck_solves_the_check_point_and_writes_its_state():
    text = char.check_point_deck("/h.spice", "/n.spice", 100.0, 2.375, 1.14, "/s.txt")
    assert "alter vswing_code dc = 80" in text and "alter vone dc = 1.14" in text
    assert "dc temp 27 100 73" in text and "wrdata /s.txt all" in text


def test_characterisation_starts_yield_to_the_comparator_idle_state():
    idle = char.idle_nodesets(1.2)
    text = char.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, slopes=False,
                     starts=[".nodeset v(decision)=0", ".nodeset v(xdrv.emit2)=1.6"])
    assert ".nodeset v(xdrv.emit2)=1.6" in text
    assert ".nodeset v(decision)=0" not in text
    assert all(line in text for line in idle)


def test_transient_deck_takes_the_characterisation_nodesets():
    starts = char.start_nodesets(1.2, [".nodeset v(xdrv.emit2)=1.6", ".nodeset v(decision)=0"])
    characterisation = char.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, slopes=False,
                                 starts=[".nodeset v(xdrv.emit2)=1.6", ".nodeset v(decision)=0"])
    transient = swing.deck("/h.spice", "/n.spice", 27.0, 2.5, 1.2, 70, 66, "/t.txt", starts)

    def nodesets(text):
        return [line for line in text.splitlines() if line.startswith(".nodeset")]

    assert nodesets(transient) == nodesets(characterisation)
    assert ".nodeset v(xdrv.emit2)=1.6" in nodesets(transient)
