import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enspex import model  # noqa: E402

STEP = model.STEP
UI = model.UI


def time_axis(bits_count, extra=20):
    return model.grid((bits_count + extra) * UI)


# signals

def test_nrz_levels_and_edge_midpoint():
    time = time_axis(4)
    value = model.nrz(time, [0, 1, 1, 0], 0.0, ramp=20e-12)
    at = lambda t: np.interp(t, time, value)  # noqa: E731
    assert at(0.5 * UI) == -1
    assert at(1.5 * UI) == 1
    assert at(2.5 * UI) == 1
    assert at(3.5 * UI) == -1
    assert at(UI + 10e-12) == pytest.approx(0.0, abs=1e-9)
    assert at(3 * UI + 10e-12) == pytest.approx(0.0, abs=1e-9)


def test_nrz_skew_moves_only_odd_bit_ends():
    time = time_axis(4)
    plain = model.nrz(time, [0, 1, 0, 1], 0.0)
    skewed = model.nrz(time, [0, 1, 0, 1], 0.0, skew=5e-12)
    # the edge at 1 UI starts bit 1 and stays, the one at 2 UI ends it and moves
    assert np.interp(UI + 1e-12, time, skewed) == np.interp(UI + 1e-12, time, plain) == 1
    assert np.interp(2 * UI + 2e-12, time, plain) == -1
    assert np.interp(2 * UI + 2e-12, time, skewed) == 1


def test_nrz_rejects_garbled_bits():
    time = time_axis(3)
    with pytest.raises(model.ModelError):
        model.nrz(time, [0, 2, 1], 0.0)
    with pytest.raises(model.ModelError):
        model.nrz(time, [], 0.0)


def test_lowpass_reaches_one_minus_one_over_e_at_tau():
    time = model.grid(400e-12)
    step = (time >= 100e-12).astype(float)
    out = model.lowpass(step, 20e-12)
    assert np.interp(120e-12, time, out) == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert out[-1] == pytest.approx(1.0, abs=1e-6)
    assert out[0] == 0


def test_lowpass_starts_at_rest():
    out = model.lowpass(np.full(100, 0.3), 10e-12)
    assert np.allclose(out, 0.3)


def test_highpass_decays_to_one_over_e_at_tau():
    time = model.grid(600e-12)
    step = (time >= 100e-12).astype(float)
    out = model.highpass(step, 50e-12)
    assert np.max(out) == pytest.approx(1.0, abs=0.03)
    assert np.interp(150e-12, time, out) == pytest.approx(np.exp(-1), abs=0.02)
    assert np.allclose(model.highpass(np.full(50, 0.7), 50e-12), 0)


def test_bad_time_constant_and_delay():
    with pytest.raises(model.ModelError):
        model.lowpass(np.ones(10), 0.0)
    with pytest.raises(model.ModelError):
        model.highpass(np.ones(10), -1e-12)
    with pytest.raises(model.ModelError):
        model.delayed(np.ones(10), -1e-12)
    with pytest.raises(model.ModelError):
        model.lowpass(np.array([1.0, np.nan, 0.0]), 1e-12)


def test_delay_moves_a_step_by_its_time():
    values = np.r_[np.zeros(50), np.ones(50)]
    out = model.delayed(values, 10.5e-12)
    assert out[60] == pytest.approx(0.5)
    assert out[59] == 0 and out[61] == 1


# fits on synthetic records with known answers

BITS = [0] * 8 + [1] * 8 + [0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0] + [1] * 6 + [0] * 6


def synthetic_source():
    return model.Edges(amplitude=0.25, ramp=25e-12, tau=8e-12, delay=12e-12)


def test_fit_edges_recovers_known_source():
    time = time_axis(len(BITS))
    truth = synthetic_source()
    measured = model.source(time, BITS, 0.0, truth)
    fitted = model.fit_edges(time, measured, BITS, 0.0, truth.ramp)
    assert fitted.amplitude == pytest.approx(0.25, rel=0.01)
    assert fitted.tau == pytest.approx(8e-12, rel=0.05)
    assert fitted.delay == pytest.approx(12e-12, abs=0.5e-12)


def test_fit_edges_finds_whole_bits_of_latency():
    time = time_axis(len(BITS), extra=40)
    truth = model.Edges(amplitude=0.3, ramp=30e-12, tau=10e-12, delay=2 * UI + 7e-12, skew=3e-12)
    measured = model.source(time, BITS, 0.0, truth)
    fitted = model.fit_edges(time, measured, BITS, 0.0, truth.ramp, skewed=True, search_bits=3)
    assert fitted.delay == pytest.approx(truth.delay, abs=0.5e-12)
    assert fitted.skew == pytest.approx(3e-12, abs=0.5e-12)


