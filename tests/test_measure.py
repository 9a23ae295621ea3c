import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from enspex import measure, prbs, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count)


def nrz(levels, offsets, edge, ui=UI, start=0.0):
    """Piecewise-linear NRZ: UI k holds levels[k], and the edge into UI k is centred offsets[k] UI
    after its boundary and lasts edge UI."""
    time = [start - ui]
    value = [levels[0]]
    for k in range(1, len(levels)):
        centre = start + (k + offsets[k]) * ui
        time += [centre - edge * ui / 2, centre + edge * ui / 2]
        value += [levels[k - 1], levels[k]]
    time.append(start + (len(levels) + 1) * ui)
    value.append(levels[-1])
    return np.array(time), np.array(value)


# sample_bits

def test_sample_bits_reads_known_pattern():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 1])
    time, voltage = nrz(np.where(bits, 0.3, -0.3), np.zeros(len(bits)), 0.2)
    read = measure.sample_bits(time, voltage, UI, 0.5 * UI, 0.0, len(bits))
    assert read.tolist() == bits.tolist()
    doubled = measure.sample_bits(time, voltage, 2 * UI, 0.5 * UI, 0.0, 5)
    assert doubled.tolist() == bits[::2].tolist()


def test_sample_bits_interpolates_and_is_strict_at_zero():
    time = np.array([0.0, 1e-9])
    voltage = np.array([-1.0, 1.0])
    assert measure.sample_bits(time, voltage, 0.02e-9, 0.49e-9, 0.0, 2).tolist() == [0, 1]
    flat = np.array([0.0, 0.0, 1.0])
    assert measure.sample_bits(np.array([0, 1e-9, 2e-9]), flat, UI, 0.5e-9, 0.0, 1).tolist() == [0]
    assert measure.sample_bits(time, -voltage, 0.02e-9, 0.49e-9, 0.0, 2).tolist() == [1, 0]


@pytest.mark.parametrize("start, count", [(0.0, 11), (-0.2e-9, 3), (0.5e-9, 6), (np.nan, 2)])
def test_sample_bits_outside_record_fails(start, count):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.sample_bits(time, np.sin(time * 1e10), UI, 0.5 * UI, start, count)


def test_sample_bits_garbled_input_fails():
    time = np.linspace(0, 1e-9, 101)
    voltage = np.sin(time * 1e10)
    broken = voltage.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        measure.sample_bits(time, broken, UI, 0.5 * UI, 0.0, 5)
    with pytest.raises(ValueError):
        measure.sample_bits(time[::-1], voltage, UI, 0.5 * UI, 0.0, 5)
    with pytest.raises(ValueError):
        measure.sample_bits(time, voltage[:-1], UI, 0.5 * UI, 0.0, 5)
    with pytest.raises(ValueError):
        measure.sample_bits(time, voltage, 0.0, 0.5 * UI, 0.0, 5)


# compare_bits

def aligned(sent, first, latency, length):
    """A received stream that reads sent[first + j] at index latency + j, random elsewhere."""
    received = random_bits(length, 99)
    stop = min(length, latency + len(sent) - first)
    received[latency:stop] = sent[first:first + stop - latency]
    return received


def test_compare_bits_finds_latency_and_planted_errors_by_position():
    sent = random_bits(300, 1)
    received = aligned(sent, 40, 23, 200)
    for j in (10, 11, 100):
        received[23 + j] ^= 1
    check = measure.compare_bits(sent, received, 40, 128, 20)
    # sent indices 50, 51 and 140 sit at positions 2, 3 and 4
    assert check == measure.BitCheck(latency=23, errors=3, checked=128, by_position=(0, 0, 1, 1, 1, 0, 0, 0))


def test_compare_bits_checks_the_compared_bits_not_the_sent_length():
    sent = random_bits(300, 2)
    check = measure.compare_bits(sent, aligned(sent, 64, 50, 200), 64, 100, 50)
    assert (check.checked, check.errors) == (100, 0)
    assert sum(check.by_position) == 0


@pytest.mark.parametrize("latency", [12, 28])
def test_compare_bits_finds_the_edges_of_the_window(latency):
    sent = random_bits(300, 3)
    check = measure.compare_bits(sent, aligned(sent, 32, latency, 200), 32, 128, 20)
    assert (check.latency, check.errors) == (latency, 0)


