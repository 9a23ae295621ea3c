"""Known-answer tests of the cmos_tree bench's stimulus and measures."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cmos_tree as bench  # noqa: E402


def test_prbs7_period_balance_and_recurrence():
    bits = bench.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    for k in range(7, bits.size):
        assert bits[k] == bits[k - 6] ^ bits[k - 7]


def test_word_pwl_edges_at_launch():
    text = bench.word_pwl(np.array([0, 1, 1, 0]), 1.2, launch=-0.6e-9, period=3.2e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert values[0, 1] == 0
    centres = (values[1::2, 0] + values[2::2, 0]) / 2
    assert np.allclose(centres, [2.6e-9, 8.999999999999999e-09])
    assert np.allclose(values[1:, 1], [0, 1.2, 1.2, 0])


def test_expected_streams_bit_order_and_slot_times():
    data = np.zeros((2, 32), dtype=int)
    data[0, 5] = 1
    data[1, 26] = 1
    slots = bench.expected_streams(data)
    ones = [(n, j, start, int(np.argmax(bits))) for n, j, start, bits in slots if bits.any()]
    assert [(n, j, stream) for n, j, start, stream in ones] == [(0, 0, 5), (1, 3, 2)]
    assert ones[0][2] == pytest.approx(1.2e-9)
    assert ones[1][2] == pytest.approx(1.2e-9 + 3.2e-9 + 3 * 0.8e-9)


def test_crossings_times_and_directions():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 0.5e9 * time - 0.3)
    at, direction = bench.crossings(time, wave)
    first = 0.3 / (2 * np.pi * 0.5e9)
    assert np.allclose(at, first + np.arange(4) * 1e-9, atol=1e-13)
    assert list(direction) == [1, -1, 1, -1]
    at, _ = bench.crossings(time, wave + 0.5, level=0.5)
    assert np.allclose(at[0], first, atol=1e-13)


def test_crossings_rejects_garbled_waves():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.CheckError):
        bench.crossings(time, np.full(11, np.nan))
    with pytest.raises(bench.CheckError):
        bench.crossings(time, np.zeros(10))
    with pytest.raises(bench.CheckError):
        bench.crossings(time[:1], np.zeros(1))


def test_launch_delays_pick_latest_edge_in_any_order():
    edges = np.array([3e-9, 1e-9, 2e-9])
    delays = bench.launch_delays(edges, np.array([3.1e-9, 1.25e-9, 2.5e-9]))
    assert np.allclose(delays, [0.1e-9, 0.25e-9, 0.5e-9])
    assert np.min(delays) == pytest.approx(0.1e-9)
    assert np.max(delays) == pytest.approx(0.5e-9)
    with pytest.raises(bench.CheckError):
        bench.launch_delays(edges, np.array([0.5e-9]))
    with pytest.raises(bench.CheckError):
        bench.launch_delays(np.array([]), np.array([1e-9]))


def synthetic(data, delay, polarity=1.0):
    """Ideal differential streams: each slot's bit appears delay after its slot start."""
    slots = bench.expected_streams(data)
    stop = slots[-1][2] + bench.SLOT + 0.1e-9
    time = np.arange(0, stop, 5e-12)
    diffs = np.zeros((time.size, bench.STREAMS))
    for n, j, start, bits in slots:
        live = time >= start + delay
        diffs[live] = polarity * (0.3 * (2 * bits - 1))
    return time, diffs, slots


def slot_captures(slots, after=bench.SLOT + 30e-12):
    return np.array([start + after for n, j, start, bits in slots if n >= 2])


def test_capture_times_pick_the_edge_ending_each_slot():
    data = bench.words(4)
    slots = bench.expected_streams(data)
    starts = np.array([start for n, j, start, bits in slots])
    # falling clock edges 30 ps after every slot boundary, and rising ones between
    edges = np.concatenate([starts + 30e-12, [starts[-1] + bench.SLOT + 30e-12]])
    found = bench.capture_times(slots, edges, skip_words=2)
    assert np.allclose(found, slot_captures(slots))
    assert np.allclose(bench.capture_times(slots, edges[::-1], skip_words=2), found)
    with pytest.raises(bench.CheckError):
        bench.capture_times(slots, edges[:-1], skip_words=2)
    with pytest.raises(bench.CheckError):
        bench.capture_times(slots, edges[::2], skip_words=2)


