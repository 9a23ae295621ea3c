"""Known-answer tests of the cml_tree bench's streams, sources and margins."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cml_tree as bench  # noqa: E402


def test_stream_points_rise_and_fall_times():
    points = bench.stream_points([0, 1, 1, 0], 1e-9, rise=50e-12, fall=100e-12)
    assert points[0] == (0.0, 0.0)
    assert points[1:] == [pytest.approx((1.8e-9, 0.0)), pytest.approx((1.85e-9, 1.0)),
                          pytest.approx((3.4e-9, 1.0)), pytest.approx((3.5e-9, 0.0))]


def test_launch_alternates_between_muxes():
    # mux m takes streams m and m+4, so both inputs of a mux share one launch
    assert [bench.launch(index) for index in range(8)] == [bench.EARLY, bench.LATE] * 4
    early, late = bench.EARLY, bench.LATE
    assert early[0] < late[0] and early[1] < late[1] and early[2] < late[2]
    # each side crosses vdd/2 half its edge after launch: the early rise first, the late fall last
    assert early[0] + early[1] / 2 < early[0] + early[2] / 2 < late[0] + late[2] / 2


def test_first_window_follows_the_capture_edge():
    # the 8:4 stage captures a full slot after the launching edge and the 2:1 stage sends bit 0
    # a slot later again, plus 200 ps of 4:2 and 2:1 stages
    assert bench.FIRST_WINDOW == pytest.approx(bench.EDGE_T0 - 2 * bench.SLOT + 1.8e-9)


def test_bench_lines_use_the_lane_sources():
    lines = bench.bench_lines(bench.prbs7(8 * 4), bench.LOAD)
    text = "\n".join(lines)
    assert text.count(" cml_clock ") == 3
    assert "Xpvcc vccp vcc package_path" in text and "Xpvdd vddp vdd package_path" in text
    assert "Xdecap vcc vdd 0 decoupling" in text
    assert text.count(" lvl_up") == 8
    assert "pulse(" not in text.lower()


def test_boundary_takes_the_worst_pair_on_falling_clocks():
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.where(np.sin(2 * np.pi * 1e9 * time) > 0, 0.2, -0.2)
    vectors = {"v(kp)": clock, "v(kn)": -clock}
    # clock falls at 0.5, 1.5, 2.5 and 3.5 ns; the pairs toggle 300 and 100 ps before each fall
    for name, lead in (("a", 300e-12), ("b", 100e-12)):
        wave = np.zeros_like(time)
        for k, edge in enumerate((0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9)):
            wave[time >= edge - lead] = 0.2 if k % 2 == 0 else -0.2
        wave[time < 0.5e-9 - lead] = -0.2
        vectors[f"v({name}p)"] = wave
        vectors[f"v({name}n)"] = -wave
    margins = bench.boundary(time, vectors, [("ap", "an"), ("bp", "bn")], ("kp", "kn"), 1e-9, 3e-9)
    assert margins.setup == pytest.approx(100e-12, abs=2e-12)
    assert margins.hold == pytest.approx(700e-12, abs=2e-12)
    swapped = bench.boundary(time, vectors, [("bp", "bn"), ("ap", "an")], ("kp", "kn"), 1e-9, 3e-9)
    assert (swapped.setup, swapped.hold) == (margins.setup, margins.hold)
    with pytest.raises(KeyError):
        bench.boundary(time, vectors, [("cp", "cn")], ("kp", "kn"), 1e-9, 3e-9)
