import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

from enspex import measure  # noqa: E402


def test_best_phase_centre_of_open_run():
    assert lane.best_phase([5, 0, 0, 0, 3, 7]) == 2
    assert lane.best_phase([5, 3, 0, 0, 0, 7]) == 3


def test_best_phase_longest_run_wins_either_order():
    assert lane.best_phase([0, 9, 0, 0, 0, 9, 0, 9]) == 3
    assert lane.best_phase([0, 0, 0, 9, 0, 9, 9, 9]) == 1


def test_best_phase_wraps_around_the_ui():
    # run 5, 6, 0, 1
    assert lane.best_phase([0, 0, 4, 4, 4, 0, 0]) == 6


def test_best_phase_fewest_not_zero():
    assert lane.best_phase([9, 2, 2, 5, 2]) == 1


def test_best_phase_empty():
    with pytest.raises(ValueError):
        lane.best_phase([])


def test_word_timing():
    assert lane.launch_time(1) == pytest.approx(2.6e-9)
    assert lane.launch_time(2) - lane.launch_time(1) == pytest.approx(3.2e-9)
    words = lane.lane_words(4)
    assert all(0 <= word < 2 ** 32 for word in words)
    assert "".join(map(str, lane.sent_bits(words)[:16])) == "1111111000000100"


# sources

STOP = lane.stop_time()
SOURCES_DECK = """* lane clock sources
.param vcc=2.5 vdd=1.2
.include {sources}
{lines}
.tran 0.5p {stop}
.control
run
write clocks.raw {vectors}
.endc
.end
"""


def crossings_of(times, wave, rising):
    sign = wave > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    index = index[wave[index + 1] > wave[index]] if rising else index[wave[index + 1] < wave[index]]
    return times[index] - wave[index] * (times[index + 1] - times[index]) / (wave[index + 1] - wave[index])


def clock_run(tmp_path, duty=0.5, jitter=0.0, stop=6e-9):
    """The bench's clock lines through the shared sources in ngspice, each clock's differential wave."""
    lines = lane.bench_lines(lane.lane_words(11), STOP, CONTROLS, duty=duty, jitter=jitter)
    kept = [line for line in lines if " cml_clock " in line or " cmos_clock " in line or line.startswith("Vc5jit")]
    kept += [f"R{pin} {pin} 0 1G" for pins in lane.CLOCK_PINS.values() for pin in pins]
    vectors = " ".join(f"v({pin})" for pins in lane.CLOCK_PINS.values() for pin in pins)
    deck = tmp_path / "clocks.sp"
    deck.write_text(SOURCES_DECK.format(sources=lane.SOURCES, lines="\n".join(kept), stop=stop, vectors=vectors))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    names, data = measure.read_ngspice_raw(tmp_path / "clocks.raw")
    names = [name.lower() for name in names]
    waves = {clock: data[:, names.index(f"v({true})")] - data[:, names.index(f"v({complement})")]
             for clock, (true, complement) in lane.CLOCK_PINS.items()}
    return data[:, 0], waves


def test_clocks_rise_on_the_edge_grid(tmp_path):
    times, waves = clock_run(tmp_path)
    for clock, frequency in lane.CMOS_CLOCKS + lane.CML_CLOCKS:
        period = 1 / frequency
        rises = crossings_of(times, waves[clock], True)
        falls = crossings_of(times, waves[clock], False)
        assert len(rises) >= 1
        assert np.allclose(((rises - lane.EDGE) / period + 0.25) % 1, 0.25, atol=1e-3), clock
        assert np.allclose(((falls - lane.EDGE) / period) % 1, 0.5, atol=1e-3), clock

    # CML sides 0.2 V about vcc - 0.35 V into an open pin, so 0.4 V differential at the crest
    assert np.max(waves["c5"]) == pytest.approx(0.4, rel=1e-3)
    # CMOS clocks rail to rail, 20 to 80% in 60 ps
    wave = waves["ck625"]
    around = (times > lane.EDGE - 0.2e-9) & (times < lane.EDGE + 0.2e-9)
    rise = np.interp(0.6 * 1.2, wave[around], times[around]) - np.interp(-0.6 * 1.2, wave[around], times[around])
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert np.max(wave) == pytest.approx(1.2, rel=1e-3)


def test_c5_duty_moves_its_falling_edges(tmp_path):
    times, waves = clock_run(tmp_path, duty=0.52)
    rises, falls = crossings_of(times, waves["c5"], True), crossings_of(times, waves["c5"], False)
    rises = rises[rises > 1e-9]
    high = falls[falls > rises[0]][:len(rises) - 1] - rises[:len(rises) - 1]
    assert np.allclose(high, 104e-12, atol=0.1e-12)
    # the other clocks stay at 50%
    rises, falls = crossings_of(times, waves["c2"], True), crossings_of(times, waves["c2"], False)
    assert np.allclose(falls[falls > rises[0]][:len(rises) - 1] - rises[:len(rises) - 1], 200e-12, atol=0.1e-12)