@pytest.mark.parametrize("latency", [11, 29, 100])
def test_compare_bits_never_looks_past_the_window(latency):
    sent = random_bits(300, 4)
    check = measure.compare_bits(sent, aligned(sent, 32, latency, 250), 32, 128, 20)
    assert 12 <= check.latency <= 28
    assert check.errors > 40


def test_compare_bits_random_bits_read_about_half_wrong():
    # the best of 17 latencies on 128 random bits reads 54 wrong at the median
    errors = []
    for seed in range(20):
        sent, received = random_bits(300, 100 + seed), random_bits(250, 200 + seed)
        check = measure.compare_bits(sent, received, 64, 128, 53)
        assert check.checked == 128 and sum(check.by_position) == check.errors
        errors.append(check.errors)
    assert 40 <= min(errors) and max(errors) <= 64
    assert 48 <= np.median(errors) <= 58


def test_compare_bits_tie_takes_the_nearest_then_the_earlier():
    sent = np.tile([0, 1], 100)
    # every odd latency matches
    received = np.tile([1, 0], 100)
    assert measure.compare_bits(sent, received, 0, 64, 5, 2).latency == 5
    assert measure.compare_bits(sent, received, 0, 64, 4, 2).latency == 3
    assert measure.compare_bits(sent, received, 0, 64, 6, 3).latency == 5


def test_compare_bits_never_inverts():
    sent = random_bits(150, 6)
    check = measure.compare_bits(sent, 1 - sent, 0, 100, 0, 0)
    assert check.errors == check.checked == 100
    assert check.latency == 0


def test_compare_bits_positions_follow_the_sent_index():
    sent = random_bits(300, 7)
    received = aligned(sent, 35, 10, 200)
    # sent indices 39, 40 and 49 are at positions 7, 0 and 1
    received[10 + 4] ^= 1
    received[10 + 5] ^= 1
    received[10 + 14] ^= 1
    check = measure.compare_bits(sent, received, 35, 100, 10)
    assert check.by_position == (1, 1, 0, 0, 0, 0, 0, 1)


@pytest.mark.parametrize("sent, received, first, count, expected, span", [
    ([], [0, 1], 0, 1, 0, 0),
    ([0, 1], [], 0, 1, 0, 0),
    ([0, 2, 1], [0, 1, 1], 0, 3, 0, 0),
    ([0, 1, 1], [0, 1, -1], 0, 3, 0, 0),
    ([0, 1, 1], [0, 1, 1], 1, 3, 0, 0),
    ([0, 1, 1], [0, 1, 1], 0, 0, 0, 0),
    ([0, 1, 1], [0, 1, 1], -1, 2, 0, 0),
    ([0, 1, 1], [0, 1, 1], 0, 3, 1, 0),
    ([0, 1, 1], [0, 1, 1, 0, 1], 0, 3, 1, 2),
    ([0, 1, 1], [0, 1, 1, 0], 0, 3, 0, -1),
])
def test_compare_bits_bad_input_fails(sent, received, first, count, expected, span):
    with pytest.raises(ValueError):
        measure.compare_bits(np.array(sent), np.array(received), first, count, expected, span)


# eye

def eye_case(weak_side):
    """64 UIs at 0.2 V with one weak UI at 0.05 V on weak_side, so height 0.25 V. Edges last
    0.1 UI and cross zero 0.2 UI early or late, so the eye is open from 0.2 to 0.8 UI."""
    bits = random_bits(64, 7)
    bits[30:33] = [1 - weak_side, weak_side, 1 - weak_side]
    levels = np.where(bits, 0.2, -0.2)
    levels[31] = 0.05 if weak_side else -0.05
    offsets = np.zeros(len(bits))
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1] and k not in (31, 32)]
    offsets[changes] = np.where(np.arange(len(changes)) % 4 < 2, -0.2, 0.2)
    start = 3 * UI
    time, voltage = nrz(levels, offsets, 0.1, start=start)
    return time, voltage, bits, start


@pytest.mark.parametrize("weak_side", [1, 0])
def test_eye_known_height_and_width(weak_side):
    time, voltage, bits, start = eye_case(weak_side)
    result = measure.eye(time, voltage, UI, start, bits)
    assert result.height == pytest.approx(0.25, abs=1e-6)
    assert result.width_ui == pytest.approx(0.6, abs=1e-3)
    assert 0.25 * UI <= result.phase <= 0.75 * UI
    assert measure.sample_bits(time, voltage, UI, result.phase, start, len(bits)).tolist() == bits.tolist()


