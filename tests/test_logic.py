import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))
sys.path.insert(0, str(Path(__file__).parent))

import logic as bench  # noqa: E402
from enspex import logic_sim  # noqa: E402
from enspex.logic_sim import LogicSimError  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXPECTED = ["calibrate_tt", "override_zero", "prbs_words"]

# results of the cocotb cases

def test_results_all_passed():
    cases, misses = logic_sim.read_results(CASES / "logic_results_pass.xml", EXPECTED)
    assert cases == 3
    assert misses == {}


def test_results_failed_case_is_counted():
    cases, misses = logic_sim.read_results(CASES / "logic_results_miss.xml", EXPECTED)
    assert cases == 3
    assert list(misses) == ["override_zero"]
    assert "not 24" in misses["override_zero"]


def test_results_crash_is_not_a_miss():
    with pytest.raises(LogicSimError, match="crashed"):
        logic_sim.read_results(CASES / "logic_results_crash.xml", EXPECTED)


def test_results_missing_file(tmp_path):
    with pytest.raises(LogicSimError, match="missing results file"):
        logic_sim.read_results(tmp_path / "results.xml", EXPECTED)


def test_results_garbled_file():
    with pytest.raises(LogicSimError, match="garbled"):
        logic_sim.read_results(CASES / "logic_results_garbled.xml", EXPECTED)


def test_results_missing_case():
    with pytest.raises(LogicSimError, match="without a result"):
        logic_sim.read_results(CASES / "logic_results_pass.xml", EXPECTED + ["reset_during_data"])


def test_results_unexpected_case():
    with pytest.raises(LogicSimError, match="unexpected"):
        logic_sim.read_results(CASES / "logic_results_pass.xml", EXPECTED[:2])


def test_results_error_and_skip(tmp_path):
    text = (CASES / "logic_results_pass.xml").read_text()
    for element, words in (("error", "errored"), ("skipped", "skipped")):
        path = tmp_path / f"{element}.xml"
        path.write_text(text.replace('name="prbs_words" time="0.5" />',
                                     f'name="prbs_words" time="0.5"><{element} message="x" /></testcase>'))
        with pytest.raises(LogicSimError, match=words):
            logic_sim.read_results(path, EXPECTED)


# printed figures

def test_summary_counts():
    lines = bench.summary(["cmp_clk"], 17, {"override_zero": "code 0", "prbs_words": "half 3"}, listed={})
    assert "failures = 2" in lines
    assert "cases = 17" in lines
    assert "reset_unknown_outputs = 1" in lines
    assert "miss override_zero: code 0" in lines
    assert lines[-4:] == ["failures = 2", "cases = 17", "listed_misses = 0", "reset_unknown_outputs = 1"]


def test_summary_clean():
    assert bench.summary([], 18, {}, listed={})[-4:] == ["failures = 0", "cases = 18", "listed_misses = 0",
                                                         "reset_unknown_outputs = 0"]


def test_summary_listed_miss_is_not_counted():
    lines = bench.summary([], 20, {"prbs_words": "half 3", "override_zero": "code 0"},
                          listed={"prbs_words": "known"})
    assert "failures = 1" in lines
    assert "listed_misses = 1" in lines
    assert "listed miss prbs_words: half 3 (known)" in lines
    assert "miss override_zero: code 0" in lines


def test_summary_listed_case_that_passes_is_counted():
    lines = bench.summary([], 20, {}, listed={"prbs_words": "known", "override_zero": "known"})
    assert "failures = 2" in lines
    assert "listed_misses = 0" in lines
    assert "miss prbs_words: passes, so it is no longer a listed miss" in lines


def test_listed_misses_are_cases():
    names = logic_sim.case_names(logic_sim.BENCH / "cases.py")
    assert set(bench.LISTED_MISSES) <= set(names)


def test_case_names_of_the_bench():
    names = logic_sim.case_names(logic_sim.BENCH / "cases.py")
    for name in ("calibration_fails", "comparator_stuck_low", "comparator_stuck_high",
                 "override_zero", "override_full_scale", "mode_change_mid_stream",
                 "reset_during_data", "comparator_offset_plus", "comparator_offset_minus",
                 "target_between_codes", "emphasis_table_monotonic", "prbs_words"):
        assert name in names
    assert len(names) == len(set(names))