def test_c5_jitter_moves_each_crossing_by_its_draw(tmp_path):
    crossings = lane.clock_crossings(200e-12, STOP, jitter=3e-12)
    moved = crossings - lane.clock_crossings(200e-12, STOP)
    late = crossings > 2e-9
    assert np.std(moved[late]) == pytest.approx(3e-12, rel=0.15)
    assert np.all(moved[crossings <= lane.JITTER_FROM] == 0)
    assert np.array_equal(crossings, lane.clock_crossings(200e-12, STOP, jitter=3e-12))
    assert not np.array_equal(crossings, lane.clock_crossings(200e-12, STOP, jitter=3e-12, seed=1))

    # in ngspice, each crossing of the sine moves by about its draw (the delay's slope adds a little)
    times, waves = clock_run(tmp_path, jitter=3e-12, stop=8e-9)
    found = np.sort(np.r_[crossings_of(times, waves["c5"], True), crossings_of(times, waves["c5"], False)])
    nearest = crossings[np.argmin(np.abs(found[:, None] - crossings[None, :]), axis=1)]
    assert np.max(np.abs(found - nearest)) < 1.5e-12
    ideal = lane.EDGE + np.round((found - lane.EDGE) / 100e-12) * 100e-12
    assert np.std((found - ideal)[found > 2e-9]) == pytest.approx(3e-12, rel=0.25)
    assert np.max(np.abs(found - ideal)[found < lane.JITTER_FROM]) < 0.05e-12


CONTROLS = lane.control_levels(46, 45, (31, 30))