@pytest.mark.parametrize("skew", [0.45, -0.45, 0.2])
def test_eye_found_off_the_boundary(skew):
    time, voltage, bits, start = eye_case(1)
    result = measure.eye(time, voltage, UI, start + skew * UI, bits)
    assert result.height == pytest.approx(0.25, abs=1e-6)
    assert result.width_ui == pytest.approx(0.6, abs=1e-3)
    assert 0.25 * UI <= result.phase + skew * UI <= 0.75 * UI


def test_eye_scales_with_the_waveform():
    time, voltage, bits, start = eye_case(1)
    result = measure.eye(time, 2 * voltage, UI, start, bits)
    assert result.height == pytest.approx(0.5, abs=1e-6)
    assert result.width_ui == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("weak_side", [1, 0])
@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_eye_width_is_taken_at_zero(weak_side, shift):
    time, voltage, bits, start = eye_case(weak_side)
    result = measure.eye(time, voltage + shift, UI, start, bits)
    assert result.height == pytest.approx(0.25, abs=1e-6)
    # each end moves 0.25 UI per volt of shift (0.1 UI edges over 0.4 V)
    assert result.width_ui == pytest.approx(0.6 - 2 * 0.25 * abs(shift), abs=1e-3)


def test_eye_open_off_zero_has_no_width():
    time, voltage, bits, start = eye_case(1)
    result = measure.eye(time, voltage - 0.1, UI, start, bits)
    assert result.height == pytest.approx(0.25, abs=1e-6)
    assert result.width_ui == 0.0


def test_eye_closed_by_wrong_bits():
    time, voltage, bits, start = eye_case(1)
    inverted = measure.eye(time, voltage, UI, start, 1 - bits)
    assert inverted.height < -0.2 and inverted.width_ui == 0.0
    late = measure.eye(time, voltage, UI, start, np.roll(bits, 1))
    assert late.height < 0 and late.width_ui == 0.0


def test_eye_bad_input_fails():
    time, voltage, bits, start = eye_case(1)
    broken = voltage.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        measure.eye(time, broken, UI, start, bits)
    with pytest.raises(ValueError):
        measure.eye(time, voltage, UI, start, np.concatenate([bits, bits]))
    with pytest.raises(ValueError):
        measure.eye(time, voltage, UI, start, np.ones(10, dtype=int))
    with pytest.raises(ValueError):
        measure.eye(time, voltage, UI, start, bits[:0])
    with pytest.raises(ValueError):
        measure.eye(time, voltage, UI, start - 0.7 * UI, bits)



@pytest.mark.parametrize("weak_side", [1, 0])
@pytest.mark.parametrize("place", [62, 56])
def test_eye_counts_a_weak_bit_among_the_last_eight(weak_side, place):
    bits = random_bits(64, 7)
    bits[place - 1:place + 2] = [1 - weak_side, weak_side, 1 - weak_side]
    levels = np.where(bits, 0.2, -0.2)
    levels[place] = 0.05 if weak_side else -0.05
    time, voltage = nrz(levels, np.zeros(len(bits)), 0.1, start=3 * UI)
    result = measure.eye(time, voltage, UI, 3 * UI, bits)
    assert result.height == pytest.approx(0.25, abs=1e-6)
    # the weak UI's edges cross zero 0.03 UI inside it
    assert result.width_ui == pytest.approx(0.94, abs=1e-3)

# crossing_phase

@pytest.mark.parametrize("offset", [0.3, 0.0, 0.9])
def test_crossing_phase_known_offset(offset):
    bits = random_bits(40, 8)
    jitter = np.where(np.arange(40) % 2, 0.04, -0.04)
    time, voltage = nrz(np.where(bits, 0.2, -0.2), offset + jitter, 0.1, start=2 * UI)
    phase = measure.crossing_phase(time, voltage, UI, 2 * UI, 40 * UI)
    assert np.mod(phase / UI - offset + 0.5, 1.0) - 0.5 == pytest.approx(0.0, abs=0.02)
    assert 0 <= phase < UI


