import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import block_measure as measure  # noqa: E402
import replica_cmp  # noqa: E402
import swing_comparator  # noqa: E402
from enspex import characterise as char  # noqa: E402
from enspex import plant  # noqa: E402
from enspex import spice  # noqa: E402

NOMINAL = (27.0, 2.5, 1.2)


# plant whose replica error moves 1 mV a code, 0 mV at code 64
def linear_plant(offset_mv, tap=0.5):
    return plant.PlantParams(
        dac_zero_ma=0.0, dac_lsb_ua=1.0, main_gain=1.0, replica_ratio=1.0, replica_gain=1.0,
        replica_rterm_ohm=2000.0, replica_rload_ohm=2000.0, iref_ua=1.0, rref_ohm=64000.0,
        tap_replica=tap, tap_reference=tap, comparator_offset_mv=offset_mv)


def replica_error_mv(params, code):
    return (plant.replica_mv(params, code, 1, *NOMINAL) - plant.reference_mv(params, NOMINAL[0]))


def plant_trips(params, one, cross):
    """Code at which the plant's decision changes over the whole code range."""
    taken = [plant.decide(params, code, one, cross, *NOMINAL) for code in range(128)]
    changes = [code for code in range(1, 128) if taken[code] != taken[code - 1]]
    assert len(changes) == 1
    return changes[0]


def test_linear_plant_is_one_millivolt_a_code():
    params = linear_plant(0.0)
    assert replica_error_mv(params, 64) == pytest.approx(0.0)
    assert replica_error_mv(params, 70) == pytest.approx(6.0)


@pytest.mark.parametrize("offset_mv", [3.05, -3.05])
def test_offsets_read_the_plant_decision_in_its_own_sign(offset_mv):
    # decisions of the plant's comparator on the bench's two sweeps give its offset back,
    # referred to the replica: the tap of 0.25 makes it four times the latch's
    tap = 0.25
    params = linear_plant(offset_mv, tap)
    codes = np.arange(30, 99)
    levels = np.array([replica_error_mv(params, code) for code in codes]) * 1e-3
    straight = [plant.decide(params, code, 1, 0, *NOMINAL) for code in codes]
    crossed = [plant.decide(params, code, 1, 1, *NOMINAL) for code in codes]
    trip_straight, _ = measure.trip_level(levels, straight, rising=True)
    trip_crossed, _ = measure.trip_level(levels, crossed, rising=False)
    comparator, divider = measure.offsets(trip_straight, trip_crossed)
    assert comparator * 1e3 == pytest.approx(offset_mv / tap, abs=0.5)
    assert divider == pytest.approx(0.0, abs=0.5e-3)
    assert swing_comparator.plant_offset_mv(comparator, tap) == pytest.approx(offset_mv, abs=0.13)


def test_positive_offset_moves_each_state_trip_its_own_way():
    base, moved = linear_plant(0.0), linear_plant(5.0)
    # with one, a high decision says the replica is above the reference, so it comes sooner
    # straight and later crossed; with zero the replica's sign turns and so do the moves
    assert plant_trips(moved, 1, 0) < plant_trips(base, 1, 0)
    assert plant_trips(moved, 1, 1) > plant_trips(base, 1, 1)
    assert plant_trips(moved, 0, 0) > plant_trips(base, 0, 0)
    assert plant_trips(moved, 0, 1) < plant_trips(base, 0, 1)
    # a tap of one half: 5 mV after the taps is 10 mV, ten codes, at the replica
    assert plant_trips(base, 1, 0) - plant_trips(moved, 1, 0) == 10


def test_plant_offset_known_answer_and_bad_input():
    assert swing_comparator.plant_offset_mv(0.004, 0.5) == pytest.approx(2.0)
    assert swing_comparator.plant_offset_mv(-0.004, 0.25) == pytest.approx(-1.0)
    for offset, tap in ((float("nan"), 0.5), (0.004, 0.0), (0.004, -0.5), (0.004, float("inf"))):
        with pytest.raises(measure.MeasureError):
            swing_comparator.plant_offset_mv(offset, tap)


# coarse and fine passes