def test_control_levels_carry_each_code_lsb_first():
    levels = dict(CONTROLS)
    assert [levels[f"swing{bit}"] for bit in range(7)] == [0, 1, 1, 1, 0, 1, 0]
    assert [levels[f"rep{bit}"] for bit in range(7)] == [1, 0, 1, 1, 0, 1, 0]
    assert [levels[f"code_a{bit}"] for bit in range(5)] == [1, 1, 1, 1, 1]
    assert [levels[f"code_b{bit}"] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert (levels["en_a"], levels["en_b"], levels["one"], levels["cross"], levels["cmp_clk"]) == (1, 1, 1, 0, 0)
    pins = [pin for pin, _ in CONTROLS]
    assert pins == [port for port in lane.LANE_PORTS if port in levels]
    for codes in ((128, 0, (31, 31)), (0, -1, (31, 31)), (0, 0, (32, 0))):
        with pytest.raises(ValueError):
            lane.control_levels(*codes)


def test_emphasis_codes_from_the_table(tmp_path):
    assert lane.emphasis_codes(31) == (31, 31)
    table = tmp_path / "table.sv"
    table.write_text("5'd3: begin code_a = 5'd2; code_b = 5'd7; end\n5'd30: begin code_a = 5'd29; code_b = 5'd30; end\n")
    assert lane.emphasis_codes(3, table) == (2, 7)
    assert lane.emphasis_codes(30, table) == (29, 30)
    with pytest.raises(ValueError):
        lane.emphasis_codes(31, table)
    table.write_text("5'd3: begin code_a = 5'd2; code_b = 5'd7; end\n" * 2)
    with pytest.raises(ValueError):
        lane.emphasis_codes(3, table)


def test_bench_feeds_the_supplies_through_the_package_and_holds_the_controls():
    lines = lane.bench_lines(lane.lane_words(11), STOP, CONTROLS)
    for supply in ("vcc", "vdd"):
        assert f"V{supply} {supply}b 0 {{{supply}}}" in lines
        assert f"Xp{supply} {supply}b {supply} package_path" in lines
    assert "Vswing1 swing1 0 {1*vdd}" in lines and "Vswing0 swing0 0 {0*vdd}" in lines
    assert "Vcmp_clk cmp_clk 0 {0*vdd}" in lines
    assert not any(line.startswith("Vcmp_out") for line in lines)


def test_bench_clocks_are_the_shared_sources_only():
    lines = lane.bench_lines(lane.lane_words(11), STOP, CONTROLS)
    assert "Xc5 c5p c5n 0 cml_clock freq=5e+09 mid={vcc-0.35} amp=0.2 edge=2e-09 duty=0.5" in lines
    assert "Xck312 ck312 ck312b cmos_clock freq=3.125e+08 high={vdd} edge=2e-09 rise=6e-11" in lines
    assert sum(" cml_clock " in line for line in lines) == 3
    assert sum(" cmos_clock " in line for line in lines) == 2
    # no ideal clock of any kind
    assert not any(line.startswith(("B", "L")) or "PULSE" in line.upper() for line in lines)
    clocked = {line.split()[0] for line in lines if line.startswith("V") and "PWL" in line}
    assert clocked == {f"Vw{bit}" for bit in range(lane.WORD_BITS)}

    jittered = lane.bench_lines(lane.lane_words(11), STOP, CONTROLS, duty=0.52, jitter=3e-12)
    assert "Xc5 c5p c5n c5jit cml_clock freq=5e+09 mid={vcc-0.35} amp=0.2 edge=2e-09 duty=0.52" in jittered
    assert "Xc2 c2p c2n 0 cml_clock freq=2.5e+09 mid={vcc-0.35} amp=0.2 edge=2e-09 duty=0.5" in jittered
    assert sum(line.startswith("Vc5jit c5jit 0 PWL(") for line in jittered) == 1
    for duty, jitter in ((1.2, 0.0), (0.0, 0.0), (0.5, -1e-12), (float("nan"), 0.0), (0.5, float("nan"))):
        with pytest.raises(ValueError):
            lane.bench_lines(lane.lane_words(11), STOP, CONTROLS, duty=duty, jitter=jitter)


def test_input_pins_map_to_their_source_nodes():
    assert lane.INPUT_PINS["c5n"] == "xc5.ns" and lane.INPUT_PINS["ck312"] == "xck312.ps"
    assert lane.INPUT_PINS["w7"] == "w7s"
    assert sorted(lane.INPUT_PINS) == sorted(port for port in lane.LANE_PORTS
                                             if port[0] == "w" or port[:2] in ("ck", "c1", "c2", "c5"))
    assert "benches/sources.spice" in [str(path.relative_to(ROOT)) for path in lane.includes_of_project()
                                      if path.is_relative_to(ROOT)]


# netlist

NETLIST = """* two levels
.subckt inner a b vcc vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b mid vcc sg13_lv_pmos w=2u
+ l=0.13u
XQ1 a b mid vss npn13G2
.ends inner
.subckt lane_top {ports} params: k=1
Xone w0 w1 vcc vss inner
Xtwo w1 n2 vcc vss inner
.ends lane_top
""".replace("{ports}", " ".join(port if port != "0" else "vss" for port in lane.LANE_PORTS))


def test_lane_devices_map_ports_and_internal_nets(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST)
    devices = lane.lane_devices([path])
    assert ("xlane.xone.xm1", "w0", "w1", "0", "0") in devices
    assert ("xlane.xone.xm2", "w0", "w1", "xlane.xone.mid", "vcc") in devices
    assert ("xlane.xtwo.xm1", "w1", "xlane.n2", "0", "0") in devices
    assert len(devices) == 4


def test_lane_devices_broken_netlist_fails(tmp_path):
    path = tmp_path / "net.spice"
    for old, new in (("Xtwo w1 n2 vcc vss inner", "Xtwo w1 n2 vss inner"), (".ends lane_top", ""),
                     (".subckt lane_top", ".subckt other_top")):
        path.write_text(NETLIST.replace(old, new))
        with pytest.raises(ValueError):
            lane.lane_devices([path])


# analyse on a synthetic run

WORDS = lane.lane_words(int(STOP / lane.WORD) + 3)
BITS = lane.sent_bits(WORDS)
FIRST = lane.SETTLE_WORDS * lane.WORD_BITS
COMPARED = lane.CHECK_WORDS * lane.WORD_BITS
START = lane.launch_time(lane.SETTLE_WORDS)
# two bits past the expected latency, so the search has to find it
LATENCY = lane.EXPECTED_LATENCY_BITS + 2
DELAY = 37e-12
AMPLITUDE = 0.2
EDGE = 40e-12
# rising edges cross zero 10 ps late and falling edges 10 ps early, so every eye is 0.8 UI wide
SKEW = 10e-12
TIME = np.round(np.arange(0, STOP + 0.5e-12, 1e-12), 15)
DECK = ".option warn=1 maxwarns=10\n"


def far_end(levels, latency=LATENCY, delay=DELAY):
    """Piecewise-linear far-end voltage carrying levels[k] for bit k of the sent stream."""
    boundaries = START + (latency - FIRST) * lane.UI + delay + lane.UI * np.arange(len(levels))
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        before, after = levels[k - 1], levels[k]
        if before == after:
            continue
        shift = SKEW if after > before else -SKEW
        centre = boundaries[k] + shift
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [before, after]
    times.append(TIME[-1] + 1e-9)
    values.append(levels[-1])
    return np.interp(TIME, times, values)


def levels(weak=None, wrong=None):
    values = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    if weak is not None:
        values[FIRST + weak] = 0.05
    if wrong is not None:
        values[FIRST + wrong] = -values[FIRST + wrong]
    return values


def isolated_one(low, high):
    """A compared one between two zeros, with its index in [low, high)."""
    sent = BITS[FIRST:FIRST + COMPARED]
    for index in range(low, high):
        if sent[index] == 1 and sent[index - 1] == 0 and sent[index + 1] == 0:
            return index
    raise AssertionError("no isolated one")


def write_raw(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    header = ["Title: synthetic lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


# block currents in A, (vcc, vdd); they add up to the default supplies of run_case
BLOCK_CURRENTS = {"bias": (0.001, 0.001), "cmos": (0.0, 0.004), "cml": (0.004, 0.0), "pre": (0.002, 0.0),
                  "drv": (0.003, 0.0), "pad": (0.0, 0.0), "swing": (0.0, 0.0), "emph": (0.0, 0.0), "rep": (0.0, 0.0)}


def run_case(tmp_path, far, log="Circuit: synthetic\n", deck=DECK, devices=(), nodes=None, pads=None,
             supplies=(2.5, -0.01, 1.2, -0.005), rails=None, blocks=None):
    vcc, vcc_current, vdd, vdd_current = supplies
    flat = np.ones_like(TIME)
    nodes = dict(nodes or {})
    for probe, (vcc_block, vdd_block) in (BLOCK_CURRENTS if blocks is None else blocks).items():
        nodes[f"i(v.xlane.vvcc_{probe})"] = vcc_block * flat
        nodes[f"i(v.xlane.vvdd_{probe})"] = vdd_block * flat
    columns = {"time": TIME, "v(farp)": far / 2, "v(farn)": -far / 2}
    pads = far_end(levels(), latency=0, delay=0) * 2 if pads is None else pads
    columns.update({"v(padp)": pads / 2, "v(padn)": -pads / 2})
    columns.update({"v(vccb)": vcc * flat, "v(vddb)": vdd * flat, "i(vvcc)": vcc_current * flat,
                    "i(vvdd)": vdd_current * flat})
    rails = rails or {}
    columns["v(vcc)"] = rails.get("vcc", vcc * flat)
    columns["v(vdd)"] = rails.get("vdd", vdd * flat)
    for pin, source in lane.INPUT_PINS.items():
        columns[f"v({pin})"] = 0.9 * flat if pin == "c5p" else 0.5 * flat
        columns[f"v({source})"] = 1.0 * flat if pin == "c5p" else 0.5 * flat
    for name, values in (nodes or {}).items():
        columns[name if name.startswith("i(") else f"v({name})"] = values
    raw = tmp_path / "lane.raw"
    write_raw(raw, columns)
    return lane.analyse(raw, deck, log, WORDS, STOP, list(devices))


def test_analyse_clean_eye(tmp_path):
    figures = run_case(tmp_path, far_end(levels()))
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == COMPARED
    assert [figures[f"bit_errors_at_{position}"] for position in range(8)] == [0] * 8
    assert figures["bit_rate_gbps"] == 10
    assert figures["eye_height_mv"] == pytest.approx(400, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.005)
    # the far-end boundary is at 37 ps and the eye is flat from 67 to 107 ps, centred on 87 ps
    assert figures["latency_bits"] == LATENCY
    assert figures["expected_latency_bits"] == lane.EXPECTED_LATENCY_BITS
    assert figures["latency_ns"] == pytest.approx(LATENCY * 0.1 + 0.087, abs=1e-3)
    assert figures["far_centre_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["soa_devices"] == 0


def test_analyse_counts_the_compared_bits_not_the_sent_length(tmp_path):
    figures = run_case(tmp_path, far_end(levels()))
    assert len(BITS) != COMPARED
    assert figures["bits_checked"] == COMPARED


def test_expected_latency_is_the_stage_sum():
    assert lane.EXPECTED_LATENCY_BITS == 53
    assert lane.LATENCY_SPAN_BITS == 8


def slipped(streams, slots=1):
    """Levels with the given streams (bit positions modulo 8) arriving `slots` 1.25 GHz slots late."""
    values = levels()
    late = np.where(BITS == 1, AMPLITUDE, -AMPLITUDE)
    for index in range(8 * slots, len(values)):
        if index % 8 in streams:
            values[index] = late[index - 8 * slots]
    return values


@pytest.mark.parametrize("streams", [(3,), (0, 4, 6)])
def test_analyse_slipped_streams_read_as_errors_at_the_latency(tmp_path, streams):
    figures = run_case(tmp_path, far_end(slipped(streams)))
    index = np.arange(FIRST, FIRST + COMPARED)
    changed = BITS[index] != BITS[index - 8]
    expected = [int(np.count_nonzero(changed & (index % 8 == position))) if position in streams else 0
                for position in range(8)]
    assert figures["latency_bits"] == LATENCY
    assert [figures[f"bit_errors_at_{position}"] for position in range(8)] == expected
    assert figures["bit_errors"] == sum(expected) > 0
    assert figures["bits_checked"] == COMPARED


def test_analyse_all_streams_slipped_read_as_a_latency_one_slot_late(tmp_path):
    # a whole-lane slip is a pure latency, which latency_bits shows
    figures = run_case(tmp_path, far_end(slipped(range(8)), latency=lane.EXPECTED_LATENCY_BITS))
    assert figures["latency_bits"] == lane.EXPECTED_LATENCY_BITS + 8
    assert figures["bit_errors"] == 0


def test_analyse_falling_edge_fault_reads_at_the_positions_it_hits(tmp_path):
    # The 32:16 slices 2 and 13 change too late on their falling edges, so the 16:8 stage keeps a one
    # wherever their stream (word bits t and t + 16) falls. They feed positions 2 and 5.
    values = levels()
    hit = np.zeros(len(BITS), dtype=bool)
    for index in range(16, len(BITS)):
        if index % 32 in (2, 18, 13, 29) and BITS[index] == 0 and BITS[index - 16] == 1:
            hit[index] = True
    values[hit] = AMPLITUDE
    figures = run_case(tmp_path, far_end(values))
    compared = hit[FIRST:FIRST + COMPARED]
    position = np.arange(FIRST, FIRST + COMPARED) % 8
    expected = [int(np.count_nonzero(compared & (position == place))) for place in range(8)]
    assert expected[2] > 0 and expected[5] > 0
    assert [figures[f"bit_errors_at_{place}"] for place in range(8)] == expected
    assert figures["latency_bits"] == LATENCY
    assert figures["bit_errors"] == int(np.count_nonzero(compared))


def test_analyse_random_bits_read_about_half_wrong(tmp_path):
    values = np.where(np.random.default_rng(5).integers(0, 2, len(BITS)) == 1, AMPLITUDE, -AMPLITUDE)
    figures = run_case(tmp_path, far_end(values))
    assert figures["bits_checked"] == COMPARED
    assert 0.3 * COMPARED < figures["bit_errors"] < 0.6 * COMPARED
    assert abs(figures["latency_bits"] - lane.EXPECTED_LATENCY_BITS) <= lane.LATENCY_SPAN_BITS


def test_analyse_weak_bit_among_the_last_eight(tmp_path):
    weak = isolated_one(COMPARED - 8, COMPARED - 1)
    figures = run_case(tmp_path, far_end(levels(weak=weak)))
    # the weak one at 50 mV crosses zero 12 ps later on each edge than a full one
    assert figures["eye_height_mv"] == pytest.approx(250, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(0.56, abs=0.005)
    assert figures["bit_errors"] == 0


def test_analyse_planted_error_in_the_last_compared_bit(tmp_path):
    figures = run_case(tmp_path, far_end(levels(wrong=COMPARED - 1)))
    assert figures["bit_errors"] == 1
    assert figures["bits_checked"] == COMPARED
    assert figures["eye_height_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["eye_width_ui"] == 0


def test_analyse_reads_errors_at_the_eye_phase(tmp_path, monkeypatch):
    # bit 70 reads wrong only from 58.5 to 61.5 ps, between two steps of the coarse scan, and an
    # eye placed there reads it at 60 ps
    far = far_end(levels())
    boundary = START + LATENCY * lane.UI + DELAY + 70 * lane.UI
    dip = (TIME > boundary + 21.5e-12) & (TIME < boundary + 24.5e-12)
    far[dip] = -far[dip]
    true_eye = measure.eye

    def eye_at_the_dip(*args, **kwargs):
        found = true_eye(*args, **kwargs)
        return measure.Eye(found.height, found.width_ui, 60e-12 - (82.5e-12 - lane.UI / 2))

    monkeypatch.setattr(lane.measure, "eye", eye_at_the_dip)
    figures = run_case(tmp_path, far)
    assert figures["bit_errors"] == 1


def test_analyse_takes_the_eye_at_the_far_end(tmp_path):
    # near-end pads with a larger, undelayed eye
    figures = run_case(tmp_path, far_end(levels()), pads=far_end(levels(), latency=0, delay=0) * 3)
    assert figures["eye_height_mv"] == pytest.approx(400, abs=0.5)


@pytest.mark.parametrize("offset", [-8, 8])
def test_analyse_finds_the_edges_of_the_window(tmp_path, offset):
    latency = lane.EXPECTED_LATENCY_BITS + offset
    figures = run_case(tmp_path, far_end(levels(), latency=latency))
    assert (figures["latency_bits"], figures["bit_errors"]) == (latency, 0)
    assert figures["latency_ns"] == pytest.approx(latency * 0.1 + 0.087, abs=1e-3)


@pytest.mark.parametrize("offset", [-9, 9, 20])
def test_analyse_never_aligns_outside_the_window(tmp_path, offset):
    figures = run_case(tmp_path, far_end(levels(), latency=lane.EXPECTED_LATENCY_BITS + offset))
    assert abs(figures["latency_bits"] - lane.EXPECTED_LATENCY_BITS) <= lane.LATENCY_SPAN_BITS
    assert figures["bit_errors"] > 0.25 * COMPARED


def test_analyse_energy_from_known_currents(tmp_path):
    # 2.5 V at 10 mA and 1.2 V at 5 mA is 31 mW; c5p takes 2 mA at 0.9 V, 1.8 mW
    figures = run_case(tmp_path, far_end(levels()))
    assert figures["energy_pj_per_bit"] == pytest.approx(3.28, rel=1e-9)
    assert figures["input_pin_energy_pj_per_bit"] == pytest.approx(0.18, rel=1e-9)
    # a supply that takes power back lowers the energy
    figures = run_case(tmp_path, far_end(levels()), supplies=(2.5, 0.01, 1.2, -0.005))
    assert figures["energy_pj_per_bit"] == pytest.approx(-1.72, rel=1e-9)


def test_analyse_energy_by_block(tmp_path):
    figures = run_case(tmp_path, far_end(levels()))
    expected = {"bias_gen": 0.37, "cmos_tree": 0.48, "cml_tree": 1.0, "tx_predriver": 0.5, "tx_driver": 0.75,
                "tx_pad": 0.0, "supply_path": 0.0}
    for block, value in expected.items():
        assert figures[f"energy_{block}_pj_per_bit"] == pytest.approx(value, abs=1e-9)

    # 0.2 V less at the chip's vcc rail leaves 2 mW, 0.2 pJ/bit, in the supply path
    vcc = np.full_like(TIME, 2.3)
    figures = run_case(tmp_path, far_end(levels()), rails={"vcc": vcc})
    assert figures["energy_tx_driver_pj_per_bit"] == pytest.approx(0.69, abs=1e-9)
    assert figures["energy_supply_path_pj_per_bit"] == pytest.approx(0.2, abs=1e-9)

    # a block that returns current lowers its own figure and raises the remainder
    returning = dict(BLOCK_CURRENTS, pad=(-0.001, 0.0))
    figures = run_case(tmp_path, far_end(levels()), blocks=returning)
    assert figures["energy_tx_pad_pj_per_bit"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["energy_supply_path_pj_per_bit"] == pytest.approx(0.25, abs=1e-9)


def test_analyse_fails_without_a_block_probe(tmp_path):
    partial = {probe: currents for probe, currents in BLOCK_CURRENTS.items() if probe != "drv"}
    with pytest.raises(Exception):
        run_case(tmp_path, far_end(levels()), blocks=partial)


def test_lane_top_feeds_every_block_through_its_probes():
    lines = measure.spice_lines((ROOT / "netlists" / "lane_top.spice").read_text())
    probes = {tokens[0].lower(): tokens[1:] for tokens in (line.split() for line in lines) if tokens[0][0] in "vV"}
    for probe in lane.BLOCK_PROBES.values():
        for supply in ("vcc", "vdd"):
            assert probes[f"v{supply}_{probe}"] == [supply, f"{supply}_{probe}", "0"]
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    for block, probe in lane.BLOCK_PROBES.items():
        users = [tokens for tokens in instances if measure.positional(tokens)[-1] == block]
        assert users
        for tokens in users:
            assert f"vcc_{probe}" in tokens and f"vdd_{probe}" in tokens
            assert "vcc" not in tokens and "vdd" not in tokens
    assert sorted(lane.probe_names()) == sorted(f"v.xlane.v{supply}_{probe}" for probe in lane.BLOCK_PROBES.values()
                                                for supply in ("vcc", "vdd"))


def test_analyse_supply_ripple_inside_the_compared_window(tmp_path):
    vcc = np.full_like(TIME, 2.5)
    vcc[np.searchsorted(TIME, START + 3e-9)] += 0.004
    vcc[np.searchsorted(TIME, START + 9e-9)] -= 0.001
    vcc[np.searchsorted(TIME, 1e-9)] += 0.05
    vdd = np.full_like(TIME, 1.2)
    vdd[np.searchsorted(TIME, START + 5e-9)] -= 0.003
    vdd[np.searchsorted(TIME, START + lane.CHECK_WORDS * lane.WORD + 1e-9)] += 0.05
    figures = run_case(tmp_path, far_end(levels()), rails={"vcc": vcc, "vdd": vdd})
    assert figures["vcc_ripple_mv"] == pytest.approx(5, abs=1e-6)
    assert figures["vdd_ripple_mv"] == pytest.approx(3, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_analyse_far_end_drift(tmp_path, sign):
    # 8 mV over 128 UI moves the centre 7.94 mV from the first compared bit to the last
    ramp = sign * 0.008 * np.clip((TIME - START) / (lane.CHECK_WORDS * lane.WORD), 0, None)
    figures = run_case(tmp_path, far_end(levels()) + ramp)
    assert figures["far_centre_drift_mv"] == pytest.approx(sign * 8 * 127 / 128, abs=0.01)
    # the period means move with the ramp over the stretch of window starts
    assert figures["far_mean_window_ns"] > 3
    assert figures["far_mean_span_mv"] == pytest.approx(8 / 12.8 * figures["far_mean_window_ns"], rel=1e-3)


def test_analyse_far_mean_settled_on_a_periodic_stream(tmp_path):
    figures = run_case(tmp_path, far_end(levels()))
    assert figures["far_mean_span_mv"] == pytest.approx(0, abs=0.01)
    # a step of 10 mV halfway along the window starts shows up in full
    far = far_end(levels())
    # a step of 10 mV where the first window ends moves the means by 10 mV over each period of starts
    first_sample = START + LATENCY * lane.UI + 82.5e-12
    step = first_sample - lane.WORD + 12.7e-9
    figures = run_case(tmp_path, far + 0.01 * (TIME > step))
    assert figures["far_mean_span_mv"] == pytest.approx(10 * figures["far_mean_window_ns"] / 12.7, rel=0.02)


def warning(name, kind, value, limit):
    return (f"Instance: q.{name}.qnpn13g2 Model: {name}:npn13g2_nx_vbic Time: 1e-09 "
            f"|{kind}|={value} has exceeded {kind}_max={limit}\n")


def test_analyse_counts_every_kind_of_overstress(tmp_path):
    log = ("Circuit: synthetic\n" + warning("xlane.xdrv.xq1", "Vce", 1.62, 1.6)
           + warning("xlane.xdrv.xq1", "Vce", 1.63, 1.6) + warning("xlane.xdrv.xq2", "Vbe", 1.7, 1.6)
           + warning("xlane.xdrv.xq3", "Vbc", 0.6, 0.5))
    stressed = np.where(TIME > 10e-9, 1.4, 0.3)
    devices = [("xlane.xm1", "n1", "n2", "0", "0"), ("xlane.xm2", "n2", "n2", "0", "0")]
    nodes = {"n1": stressed, "n2": np.full_like(TIME, 0.2)}
    figures = run_case(tmp_path, far_end(levels()), log=log, devices=devices, nodes=nodes)
    assert figures["npn_overstressed"] == 3
    assert figures["mos_overstressed"] == 1
    assert figures["soa_devices"] == 4
    assert figures["lv_devices"] == 2


def test_analyse_counts_a_lone_vbc_warning(tmp_path):
    figures = run_case(tmp_path, far_end(levels()), log=warning("xlane.xdrv.xq3", "Vbc", 0.6, 0.5))
    assert figures["soa_devices"] == 1


def test_analyse_fails_without_the_check_or_at_maxwarns(tmp_path):
    far = far_end(levels())
    with pytest.raises(ValueError):
        run_case(tmp_path, far, deck=".option maxwarns=10\n")
    with pytest.raises(ValueError):
        run_case(tmp_path, far, deck=".option warn=1\n")
    full = "".join(warning(f"xlane.xq{index}", "Vce", 1.7, 1.6) for index in range(10))
    with pytest.raises(ValueError):
        run_case(tmp_path, far, log=full)
    assert run_case(tmp_path, far, log=full[:full.rindex("Instance")])["soa_devices"] == 9


def test_analyse_short_or_garbled_run_fails(tmp_path):
    far = far_end(levels())
    raw = tmp_path / "lane.raw"
    write_raw(raw, {"time": TIME[:1000], "v(farp)": far[:1000] / 2, "v(farn)": -far[:1000] / 2})
    with pytest.raises(Exception):
        lane.analyse(raw, DECK, "Circuit: x\n", WORDS, STOP, [])
    write_raw(raw, {"time": TIME, "v(farp)": far / 2})
    with pytest.raises(Exception):
        lane.analyse(raw, DECK, "Circuit: x\n", WORDS, STOP, [])
    with pytest.raises(ValueError):
        run_case(tmp_path, far, log="")


# model comparison

def test_fit_takes_the_compared_bits(monkeypatch, tmp_path):
    seen = {}

    def characterise(header, cells, folder, bias):
        seen.update(header=header, cells=cells, folder=folder, bias=bias)
        return "fitted", {"buffer_model_error_pct": 2.5}, None

    def lane_eye(fitted, bits, first, count):
        seen.update(fitted=fitted, bits=list(bits), first=first, count=count)
        return 210.0

    monkeypatch.setattr(lane.model_bench, "characterise", characterise)
    monkeypatch.setattr(lane.model_bench, "lane_eye", lane_eye)
    bias = lane.decks.Bias(47, 46, 31, 30)
    figures = lane.fit("h", "n", tmp_path, bias)
    assert (seen["header"], seen["cells"], seen["folder"], seen["fitted"]) == ("h", "n", tmp_path, "fitted")
    assert seen["bias"] == bias
    assert seen["bits"] == list(BITS)
    assert (seen["first"], seen["count"]) == (FIRST, COMPARED)
    assert figures == {"buffer_model_error_pct": 2.5, "model_eye_height_mv": 210.0}


FIT_BIAS = lane.decks.Bias(47, 46, 31, 30)


def fit_figures(**figures):
    return {**FIT_BIAS.as_dict(), **figures}


def test_comparison_against_the_transistor_eye():
    figures = lane.comparison(fit_figures(model_eye_height_mv=220.0, serial_model_error_pct=1.0), 200.0, FIT_BIAS)
    assert figures["model_eye_error_pct"] == pytest.approx(10.0)
    assert figures["serial_model_error_pct"] == 1.0
    assert lane.comparison(fit_figures(model_eye_height_mv=180.0), 240.0, FIT_BIAS)["model_eye_error_pct"] == \
        pytest.approx(25.0)
    with pytest.raises(KeyError):
        lane.comparison(fit_figures(), 200.0, FIT_BIAS)


@pytest.mark.parametrize("name", sorted(FIT_BIAS.as_dict()))
def test_comparison_refuses_a_fit_at_other_codes(name):
    figures = fit_figures(model_eye_height_mv=220.0)
    figures[name] += 1
    with pytest.raises(ValueError):
        lane.comparison(figures, 200.0, FIT_BIAS)
    del figures[name]
    with pytest.raises(ValueError):
        lane.comparison(figures, 200.0, FIT_BIAS)


def test_fit_command_carries_the_lane_codes(tmp_path):
    command = lane.fit_command(tmp_path, FIT_BIAS)
    assert command[1:] == [str(Path(lane.__file__).resolve()), "fit", str(tmp_path), "47", "46", "31", "30"]


BUSY = "import sys\ntotal = 0\nfor step in range(int(sys.argv[1])):\n    total += step\nsys.exit(int(sys.argv[2]))\n"


def busy_command(tmp_path, steps, code=0):
    script = tmp_path / "busy.py"
    script.write_text(BUSY)
    return [sys.executable, str(script), str(steps), str(code)]


def busy_work(steps):
    total = 0
    for step in range(steps):
        total += step
    return total


def test_beside_splits_the_cpu_between_the_two_processes(tmp_path):
    # One side runs at least thirty times the loop of the other. The ratio is wide because each
    # figure also holds a process start (about 0.1 CPU-s seen in CI).
    result, own, other = lane.beside(busy_command(tmp_path, 30_000_000), tmp_path / "fit.log",
                                     lambda: busy_work(1_000_000))
    assert result == sum(range(1_000_000))
    assert other > 3 * own > 0

    result, own, other = lane.beside(busy_command(tmp_path, 100_000), tmp_path / "fit.log",
                                     lambda: busy_work(30_000_000))
    assert own > 3 * other > 0


def test_beside_fails_when_the_second_process_fails(tmp_path):
    with pytest.raises(lane.spice.SimulationError):
        lane.beside(busy_command(tmp_path, 1000, code=1), tmp_path / "fit.log", lambda: 0)


def test_beside_stops_the_second_process_when_the_work_fails(tmp_path):
    started = []

    def work():
        started.append(True)
        raise ValueError("transient failed")

    log = tmp_path / "fit.log"
    with pytest.raises(ValueError):
        lane.beside([sys.executable, "-c", "import time\nfor _ in range(600): time.sleep(0.1)"], log, work)
    assert started


def test_fit_process_fails_without_its_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lane.fit_main(tmp_path, ["47", "46", "31", "30"]) == 1
    assert not (tmp_path / lane.FIT_FIGURES).exists()


@pytest.mark.parametrize("codes", [[], ["47", "46", "31"], ["47", "46", "31", "30", "1"], ["47", "x", "31", "30"],
                                   ["128", "46", "31", "30"], ["47", "46", "32", "30"], ["47", "46", "31", "-1"]])
def test_fit_process_fails_on_garbled_codes(tmp_path, monkeypatch, codes):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setattr(lane, "fit", lambda header, cells, folder, bias: {"model_eye_height_mv": 200.0})
    assert lane.fit_main(tmp_path, codes) == 1
    assert not (tmp_path / lane.FIT_FIGURES).exists()
    assert lane.fit_main(tmp_path, ["47", "46", "31", "30"]) == 0
    assert (tmp_path / lane.FIT_FIGURES).exists()


@pytest.mark.parametrize("model_mv, transistor_mv, error", [(220.0, 200.0, 10.0), (180.0, 200.0, 10.0),
                                                            (400.0, 200.0, 100.0), (200.0, 400.0, 50.0)])
def test_model_eye_error_figure(model_mv, transistor_mv, error):
    assert lane.model_bench.model.eye_error_pct(model_mv, transistor_mv) == pytest.approx(error)


def test_model_eye_error_needs_both_eyes():
    for model_mv, transistor_mv in ((float("nan"), 200.0), (200.0, float("nan")), (200.0, 0.0), (200.0, -5.0)):
        with pytest.raises(lane.ModelError):
            lane.model_bench.model.eye_error_pct(model_mv, transistor_mv)


# nodesets that KLU can take

def test_source_nodes_bench_and_lane_top():
    bench = ["Vvcc vccb 0 {vcc}", "Rvcc vccb vcc 0.2", "Vfdd vddf 0 {vdd}", "Iref 0 iref 50u"]
    top = ".subckt lane_top a vcc\nVvcc_cml vcc vcc_cml 0\nR1 a vcc_cml 1k\n.ends\n"
    assert lane.source_nodes(bench, top) == {"vccb", "vddf", "xlane.vcc", "xlane.vcc_cml"}


def test_settable_drops_held_and_resistor_only_nodes():
    state = {"vddf": 1.14, "xlane.xdrv.top2": 2.2, "xlane.xdrv.stage2p": 2.0,
             "xlane.xdrv.emit2": 1.1, "farp": 1.2}
    resistive = {"xlane.xdrv.top2", "xlane.xdrv.stage2p"}
    active = {"xlane.xdrv.stage2p", "xlane.xdrv.emit2"}
    kept = lane.settable(state, resistive, active, {"vddf"})
    assert kept == {"xlane.xdrv.stage2p": 2.0, "xlane.xdrv.emit2": 1.1, "farp": 1.2}


def test_rppd_terminals_from_the_netlist():
    text = (".subckt cell a b vss\nXR1 a mid vss rppd w=1u l=2u\nXR2 mid b vss rppd w=1u l=2u\n"
            "XQ1 b a vss vss npn13G2\n.ends\nXlane a b 0 cell\n")
    resistive = {net for device in measure.mos_devices(text, ("rppd",), 3) for net in device[1:3]}
    assert resistive == {"a", "xlane.mid", "b"}
    with pytest.raises(ValueError):
        measure.mos_devices(text, ("rppd",), 4)


# deck options

def test_lane_deck_goes_straight_to_gmin_stepping_under_klu(tmp_path):
    deck = lane.write_deck(tmp_path / "lane.sp", "h.spice", "c.spice", [], ["R1 a 0 1"], ".tran 1p 1n",
                           start=[".nodeset v(a)=0"], solver=lane.LANE_OPTIONS)
    options = [line.split()[1:] for line in deck.read_text().splitlines() if line.startswith(".option")]
    assert len(options) == 1 and {"klu", "noopiter"} <= set(options[0])
    start = lane.write_deck(tmp_path / "start.sp", "h.spice", "c.spice", [], ["R1 a 0 1"], ".op")
    assert "noopiter" not in start.read_text() and "klu" not in start.read_text()