def test_fit_edges_refuses_a_record_that_is_not_the_bits():
    time = time_axis(len(BITS))
    truth = synthetic_source()
    inverted = -model.source(time, BITS, 0.0, truth)
    with pytest.raises(model.ModelError):
        model.fit_edges(time, inverted, BITS, 0.0, truth.ramp)


def synthetic_limiter():
    return model.Limiter(level=0.25, knee=0.04, tau_1=4e-12, tau_2=2e-12, delay=3e-12,
                         creep_1=0.1, tau_creep_1=30e-12, creep_2=0.3, tau_creep_2=150e-12)


def test_fit_stage1_reproduces_known_limiter():
    time = time_axis(len(BITS))
    x = model.source(time, BITS, 0.0, synthetic_source())
    measured = model.stage1(x, synthetic_limiter())
    fitted = model.fit_stage1([x], [measured])
    assert np.max(np.abs(model.stage1(x, fitted) - measured)) < 0.005
    # the creep share shows as the level reached shortly after an edge
    assert fitted.creep_1 + fitted.creep_2 == pytest.approx(0.4, abs=0.05)


def test_stage1_creep_share():
    time = model.grid(3e-9)
    x = np.where(time > 100e-12, 1.0, -1.0)
    limiter = model.Limiter(0.2, 0.01, 1e-12, 1e-12, 0.0, 0.0, 30e-12, 0.4, 300e-12)
    out = model.stage1(x, limiter)
    # fast part done, creep 30 ps into its 300 ps
    creep = -1 + 2 * (1 - np.exp(-30 / 300))
    assert np.interp(130e-12, time, out) == pytest.approx(0.2 * (0.6 + 0.4 * creep), abs=0.003)
    assert out[-1] == pytest.approx(0.2, abs=0.001)


def test_fit_path_recovers_gain_and_tau():
    time = time_axis(len(BITS))
    v1 = model.stage1(model.source(time, BITS, 0.0, synthetic_source()), synthetic_limiter())
    truth = model.Path(gain=0.8, tau=35e-12, tau_pair=1.5e-12, delay=1e-12)
    node = model.filter_node(v1, truth)
    fitted = model.fit_path([v1], [node])
    assert fitted.gain == pytest.approx(0.8, rel=0.03)
    assert fitted.tau == pytest.approx(35e-12, rel=0.03)


def post_shape(taps=model.POST_TAPS, gain=0.3, tau=6e-12, delay=15):
    """Impulse response of a delayed two-pole stage whose DC gain is gain."""
    age = np.clip(np.arange(taps) - delay, 0, None) * STEP
    response = age * np.exp(-age / tau)
    return gain * response / response.sum()


def synthetic_buffer():
    paths = {"a": model.Path(0.8, 35e-12, 1e-12, 1e-12, knee=0.06, weight=0.9),
             "b": model.Path(0.9, 100e-12, 1e-12, 2e-12, knee=0.06, weight=0.8)}
    return model.Buffer(synthetic_limiter(), 0.03, paths, post_shape())


def test_fit_buffer_recovers_weights_and_post():
    # off and double mode only, on a short record, to keep the test quick
    time = time_axis(len(BITS), extra=4)
    truth = synthetic_buffer()
    x = model.source(time, BITS, 0.0, synthetic_source())
    records = {mode: (x, model.buffer_pads(x, truth, mode)) for mode in ("off", "double")}
    fitted = model.fit_buffer(truth.stage1, {name: model.Path(p.gain, p.tau, p.tau_pair, p.delay)
                                             for name, p in truth.paths.items()}, records)
    assert fitted.paths["a"].weight == pytest.approx(0.9, rel=0.05)
    assert fitted.paths["b"].weight == pytest.approx(0.8, rel=0.05)
    assert fitted.post.sum() == pytest.approx(0.3, rel=0.01)
    # a common delay moves into the post response, so only the paths' delays behind the main pair count
    assert fitted.paths["a"].delay - fitted.main_delay == pytest.approx(1e-12, abs=1e-12)
    assert fitted.paths["b"].delay - fitted.main_delay == pytest.approx(2e-12, abs=1e-12)
    for mode in model.MODES:
        error = model.error_share_pct(model.buffer_pads(x, fitted, mode), model.buffer_pads(x, truth, mode), 0.6)
        assert error < 0.5