def waveform(straight, crossed, straight_trip_mv, crossed_trip_mv, vdd=1.2):
    """Output of a noise-free comparator over a pass's level indices, each decision held a period.

    Straight, it decides high above its trip, and crossed, below its trip.
    """
    straight_mv = replica_cmp.sweep_levels(straight) * 1e3
    crossed_mv = replica_cmp.sweep_levels(crossed) * 1e3
    decisions = np.concatenate([straight_mv > straight_trip_mv,
                                crossed_mv < crossed_trip_mv]).astype(int)
    time = np.linspace(0.0, replica_cmp.FIRST_EDGE + (decisions.size + 1) * replica_cmp.PERIOD,
                       400 * decisions.size)
    index = np.floor((time - replica_cmp.FIRST_EDGE) / replica_cmp.PERIOD - 0.5).astype(int)
    out = np.where((index >= 0) & (index < decisions.size),
                   decisions[np.clip(index, 0, decisions.size - 1)], 0) * vdd
    return time, out


def comparator(straight_trip_mv, crossed_trip_mv, passes):
    def simulate(label, straight, crossed):
        passes.append((label, np.asarray(straight), np.asarray(crossed)))
        return waveform(straight, crossed, straight_trip_mv, crossed_trip_mv)
    return simulate


def search(straight_trip_mv, crossed_trip_mv):
    passes = []
    found = replica_cmp.search(comparator(straight_trip_mv, crossed_trip_mv, passes), 1.2)
    return found, passes


@pytest.mark.parametrize("straight, crossed", [(-6.5, 2.5), (2.5, -6.5), (-21.5, 17.5)])
def test_search_known_trips_both_orders(straight, crossed):
    found, passes = search(straight, crossed)
    assert found["trip_straight"] * 1e3 == pytest.approx(straight, abs=1e-9)
    assert found["trip_crossed"] * 1e3 == pytest.approx(crossed, abs=1e-9)
    assert found["comparator_offset"] * 1e3 == pytest.approx((crossed - straight) / 2, abs=1e-9)
    assert found["divider_offset"] * 1e3 == pytest.approx((crossed + straight) / 2, abs=1e-9)
    assert found["mixed_band"] == 0
    assert [label for label, _, _ in passes] == ["coarse", "fine"]
    coarse = replica_cmp.sweep_levels(passes[0][1]) * 1e3
    assert coarse == pytest.approx(np.arange(-40, 41, 8))
    assert np.array_equal(passes[0][1], passes[0][2])
    # a clean trip costs 11 coarse and 15 fine decisions a sweep, against 81 for the full sweep
    assert [(pass_[1].size, pass_[2].size) for pass_ in passes] == [(11, 11), (15, 15)]


@pytest.mark.parametrize("trip", [-0.5, 0.5, 7.5, 8.5, -32.5, -31.5])
def test_search_trip_either_side_of_a_coarse_level(trip):
    for straight, crossed in ((trip, -3.5), (-3.5, trip)):
        found, passes = search(straight, crossed)
        assert found["trip_straight"] * 1e3 == pytest.approx(straight, abs=1e-9)
        assert found["trip_crossed"] * 1e3 == pytest.approx(crossed, abs=1e-9)


def test_fine_pass_steps_one_level_about_the_coarse_change():
    # coarse decisions low up to 0 mV and high from 8 mV: every level from -3 to +11 mV
    coarse = replica_cmp.sweep_levels(replica_cmp.coarse_indices())
    taken = (coarse > 3.5e-3).astype(int)
    expected = np.arange(37, 52)
    assert np.array_equal(replica_cmp.fine_indices(taken, rising=True), expected)
    assert np.array_equal(replica_cmp.fine_indices(1 - taken, rising=False), expected)
    assert replica_cmp.sweep_levels(expected)[[0, -1]] * 1e3 == pytest.approx([-3.0, 11.0])


def test_fine_pass_covers_a_mixed_coarse_band():
    # low, high at 0 mV, low at 8 mV, then high: the window runs from -8 - 3 to 16 + 3 mV
    coarse = replica_cmp.sweep_levels(replica_cmp.coarse_indices())
    taken = (coarse > 0.0).astype(int)
    taken[np.flatnonzero(np.isclose(coarse, 0.0))] = 1
    taken[np.flatnonzero(np.isclose(coarse, 0.008))] = 0
    window = replica_cmp.fine_indices(taken, rising=True)
    assert replica_cmp.sweep_levels(window)[[0, -1]] * 1e3 == pytest.approx([-11.0, 19.0])
    assert np.all(np.diff(window) == 1)


