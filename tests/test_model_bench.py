import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
import model_decks as decks  # noqa: E402
from enspex import drift, model, prbs, spice  # noqa: E402


# decks

def test_record_parts_hold_the_prbs_period():
    bits = decks.record_bits()
    parts = decks.record_parts()
    first, last = parts["prbs"]
    assert list(bits[first:last]) == list(prbs.prbs7(prbs.PERIOD))
    assert parts["step"][1] == first
    assert set(bits[:parts["step"][0]]) == {0}


def test_mode_lines_cut_the_right_tails():
    assert " imain 0 0 " in decks.MODE_LINES["off"]
    assert " imain iemph_a 0 " in decks.MODE_LINES["single"]
    assert " imain iemph_a iemph_b " in decks.MODE_LINES["double"]


BIAS = decks.Bias(47, 46, 31, 30)


def test_record_deck_per_mode(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    text, bits, stop = decks.buffer_record_deck(header, netlist, "single", tmp_path / "t.txt", BIAS)
    assert decks.MODE_LINES["single"] in text
    assert decks.DRIVER not in text
    assert stop == pytest.approx(len(bits) * decks.UI)
    assert text.index(".option klu\n") < text.index(".control\n")
    without, _, _ = decks.buffer_record_deck(header, netlist, "single", tmp_path / "t.txt", BIAS, klu=False)
    assert ".option klu" not in without
    with pytest.raises(ValueError):
        decks.buffer_record_deck(header, netlist, "boost", tmp_path / "t.txt", BIAS)


@pytest.mark.parametrize("temp", ["0", "27", "100"])
def test_records_and_ac_runs_take_klu_and_no_nodesets_at_every_corner(monkeypatch, tmp_path, temp):
    made = []

    def run(deck):
        text = Path(deck).read_text()
        made.append(Path(deck).name)
        assert text.index(".option klu\n") < text.index(".control\n")
        assert ".nodeset" not in text
        raise spice.SimulationError("stop after the deck")

    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        bench.buffer_records(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, BIAS)
    with pytest.raises(spice.SimulationError):
        bench.channel_transfer(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, BIAS)
    assert made == ["buffer_off.sp", "transfer_near.sp"]


def test_transfer_decks(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    near = decks.transfer_deck(header, netlist, "near", tmp_path / "near.txt", BIAS)
    far = decks.transfer_deck(header, netlist, "far", tmp_path / "far.txt", BIAS)
    for text in (near, far):
        assert text.index(".option klu\n") < text.index(".control\n")
        assert "ITP 0 corep AC 1\n" in text and "ITN 0 coren AC 1 180\n" in text
        assert "AC 0.5" not in text
        assert "\n.tran" not in text
    assert "host_channel" not in near and "RLOAD padp padn 100" in near
    assert "Xchannel padp padn farp farn 0 host_channel" in far and "RLOAD" not in far
    first, last = decks.transfer_grid()
    assert last / first == decks.TRANSFER_POINTS
    assert f"ac lin {decks.TRANSFER_POINTS} {first:.10e}" in near
    with pytest.raises(ValueError):
        decks.transfer_deck(header, netlist, "middle", tmp_path / "x.txt", BIAS)


def held_code(text, prefix, width):
    """The code that a deck's static bit sources V<prefix><bit> hold, LSB first."""
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith(f"v{prefix}") and fields[2] == "0":
            bit = int(fields[0][1 + len(prefix):])
            assert fields[1] == f"{prefix}{bit}" and bit not in levels
            levels[bit] = {"{vdd*0}": 0, "{vdd*1}": 1}[fields[3]]
    assert sorted(levels) == list(range(width))
    return sum(level << bit for bit, level in levels.items())


def instance(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("bias", [BIAS, decks.Bias(25, 88, 3, 17), decks.Bias(127, 0, 0, 31)])
def test_records_and_ac_runs_hold_the_codes_of_their_bias(tmp_path, bias):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    texts = [decks.buffer_record_deck(header, netlist, mode, tmp_path / "t.txt", bias)[0] for mode in decks.MODES]
    texts += [decks.transfer_deck(header, netlist, end, tmp_path / "t.txt", bias) for end in ("near", "far")]
    for text in texts:
        assert held_code(text, "sc", 7) == bias.swing_code
        assert held_code(text, "rc", 7) == bias.replica_code
        assert held_code(text, "ea", 5) == bias.code_a
        assert held_code(text, "eb", 5) == bias.code_b
        assert "VENA en_a 0 {vdd}" in text and "VENB en_b 0 {vdd}" in text


def test_records_take_stage_2_and_emphasis_from_the_dacs_as_the_lane_does(tmp_path):
    top = (ROOT / "netlists" / "lane_top.spice").read_text().replace("\n+", "")
    text, _, _ = decks.buffer_record_deck(tmp_path / "h", tmp_path / "n", "double", tmp_path / "t.txt", BIAS)
    for name in ("Xbias", "Xswing", "Xemph"):
        lane_nets = [decks.RECORD_NETS.get(net, net) for net in instance(top, name)[1:]]
        assert instance(text, name.upper())[1:] == lane_nets
    swing, emphasis = instance(text, "XSWING"), instance(text, "XEMPH")
    assert swing[15:19] == ["ib_ref", "imain", "irep", "imain_copy"]
    assert emphasis[11:16] == ["en_a", "en_b", "imain_copy", "iemph_a", "iemph_b"]
    # bias_gen's own main and emphasis lines drive nothing
    assert instance(text, "XBIAS")[6:9] == ["ib_ref", "spare_a", "spare_b"]
    assert instance(text, "XDRV")[5:8] == ["imain", "iemph_a", "iemph_b"]


TOP = """.subckt lane_top swing0 swing1 swing2 swing3 swing4 swing5 swing6 rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ code_a0 code_a1 code_a2 code_a3 code_a4 code_b0 code_b1 code_b2 code_b3 code_b4 en_a en_b iref en {extra}vcc vdd vss
Xbias iref ib_tree ib_clk ib_lvl ib_pre ib_ref spare_a spare_b ibias3 ibias4 en vcc_bias vdd_bias vss bias_gen
Xswing swing0 swing1 swing2 swing3 swing4 swing5 swing6 rep0 rep1 rep2 rep3 rep4 rep5 rep6
+ ib_lvl imain irep imain_copy {extra}vcc_swing vdd_swing vss swing_dac
Xemph code_a0 code_a1 code_a2 code_a3 code_a4 code_b0 code_b1 code_b2 code_b3 code_b4 en_a en_b
+ imain_copy iemph_a iemph_b vcc_emph vdd_emph vss emph_dac
.ends lane_top
"""


def test_lane_instances_rename_the_nets(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(extra=""))
    bias_gen, swing, emphasis = decks.lane_instances(top)
    assert bias_gen == "XBIAS iref ib_tree ib_clk ib_lvl ibpre ib_ref spare_a spare_b ibias3 ibias4 en vccr vdd 0 bias_gen"
    assert swing.split()[1:8] == [f"sc{bit}" for bit in range(7)] and swing.split()[8:15] == [f"rc{bit}" for bit in range(7)]
    assert swing.split()[-4:] == ["vccr", "vdd", "0", "swing_dac"]
    assert emphasis.split()[1:11] == [f"ea{bit}" for bit in range(5)] + [f"eb{bit}" for bit in range(5)]


def test_lane_instances_refuse_a_floating_pin_or_a_missing_block(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(extra="swing7 "))
    with pytest.raises(ValueError, match="swing7"):
        decks.lane_instances(top)
    top.write_text(TOP.format(extra="").replace("Xemph", "Xother"))
    with pytest.raises(ValueError, match="xemph"):
        decks.lane_instances(top)
    top.write_text(TOP.format(extra="") + TOP.format(extra="").split("\n", 2)[2])
    with pytest.raises(ValueError):
        decks.lane_instances(top)


def test_lane_bias_reads_the_emphasis_table(tmp_path):
    assert decks.lane_bias(47, 46) == decks.Bias(47, 46, *decks.emphasis_codes(decks.EMPHASIS_INDEX))
    table = tmp_path / "table.sv"
    table.write_text("5'd31: begin code_a = 5'd29; code_b = 5'd27; end\n")
    assert decks.lane_bias(60, 61, table=table) == decks.Bias(60, 61, 29, 27)


@pytest.mark.parametrize("codes", [(128, 0, 0, 0), (0, -1, 0, 0), (0, 0, 32, 0), (0, 0, 0, 40), (47.5, 0, 0, 0),
                                   (True, 0, 0, 0)])
def test_bias_refuses_codes_outside_their_dacs(codes):
    with pytest.raises(ValueError):
        decks.Bias(*codes)


def test_record_deck_refuses_a_missing_bias(tmp_path):
    with pytest.raises(TypeError):
        decks.buffer_record_deck(tmp_path / "h", tmp_path / "n", "off", tmp_path / "t.txt", None)


def test_tree_deck_solves_with_klu(tmp_path):
    text, bits, stop = decks.tree_deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "t.txt")
    assert text.index(".option klu\n") < text.index(".control\n")
    assert stop == pytest.approx(decks.TREE_FIRST + (decks.TREE_SETTLE_BITS + decks.TREE_FIT_BITS + 2) * decks.UI)


def test_tree_deck_on_the_default_solver(tmp_path):
    with_klu, _, _ = decks.tree_deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "t.txt")
    text, _, _ = decks.tree_deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "t.txt", klu=False)
    assert ".option klu" not in text
    assert text.replace("* default solver", ".option klu") == with_klu


