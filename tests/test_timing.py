"""Known-answer tests of the setup and hold margins."""
import numpy as np
import pytest

from enspex import timing

STEP = 1e-12


def square(time, edges, start_high=False):
    """0/1 wave that toggles at each of edges, with 10 ps linear ramps centred on them."""
    wave = np.full(time.shape, 1.0 if start_high else 0.0)
    level = wave[0]
    for edge in edges:
        ramp = np.clip((time - edge) / 10e-12 + 0.5, 0.0, 1.0)
        wave = wave + (1 - 2 * level) * ramp
        level = 1 - level
    return wave


def record(scale=1.0):
    """Clock rising at 1, 2, 3 ns, data toggling at 0.7, 1.4, 2.3 and 3.5 ns (times scaled).

    Setups are 300, 600 and 700 ps, holds 400, 300 and 500 ps.
    """
    time = np.arange(0, 4e-9 * scale, STEP)
    clock = square(time, scale * np.array([0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9]), start_high=True)
    data = square(time, scale * np.array([0.7e-9, 1.4e-9, 2.3e-9, 3.5e-9]))
    return time, data, clock


def test_known_margins_on_rising_captures():
    time, data, clock = record()
    margins = timing.capture_margins(time, data, clock, 0.5, 0.5, edge=+1)
    assert margins.captures == 3
    assert margins.setup == pytest.approx(300e-12, abs=1e-13)
    assert margins.hold == pytest.approx(300e-12, abs=1e-13)


def test_swapped_edge_gives_the_falling_captures():
    time, data, clock = record()
    # falling at 1.5 and 2.5 ns: setups 100 and 200 ps, holds 800 and 1000 ps
    margins = timing.capture_margins(time, data, clock, 0.5, 0.5, edge=-1, start=1e-9, stop=3e-9)
    assert margins.captures == 2
    assert margins.setup == pytest.approx(100e-12, abs=1e-13)
    assert margins.hold == pytest.approx(800e-12, abs=1e-13)


def test_margins_scale_with_time():
    time, data, clock = record(scale=2.0)
    margins = timing.capture_margins(time, data, clock, 0.5, 0.5)
    assert margins.setup == pytest.approx(600e-12, abs=2e-13)
    assert margins.hold == pytest.approx(600e-12, abs=2e-13)


def test_levels_are_where_crossings_are_taken():
    time, data, clock = record()
    # data ramps over 10 ps, so at 90% of swing a falling crossing comes 4 ps early and a rising one 4 ps late
    margins = timing.capture_margins(time, data, clock, 0.9, 0.5, start=1.5e-9, stop=2.5e-9)
    assert margins.setup == pytest.approx(600e-12 + 4e-12, abs=1e-13)
    assert margins.hold == pytest.approx(300e-12 + 4e-12, abs=1e-13)


def test_differential_zero_crossing_and_sign():
    time, data, clock = record()
    margins = timing.capture_margins(time, 2 * data - 1, -(2 * clock - 1), edge=-1)
    assert margins.setup == pytest.approx(300e-12, abs=1e-13)
    assert margins.hold == pytest.approx(300e-12, abs=1e-13)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_takes_each_worst_in_either_order(order):
    parts = [timing.Margins(300e-12, 900e-12, 3), timing.Margins(500e-12, 200e-12, 4)]
    combined = timing.least([parts[k] for k in order])
    assert combined.setup == pytest.approx(300e-12)
    assert combined.hold == pytest.approx(200e-12)
    assert combined.captures == 7


def test_worst_capture_found_wherever_it_is():
    time, data, clock = record()
    reversed_data = square(time, [0.8e-9, 1.3e-9, 2.1e-9, 2.3e-9, 3.1e-9])
    margins = timing.capture_margins(time, reversed_data, clock, 0.5, 0.5)
    # setups 200, 700 and 700 ps, holds 300, 100 and 100 ps
    assert margins.setup == pytest.approx(200e-12, abs=1e-13)
    assert margins.hold == pytest.approx(100e-12, abs=1e-13)


def test_garbled_and_missing_waves_fail():
    time, data, clock = record()
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time, np.full(time.shape, np.nan), clock, 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time, data[:-1], clock, 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time[::-1], data, clock, 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins([], [], [], 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time, np.zeros(time.shape), clock, 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time, data, np.zeros(time.shape), 0.5, 0.5)
    with pytest.raises(timing.TimingError):
        timing.capture_margins(time, data, clock, 0.5, 0.5, edge=0)
    with pytest.raises(timing.TimingError):
        timing.least([])


def test_quiet_data_at_either_end_counts_from_the_record_ends():
    time, data, clock = record()
    # one crossing at 1.2 ns: the capture at 1 ns counts setup from t = 0, those at 2 and 3 ns
    # count hold to the end at 4 ns
    late = square(time, [1.2e-9])
    margins = timing.capture_margins(time, late, clock, 0.5, 0.5)
    assert margins.setup == pytest.approx(800e-12, abs=1e-13)
    assert margins.hold == pytest.approx(200e-12, abs=1e-13)
    margins = timing.capture_margins(time, late, clock, 0.5, 0.5, start=1.5e-9)
    assert margins.setup == pytest.approx(800e-12, abs=1e-13)
    assert margins.hold == pytest.approx(1e-9, abs=2e-12)
