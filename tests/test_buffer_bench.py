"""Stimulus and boost figures of the buffer bench."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import buffer  # noqa: E402
import buffer_measure as measure  # noqa: E402
from enspex import spice  # noqa: E402


def levels_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_stimulus_times_rise_and_mark_the_slow_period():
    points, slow_start, stop = buffer.stimulus()
    times = [time for time, _ in points]
    assert np.all(np.diff(times) > 0)
    assert slow_start == pytest.approx(buffer.WARM + buffer.FAST_BITS * buffer.UI + buffer.REST)
    assert stop == pytest.approx(slow_start + 2 * buffer.SLOW_BIT)

    # 1010 at 10 Gb/s after the warm-up, a rest at 0, then one high and one low slow bit
    bit = buffer.UI
    assert levels_at(points, buffer.WARM / 2) == 0
    assert levels_at(points, buffer.WARM + bit / 2) == 1
    assert levels_at(points, buffer.WARM + 1.5 * bit) == 0
    assert levels_at(points, slow_start - buffer.REST / 2) == 0
    assert levels_at(points, slow_start + buffer.SLOW_BIT / 2) == 1
    assert levels_at(points, stop - buffer.SLOW_BIT / 2) == 0


def write_pads(folder, number, fast, slow):
    """Square 1010 at 10 Gb/s of amplitude fast, then the slow period of amplitude slow."""
    points, slow_start, stop = buffer.stimulus()
    time = np.linspace(0, stop, 200001)
    square = 2 * levels_at(points, time) - 1
    value = np.where(time < slow_start - buffer.REST, fast * square, slow * square)
    np.savetxt(folder / f"pads_{number}.txt", np.column_stack([time, value]))
    return slow_start


def test_boosts_are_the_fundamental_ratio(tmp_path):
    slow_start = write_pads(tmp_path, 0, 0.4, 0.2)
    write_pads(tmp_path, 1, 0.2, 0.4)
    boosts = buffer.boosts(tmp_path, 2, slow_start)
    # the fast edges take EDGE of each 100 ps bit, which scales its fundamental by sinc(pi f EDGE)
    angle = np.pi / (2 * buffer.UI) * buffer.EDGE
    edge_db = 20 * np.log10(np.sin(angle) / angle)
    assert boosts[0] == pytest.approx(20 * np.log10(2) + edge_db, abs=0.005)
    assert boosts[1] == pytest.approx(-20 * np.log10(2) + edge_db, abs=0.005)


def test_boosts_refuse_a_missing_or_short_record(tmp_path):
    slow_start = write_pads(tmp_path, 0, 0.4, 0.2)
    with pytest.raises(spice.SimulationError):
        buffer.boosts(tmp_path, 2, slow_start)
    data = np.loadtxt(tmp_path / "pads_0.txt")
    np.savetxt(tmp_path / "pads_0.txt", data[: len(data) // 2])
    with pytest.raises(measure.MeasureError):
        buffer.boosts(tmp_path, 1, slow_start)


def test_settings_write_each_run_and_free_it(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    lines = buffer.settings([(3, 0, 1), (0, 31, 0)], 27e-9).splitlines()
    assert lines[0] == "save v(padp) v(padn)"
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    for number, index in enumerate(runs):
        assert lines[index] == f"tran 2p 2.700000e-08 0 {buffer.MAX_STEP}"
        assert lines[index + 1] == f"wrdata pads_{number}.txt v(padp)-v(padn)"
        assert lines[index + 2] == "destroy all"
    # code 3 on path A is bits 0 and 1, and path B is disabled in the second run
    assert "alter vea0 dc = 1.2" in lines[:runs[0]] and "alter vea1 dc = 1.2" in lines[:runs[0]]
    assert "alter vea2 dc = 0" in lines[:runs[0]]
    assert lines[runs[1] - 1] == "alter venb dc = 0"


def test_retry_settings_keep_the_run_numbers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    lines = buffer.settings([(20, 20, 1), (31, 0, 0)], 27e-9, [20, 33]).splitlines()
    tables = [line for line in lines if line.startswith("wrdata ")]
    assert tables == ["wrdata pads_20.txt v(padp)-v(padn)", "wrdata pads_33.txt v(padp)-v(padn)"]


def test_missing_runs_are_the_absent_or_empty_tables(tmp_path):
    (tmp_path / "pads_0.txt").write_text("0 1\n")
    (tmp_path / "pads_2.txt").write_text("")
    (tmp_path / "pads_3.txt").write_text("0 1\n")
    assert buffer.missing_runs(tmp_path, 4) == [1, 2]
    assert buffer.missing_runs(tmp_path, 1) == []


def test_missing_runs_take_a_table_short_of_the_stop(tmp_path):
    # an aborted transient leaves a table that ends where it stopped
    stop = 27e-9
    (tmp_path / "pads_0.txt").write_text(f"0 0\n{stop / 2:.10e} 1\n{stop:.10e} 0\n")
    (tmp_path / "pads_1.txt").write_text(f"0 0\n{3.114e-9:.10e} 1\n")
    (tmp_path / "pads_2.txt").write_text(f"0 0\n{stop * (1 - 1e-6):.10e} 1\n")
    (tmp_path / "pads_3.txt").write_text(f"0 0\n{stop:.10e} 1\n\n")
    assert buffer.missing_runs(tmp_path, 4, stop) == [1, 2]
    # without a stop time only absent or empty tables count
    assert buffer.missing_runs(tmp_path, 4) == []


def test_missing_runs_take_a_garbled_table(tmp_path):
    (tmp_path / "pads_0.txt").write_text("0 0\nnot a number\n")
    (tmp_path / "pads_1.txt").write_text("   \n\n")
    assert buffer.missing_runs(tmp_path, 2, 27e-9) == [0, 1]


def stopping_runs(stopped, stopped_again, retry_raises=True):
    """A stand-in for deck.run: writes each run's table, short for the numbers that stop, and
    raises as ngspice's log check does, but on the retry only if retry_raises."""
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        numbers = [int(line.split("pads_")[1].split(".")[0]) for line in text.splitlines()
                   if line.startswith("wrdata ")]
        short = stopped if name == "buffer" else stopped_again
        _, _, stop = buffer.stimulus()
        for number in numbers:
            end = 3e-9 if number in short else stop
            (Path(folder) / f"pads_{number}.txt").write_text(f"0 0\n{end:.10e} 1\n")
        if any(number in short for number in numbers) and (name == "buffer" or retry_raises):
            raise spice.SimulationError(f"{name}.sp: 'Timestep too small'")
    return run, calls