def test_compare_streams_known_answers():
    data = bench.words(6)
    time, diffs, slots = synthetic(data, 0.2e-9)
    captures = slot_captures(slots)
    errors, checked, glitches = bench.compare_streams(time, diffs, slots, captures, skip_words=2)
    assert (errors, checked, glitches) == (0, 4 * 4 * bench.STREAMS, 0)

    wrong = data.copy()
    wrong[3, 12] ^= 1
    _, _, slots_wrong = synthetic(wrong, 0.2e-9)
    assert bench.compare_streams(time, diffs, slots_wrong, captures, skip_words=2)[0] == 1

    _, inverted, _ = synthetic(data, 0.2e-9, polarity=-1.0)
    assert bench.compare_streams(time, inverted, slots, captures, skip_words=2)[0] == checked

    _, late, _ = synthetic(data, 0.85e-9)
    assert bench.compare_streams(time, late, slots, captures, skip_words=2)[0] > 0

    spiked = diffs.copy()
    middle = slots[-3][2] + 0.6e-9
    window = (time > middle) & (time < middle + 20e-12)
    spiked[window, 4] = -spiked[window, 4]
    assert bench.compare_streams(time, spiked, slots, captures, skip_words=2) == (0, checked, 2)


def test_compare_streams_rejects_short_waves():
    data = bench.words(4)
    time, diffs, slots = synthetic(data, 0.2e-9)
    keep = time < slots[-1][2]
    with pytest.raises(bench.CheckError):
        bench.compare_streams(time[keep], diffs[keep], slots, slot_captures(slots), skip_words=2)


def shifter_nodes(d, db, ep, en, tail, vb, count=5):
    return np.tile(np.array([d, db, ep, en, tail, vb], dtype=float), (count, 1))


def test_switch_stress_finds_the_worst_pair_on_either_side():
    assert bench.switch_stress(shifter_nodes(0.0, 1.2, 1.1, 0.3, 0.2, 1.9)) == pytest.approx(1.2)
    assert bench.switch_stress(shifter_nodes(0.0, 0.1, 1.4, 0.3, 0.2, 1.9)) == pytest.approx(1.4)
    assert bench.switch_stress(shifter_nodes(0.1, 0.0, 0.3, 1.4, 0.2, 1.9)) == pytest.approx(1.4)
    drain_gate = shifter_nodes(-0.2, 0.5, 0.4, 1.0, 0.1, 1.9)
    assert bench.switch_stress(drain_gate) == pytest.approx(1.2)


def test_cascode_stress_known_answers_in_both_orders():
    nodes = shifter_nodes(0.0, 1.2, 1.0, 0.9, 0.2, 1.9)
    vce, vbc = bench.cascode_stress(nodes, np.full(5, 2.5), np.full(5, 2.2))
    assert (vce, vbc) == (pytest.approx(1.5), pytest.approx(-0.3))
    swapped = shifter_nodes(0.0, 1.2, 0.9, 1.0, 0.2, 1.9)
    vce, vbc = bench.cascode_stress(swapped, np.full(5, 2.2), np.full(5, 2.5))
    assert (vce, vbc) == (pytest.approx(1.5), pytest.approx(-0.3))
    vce, vbc = bench.cascode_stress(nodes, np.full(5, 1.7), np.full(5, 2.2))
    assert vbc == pytest.approx(0.2)


def test_stress_rejects_garbled_waves():
    nodes = shifter_nodes(0.0, 1.2, 1.0, 0.9, 0.2, 1.9)
    nodes[2, 3] = np.nan
    with pytest.raises(bench.CheckError):
        bench.switch_stress(nodes)
    with pytest.raises(bench.CheckError):
        bench.cascode_stress(nodes, np.full(5, 2.5), np.full(5, 2.2))
    with pytest.raises(bench.CheckError):
        bench.switch_stress(np.zeros((0, 6)))