@pytest.mark.parametrize("straight, crossed", [(-37.5, 37.5), (37.5, -37.5)])
def test_search_at_the_span_edges(straight, crossed):
    found, passes = search(straight, crossed)
    assert found["trip_straight"] * 1e3 == pytest.approx(straight, abs=1e-9)
    assert found["trip_crossed"] * 1e3 == pytest.approx(crossed, abs=1e-9)
    fine = passes[1]
    ends = {(int(fine[1][0]), int(fine[1][-1])), (int(fine[2][0]), int(fine[2][-1]))}
    assert ends == {(0, 11), (69, 80)}


@pytest.mark.parametrize("straight, crossed", [(-38.5, 0.5), (38.5, 0.5), (0.5, -38.5),
                                               (0.5, 38.5)])
def test_search_fails_without_clean_levels_inside_the_span(straight, crossed):
    with pytest.raises(measure.MeasureError, match="clear of the trip"):
        search(straight, crossed)


@pytest.mark.parametrize("straight, crossed", [(-45.0, 0.5), (45.0, 0.5), (0.5, -45.0),
                                               (0.5, 45.0)])
def test_search_fails_when_the_coarse_pass_finds_no_trip(straight, crossed):
    passes = []
    with pytest.raises(measure.MeasureError, match="finds no trip"):
        replica_cmp.search(comparator(straight, crossed, passes), 1.2)
    assert [label for label, _, _ in passes] == ["coarse"]


def test_fine_indices_bad_decisions_fail():
    size = replica_cmp.coarse_indices().size
    for taken in (np.zeros(size - 1, int), np.full(size, 2), np.zeros(size, int), np.ones(size, int)):
        with pytest.raises(measure.MeasureError):
            replica_cmp.fine_indices(taken, rising=True)


