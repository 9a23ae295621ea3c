import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cml_measure as measure  # noqa: E402

UNIT = 100e-12


def nrz(bits, delay, edge, step=1e-12, high=0.3, low=-0.3):
    """Linear-edge NRZ: bit k settles in [delay + k*UNIT + edge, delay + (k+1)*UNIT]."""
    time = np.arange(0, delay + (len(bits) + 1) * UNIT, step)
    value = np.full(time.shape, high if bits[0] else low)
    for k in range(1, len(bits)):
        start = delay + k * UNIT
        target = high if bits[k] else low
        before = high if bits[k - 1] else low
        ramp = np.clip((time - start) / edge, 0, 1)
        mask = time >= start
        value[mask] = before + (target - before) * ramp[mask]
    return time, value


# crossings
def test_crossings_ramp_times_and_signs():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, 1.0, -3.0])
    times, signs = measure.crossings(time, value)
    assert times == pytest.approx([0.5, 2.25])
    assert list(signs) == [1, -1]


def test_crossings_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 1.0])
    times, _ = measure.crossings(time, value, level=0.8)
    assert times == pytest.approx([0.8])


# eye phase
def test_eye_phase_known():
    times = 5e-9 + 37e-12 + UNIT * np.arange(20)
    assert measure.eye_phase(times, UNIT, 5e-9) == pytest.approx(37e-12, abs=1e-15)


def test_eye_phase_wraps_round_the_interval():
    # crossings just before and just after the boundary average to the boundary, not to half a UI
    times = 5e-9 + UNIT * np.arange(20) + np.where(np.arange(20) % 2, 2e-12, -2e-12)
    phase = measure.eye_phase(times, UNIT, 5e-9)
    assert min(phase, UNIT - phase) < 1e-12


def test_eye_phase_too_few_crossings():
    with pytest.raises(measure.MeasureError):
        measure.eye_phase([1e-9, 2e-9], UNIT, 0.0)


# bits and alignment
def test_recovers_bits_and_shift():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 80).astype(np.uint8)
    time, value = nrz(sent, delay=37e-12, edge=20e-12)
    times, _ = measure.crossings(time, value)
    phase = measure.eye_phase(times, UNIT, 0.0)
    assert phase == pytest.approx(37e-12 + 10e-12, abs=1e-12)
    first = 10 * UNIT + (phase + UNIT / 2) % UNIT
    received = measure.sample_bits(time, value, UNIT, first, 60)
    shift, errors = measure.align(received, sent, range(5, 16))
    assert (shift, errors) == (10, 0)


def test_swapped_bits_are_errors():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0], dtype=np.uint8)
    received = sent.copy()
    received[[3, 4]] = received[[4, 3]]
    assert measure.align(received, sent, [0]) == (0, 2)


def test_align_picks_fewest_errors_in_either_order():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0], dtype=np.uint8)
    received = sent[1:7]
    assert measure.align(received, sent, [0, 1, 2]) == (1, 0)
    assert measure.align(received, sent, [2, 1, 0]) == (1, 0)


def test_inverted_polarity_is_caught():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0], dtype=np.uint8)
    shift, errors = measure.align(1 - sent, sent, [0])
    assert errors == len(sent)


def test_align_rejects_empty_and_out_of_range():
    sent = np.zeros(8, dtype=np.uint8)
    with pytest.raises(measure.MeasureError):
        measure.align([], sent, [0])
    with pytest.raises(measure.MeasureError):
        measure.align(sent[:4], sent, [5])
    with pytest.raises(measure.MeasureError):
        measure.align(sent[:4], sent, [])


def test_sample_past_the_end_fails():
    time, value = nrz([0, 1, 0], delay=0.0, edge=20e-12)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, value, UNIT, 50e-12, 10)


# edge times
def test_edge_times_known_and_separate():
    time, value = nrz([0, 1, 0, 1], delay=0.0, edge=50e-12)
    rise, fall = measure.edge_times(time, value, -0.3, 0.3)
    assert rise == pytest.approx([30e-12, 30e-12], abs=0.5e-12)
    assert fall == pytest.approx([30e-12], abs=0.5e-12)


def test_edge_times_factor_two():
    time, value = nrz([0, 1, 0, 1], delay=0.0, edge=100e-12, step=1e-12)
    rise, _ = measure.edge_times(time, value, -0.3, 0.3)
    assert rise == pytest.approx([60e-12, 60e-12], abs=0.5e-12)