def test_crossing_offsets_centred_and_high():
    time = np.linspace(0, 100e-12, 1001)
    ramp = np.clip((time - 40e-12) / 20e-12, 0, 1)
    rising = 2.2 + 0.3 * ramp
    falling = 2.5 - 0.3 * ramp
    assert bench.crossing_offsets(time, rising, falling, 2.5, 2.2) == pytest.approx([0.0], abs=1e-6)
    # the falling side leaves 10 ps late, so both sides are high when they cross
    late = 2.5 - 0.3 * np.clip((time - 50e-12) / 20e-12, 0, 1)
    offset = bench.crossing_offsets(time, rising, late, 2.5, 2.2)
    assert offset == pytest.approx([0.075], abs=1e-3)
    # the same skew with the sides swapped gives the same offset; a low crossing is negative
    assert bench.crossing_offsets(time, late, rising, 2.5, 2.2) == pytest.approx([0.075], abs=1e-3)
    early = 2.2 + 0.3 * np.clip((time - 50e-12) / 20e-12, 0, 1)
    assert bench.crossing_offsets(time, early, falling, 2.5, 2.2) == pytest.approx([-0.075], abs=1e-3)


def test_crossing_offsets_bad_input_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(bench.CheckError):
        bench.crossing_offsets(time, time, 1 - time, 0.2, 0.5)
    with pytest.raises(bench.CheckError):
        bench.crossing_offsets(time, time + 2, 1 - time, 1.0, 0.0)
    with pytest.raises(bench.CheckError):
        bench.crossing_offsets(time, np.full(11, np.nan), 1 - time, 1.0, 0.0)


def test_edge_delays_split_rising_and_falling():
    time = np.arange(0, 6e-9, 1e-12)
    clock = (np.sin(2 * np.pi * 0.5e9 * time) > 0).astype(float)
    # the wave follows the clock 100 ps late when rising and 300 ps late when falling
    wave = np.zeros_like(time)
    for k in range(3):
        wave[(time >= 2e-9 * k + 0.1e-9) & (time < 2e-9 * k + 1.3e-9)] = 1.0
    rise, fall = bench.edge_delays(time, clock, wave, 0.5, start=0.5e-9)
    assert np.allclose(rise, 0.1e-9, atol=2e-12) and rise.size == 2
    assert np.allclose(fall, 0.3e-9, atol=2e-12) and fall.size == 3
    swapped_rise, swapped_fall = bench.edge_delays(time, clock, 1 - wave, 0.5, start=0.5e-9)
    assert np.allclose(swapped_rise, 0.3e-9, atol=2e-12)
    assert np.allclose(swapped_fall, 0.1e-9, atol=2e-12)


def test_mos_count_sees_instances_with_parameters(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a b params: w=1u\nXM1 a b 0 0 sg13_lv_nmos w={w} l=0.13u\n"
                    "XM2 a b 1 1 sg13_lv_pmos w={w} l=0.13u\n.ends cell\n")
    tree = tmp_path / "tree.spice"
    tree.write_text("XA n1 n2 cell\nXB n1 n2 cell w=2u\nXM9 n1 n2 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    assert bench.mos_count({"cell": cell}, tree) == 5


def test_bench_runs_on_the_lane_sources():
    data = bench.words(3)
    text = "\n".join(bench.deck_lines(data, 1.2))
    assert text.count(" cmos_clock ") == 2 and text.count(" cml_clock ") == 1
    assert "Xpvcc vccp vcc package_path" in text and "Xpvdd vddp vdd package_path" in text
    assert "Xdecap vcc vdd 0 decoupling" in text
    assert "pulse(" not in text.lower()
    assert text.count(" cml_mux2 ") == 4
    assert "Vvdd vddp 0 0" in "\n".join(bench.deck_lines(data, 1.2, vdd_on=False))
    assert " cml_mux2 " not in "\n".join(bench.deck_lines(data, 1.2, load=False))


def test_load_clock_buffer_matches_the_cml_tree():
    tree = (Path(bench.ROOT) / "netlists" / "cml_tree.spice").read_text()
    line = next(row for row in tree.splitlines() if row.startswith("XCK1 "))
    assert line.split()[1:5] == bench.LOAD[0].split()[1:5]