def test_crossing_phase_bad_input_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossing_phase(time, np.ones(11), UI, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.crossing_phase(time, np.sin(time * 1e10), UI, 0.5e-9, 0.2e-9)
    with pytest.raises(ValueError):
        measure.crossing_phase(time, np.sin(time * 1e10), UI, 0.0, 2e-9)


# energy_per_bit

def test_energy_of_constant_and_ramp_power():
    time = np.arange(0, 10.01e-9, 0.3e-9)
    constant = (np.full_like(time, 1.2), np.full_like(time, 10e-3))
    ramp = (np.full_like(time, 2.5), 2e-3 * time / 1e-9)
    rate = 10e9
    assert measure.energy_per_bit(time, [constant], rate, 2e-9, 7e-9) == pytest.approx(1.2e-12, rel=1e-9)
    assert measure.energy_per_bit(time, [ramp], rate, 2e-9, 6e-9) == pytest.approx(2.0e-12, rel=1e-9)
    assert measure.energy_per_bit(time, [constant, ramp], rate, 2e-9, 6e-9) == pytest.approx(3.2e-12, rel=1e-9)
    assert measure.energy_per_bit(time, [constant], 5e9, 2e-9, 7e-9) == pytest.approx(2.4e-12, rel=1e-9)


def test_energy_keeps_the_sign_of_the_current():
    time = np.linspace(0, 4e-9, 9)
    returned = (np.full_like(time, 1.2), np.full_like(time, -10e-3))
    assert measure.energy_per_bit(time, [returned], 10e9, 1e-9, 3e-9) == pytest.approx(-1.2e-12)


def test_energy_bad_input_fails():
    time = np.linspace(0, 4e-9, 9)
    good = (np.full_like(time, 1.2), np.full_like(time, 1e-3))
    broken = (good[0], good[1].copy())
    broken[1][3] = np.nan
    cases = [
        ([(good[0], good[1][:-1])], 1e-9, 3e-9),
        ([broken], 1e-9, 3e-9),
        ([good], 3e-9, 3e-9),
        ([good], 3e-9, 1e-9),
        ([good], 1e-9, 5e-9),
        ([], 1e-9, 3e-9),
    ]
    for supplies, start, stop in cases:
        with pytest.raises(ValueError):
            measure.energy_per_bit(time, supplies, 10e9, start, stop)


# npn_overstress

NPN_CASE = {"xq1", "xq2", "xq3", "xcell.xq1"}


def test_npn_overstress_reads_the_logged_case():
    text = (CASES / "npn_warn.log").read_text()
    assert measure.npn_overstress(text) == NPN_CASE
    assert measure.npn_overstress("Circuit: clean\nNo. of Data Rows : 62\n") == set()
    sweep = "Instance: q.xdut.xq7.qnpn13g2 Model: xdut.xq7:npn13g2_nx_vbic |Vce|=1.7 has exceeded Vce_max=1.6\n"
    assert measure.npn_overstress(sweep) == {"xdut.xq7"}


def test_npn_overstress_bad_input_fails():
    text = (CASES / "npn_warn.log").read_text()
    for bad in ("", "  \n", text + "Instance: q.xq9.qnpn13g2 has exceeded Vce_max\n"):
        with pytest.raises(ValueError):
            measure.npn_overstress(bad)
    with pytest.raises(ValueError):
        measure.npn_overstress(text, maxwarns=18)
    assert measure.npn_overstress(text, maxwarns=19) == NPN_CASE


def test_npn_overstress_on_a_fresh_ngspice_run(tmp_path):
    """The logged case is run again here, so that a change of ngspice's wording fails."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    body = (CASES / "npn_warn.sp").read_text().splitlines()
    deck = tmp_path / "npn_warn.sp"
    deck.write_text("\n".join([body[0], f".lib {models / 'cornerHBT.lib'} hbt_bcs", ".temp 0", *body[1:]]) + "\n")
    text = spice.run(deck)
    assert measure.npn_overstress(text, maxwarns=1000) == NPN_CASE



# kit_warnings

def test_kit_warnings_sort_the_logged_case_by_kind():
    deck = (CASES / "npn_warn.sp").read_text()
    found = measure.kit_warnings(deck, (CASES / "npn_warn.log").read_text())
    assert found == {"vbe": {"xq3"}, "vbc": set(), "vce": {"xq1", "xq2", "xcell.xq1"}}


def kit_line(name, kind, value, limit):
    return (f"Instance: q.{name}.qnpn13g2 Model: {name}:npn13g2_nx_vbic Time: 2e-09 "
            f"|{kind}|={value} has exceeded {kind}_max={limit}\n")


def test_kit_warnings_read_internal_vbc_lines():
    log = "Circuit: x\n" + kit_line("xdrv.xq4", "Vbc", 0.52, 0.5) + kit_line("xdrv.xq5", "Vce", 1.61, 1.6)
    found = measure.kit_warnings(".option warn=1 maxwarns=3\n", log)
    assert found == {"vbe": set(), "vbc": {"xdrv.xq4"}, "vce": {"xdrv.xq5"}}
    assert measure.kit_warnings(".options method=gear warn=1 maxwarns=3\n", "Circuit: clean\n") == \
        {"vbe": set(), "vbc": set(), "vce": set()}


@pytest.mark.parametrize("kind", ["Vbe", "Vbc", "Vce"])
def test_kit_warnings_fail_when_a_kind_reaches_maxwarns(kind):
    lines = "".join(kit_line(f"xq{index}", kind, 1.7, 1.6) for index in range(4))
    with pytest.raises(ValueError):
        measure.kit_warnings(".option warn=1 maxwarns=4\n", lines)
    assert len(measure.kit_warnings(".option warn=1 maxwarns=5\n", lines)[kind.lower()]) == 4
    # three of each kind stay below a maxwarns of four
    mixed = "".join(kit_line(f"xq{index}", other, 1.7, 1.6) for index in range(3) for other in ("Vbe", "Vbc", "Vce"))
    assert measure.kit_warnings(".option warn=1 maxwarns=4\n", mixed)[kind.lower()] == {"xq0", "xq1", "xq2"}


@pytest.mark.parametrize("deck", ["", ".option maxwarns=100\n", ".option warn=0 maxwarns=100\n",
                                  ".option warn=1\n", ".option warn=1 maxwarns=many\n",
                                  "* .option warn=1 maxwarns=100\n"])
def test_kit_warnings_fail_without_the_check(deck):
    with pytest.raises(ValueError):
        measure.kit_warnings(deck, "Circuit: clean\n")


def test_kit_warnings_fail_on_garbled_lines():
    deck = ".option warn=1 maxwarns=100\n"
    for bad in ("", "Instance: q.xq9.qnpn13g2 has exceeded Vce_max\n",
                kit_line("xq1", "Vce", 1.7, 1.6).replace("Vce_max", "Vbe_max"),
                kit_line("xq1", "Vce", 1.7, 1.6).replace("|Vce|", "|Vcs|")):
        with pytest.raises(ValueError):
            measure.kit_warnings(deck, bad)


# centre_drift and ripple

def lossy(bits, taps, ramp=0.0, count=None):
    """Samples of a linear channel with the given taps (cursor first) and a ramp over the bits."""
    signs = 2.0 * np.asarray(bits) - 1
    level = np.convolve(signs, taps)[:len(bits)]
    return level + ramp * np.arange(len(bits)) / (len(bits) - 1)


def samples_as_wave(level):
    time = UI * np.arange(-1, len(level) + 1)
    return time, np.r_[level[0], level, level[-1]]


@pytest.mark.parametrize("ramp", [0.008, -0.008, 0.0])
def test_centre_drift_of_a_ramp_through_a_lossy_channel(ramp):
    bits = prbs.unpack(prbs.halves(prbs.words64(2, 0x7F)), 32)[:128]
    level = lossy(bits, [0.15, 0.06, 0.03, -0.01, 0.005], ramp)
    time, voltage = samples_as_wave(level)
    assert measure.centre_drift(time, voltage, UI, 0.0, bits) == pytest.approx(ramp, abs=1e-9)


def test_centre_drift_ignores_where_the_long_runs_fall():
    # the halves' own centres differ by 20 mV here, from the runs alone
    bits = np.r_[np.tile([0, 1], 24), np.ones(8, int), np.tile([1, 0], 24), np.zeros(8, int), np.tile([0, 1], 16)]
    level = lossy(bits, [0.1, 0.05, 0.03, 0.02, 0.01])
    time, voltage = samples_as_wave(level)
    half = len(bits) // 2
    centres = [(level[:half][bits[:half] == 1].mean() + level[:half][bits[:half] == 0].mean()) / 2,
               (level[half:][bits[half:] == 1].mean() + level[half:][bits[half:] == 0].mean()) / 2]
    assert abs(centres[1] - centres[0]) > 0.005
    assert measure.centre_drift(time, voltage + 0.01, UI, 0.0, bits) == pytest.approx(0, abs=1e-9)


def test_centre_drift_bad_input_fails():
    time = np.linspace(0, 200 * UI, 2001)
    bits = random_bits(128, 3)
    with pytest.raises(ValueError):
        measure.centre_drift(time, np.zeros(2001), UI, 0.0, np.tile([0, 1], 64))
    with pytest.raises(ValueError):
        measure.centre_drift(time, np.zeros(2001), UI, 0.0, bits[:20])
    with pytest.raises(ValueError):
        measure.centre_drift(time, np.full(2001, np.nan), UI, 0.0, bits)
    with pytest.raises(ValueError):
        measure.centre_drift(time, np.zeros(2001), UI, 150 * UI, bits)


def test_ripple_inside_the_window_only():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.full(1001, 2.5)
    voltage[300] += 0.004
    voltage[600] -= 0.002
    voltage[50] += 0.1
    voltage[950] -= 0.1
    assert measure.ripple(time, voltage, 1e-9, 9e-9) == pytest.approx(0.006)
    assert measure.ripple(time, voltage, 0.0, 10e-9) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.ripple(time, voltage, 9e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.ripple(time, voltage, 1e-9, 11e-9)


# mos_overstress

def test_mos_overstress_any_pair_either_order():
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.5, 11)
    nodes = {"vdd": np.full_like(time, 1.2), "ramp": ramp, "mid": np.full_like(time, 0.6),
             "low": np.full_like(time, -0.2), "over": np.full_like(time, 1.33), "under": np.full_like(time, 1.31)}
    devices = [
        ("xm_ok", "vdd", "mid", "0", "vss"),
        ("xm_ramp", "ramp", "mid", "0", "vss"),
        ("xm_high_low", "vdd", "low", "mid", "mid"),
        ("xm_low_high", "low", "vdd", "mid", "mid"),
        ("xm_gate_bulk", "mid", "low", "mid", "vdd"),
        ("xm_over", "mid", "over", "0", "0"),
        ("xm_under", "mid", "under", "0", "0"),
    ]
    found = measure.mos_overstress(time, nodes, devices)
    assert found == ["xm_ramp", "xm_high_low", "xm_low_high", "xm_gate_bulk", "xm_over"]
    assert measure.mos_overstress(time, nodes, devices, limit=2.0) == []


def test_mos_overstress_catches_a_negative_swing():
    time = np.linspace(0, 1e-9, 5)
    nodes = {"neg": np.array([0, -0.5, -1.4, -0.5, 0])}
    assert measure.mos_overstress(time, nodes, [("xm1", "neg", "0", "0", "0")]) == ["xm1"]


def test_mos_overstress_bad_input_fails():
    time = np.linspace(0, 1e-9, 5)
    nodes = {"a": np.zeros(5)}
    with pytest.raises(ValueError):
        measure.mos_overstress(time, nodes, [("xm1", "a", "b", "0", "0")])
    with pytest.raises(ValueError):
        measure.mos_overstress(time, {"a": np.zeros(4)}, [("xm1", "a", "a", "0", "0")])
    with pytest.raises(ValueError):
        measure.mos_overstress(time, {"a": np.array([0, 1, np.nan, 0, 0])}, [("xm1", "a", "a", "0", "0")])
    with pytest.raises(ValueError):
        measure.mos_overstress(time, nodes, [("xm1", "a", "0", "0")])


# mos_devices

NETLIST = """* two levels
.global vdd
.subckt inv a y vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; pull-down
XMP y a vdd vdd sg13_lv_pmos w = 0.6u
+ l={0.13u * 1}
XQ1 y a vss vss npn13G2
.ends inv
.subckt pair in out vss
XI1 in mid vss inv
* second stage
XI2 mid
+ out vss inv
.ends
XTOP din dout 0 pair
XM9 dout din 0 0 sg13_lv_nmos w=1u l=0.13u
"""


def test_mos_devices_flattens_two_levels():
    assert measure.mos_devices(NETLIST) == [
        ("xtop.xi1.xmn", "xtop.mid", "din", "0", "0"),
        ("xtop.xi1.xmp", "xtop.mid", "din", "vdd", "vdd"),
        ("xtop.xi2.xmn", "dout", "xtop.mid", "0", "0"),
        ("xtop.xi2.xmp", "dout", "xtop.mid", "vdd", "vdd"),
        ("xm9", "dout", "din", "0", "0"),
    ]
    assert measure.mos_devices(NETLIST, models=["sg13_lv_pmos"]) == [
        ("xtop.xi1.xmp", "xtop.mid", "din", "vdd", "vdd"),
        ("xtop.xi2.xmp", "dout", "xtop.mid", "vdd", "vdd"),
    ]


def test_mos_devices_feed_the_stress_check():
    time = np.linspace(0, 1e-9, 3)
    nodes = {"din": np.array([0, 1.2, 0]), "dout": np.array([1.2, 0, 1.2]), "vdd": np.full(3, 1.2),
             "xtop.mid": np.array([1.2, 0, 1.45])}
    stressed = measure.mos_overstress(time, nodes, measure.mos_devices(NETLIST))
    assert stressed == ["xtop.xi1.xmn", "xtop.xi1.xmp", "xtop.xi2.xmn"]


@pytest.mark.parametrize("change", [
    ("XTOP din dout 0 pair", "XTOP din dout 0 pear"),
    ("XTOP din dout 0 pair", "XTOP din dout pair"),
    (".ends inv", ""),
    ("XM9 dout din 0 0 sg13_lv_nmos", "XM9 dout din 0 sg13_lv_nmos"),
])
def test_mos_devices_broken_netlist_fails(change):
    with pytest.raises(ValueError):
        measure.mos_devices(NETLIST.replace(*change))


# read_ngspice_raw

RAW_DECK = """* raw reader
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 2n
.control
run
write wave.raw v(a) v(b) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "raw.sp").write_text(RAW_DECK)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    subprocess.run(["ngspice", "-b", "raw.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "wave.raw"


def test_read_ngspice_raw_known_waveform(raw_file):
    names, data = measure.read_ngspice_raw(raw_file)
    assert names == ["time", "v(a)", "v(b)", "i(v1)"]
    time, a, b, current = data.T
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)
    assert np.interp(0.4e-9, time, a) == pytest.approx(0.4, abs=1e-6)
    assert a[-1] == pytest.approx(1.0)
    assert current == pytest.approx(-(a - b) / 1e3, abs=1e-9)
    assert np.interp(2e-9, time, b) == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-1), abs=2e-3)