class Reached(Exception):
    pass


def test_a_stopped_tree_reruns_on_the_default_solver(tmp_path, monkeypatch):
    runs = []

    def simulate(text, folder, name):
        runs.append((name, ".option klu" in text))
        if name == "tree":
            raise spice.SimulationError("ngspice exited 1 on tree.sp")
        raise Reached

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(Reached):
        bench.serialiser(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    assert runs == [("tree", True), ("tree_default", False)]


def test_a_tree_that_stops_twice_fails(tmp_path, monkeypatch):
    def simulate(text, folder, name):
        raise spice.SimulationError(f"ngspice exited 1 on {name}.sp")

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(spice.SimulationError, match="tree_default"):
        bench.serialiser(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


def test_read_record_refuses_a_short_table(tmp_path):
    table = tmp_path / "rec.txt"
    table.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(spice.SimulationError):
        decks.read_record(table)
    with pytest.raises(spice.SimulationError):
        decks.read_record(tmp_path / "missing.txt")


# lane comparison

def simple_fitted(gain=0.5):
    """Fast stage 1, hard main pair, a 0.3 V two-pole post response and a channel of gain.

    The channel rolls off as a Gaussian, so that nothing of it is left at the top of the grid.
    """
    limiter = model.Limiter(0.25, 0.01, 1e-12, 1e-12, 0.0, 0.0, 30e-12, 0.0, 100e-12)
    age = np.arange(model.POST_TAPS) * model.STEP
    post = age * np.exp(-age / 5e-12)
    post *= 0.3 / post.sum()
    paths = {"a": model.Path(0.8, 35e-12, 1e-12, 0.0, 0.05, 0.0), "b": model.Path(0.9, 100e-12, 1e-12, 0.0, 0.05, 0.0)}
    buffer = model.Buffer(limiter, 0.001, paths, post)
    spacing = 1 / (decks.TRANSFER_PERIOD_POINTS * model.STEP)
    frequency = spacing * np.arange(1, decks.TRANSFER_POINTS + 1)
    transfer = (frequency, gain * np.exp(-2j * np.pi * frequency * 1.2e-9 - (frequency / 20e9) ** 2))
    return {"serial": model.Edges(0.3, 20e-12, 3e-12, 5e-12), "buffer": buffer, "transfer": transfer}


def test_lane_eye_known_height():
    bits = prbs.prbs7(200)
    assert bench.lane_eye(simple_fitted(), bits, 64, 128, mode="off") == pytest.approx(300.0, abs=1.0)
    assert bench.lane_eye(simple_fitted(1.0), bits, 64, 128, mode="off") == pytest.approx(600.0, abs=2.0)


def test_lane_eye_takes_a_long_stream():
    bits = prbs.prbs7(352)
    assert bench.lane_eye(simple_fitted(), bits, 64, 128, mode="off") == pytest.approx(300.0, abs=1.0)


def test_lane_eye_bit_window():
    bits = prbs.prbs7(200)
    with pytest.raises(model.ModelError):
        bench.lane_eye(simple_fitted(), bits, 100, 128)
    with pytest.raises(model.ModelError):
        bench.lane_eye(simple_fitted(), bits, -1, 128)


def test_prbs_eye_is_the_steady_period():
    eye = bench.prbs_eye(simple_fitted(), "double")
    assert eye.height == pytest.approx(0.3, abs=0.001)


def test_lane_comparison_error(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "characterise", lambda header, netlist, folder, bias: (simple_fitted(), {"x": 1.0}, {}))
    bits = prbs.prbs7(200)
    result = bench.lane_comparison("h", "n", tmp_path, BIAS, bits, 64, 128, 250.0)
    assert result["model_eye_height_mv"] == pytest.approx(300.0, abs=1.0)
    assert result["model_eye_error_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["x"] == 1.0
    with pytest.raises(model.ModelError):
        bench.lane_comparison("h", "n", tmp_path, BIAS, bits, 64, 128, 0.0)


def synthetic_records(fitted, source):
    bits = decks.record_bits()
    grid = model.grid(len(bits) * decks.UI)
    x = model.source(grid, bits, 0.0, source)
    return {mode: (grid, {"pads": model.buffer_pads(x, fitted["buffer"], mode)}) for mode in decks.MODES}, bits


def test_compare_buffer_reads_only_the_prbs_part():
    fitted = simple_fitted()
    source = model.Edges(0.3, 25e-12, 2e-12, 0.0)
    records, bits = synthetic_records(fitted, source)
    parts = decks.record_parts()
    grid, values = records["double"]
    inside_prbs = np.flatnonzero(grid >= (parts["prbs"][0] + 20) * decks.UI)[0]
    inside_step = np.flatnonzero(grid >= (parts["step"][0] + 3) * decks.UI)[0]
    values["pads"] = values["pads"].copy()
    values["pads"][inside_prbs] += 0.03
    values["pads"][inside_step] += 0.3
    errors, traces = bench.compare_buffer(records, bits, source, fitted["buffer"])
    # swing 0.6 V from the 12-bit runs of the step part
    assert traces["double"][3] == pytest.approx(0.6, abs=1e-3)
    assert errors["double"] == pytest.approx(5.0, abs=0.05)
    assert errors["off"] == pytest.approx(0.0, abs=0.01)


# CI path and whole model

LOOP_FIGURES = {"swing_drift_pct": 3.0, "ramp_span_c": 100.0, "supply_step_pct": 5.0,
                "trained_swing_code": 47, "trained_replica_code": 46, "drift_loop_fault": 0,
                "drift_runs": 4}


@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("MODEL_DATA_PATH", raising=False)
    monkeypatch.setattr(bench, "loop_drift", lambda header, netlist, folder: dict(LOOP_FIGURES))
    made = []

    def deck(kind):
        def refuse(*args, **kwargs):
            made.append(kind)
            raise spice.SimulationError(f"{kind} deck made")
        return refuse

    for kind in ("tree_deck", "buffer_record_deck", "transfer_deck"):
        monkeypatch.setattr(decks, kind, deck(kind))
    return tmp_path / "run", made


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_ci_path_makes_no_buffer_record(bench_environment, capsys):
    folder, made = bench_environment
    assert bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert made == []
    assert set(figures) == set(LOOP_FIGURES) | {"cpu_s"}
    assert figures["swing_drift_pct"] == 3.0 and figures["trained_replica_code"] == 46
    assert not (folder / "model_traces.npz").exists()
    assert not list(folder.glob("buffer_*"))


def test_ci_path_with_the_switch_at_zero(bench_environment, monkeypatch, capsys):
    _, made = bench_environment
    monkeypatch.setenv("MODEL_DATA_PATH", "0")
    assert bench.main() == 0
    assert made == []


def test_whole_model_makes_the_data_path_records(bench_environment, monkeypatch):
    _, made = bench_environment
    monkeypatch.setenv("MODEL_DATA_PATH", "1")
    with pytest.raises(spice.SimulationError):
        bench.main()
    assert made == ["tree_deck"]


def test_whole_model_keeps_loop_and_data_path_figures(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("MODEL_DATA_PATH", "1")
    biases = []

    def data_path(header, netlist, folder, bias):
        biases.append(bias)
        return {"buffer_model_error_pct": 2.5}

    monkeypatch.setattr(bench, "data_path", data_path)
    assert bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["buffer_model_error_pct"] == 2.5
    assert figures["swing_drift_pct"] == 3.0
    assert biases == [decks.lane_bias(47, 46)]


@pytest.mark.parametrize("value", ["yes", "2", "true"])
def test_garbled_switch_fails(bench_environment, monkeypatch, value):
    _, made = bench_environment
    monkeypatch.setenv("MODEL_DATA_PATH", value)
    with pytest.raises(model.ModelError):
        bench.main()
    assert made == []


def test_every_drift_run_faulted_fails_the_bench(bench_environment, monkeypatch, capsys):
    figures = {name: value for name, value in LOOP_FIGURES.items() if name != "swing_drift_pct"}
    monkeypatch.setattr(bench, "loop_drift", lambda header, netlist, folder: {**figures,
                                                                              "drift_loop_fault": 4})
    assert bench.main() == 1
    out = capsys.readouterr()
    printed = printed_figures(out.out)
    assert printed["drift_loop_fault"] == 4 and "swing_drift_pct" not in printed
    assert "loop_fault" in out.err


# loop figures from the drift runs

def drift_trace(end_c, swings, fault=False):
    """A trace trained at 600 mVppd that goes to end_c with the given swings, stepping vdd by 5%."""
    def entry(t_us, state, swing, temp_c=27.0, vdd=1.2):
        return {"t_us": t_us, "temp_c": temp_c, "vcc_v": 2.5, "vdd_v": vdd, "state": state,
                "swing_code": 64, "replica_code": 64, "trips": [63] * 4, "swing_mvppd": swing,
                "cal_done": int(state == "ready"), "cal_fail": 0, "loop_fault": 0}
    records = [entry(1.0, "settle", 500.0), entry(2.0, "ready", 600.0), entry(3.0, "ready", 600.0, 0.0)]
    if end_c == 100.0:
        records.append(entry(4.0, "ready", 600.0, 100.0))
    for index, swing in enumerate(swings):
        records.append(entry(5.0 + index, "ready", swing, end_c, 1.26))
    if fault:
        records[-1]["loop_fault"] = 1
    return {"records": records}


def drift_result(runs):
    results = [{**drift.figures(trace), "end_c": end_c, "trace": trace, "name": name}
               for name, end_c, trace in runs]
    return {**drift.summary(results), "runs": results, "trained": results[0]["trained"]}


EXTRAS = {"balance_code_t0": 51.5, "balance_code_t27": 57.25, "balance_code_t100": 63.0}


def test_loop_figures_count_a_run_with_loop_fault(tmp_path):
    result = drift_result([("a", 0.0, drift_trace(0.0, [612.0])),
                           ("b", 100.0, drift_trace(100.0, [630.0], fault=True)),
                           ("c", 100.0, drift_trace(100.0, [582.0]))])
    figures = bench.loop_figures(result, EXTRAS, tmp_path)
    assert figures["drift_loop_fault"] == 1 and figures["drift_runs"] == 3
    # the faulted run's 5% gives no figure; the worst of the others is 3% down
    assert figures["swing_drift_pct"] == pytest.approx(3.0)
    assert figures["ramp_span_c"] == 100.0 and figures["supply_step_pct"] == pytest.approx(5.0)
    assert (figures["balance_code_0c"], figures["balance_code_27c"], figures["balance_code_100c"]) == (
        51.5, 57.25, 63.0)
    assert (tmp_path / "drift_trace.json").exists()
    assert [run["name"] for run in json.loads((tmp_path / "drift_runs.json").read_text())] == [
        "a", "b", "c"]


def test_loop_figures_without_a_clean_run_give_no_drift(tmp_path):
    result = drift_result([("b", 100.0, drift_trace(100.0, [603.0], fault=True))])
    figures = bench.loop_figures(result, EXTRAS, tmp_path)
    assert figures["drift_loop_fault"] == 1 and "swing_drift_pct" not in figures
    assert not (tmp_path / "drift_trace.json").exists()


def test_loop_figures_need_every_balance_code(tmp_path):
    result = drift_result([("c", 100.0, drift_trace(100.0, [582.0]))])
    with pytest.raises(KeyError):
        bench.loop_figures(result, {"balance_code_t27": 57.0}, tmp_path)


# swing code: the model's swing follows the main DAC

SWING_CASE = ROOT / "tests" / "cases" / "model_swing_codes.npz"
# Stage 2 steers its whole tail and stages 3 and 4 are degenerated, so the pads' low-frequency swing
# follows the main tail to within their compression. The model's swing ratio between the case's two
# codes must match the DAC's current ratio within 2%, and the model must read each record's own swing
# within 2%.
SWING_TOLERANCE = 0.02


def follows_dac(swings, currents, tolerance=SWING_TOLERANCE):
    """True when the swing ratio of two settings matches their current ratio within tolerance."""
    return abs((swings[1] / swings[0]) / (currents[1] / currents[0]) - 1) <= tolerance


def record_swings(time, values):
    """(model, transistor) low-frequency swing of one off-mode record, the model fitted on that record alone."""
    parts = decks.record_parts()
    first, last = parts["step"]
    grid, values = bench.on_grid(time, values, last * decks.UI)
    bits = np.array(decks.record_bits())
    source, buffer = bench.characterise_buffer({"off": (grid, values)}, bits)
    pads = model.buffer_pads(model.source(grid, bits, 0.0, source), buffer, "off")
    steps = bench.window(grid, parts["step"])
    return tuple(model.settled_swing(grid[steps], trace[steps], bits[first:last], first * decks.UI, run=bench.LONG_RUN)
                 for trace in (pads, values["pads"]))


@pytest.fixture(scope="module")
def swing_case():
    with np.load(SWING_CASE) as stored:
        case = {name: stored[name] for name in stored.files}
    codes = [int(code) for code in case["codes"]]
    swings = {code: record_swings(case[f"time_{code}"], {name: case[f"{name}_{code}"] for name, _ in decks.PROBES})
              for code in codes}
    return case, codes, swings


def test_follows_dac_both_orders_and_edges():
    assert follows_dac((0.4, 0.6), (4.0, 6.0)) and follows_dac((0.6, 0.4), (6.0, 4.0))
    assert follows_dac((0.4, 0.6 * 1.019), (4.0, 6.0)) and not follows_dac((0.4, 0.6 * 1.021), (4.0, 6.0))
    assert not follows_dac((0.4, 0.6), (6.0, 4.0)) and not follows_dac((0.4, 0.4), (4.0, 6.0))


def test_swing_case_is_generated():
    with np.load(SWING_CASE) as stored:
        assert str(stored["note"]).startswith("Generated by benches/model_code_case.py")
        assert list(stored["doubled_codes"]) == [2 * code for code in stored["codes"]]


def test_model_swing_follows_the_main_dac_between_two_codes(swing_case):
    case, codes, swings = swing_case
    model_swings = [swings[code][0] for code in codes]
    assert follows_dac(model_swings, case["main_ma"])
    assert follows_dac(model_swings[::-1], case["main_ma"][::-1])
    # an ignored code reads one record twice, and a doubled code the current ratio at twice the codes
    assert not follows_dac([model_swings[0]] * 2, case["main_ma"])
    assert not follows_dac(model_swings, case["doubled_main_ma"])


def test_model_reads_each_record_swing(swing_case):
    _, codes, swings = swing_case
    for code in codes:
        modelled, transistor = swings[code]
        assert modelled == pytest.approx(transistor, rel=SWING_TOLERANCE)


def test_characterise_records_and_reports_at_its_bias(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(bench, "serialiser", lambda header, netlist, folder: ("edges", 1.0))
    monkeypatch.setattr(bench, "buffer_records", lambda header, netlist, folder, bias: (seen.append(bias), "bits"))
    monkeypatch.setattr(bench, "characterise_buffer", lambda records, bits: ("source", "buffer"))
    traces = {mode: (None, None, None, 0.6) for mode in decks.MODES}
    monkeypatch.setattr(bench, "compare_buffer", lambda records, bits, source, buffer:
                        ({mode: 1.0 for mode in decks.MODES}, traces))
    monkeypatch.setattr(bench, "channel_transfer", lambda header, netlist, folder, bias: seen.append(bias))
    _, figures, _ = bench.characterise("h", "n", tmp_path, BIAS)
    assert seen == [BIAS, BIAS]
    assert (figures["model_swing_code"], figures["model_replica_code"]) == (47, 46)
    assert (figures["model_emphasis_code_a"], figures["model_emphasis_code_b"]) == (31, 30)
    assert figures["buffer_swing_mvppd"] == pytest.approx(600.0)