def test_figures_fail_on_a_short_run():
    window = np.arange(37, 52)
    time, out = waveform(window, window, 0.5, 0.5)
    assert replica_cmp.figures(window, window, time, out, 1.2)["trip_straight"] * 1e3 == \
        pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        replica_cmp.figures(window, window, time[: time.size // 2], out[: time.size // 2], 1.2)


# decks

def kit_instances(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(("X", "x"))]


def staircase_points(text):
    line = next(line for line in text.splitlines() if line.startswith("VE excess 0 PWL("))
    values = [float(field) for field in line[len("VE excess 0 PWL("):-1].split()]
    return np.array(values).reshape(-1, 2)


def deck_levels(text):
    """Level indices of a pass deck's straight and crossed sweeps, read back from its sources."""
    levels = staircase_points(text)[0::2, 1]
    line = next(line for line in text.splitlines() if line.startswith("VCR crossing 0 PWL("))
    cross_at = float(line.split()[5])
    count = round((cross_at - replica_cmp.FIRST_EDGE) / replica_cmp.PERIOD + 0.5)
    indices = np.rint((levels + replica_cmp.SPAN) / replica_cmp.STEP).astype(int)
    return indices[:count], indices[count:]


def nominal_deck(straight=None, crossed=None, check=None):
    coarse = replica_cmp.coarse_indices()
    straight = coarse if straight is None else straight
    crossed = coarse if crossed is None else crossed
    return replica_cmp.trip_deck("/h.spice", "/n.spice", "/t.txt", replica_cmp.nominal_inputs(2.5),
                                 straight, crossed, check)


def test_trip_deck_places_the_comparator_first():
    text = nominal_deck()
    assert kit_instances(text)[0] == "replica_cmp"
    assert "echo check" not in text and "VGATE gate 0 1" in text
    assert f"{2.5 - replica_cmp.DROP} + (0.3 + v(excess)) / 2" in text


def test_pass_decks_differ_only_in_their_staircase_and_timing():
    coarse, fine = nominal_deck(), nominal_deck(np.arange(37, 52), np.arange(29, 44))
    assert kit_instances(fine)[0] == "replica_cmp"
    changed = [(first, second) for first, second in zip(coarse.splitlines(), fine.splitlines())
               if first != second]
    assert [first.split()[0] for first, _ in changed] == ["VE", "VCR", "tran"]


def test_trip_deck_keeps_the_decision_timing():
    straight, crossed = np.arange(37, 52), np.arange(29, 44)
    text = nominal_deck(straight, crossed)
    found_straight, found_crossed = deck_levels(text)
    assert np.array_equal(found_straight, straight) and np.array_equal(found_crossed, crossed)
    # each level changes half a period before its decision, in 20 ns
    points = staircase_points(text)
    changes = points[1::2, 0]
    count = straight.size + crossed.size
    assert changes == pytest.approx(replica_cmp.FIRST_EDGE
                                    + (np.arange(1, count) - 0.5) * replica_cmp.PERIOD)
    assert points[2::2, 0] - changes == pytest.approx(20e-9)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(replica_cmp.FIRST_EDGE + count * replica_cmp.PERIOD)
    clock = next(line for line in text.splitlines() if line.startswith("VCK "))
    assert f"{replica_cmp.FIRST_EDGE - 100e-12:.9g} 2e-10 2e-10" in clock


def test_trip_deck_with_check_solves_the_held_inputs_first():
    pins = {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66, "vrefn": 1.36}
    text = nominal_deck(check=pins)
    assert "VGATE gate 0 0" in text
    assert text.index("echo check") < text.index("alter vgate dc = 1") < text.index("tran ")
    assert "(1 - v(gate)) * 1.36" in text.split("BFN")[1].splitlines()[0]
    with pytest.raises(measure.MeasureError):
        nominal_deck(check={"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66})


# trip search through its decks and tables

CHECK_LOG = "x\ncheck 1.5 1.4 0.6 0.55\n"


def fake_run(straight_trip_mv, crossed_trip_mv, runs, write=True):
    """deck.run that answers each pass deck with a noise-free comparator's table."""
    def run(text, folder, name):
        runs.append(name)
        straight, crossed = deck_levels(text)
        if write:
            time, out = waveform(straight, crossed, straight_trip_mv, crossed_trip_mv)
            table = text.split("wrdata ")[1].split()[0]
            np.savetxt(table, np.column_stack([time, out]))
        return (CHECK_LOG if "echo check" in text else "x\n"), 1.5
    return run


def test_measure_trips_known_answer_with_checks(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(replica_cmp.deck, "run", fake_run(-6.5, 2.5, runs))
    pins = {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66, "vrefn": 1.36}
    found, readings, cpu = replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2,
                                                     replica_cmp.nominal_inputs(2.5), pins)
    assert found["trip_straight"] * 1e3 == pytest.approx(-6.5)
    assert found["trip_crossed"] * 1e3 == pytest.approx(2.5)
    assert runs == ["replica_cmp_coarse", "replica_cmp_fine"]
    assert readings == [replica_cmp.check_values(CHECK_LOG)] * 2
    assert cpu == pytest.approx(3.0)
    found, readings, _ = replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2,
                                                   replica_cmp.nominal_inputs(2.5))
    assert readings is None and found["comparator_offset"] * 1e3 == pytest.approx(4.5)


def test_measure_trips_fails_on_a_missing_table(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(replica_cmp.deck, "run", fake_run(-6.5, 2.5, runs))
    replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2, replica_cmp.nominal_inputs(2.5))
    # tables of an earlier search in the same folder must not stand in for the pass's own
    monkeypatch.setattr(replica_cmp.deck, "run", fake_run(-6.5, 2.5, runs, write=False))
    with pytest.raises(spice.SimulationError, match="missing"):
        replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2, replica_cmp.nominal_inputs(2.5))


def stopping_run(straight_trip_mv, crossed_trip_mv, runs, texts, stops):
    """fake_run that raises as ngspice's exit does for the pass names in stops, once each or,
    for a name listed twice, on its retry too."""
    answer = fake_run(straight_trip_mv, crossed_trip_mv, runs)

    def run(text, folder, name):
        texts.append(text)
        base = name.removesuffix("_retry")
        if base in stops:
            stops.remove(base)
            runs.append(name)
            raise spice.SimulationError(f"ngspice exited 1 on {name}.sp")
        return answer(text, folder, name)
    return run


def test_a_stopped_pass_is_rerun_with_the_tighter_tolerance(tmp_path, monkeypatch):
    runs, texts = [], []
    monkeypatch.setattr(replica_cmp.deck, "run",
                        stopping_run(-6.5, 2.5, runs, texts, ["replica_cmp_fine"]))
    found, _, cpu = replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2, replica_cmp.nominal_inputs(2.5))
    assert runs == ["replica_cmp_coarse", "replica_cmp_fine", "replica_cmp_fine_retry"]
    assert "reltol=1e-4" in texts[1] and "reltol=5e-05" not in texts[1]
    assert "reltol=5e-05" in texts[2] and "reltol=1e-4" not in texts[2]
    assert found["trip_straight"] * 1e3 == pytest.approx(-6.5)
    assert found["trip_crossed"] * 1e3 == pytest.approx(2.5)
    # the CPU of the pass that stopped is not known, and the two that ran are counted
    assert cpu == pytest.approx(3.0)


def test_a_pass_that_stops_twice_fails(tmp_path, monkeypatch):
    runs, texts = [], []
    monkeypatch.setattr(replica_cmp.deck, "run",
                        stopping_run(-6.5, 2.5, runs, texts, ["replica_cmp_coarse", "replica_cmp_coarse"]))
    with pytest.raises(spice.SimulationError, match="retry"):
        replica_cmp.measure_trips("/h", "/n", tmp_path, 1.2, replica_cmp.nominal_inputs(2.5))


def test_retry_deck_needs_the_single_option_line():
    text = nominal_deck()
    retried = replica_cmp.retry_deck(text)
    assert retried.count("reltol=5e-05") == 1 and "reltol=1e-4" not in retried
    assert retried.replace("reltol=5e-05", "reltol=1e-4") == text
    with pytest.raises(spice.SimulationError):
        replica_cmp.retry_deck(text.replace(".option method=gear", "* no option"))


def test_read_out_fails_on_garbled_tables(tmp_path):
    table = tmp_path / "table.txt"
    with pytest.raises(spice.SimulationError):
        replica_cmp.read_out(table)
    table.write_text("0 0\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        replica_cmp.read_out(table)
    table.write_text("0 0 1\n1e-9 0 1\n")
    with pytest.raises(spice.SimulationError):
        replica_cmp.read_out(table)
    window = np.arange(37, 52)
    time, out = waveform(window, window, 0.5, 0.5)
    out[out.size // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        replica_cmp.figures(window, window, time, out, 1.2)


def test_swing_circuit_places_the_comparator_first():
    text = char.circuit(char.static_stimulus(2.5))
    assert kit_instances(text)[0] == "replica_cmp"
    assert sum(name == "replica_cmp" for name in kit_instances(text)) == 1


def test_check_values_single_line():
    log = "x\ncheck 1.5 1.4 0.6 0.55\n"
    assert replica_cmp.check_values(log) == {"sum_a": 1.5, "sum_b": 1.4, "tap_a": 0.6, "tap_b": 0.55}
    for bad in ("x\n", log + log, "check 1.5 1.4 0.6\n", "check 1.5 1.4 0.6 abc\n",
                "check 1.5 1.4 0.6 nan\n"):
        with pytest.raises(measure.MeasureError):
            replica_cmp.check_values(bad)


# the swing sample's check point

def state_text(**changes):
    values = {"vrepp": 1.65, "vrepn": 1.35, "vrefp": 1.66, "vrefn": 1.36, "xcmp.sum_a": 1.505,
              "xcmp.sum_b": 1.505, "xcmp.tap_a": 0.61, "xcmp.tap_b": 0.608, "padp": 2.1}
    values.update(changes)
    names = " ".join(values)
    return f"{names}\n{' '.join(str(value) for value in values.values())}\n"


def test_check_point_inputs_and_nodes(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(state_text())
    inputs, pins, nodes = swing_comparator.check_point(swing_comparator.state_values(path))
    assert inputs.replica_cm == pytest.approx(1.5)
    assert inputs.reference_cm == pytest.approx(1.51)
    assert inputs.target == pytest.approx(0.30)
    assert pins["vrefn"] == 1.36 and nodes["tap_b"] == 0.608


def test_check_point_fails_on_missing_or_garbled_state(tmp_path):
    path = tmp_path / "state.txt"
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)
    path.write_text(state_text().replace("xcmp.tap_a", "xcmp.other"))
    with pytest.raises(measure.MeasureError):
        swing_comparator.check_point(swing_comparator.state_values(path))
    path.write_text(state_text(vrefp="abc"))
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)
    path.write_text(state_text(vrefp=1.36, vrefn=1.66))
    with pytest.raises(measure.MeasureError):
        swing_comparator.check_point(swing_comparator.state_values(path))
    path.write_text("vrepp vrepn\n")
    with pytest.raises(measure.MeasureError):
        swing_comparator.state_values(path)


def test_same_comparator_limit_both_orders():
    expected = {"sum_a": 1.5, "sum_b": 1.4, "tap_a": 0.6, "tap_b": 0.55}
    near = dict(expected, tap_b=0.55 + 40e-6)
    far = dict(expected, tap_a=0.6 + 60e-6)
    assert swing_comparator.same_comparator(expected, near) == pytest.approx(40.0, abs=1e-3)
    assert swing_comparator.same_comparator(near, expected) == pytest.approx(40.0, abs=1e-3)
    for first, second in ((expected, far), (far, expected)):
        with pytest.raises(measure.MeasureError, match="same draw"):
            swing_comparator.same_comparator(first, second)
    with pytest.raises(measure.MeasureError):
        swing_comparator.same_comparator(expected, {"sum_a": 1.5})
    with pytest.raises(measure.MeasureError):
        swing_comparator.same_comparator(expected, dict(expected, sum_b=float("nan")))


def test_sample_figures_in_millivolts():
    found = {"comparator_offset": -0.0075, "divider_offset": 0.002}
    figures = swing_comparator.sample_figures(found, 0.48, 4.3, 35.0)
    assert figures["offset_mv"] == pytest.approx(-7.5)
    assert figures["plant_offset_mv"] == pytest.approx(-3.6)
    assert figures["divider_offset_mv"] == pytest.approx(2.0)
    assert figures["check_uv"] == 4.3 and figures["cpu_s"] == 35.0


def test_same_comparator_passes_takes_the_worst_of_both_passes():
    expected = {"sum_a": 1.5, "sum_b": 1.4, "tap_a": 0.6, "tap_b": 0.55}
    near = dict(expected, tap_b=0.55 + 40e-6)
    closer = dict(expected, sum_a=1.5 + 10e-6)
    far = dict(expected, tap_a=0.6 + 60e-6)
    for readings in ([near, closer], [closer, near]):
        assert swing_comparator.same_comparator_passes(expected, readings) == \
            pytest.approx(40.0, abs=1e-3)
    for readings in ([near, far], [far, near]):
        with pytest.raises(measure.MeasureError, match="same draw"):
            swing_comparator.same_comparator_passes(expected, readings)
    for readings in (None, [], [near], [near, near, near]):
        with pytest.raises(measure.MeasureError):
            swing_comparator.same_comparator_passes(expected, readings)


def test_swing_sample_checks_the_comparator_in_both_passes(tmp_path, monkeypatch):
    state = tmp_path / "state.txt"
    state.write_text(state_text())
    logs = {"replica_cmp_coarse": "check 1.505 1.505 0.61 0.608\n",
            "replica_cmp_fine": "check 1.505 1.505 0.61 0.608\n"}
    runs = []
    answer = fake_run(-6.5, 2.5, runs)

    def run(text, folder, name):
        _, cpu = answer(text, folder, name)
        return logs[name], cpu

    monkeypatch.setattr(replica_cmp.deck, "run", run)
    figures = swing_comparator.measure_offset("/h", "/n", tmp_path / "cmp", 1.2, state, 0.5)
    assert figures["offset_mv"] == pytest.approx(4.5)
    assert figures["plant_offset_mv"] == pytest.approx(2.25)
    assert figures["check_uv"] == pytest.approx(0.0, abs=1e-6) and figures["cpu_s"] == 3.0
    # another draw in the fine pass alone must fail the sample
    logs["replica_cmp_fine"] = "check 1.505 1.505 0.6113 0.608\n"
    with pytest.raises(measure.MeasureError, match="same draw"):
        swing_comparator.measure_offset("/h", "/n", tmp_path / "cmp", 1.2, state, 0.5)