def test_modes_add_their_paths():
    time = time_axis(len(BITS))
    buffer = synthetic_buffer()
    v1 = model.stage1(model.source(time, BITS, 0.0, synthetic_source()), buffer.stage1)
    off = model.summing_current(v1, buffer, "off")
    single = model.summing_current(v1, buffer, "single")
    double = model.summing_current(v1, buffer, "double")
    path_a = 0.9 * np.tanh(model.filter_node(v1, buffer.paths["a"]) / 0.06)
    path_b = 0.8 * np.tanh(model.filter_node(v1, buffer.paths["b"]) / 0.06)
    assert np.allclose(single - off, path_a)
    assert np.allclose(double - single, path_b)
    with pytest.raises(model.ModelError):
        model.summing_current(v1, buffer, "triple")


def test_fit_buffer_needs_each_path():
    time = time_axis(len(BITS))
    v1 = np.tanh(model.nrz(time, BITS, 0.0))
    with pytest.raises(model.ModelError):
        model.fit_buffer(synthetic_limiter(), {"a": model.Path(0.8, 35e-12, 1e-12, 0)}, {"double": (v1, v1)})
    with pytest.raises(model.ModelError):
        model.fit_buffer(synthetic_limiter(), {}, {"boost": (v1, v1)})


def held_convolution(current, taps, stride):
    held = np.concatenate([np.full(taps - 1, current[0]), current])
    rows = np.array([held[index:index + taps][::-1] for index in range(len(current))])
    return rows[::stride] @ model.knots(taps, stride)


@pytest.mark.parametrize("taps, stride", [(160, 2), (161, 2), (159, 3), (12, 1)])
def test_knot_rows_are_the_held_convolution(taps, stride):
    current = np.cumsum(np.random.default_rng(3).standard_normal(301))
    assert np.allclose(model.knot_rows(current, taps, stride), held_convolution(current, taps, stride),
                       rtol=0, atol=1e-9)


def test_knot_rows_of_one_impulse_sample_each_hat():
    # Rows are every second point, so an impulse on an even point meets the knots' peaks and
    # one on an odd point their half-way weights.
    even, odd = np.zeros(40), np.zeros(40)
    even[4], odd[5] = 1.0, 1.0
    rows = model.knot_rows(even, 9, 2)
    assert rows.shape == (20, 5)
    for knot, row in ((0, 2), (1, 3), (4, 6)):
        expected = np.zeros(20)
        expected[row] = 1.0
        assert np.allclose(rows[:, knot], expected)
    rows = model.knot_rows(odd, 9, 2)
    assert np.allclose(rows[:, 0], np.eye(20)[3] * 0.5)
    assert np.allclose(rows[:, 1], (np.eye(20)[3] + np.eye(20)[4]) * 0.5)
    assert np.allclose(rows[:, 4], np.eye(20)[6] * 0.5)


def test_post_response_holds_the_first_value():
    post = post_shape()
    out = model.post_response(np.full(300, -1.0), post)
    assert np.allclose(out, -0.3)
    step = model.post_response(np.r_[-np.ones(100), np.ones(200)], post)
    assert step[100 + 15] == pytest.approx(-0.3)
    assert step[100 + 16] > -0.3
    assert step[-1] == pytest.approx(0.3)


# figures

def test_error_share_known_answer_both_orders():
    measured = np.zeros(100)
    model_wave = np.zeros(100)
    model_wave[10] = 0.03
    model_wave[50] = -0.012
    assert model.error_share_pct(model_wave, measured, 0.6) == pytest.approx(5.0)
    assert model.error_share_pct(measured, model_wave, 0.6) == pytest.approx(5.0)
    model_wave[10] = 0.0
    assert model.error_share_pct(model_wave, measured, 0.6) == pytest.approx(2.0)


def test_error_share_garbled_inputs():
    with pytest.raises(model.ModelError):
        model.error_share_pct(np.zeros(10), np.zeros(9), 0.6)
    with pytest.raises(model.ModelError):
        model.error_share_pct(np.r_[np.zeros(9), np.nan], np.zeros(10), 0.6)
    with pytest.raises(model.ModelError):
        model.error_share_pct(np.zeros(10), np.zeros(10), 0.0)


