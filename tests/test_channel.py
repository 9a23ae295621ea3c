"""Tests of the channel measurements and of the channel generator."""
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from enspex import channel, spice

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12
GRID = np.arange(0, 6e-9, STEP)
FREQUENCY = np.arange(1, 4001) * 10e6
TAU = 20e-12
DELAY = 1e-9


def ramp_response(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def rc_pulse(time, start, width, edge, amplitude, tau, delay=0.0):
    """RC low-pass response to the trapezoid, from its four ramps."""
    time = time - delay
    return amplitude / edge * (ramp_response(time - start, tau) - ramp_response(time - start - edge, tau)
                               - ramp_response(time - start - width, tau)
                               + ramp_response(time - start - width - edge, tau))


def rc_s21(tau, delay=0.0, gain=1.0):
    omega = 2 * math.pi * FREQUENCY
    return gain * np.exp(-1j * omega * delay) / (1 + 1j * omega * tau)


# 25 ps edges keep the source's spectrum small above the 40 GHz end of the grid,
# so the transform's own error (0.4%) stays well under a one-sample shift (3%).
def source():
    return channel.trapezoid(GRID, 95e-12, 100e-12, 25e-12, 1.0)


def expected(tau=TAU, delay=DELAY, gain=1.0):
    return gain * rc_pulse(GRID, 95e-12, 100e-12, 25e-12, 1.0, tau, delay)


def transform(s21):
    return channel.response_from_s21(FREQUENCY, s21, STEP, source())


# Known answers
def test_trapezoid_width_between_half_points():
    pulse = channel.trapezoid(GRID, 95e-12, 100e-12, 10e-12, 2.0)
    peak = np.argmax(pulse)
    rise = np.interp(1.0, pulse[:peak + 1], GRID[:peak + 1])
    fall = np.interp(-1.0, -pulse[peak:], GRID[peak:])
    assert pulse.max() == pytest.approx(2.0)
    assert rise == pytest.approx(100e-12, abs=1e-15)
    assert fall == pytest.approx(200e-12, abs=1e-15)


def test_rc_with_delay_matches_analytic():
    assert channel.pulse_error_pct(expected(), transform(rc_s21(TAU, DELAY))) < 1.0


def test_rc_without_delay_matches_analytic():
    assert channel.pulse_error_pct(expected(delay=0.0), transform(rc_s21(TAU))) < 1.0


@pytest.mark.parametrize("shift", [-1, 1])
def test_one_sample_of_delay_is_seen(shift):
    wrong = np.roll(expected(), shift)
    assert channel.pulse_error_pct(wrong, transform(rc_s21(TAU, DELAY))) > 2.0


def test_delay_of_one_sample_in_s21_is_seen():
    assert channel.pulse_error_pct(expected(), transform(rc_s21(TAU, DELAY + STEP))) > 2.0


def test_conjugate_s21_is_seen():
    assert channel.pulse_error_pct(expected(), transform(np.conj(rc_s21(TAU, DELAY)))) > 50


def test_double_time_constant_is_seen():
    assert channel.pulse_error_pct(expected(), transform(rc_s21(2 * TAU, DELAY))) > 10


def test_gain_follows_s21():
    half = transform(rc_s21(TAU, DELAY, gain=0.5))
    assert channel.pulse_error_pct(expected(gain=0.5), half) < 1.0
    assert channel.pulse_error_pct(expected(), half) > 40


def test_sign_follows_s21():
    assert channel.pulse_error_pct(expected(gain=-1.0), transform(rc_s21(TAU, DELAY, gain=-1.0))) < 1.0


def test_loss_is_positive_db_at_the_exact_point():
    frequency = np.array([4.99e9, 5e9, 5.01e9])
    s21 = np.array([0.5, 0.1j, 0.01])
    assert channel.loss_db(frequency, s21, 5e9) == pytest.approx(20.0)
    assert channel.loss_db(frequency[::-1].copy(), s21[::-1].copy(), 5e9) == pytest.approx(20.0)


def test_loss_needs_the_point_on_the_grid():
    with pytest.raises(channel.ChannelError):
        channel.loss_db(np.array([4e9, 6e9]), np.array([0.2, 0.1]), 5e9)


# Worst point, both orders
@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_worst_point_is_the_larger_deviation(first, second):
    measured = np.zeros(100)
    measured[50] = 1.0
    reference = measured.copy()
    reference[20] += first
    reference[80] += second
    assert channel.pulse_error_pct(measured, reference) == pytest.approx(5.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_is_the_largest_magnitude(sign):
    measured = np.zeros(100)
    measured[30] = 0.5 * sign
    measured[60] = -2.0 * sign
    reference = measured.copy()
    reference[10] = 0.1
    assert channel.pulse_error_pct(measured, reference) == pytest.approx(5.0)


# Missing and garbled input
def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_ac_table_reads(tmp_path):
    frequency, s21 = channel.read_ac(write(tmp_path, "1e7 0.5 -0.25\n2e7 0.4 -0.3\n"))
    assert frequency.tolist() == [1e7, 2e7]
    assert s21[0] == 0.5 - 0.25j


@pytest.mark.parametrize("text", [
    "",
    "1e7 0.5\n2e7 0.4\n",
    "1e7 0.5 nan\n2e7 0.4 0.1\n",
    "2e7 0.5 0.1\n1e7 0.4 0.1\n",
    "1e7 0.5 0.1\n",
    "1e7 0.5 abc\n2e7 0.4 0.1\n",
])
def test_garbled_ac_table_fails(tmp_path, text):
    with pytest.raises(channel.ChannelError):
        channel.read_ac(write(tmp_path, text))


@pytest.mark.parametrize("text", ["", "0 0 0\n1e-12 1 0\n", "0 inf\n1e-12 1\n", "0 0\n0 1\n"])
def test_garbled_tran_table_fails(tmp_path, text):
    with pytest.raises(channel.ChannelError):
        channel.read_tran(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_ac(tmp_path / "absent.txt")


def test_grid_off_the_harmonics_fails():
    frequency = FREQUENCY * 1.0
    frequency[100] += 1e6
    with pytest.raises(channel.ChannelError):
        channel.response_from_s21(frequency, rc_s21(TAU), STEP, source())


def test_s21_with_nan_fails():
    s21 = rc_s21(TAU)
    s21[7] = np.nan
    with pytest.raises(channel.ChannelError):
        channel.response_from_s21(FREQUENCY, s21, STEP, source())


def test_step_that_does_not_divide_the_period_fails():
    with pytest.raises(channel.ChannelError):
        channel.response_from_s21(FREQUENCY, rc_s21(TAU), 0.7e-12, source())


@pytest.mark.parametrize("measured, reference", [
    (np.zeros(10), np.zeros(10)),
    (np.ones(10), np.ones(9)),
    (np.array([]), np.array([])),
    (np.array([1.0, np.nan]), np.array([1.0, 0.0])),
])
def test_bad_pulse_pair_fails(measured, reference):
    with pytest.raises(channel.ChannelError):
        channel.pulse_error_pct(measured, reference)


def test_resampling_outside_the_run_fails():
    with pytest.raises(channel.ChannelError):
        channel.resample(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), np.array([0.0, 2e-9]))


# Generator
def generator():
    spec = importlib.util.spec_from_file_location("make_channel", ROOT / "channel" / "make_channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tokens(text):
    values = []
    for token in re.split(r"[\s{}*/=]+", text):
        try:
            values.append(float(token))
        except ValueError:
            values.append(token)
    return values


def test_committed_netlist_is_current():
    make = generator()
    committed = (ROOT / "channel" / "host_channel.spice").read_text()
    assert committed.splitlines()[0].startswith("* generated by channel/make_channel.py")
    fresh = make.netlist(make.solve_host_length())
    assert len(tokens(committed)) == len(tokens(fresh))
    for old, new in zip(tokens(committed), tokens(fresh)):
        if isinstance(old, float) and isinstance(new, float):
            assert old == pytest.approx(new, rel=1e-4)
        else:
            assert old == new


def test_netlist_in_ngspice_matches_the_two_port(tmp_path):
    make = generator()
    deck = tmp_path / "ac.sp"
    deck.write_text(f"""* host channel against its two-port
.include {ROOT / "channel" / "host_channel.spice"}
vp sp 0 dc 0 ac 1
vn sn 0 dc 0 ac -1
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 host_channel
rlp outp 0 50
rln outn 0 50
.control
ac lin 200 100meg 20000meg
let s21 = v(outp) - v(outn)
wrdata ac.txt s21
.endc
.end
""")
    spice.run(deck)
    frequency, s21 = channel.read_ac(tmp_path / "ac.txt")
    expected_s21, _ = make.s_parameters(make.ladder_channel(make.solve_host_length(), frequency)[0])
    assert np.max(np.abs(20 * np.log10(np.abs(s21 / expected_s21)))) < 0.02
    assert np.max(np.abs(np.angle(s21 / expected_s21, deg=True))) < 0.5


def test_ladder_follows_the_continuous_line_to_15ghz():
    make = generator()
    length = make.solve_host_length()
    f = np.linspace(100e6, 15e9, 150)
    ladder_s21, ladder_s11 = make.s_parameters(make.ladder_channel(length, f)[0])
    line_s21, _ = make.s_parameters(make.physical_channel(length, f))
    assert np.max(np.abs(20 * np.log10(np.abs(ladder_s21 / line_s21)))) < 0.5
    assert np.max(np.abs(np.angle(ladder_s21 / line_s21, deg=True))) < 3
    assert np.max(20 * np.log10(np.abs(ladder_s11))) < -25