def test_read_ngspice_raw_bad_files_fail(raw_file, tmp_path):
    data = raw_file.read_bytes()
    marker = data.index(b"Binary:\n")
    cases = {
        "short.raw": data[:-8],
        "header.raw": data[:marker],
        "complex.raw": data.replace(b"Flags: real", b"Flags: complex"),
        "count.raw": data.replace(b"No. Variables: 4", b"No. Variables: 5"),
        "ascii.raw": data[:marker] + b"Values:\n 0 0.0\n",
        "two_plots.raw": data + data,
    }
    for name, content in cases.items():
        path = tmp_path / name
        path.write_bytes(content)
        with pytest.raises(ValueError):
            measure.read_ngspice_raw(path)


# whole chain on a simulated waveform

def test_prbs_through_rc_on_ngspice(tmp_path):
    """PRBS7 at 10 Gb/s through a 33 ps RC pole. An isolated bit after a long run reaches
    A * (1 - 2 * exp(-UI / tau)) at the end of its UI, so the eye is 0.540 V high. Edges from a
    full level cross zero tau * ln(2) after the source edge, and the edge after an isolated bit
    crosses tau * ln(2 - 2 * exp(-UI / tau)) after it, which sets the width."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    bits = prbs.prbs7(140)
    amplitude, tau, delay = 0.3, UI / 3, 1e-9
    points = []
    for k, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        points += [f"{delay + k * UI + 1e-12:.6e} {level}", f"{delay + (k + 1) * UI:.6e} {level}"]
    deck = tmp_path / "rc.sp"
    deck.write_text("\n".join([
        "* prbs through rc", f"V1 a 0 pwl(0 0 {delay:.6e} 0 " + " ".join(points) + ")",
        "R1 a b 1k", f"C1 b 0 {tau / 1e3:.6e}", f".tran 1p {delay + len(bits) * UI:.6e}",
        ".control", "run", "write rc.raw v(b)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    names, data = measure.read_ngspice_raw(tmp_path / "rc.raw")
    time, voltage = data[:, 0], data[:, names.index("v(b)")]

    start = delay + 10 * UI
    start += measure.crossing_phase(time, voltage, UI, start, start + 120 * UI)
    result = measure.eye(time, voltage, UI, start, bits[10:130])
    assert result.height == pytest.approx(2 * amplitude * (1 - 2 * np.exp(-3)), rel=0.01)
    settled = 1 - 2 * np.exp(-3)
    assert result.width_ui == pytest.approx(1 - (np.log(2) - np.log(1 + settled)) / 3, abs=2e-3)
    received = measure.sample_bits(time, voltage, UI, result.phase, start - 5 * UI, 130)
    check = measure.compare_bits(bits, received, 10, 120, 5, 5)
    assert (check.latency, check.errors, check.checked) == (5, 0, 120)


# device table read-outs

def device_tables():
    spec = importlib.util.spec_from_file_location("device_tables", ROOT / "benches" / "device_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ft_read_out_of_a_single_pole():
    tables = device_tables()
    frequency = np.logspace(3, 13, 201)
    for beta, ft in ((800, 300e9), (200, 20e9)):
        h21 = np.abs(beta / (1 + 1j * frequency * beta / ft))
        assert tables.crossing_ft(frequency, h21) == pytest.approx(ft, rel=0.01)
        assert tables.unity_frequency(frequency, h21) == pytest.approx(ft, rel=0.01)
    with pytest.raises(spice.SimulationError):
        tables.crossing_ft(frequency, np.full_like(frequency, 50.0))


def test_peak_of_ft_against_current():
    tables = device_tables()
    current = np.logspace(-2, np.log10(4), 31)
    ft = 350 - 40 * (np.log(current) - np.log(2.5)) ** 2
    rows = np.zeros((31, 8))
    rows[:, 0], rows[:, 1], rows[:, 6] = 1.2, current, ft
    top, value = tables.peak(rows, 1.2)
    assert top == pytest.approx(2.5, rel=1e-6) and value == pytest.approx(350, rel=1e-9)
    rows[:, 6] = current
    with pytest.raises(spice.SimulationError):
        tables.peak(rows, 1.2)


# means over whole periods

def test_period_means_of_a_periodic_signal_are_flat():
    time = np.arange(0, 30e-9, 1e-12)
    voltage = 0.05 + 0.3 * np.sign(np.sin(2 * np.pi * time / 12.7e-9 + 0.3))
    means = measure.period_means(time, voltage, 100e-12, 1e-9, 127, 40)
    assert np.allclose(means, means[0], atol=1e-4)
    assert means[0] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("slope", [2e6, -2e6])
def test_period_means_follow_a_ramp(slope):
    # a ramp of 2 mV/ns averages to its value at the middle of each 12.7 ns period
    time = np.arange(0, 30e-9, 1e-12)
    means = measure.period_means(time, slope * time, 100e-12, 1e-9, 127, 30)
    middle = 1e-9 + 6.35e-9 + 100e-12 * np.arange(30)
    assert np.allclose(means, slope * middle, atol=1e-9)
    assert means[-1] - means[0] == pytest.approx(slope * 2.9e-9, rel=1e-6)


def test_period_means_exact_on_a_coarse_record():
    # a 3 ps grid that does not meet the window ends still gives the exact mean of a line
    time = np.arange(0, 20e-9, 3e-12)
    means = measure.period_means(time, 1e6 * time, 100e-12, 0.55e-9, 127, 2)
    assert means[0] == pytest.approx(1e6 * (0.55e-9 + 6.35e-9), rel=1e-9)


def test_period_means_need_the_whole_window():
    time = np.arange(0, 15e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.period_means(time, np.zeros_like(time), 100e-12, 1e-9, 127, 40)
    with pytest.raises(ValueError):
        measure.period_means(time, np.zeros_like(time), 100e-12, 1e-9, 0, 4)
    bad = np.zeros_like(time)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.period_means(time, bad, 100e-12, 0.1e-9, 127, 4)
