import numpy as np
import pytest

from enspex import spice


LOG = """
Circuit: bench
loss_5ghz_db        =  1.420000e+01
gain =  -3.5e-01
swing_mv = 6.1e+02 at= 1e-09
"""


def test_measures_known_values():
    values = spice.measures(LOG, ["loss_5ghz_db", "gain", "swing_mv"])
    assert values["loss_5ghz_db"] == pytest.approx(14.2)
    assert values["gain"] == pytest.approx(-0.35)
    assert values["swing_mv"] == pytest.approx(610)


def test_measures_missing_name_fails():
    with pytest.raises(spice.SimulationError):
        spice.measures(LOG, ["return_loss_db"])


def test_measures_failed_measure_fails():
    text = LOG + "delay_ps failed!\n   error: no crossing\n"
    with pytest.raises(spice.SimulationError):
        spice.measures(text, ["delay_ps"])


def test_wrdata_columns(tmp_path):
    table = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 11)
    rows = np.column_stack([time, 2 * time, time, -3 * time])
    np.savetxt(table, rows)
    read_time, columns = spice.read_wrdata(table, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(columns[:, 0], 2 * time)
    assert np.allclose(columns[:, 1], -3 * time)


def test_wrdata_wrong_count_and_missing_fail(tmp_path):
    table = tmp_path / "wave.txt"
    np.savetxt(table, np.ones((4, 4)))
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(table, 3)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", 1)


def test_run_reports_deck_error(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\nV1 a 0 1\nX9 a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck)


def test_run_simple_divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                    "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    text = spice.run(deck)
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.75)


# warm starts

def test_temperature_sweep_steps():
    assert spice.temperature_sweep(100) == "dc temp 27 100 7.3"
    assert spice.temperature_sweep(0) == "dc temp 27 0 -6.75"
    assert spice.temperature_sweep(27) == "dc temp 27 27 1"
    assert spice.temperature_sweep(28) == "dc temp 27 28 1"
    for bad in (float("nan"), 400):
        with pytest.raises(spice.SimulationError):
            spice.temperature_sweep(bad)


def test_temperature_sweep_from_its_own_start():
    assert spice.temperature_sweep(27, start_c=0) == "dc temp 0 27 6.75"
    assert spice.temperature_sweep(100, start_c=0) == "dc temp 0 100 7.14286"
    assert spice.temperature_sweep(0, start_c=0) == "dc temp 0 0 1"
    for bad in (float("nan"), -100):
        with pytest.raises(spice.SimulationError):
            spice.temperature_sweep(27, start_c=bad)


DECK = """* bench
R1 a 0 1k
.tran 1p 1n
.control
run
wrdata x.txt v(a)
.endc
.end
"""


def test_circuit_only_and_nodesets():
    body = spice.circuit_only(DECK)
    assert body == "* bench\nR1 a 0 1k\n"
    placed = spice.with_nodesets(DECK, spice.nodesets({"a": 1.25, "q.x1#collci": 0.3}))
    assert ".nodeset v(a)=1.25\n.control" in placed
    assert "collci" not in placed
    plain = spice.with_nodesets("* x\nR1 a 0 1\n.op\n.end\n", [".nodeset v(a)=1"])
    assert plain.endswith(".nodeset v(a)=1\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.with_nodesets("* x\nR1 a 0 1\n", [])
    with pytest.raises(spice.SimulationError):
        spice.circuit_only("* x\n.control\nrun\n")


# nodesets that KLU takes

KLU_CELLS = """
.subckt pair in out vcc vss
XR1 vcc mid vss rppd w=1u l=10u
XR2 mid out vss rppd w=1u l=10u
XQ1 out in tail vss npn13G2
XR3 tail vss vss rppd w=1u l=5u
.ends pair
"""
KLU_TOP = "VCC vcc 0 2.5\nBIN in 0 V=1.5\nXA in out vcc 0 pair\nRLOAD out 0 1k\n"


def test_klu_nodesets_drop_resistor_only_and_held_nodes():
    lines = [f".nodeset v({node})=1" for node in ("vcc", "in", "xa.mid", "out", "xa.tail")]
    kept = spice.klu_nodesets(lines, KLU_CELLS, KLU_TOP)
    assert kept == [".nodeset v(out)=1", ".nodeset v(xa.tail)=1"]


def test_klu_nodesets_keep_a_node_that_no_kit_resistor_touches():
    assert spice.klu_nodesets([".nodeset v(free)=0.5"], KLU_CELLS, KLU_TOP) == [".nodeset v(free)=0.5"]


def test_klu_nodesets_refuse_a_garbled_line_or_an_undefined_cell():
    for line in (".nodeset v(out)", "v(out)=1", ".nodeset v(out)=1 v(in)=2", ".ic v(out)=1"):
        with pytest.raises(spice.SimulationError):
            spice.klu_nodesets([line], KLU_CELLS, KLU_TOP)
    with pytest.raises(ValueError):
        spice.klu_nodesets([".nodeset v(out)=1"], KLU_CELLS, "XB in out vcc 0 nocell\n")


def test_unfinished_tables_are_missing_empty_garbled_or_short(tmp_path):
    stop = 27e-9
    paths = [tmp_path / f"t{index}.txt" for index in range(6)]
    paths[0].write_text(f"0 0\n{stop:.10e} 1\n")
    paths[1].write_text("")
    paths[2].write_text("0 0\nnan? 1\n")
    paths[3].write_text(f"0 0\n{3.1e-9:.10e} 1\n")
    paths[4].write_text(f"0 0\n{stop:.10e} 1\n\n")
    # paths[5] is never written
    assert spice.unfinished_tables(paths, stop) == [1, 2, 3, 5]
    # without a stop time a short table counts as finished
    assert spice.unfinished_tables(paths) == [1, 2, 5]
    assert spice.unfinished_tables([]) == []
