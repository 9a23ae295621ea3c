import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import block_deck as deck  # noqa: E402
import block_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# code bits

def test_bits_lsb_first():
    assert measure.bits(46, 7) == [0, 1, 1, 1, 0, 1, 0]
    assert measure.bits(1, 5) == [1, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 128, 2.5])
def test_bits_out_of_range(code):
    with pytest.raises(measure.MeasureError):
        measure.bits(code, 7)


def test_code_sources_and_alter_lsb_first():
    text = deck.code_sources("sc", 46, 7)
    assert text.splitlines() == [f"Vsc{bit} sc{bit} 0 {{vdd*{level}}}" for bit, level in
                                 enumerate([0, 1, 1, 1, 0, 1, 0])]
    lines = deck.alter_code("ea", 6, 5, 1.2).splitlines()
    assert lines == ["alter vea0 dc = 0", "alter vea1 dc = 1.2", "alter vea2 dc = 1.2",
                     "alter vea3 dc = 0", "alter vea4 dc = 0"]
    with pytest.raises(measure.MeasureError):
        deck.code_sources("sc", 128, 7)


def test_rows_from_log():
    log = "noise\nrow 1 2.5 -3e-3\nrow 0 1 2\n"
    assert deck.rows(log, 3) == [[1, 2.5, -3e-3], [0, 1, 2]]


@pytest.mark.parametrize("log", ["", "row 1 2\n", "row 1 x 3\n"])
def test_rows_garbled(log):
    with pytest.raises(measure.MeasureError):
        deck.rows(log, 3)


# DAC figures

def test_steps_pct_known_and_signed():
    steps = measure.steps_pct([1.0, 1.01, 1.03, 1.02], 2.0)
    assert np.allclose(steps, [0.5, 1.0, -0.5])


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [[1, 2], [3, 4]]])
def test_steps_pct_garbled(values):
    with pytest.raises(measure.MeasureError):
        measure.steps_pct(values, 1.0)


def test_ratio_error_picks_worst_in_both_orders():
    main = np.array([8.0, 8.4, 7.9])
    replica = np.ones(3)
    assert measure.ratio_error_pct(main, replica, 8) == pytest.approx(5.0)
    assert measure.ratio_error_pct(main[::-1], replica, 8) == pytest.approx(5.0)
    assert measure.ratio_error_pct([7.6, 8.1], [1, 1], 8) == pytest.approx(-5.0)
    # a factor of 2 in the scale shows as -50%
    assert measure.ratio_error_pct([8.0, 8.0], [1, 1], 16) == pytest.approx(-50.0)


def test_ratio_error_rejects_unequal_or_negative():
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct([1, 2, 3], [1, 2], 1)
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct([1, 2], [1, -2], 1)


def test_replica_offset_sign_and_scale():
    assert measure.replica_offset_pct(0.31, -0.29) == pytest.approx(100 * 0.01 / 0.31)
    assert measure.replica_offset_pct(0.29, -0.31) == pytest.approx(-100 * 0.01 / 0.29)
    assert measure.replica_offset_pct(0.3, -0.3) == 0


@pytest.mark.parametrize("one, zero", [(-0.3, 0.3), (0.3, 0.1), (float("nan"), -0.3)])
def test_replica_offset_garbled(one, zero):
    with pytest.raises(measure.MeasureError):
        measure.replica_offset_pct(one, zero)


# comparator figures

def comparator_wave(decided, period, first):
    """Output that takes decision k at first + k * period and holds it."""
    time = np.linspace(0, first + (len(decided) + 1) * period, 20000)
    out = np.zeros_like(time)
    for index, value in enumerate(decided):
        out[time >= first + (index + 0.05) * period] = value * 1.2
    return time, out


def test_decisions_read_each_period():
    decided = [0, 1, 1, 0, 1]
    time, out = comparator_wave(decided, 1.0, 2.0)
    assert list(measure.decisions(time, out, 1.0, 2.0, 5, 0.6)) == decided