def test_settled_swing_known_levels():
    bits = [0] * 12 + [1] * 12 + [0, 1] + [0] * 12
    time = time_axis(len(bits))
    wave = 0.3 * model.nrz(time, bits, 0.0) + 0.01
    assert model.settled_swing(time, wave, bits, 0.0, run=10) == pytest.approx(0.6)
    assert model.settled_swing(time, 2 * wave, bits, 0.0, run=10) == pytest.approx(1.2)
    # no run of 13 bits
    with pytest.raises(model.ModelError):
        model.settled_swing(time, wave, bits, 0.0, run=13)


def test_settled_swing_sign():
    bits = [0] * 12 + [1] * 12
    time = time_axis(len(bits))
    assert model.settled_swing(time, -0.3 * model.nrz(time, bits, 0.0), bits, 0.0) == pytest.approx(-0.6)


def flat_transfer(gain, delay=0.0, points=2048, period=32768):
    spacing = 1 / (period * STEP)
    frequency = spacing * np.arange(1, points + 1)
    return frequency, gain * np.exp(-2j * np.pi * frequency * delay)


def test_far_end_scales_and_delays():
    bits = [0] * 10 + [1] * 10 + [0] * 30
    time = time_axis(len(bits))
    near = model.lowpass(0.3 * model.nrz(time, bits, 0.0, ramp=20e-12), 5e-12)
    far = model.far_end(near, *flat_transfer(0.5, delay=200e-12))
    assert far[0] == pytest.approx(-0.15, abs=0.003)
    assert np.interp(1.5e-9, time, far) == pytest.approx(0.15, abs=0.003)
    # the near end has risen at 1.05 ns, the far end not yet
    assert np.interp(1.05e-9, time, near) == pytest.approx(0.3, abs=0.003)
    assert np.interp(1.05e-9, time, far) == pytest.approx(-0.15, abs=0.003)
    assert np.interp(2.15e-9, time, far) == pytest.approx(0.15, abs=0.003)


def test_far_end_refuses_a_long_record():
    with pytest.raises(model.ModelError):
        model.far_end(np.zeros(40000), *flat_transfer(1.0))


def test_transfer_ratio():
    frequency = np.array([1e9, 2e9])
    _, ratio = model.transfer_ratio(frequency, np.array([2 + 0j, 4j]), np.array([1 + 0j, 2j]))
    assert np.allclose(ratio, [0.5, 0.5])
    with pytest.raises(model.ModelError):
        model.transfer_ratio(frequency, np.array([0j, 1j]), np.array([1j, 1j]))
    with pytest.raises(model.ModelError):
        model.transfer_ratio(frequency, np.array([1j]), np.array([1j, 1j]))


def prbs_like(count, seed=3):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, count)


def test_aligned_eye_known_height_and_latency():
    bits = prbs_like(80)
    time = time_axis(len(bits), extra=40)
    wave = 0.2 * model.nrz(time, bits, 7 * UI + 30e-12, ramp=20e-12)
    eye = model.aligned_eye(time, wave, bits[10:60], 10 * UI)
    assert eye.height == pytest.approx(0.4, abs=1e-6)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    # every other edge 10 ps late closes a tenth of the UI
    late = 0.2 * model.nrz(time, bits, 7 * UI + 30e-12, ramp=20e-12, skew=10e-12)
    assert model.aligned_eye(time, late, bits[10:60], 10 * UI).width_ui == pytest.approx(0.9, abs=0.01)


def test_aligned_eye_sees_a_lower_one():
    bits = prbs_like(80)
    time = time_axis(len(bits), extra=40)
    wave = 0.2 * model.nrz(time, bits, 5 * UI, ramp=20e-12)
    ones = np.flatnonzero(bits[20:60]) + 20
    low = 5 * UI + ones[3] * UI
    wave -= 0.05 * ((time >= low) & (time < low + UI))
    eye = model.aligned_eye(time, wave, bits[20:60], 20 * UI)
    assert eye.height == pytest.approx(0.35, abs=0.002)


def test_aligned_eye_refuses_a_short_record():
    bits = prbs_like(40)
    time = time_axis(40, extra=2)
    wave = 0.2 * model.nrz(time, bits, 0.0)
    with pytest.raises(model.ModelError):
        model.aligned_eye(time, wave, bits, 30 * UI)


def test_eye_error_pct_known_answer_and_guards():
    assert model.eye_error_pct(250.0, 200.0) == pytest.approx(25.0)
    assert model.eye_error_pct(150.0, 200.0) == pytest.approx(25.0)
    assert model.eye_error_pct(200.0, 250.0) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        model.eye_error_pct(200.0, 0.0)
    with pytest.raises(model.ModelError):
        model.eye_error_pct(float("nan"), 200.0)
