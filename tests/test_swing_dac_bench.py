import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import swing_dac  # noqa: E402


def test_cold_and_room_corners_solve_in_place():
    assert swing_dac.solve_lines(0.0) == ("op", "")
    assert swing_dac.solve_lines(27.0) == ("op", "")


@pytest.mark.parametrize("temp_c, steps", [(100.0, 10), (34.5, 1), (35.0, 2)])
def test_hot_corners_read_the_last_point_of_the_sweep(temp_c, steps):
    command, last = swing_dac.solve_lines(temp_c)
    fields = command.split()
    assert fields[:4] == ["dc", "temp", "27", f"{temp_c:g}"]
    assert last == f"[{steps}]"
    assert float(fields[2]) + steps * float(fields[4]) == pytest.approx(temp_c)


def test_replica_is_an_eighth_of_the_main_tail_by_count():
    assert swing_dac.MAIN_UNITS == 8 * swing_dac.REPLICA_UNITS
    text = swing_dac.tails()
    assert text.count(" imain main_e") == 24
    assert text.count(" irep rep_e") == 3