def test_decisions_outside_run():
    time, out = comparator_wave([0, 1], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.decisions(time, out, 1.0, 2.0, 10, 0.6)


def test_trip_level_clean_step_rising_and_crossed():
    levels = np.arange(-5, 6) * 1e-3
    taken = (levels > 1.5e-3).astype(int)
    trip, band = measure.trip_level(levels, taken)
    assert trip == pytest.approx(1.5e-3)
    assert band == 0
    trip, _ = measure.trip_level(levels, 1 - taken, rising=False)
    assert trip == pytest.approx(1.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, taken, rising=False)


def test_trip_level_mixed_band_uses_counts():
    levels = np.arange(-5, 6) * 1e-3
    taken = np.array([0, 0, 0, 0, 1, 0, 0, 1, 1, 1, 1])
    trip, band = measure.trip_level(levels, taken)
    # six zeros put the trip half a step above the sixth level
    assert trip == pytest.approx(0.5e-3)
    assert band == pytest.approx(2e-3)


@pytest.mark.parametrize("taken", [[0] * 11, [1] * 11, [0, 0, 1] + [1] * 8, [0] * 8 + [1, 1, 0]])
def test_trip_level_without_clean_ends(taken):
    with pytest.raises(measure.MeasureError):
        measure.trip_level(np.arange(11) * 1e-3, taken)


def test_trip_level_rejects_uneven_levels():
    levels = np.array([0, 1, 2, 4, 5, 6, 7, 8.0])
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, [0, 0, 0, 0, 1, 1, 1, 1])


def test_offsets_separate_latch_and_divider():
    # latch offset moves the trips apart, divider offset moves them together
    assert measure.offsets(3.0, -1.0) == (-2.0, 1.0)
    assert measure.offsets(-1.0, 3.0) == (2.0, 1.0)


# boost figures and the table

def test_boost_steps_both_orders():
    assert measure.boost_steps([0, 0.5, 1.3, 1.4]) == (pytest.approx(0.8), pytest.approx(0.1))
    assert measure.boost_steps([0, 0.1, 0.9, 1.4]) == (pytest.approx(0.8), pytest.approx(0.1))
    assert measure.boost_steps([0, 0.5, 0.4])[1] == pytest.approx(-0.1)


def test_choose_table_even_spacing():
    candidates = [(0.1 * k, k % 32, k // 32) for k in range(64)]
    chosen = measure.choose_table(candidates)
    boosts = [candidates[index][0] for index in chosen]
    assert len(chosen) == 32
    assert boosts[0] == 0 and boosts[-1] == pytest.approx(6.3)
    assert np.all(np.diff(boosts) > 0)
    assert np.max(np.diff(boosts)) <= 0.3 + 1e-9


def test_choose_table_sorts_candidates():
    candidates = [(3.1 - 0.1 * k, k, k) for k in range(32)]
    chosen = measure.choose_table(candidates)
    assert chosen == list(range(31, -1, -1))


def test_choose_table_fails_on_a_big_step():
    candidates = [(0.1 * k, k, k) for k in range(31)] + [(5.0, 31, 31)]
    with pytest.raises(measure.MeasureError):
        measure.choose_table(candidates)
    with pytest.raises(measure.MeasureError):
        measure.choose_table(candidates[:20])


def test_table_round_trip():
    pairs = [(k, 31 - k) for k in range(32)]
    text = measure.write_table(pairs, "benches/emph_table.py")
    assert text.startswith("// Generated by benches/emph_table.py")
    assert measure.read_table(text) == pairs


def test_read_table_garbled():
    pairs = [(k, k) for k in range(32)]
    text = measure.write_table(pairs, "gen")
    with pytest.raises(measure.MeasureError):
        measure.read_table(text.replace("5'd7: begin", "5'd8: begin"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(re.sub(r".*5'd31: begin.*\n", "", text))
    with pytest.raises(measure.MeasureError):
        measure.read_table("")


def test_committed_table_reads():
    text = (ROOT / "rtl" / "emph_table.sv").read_text()
    assert text.startswith("// Generated by benches/emph_table.py")
    pairs = measure.read_table(text)
    assert pairs[0] == (0, 0)


def test_generator_reads_candidates(tmp_path):
    import emph_table

    path = tmp_path / "candidates.csv"
    path.write_text("0,0,-0.05\n1,1,0.30\n")
    assert emph_table.read_candidates(path) == [(-0.05, 0, 0), (0.30, 1, 1)]
    path.write_text("0,0\n")
    with pytest.raises(measure.MeasureError):
        emph_table.read_candidates(path)
    path.write_text("0,0,x\n")
    with pytest.raises(measure.MeasureError):
        emph_table.read_candidates(path)