def test_case_names_without_tests(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(LogicSimError):
        logic_sim.case_names(path)


# reset test

def test_reset_log_names_unknown_outputs():
    names = logic_sim.parse_reset_log((CASES / "reset_log_two_unknown.txt").read_text())
    assert names == ["cmp_clk", "en_b"]


def test_reset_log_unfinished():
    text = (CASES / "reset_log_two_unknown.txt").read_text().replace("reset test done", "")
    with pytest.raises(LogicSimError, match="did not finish"):
        logic_sim.parse_reset_log(text)


def test_reset_log_garbled():
    with pytest.raises(LogicSimError):
        logic_sim.parse_reset_log("unknown \noutputs checked = 16\nreset test done\n")
    with pytest.raises(LogicSimError):
        logic_sim.parse_reset_log("unknown a\nunknown b\noutputs checked = 1\nreset test done\n")


def test_reset_test_clean_rtl(tmp_path):
    assert logic_sim.reset_test(tmp_path) == []


def planted(tmp_path, old, new):
    """A copy of the RTL with one line changed, for a planted unknown."""
    copy = tmp_path / "rtl"
    shutil.copytree(logic_sim.RTL, copy)
    for path in copy.glob("*.sv"):
        text = path.read_text()
        if old in text:
            path.write_text(text.replace(old, new, 1))
            return copy
    raise AssertionError(f"line not found: {old}")


def test_reset_test_counts_forced_unknown(tmp_path):
    rtl = planted(tmp_path, "assign cmp_clk  = phase[5];", "assign cmp_clk  = 1'bx;")
    assert logic_sim.reset_test(tmp_path / "run", rtl_dir=rtl) == ["cmp_clk"]


def test_reset_test_counts_output_without_reset(tmp_path):
    rtl = planted(tmp_path, "            en_b   <= 1'b0;\n", "")
    assert logic_sim.reset_test(tmp_path / "run", rtl_dir=rtl) == ["en_b"]


def test_missing_icarus(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LogicSimError, match="missing tool"):
        logic_sim.require_tools()


# loop runner

def test_runner_trace(tmp_path):
    schedule = {"stop_us": 60.0, "points": [[0, 27.0, 2.5, 1.2]], "trace_every": 8}
    trace = logic_sim.simulate({"comparator_offset_mv": 1.0}, schedule, tmp_path / "trace.json")
    records = trace["records"]
    assert trace["plant"]["comparator_offset_mv"] == 1.0
    assert len(records) >= 10
    assert records[0]["state"] == "settle"
    assert records[-1]["state"] == "calibrate"
    assert records[0]["swing_code"] == 64
    assert records[0]["swing_mvppd"] == pytest.approx(601.9, abs=0.1)
    assert (records[0]["en_a"], records[0]["en_b"]) == (0, 0)
    times = [record["t_us"] for record in records]
    assert times == sorted(times)
    assert 60.0 - 8 * 0.41 < times[-1] <= 60.0


def test_schedule_conditions():
    import harness

    conditions = harness.Conditions([(0, 0.0, 2.5, 1.2), (100, 100.0, 2.5, 1.2),
                                     (100, 100.0, 2.375, 1.2)])
    assert conditions.at(-5) == (0.0, 2.5, 1.2)
    assert conditions.at(25) == pytest.approx((25.0, 2.5, 1.2))
    assert conditions.at(100.001) == (100.0, 2.375, 1.2)
    with pytest.raises(ValueError):
        harness.Conditions([(10, 0, 2.5, 1.2), (0, 0, 2.5, 1.2)])
    with pytest.raises(ValueError):
        harness.Conditions([(0, 0, 2.5)])


# expected codes of the cases

def test_expected_code_is_the_code_above_the_balance():
    import dataclasses

    import harness
    from enspex import plant as model

    base = model.PlantParams()
    assert model.balance_code(base, 27.0, 2.5, 1.2) == pytest.approx(63.492, abs=1e-3)
    assert harness.expected_code(base, 27.0, 2.5, 1.2) == 64
    # offsets are the case's business, not the expected code's
    offset = dataclasses.replace(base, replica_offset_mv=20.0, comparator_offset_mv=-5.0)
    assert harness.expected_code(offset, 27.0, 2.5, 1.2) == 64
    # a balance just below and just above a whole code
    for balance, code in ((40.9, 41), (41.1, 42)):
        rref = model.replica_mv(base, balance, 1, 27.0, 2.5, 1.2) / 0.05
        assert harness.expected_code(dataclasses.replace(base, rref_ohm=rref), 27.0, 2.5, 1.2) == code


def test_expected_code_refuses_a_tie():
    import dataclasses

    import harness
    from enspex import plant as model

    base = model.PlantParams()
    rref = model.replica_mv(base, 41.005, 1, 27.0, 2.5, 1.2) / 0.05
    with pytest.raises(ValueError, match="within"):
        harness.expected_code(dataclasses.replace(base, rref_ohm=rref), 27.0, 2.5, 1.2)
    with pytest.raises(ValueError, match="no code"):
        harness.expected_code(dataclasses.replace(base, rref_ohm=20000.0), 27.0, 2.5, 1.2)


def test_limit_takes_the_trained_window_then_the_register_window():
    import harness

    assert harness.MARGIN == 28
    assert harness.limit(127, 60, 12, 116) == 88
    assert harness.limit(0, 60, 12, 116) == 32
    assert harness.limit(62, 60, 12, 116) == 62
    assert harness.limit(0, 3, 0, 116) == 0
    # the register window wins where the two disagree
    assert harness.limit(127, 60, 12, 62) == 62
    assert harness.limit(0, 60, 58, 116) == 58
    assert harness.limit(0, 60, 70, 116) == 70
    assert harness.limit(127, 60, 12, 50) == 50


# exact training and the rounding slip

def calibrate_tt(work, rtl_dir=logic_sim.RTL):
    results = logic_sim.run_cocotb("cases", work, rtl_dir=rtl_dir, testcase="calibrate_tt")
    return logic_sim.read_results(results, ["calibrate_tt"])


def test_calibration_trains_the_exact_code(tmp_path):
    assert calibrate_tt(tmp_path) == (1, {})


def test_rounding_slip_is_caught(tmp_path):
    from test_logic_structure import patched_rtl

    rtl = patched_rtl(tmp_path / "copy", "mean_rounding_dropped.patch")
    count, misses = calibrate_tt(tmp_path / "run", rtl_dir=rtl)
    assert list(misses) == ["calibrate_tt"]
    assert "code 63, not 64" in misses["calibrate_tt"]


def test_harness_margin_is_the_rtl_margin():
    import re

    import harness

    text = (ROOT / "rtl" / "swing_loop.sv").read_text()
    found = re.findall(r"parameter logic \[6:0\] MARGIN\s*=\s*7'd(\d+)", text)
    assert found == [str(harness.MARGIN)]