def test_edge_times_unequal_rise_and_fall():
    time = np.array([0, 10, 40, 100, 160, 200]) * 1e-12
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    rise, fall = measure.edge_times(time, value, 0.0, 1.0)
    assert rise == pytest.approx([18e-12])
    assert fall == pytest.approx([36e-12])


def test_runt_is_not_an_edge():
    # the first excursion stops at 50% and must not pair with the later full edge
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * 1e-12
    value = np.array([0.0, 0.5, 0.0, 0.0, 1.0, 1.0, 0.0])
    rise, fall = measure.edge_times(time, value, 0.0, 1.0)
    assert rise == pytest.approx([6e-12])
    assert fall == pytest.approx([6e-12])


# missing and garbled input
@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_bad_waveform_fails(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value)


def test_levels_in_wrong_order_fail():
    time, value = nrz([0, 1, 0], delay=0.0, edge=20e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, value, 0.3, -0.3)


def test_no_full_edge_fails():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.5, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, value, 0.0, 1.0)


# npn limits
NPN = [("xa.xq1", "xa.c1", "xa.b1", "xa.e1", "0"), ("xa.xq2", "xa.c2", "xa.b2", "0", "0")]


def npn_vectors(vce1, vce2, vbc1, vbc2):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    return time, {
        "v(xa.c1)": np.array([1.0, 1.0, 1.0 + vce1, 1.0]),
        "v(xa.e1)": np.array([0.0, 0.0, 1.0, 0.0]),
        "xa.c2": np.array([0.2, vce2, 0.2, 0.2]),
        "@q.xa.xq1.qnpn13g2[vbc]": np.array([0.0, vbc1, 0.0, -1.0]),
        "@q.xa.xq2.qnpn13g2[vbc]": np.array([vbc2, 0.0, 0.0, -1.0]),
    }


def test_npn_stress_known_maxima():
    time, vectors = npn_vectors(1.5, 0.8, 0.2, 0.45)
    stress = measure.npn_stress(time, vectors, NPN, 0.0)
    assert stress["vce_max"] == pytest.approx(1.5)
    assert stress["vce_device"] == "xa.xq1"
    assert stress["vbc_max"] == pytest.approx(0.45)
    assert stress["vbc_device"] == "xa.xq2"
    assert stress["count"] == 2


def test_npn_stress_worst_in_either_order():
    time, vectors = npn_vectors(0.9, 1.7, 0.48, 0.3)
    for devices in (NPN, NPN[::-1]):
        stress = measure.npn_stress(time, vectors, devices, 0.0)
        assert stress["vce_max"] == pytest.approx(1.7)
        assert stress["vce_device"] == "xa.xq2"
        assert stress["vbc_max"] == pytest.approx(0.48)
        assert stress["vbc_device"] == "xa.xq1"


def test_npn_stress_vce_is_collector_over_emitter():
    time, vectors = npn_vectors(0.5, 0.3, 0.1, 0.1)
    # emitter above collector gives a negative Vce, not a large one
    vectors["v(xa.e1)"] = np.array([2.0, 2.0, 2.0, 2.0])
    stress = measure.npn_stress(time, vectors, NPN[:1], 0.0)
    assert stress["vce_max"] == pytest.approx(-0.5)


def test_npn_stress_start_drops_earlier_points():
    time, vectors = npn_vectors(1.5, 0.8, 0.2, 0.45)
    stress = measure.npn_stress(time, vectors, NPN, 1.5)
    assert stress["vce_max"] == pytest.approx(1.5)
    assert stress["vbc_max"] == pytest.approx(0.0)


def test_npn_stress_missing_or_garbled_input_fails():
    time, vectors = npn_vectors(1.5, 0.8, 0.2, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.npn_stress(time, vectors, [], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.npn_stress(time, vectors, NPN, 5.0)
    broken = dict(vectors)
    del broken["@q.xa.xq2.qnpn13g2[vbc]"]
    with pytest.raises(measure.MeasureError):
        measure.npn_stress(time, broken, NPN, 0.0)
    broken = dict(vectors)
    broken["xa.c2"] = np.array([0.2, np.nan, 0.2, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.npn_stress(time, broken, NPN, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.npn_stress(time, vectors, [("xa.xq1", "xa.c1", "xa.b1")], 0.0)