def run_main(monkeypatch, tmp_path, stopped, stopped_again, retry_raises=True):
    run, calls = stopping_runs(stopped, stopped_again, retry_raises)
    monkeypatch.setattr(buffer.deck, "environment", lambda: ("header.spice", "cells.spice", tmp_path))
    monkeypatch.setattr(buffer.deck, "run", run)
    monkeypatch.setattr(buffer, "boosts", lambda folder, count, slow_start: [0.1 * n for n in range(count)])
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.delenv("EMPH_CANDIDATES", raising=False)
    return buffer.main(), calls


def test_stopped_runs_are_rerun_with_gear_at_the_same_accuracy(monkeypatch, tmp_path):
    code, calls = run_main(monkeypatch, tmp_path, {24, 29}, set())
    assert code == 0
    assert [name for name, _ in calls] == ["buffer", "buffer_retry"]
    first, retry = calls[0][1], calls[1][1]
    assert buffer.KLU in first and buffer.GEAR not in first
    assert buffer.KLU not in retry and buffer.GEAR in retry
    assert first.count(buffer.ACCURACY) == 1 and retry.count(buffer.ACCURACY) == 1
    tables = [line for line in retry.splitlines() if line.startswith("wrdata ")]
    assert tables == ["wrdata pads_24.txt v(padp)-v(padn)", "wrdata pads_29.txt v(padp)-v(padn)"]


def test_runs_that_stop_again_fail_the_bench(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="buffer_retry"):
        run_main(monkeypatch, tmp_path, {24, 29}, {29})
    # a short table fails even where the log check lets it through
    with pytest.raises(spice.SimulationError, match=r"\[29\] stopped again"):
        run_main(monkeypatch, tmp_path, {24, 29}, {29}, retry_raises=False)


def test_every_run_stopped_fails_without_a_retry(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        run_main(monkeypatch, tmp_path, set(range(34)), set())
