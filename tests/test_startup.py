import numpy as np
import pytest

from padriver.startup import crossing, settle_time
from padriver.waveforms import MeasurementError

TIME = np.linspace(0, 20e-6, 20001)


def test_settle_time_of_an_exponential():
    current = 20e-3 * (1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 1e-6))
    final, settle = settle_time(TIME, current, 1e-6, (15e-6, 20e-6))
    assert final == pytest.approx(20e-3, rel=1e-4)
    assert settle == pytest.approx(-np.log(0.05) * 1e-6, rel=0.01)


def test_overshoot_counts_as_well_as_undershoot():
    rising = 20e-3 * (1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 1e-6))
    falling = 20e-3 * (1 + 3 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 0.5e-6))
    _, slow = settle_time(TIME, rising, 1e-6, (15e-6, 20e-6))
    _, fast = settle_time(TIME, falling, 1e-6, (15e-6, 20e-6))
    assert fast == pytest.approx(np.log(60) * 0.5e-6, rel=0.01)
    assert slow > fast


def test_unsettled_current_fails():
    with pytest.raises(MeasurementError):
        settle_time(TIME, 1e-3 * TIME / 20e-6 + 1e-3, 0.0, (15e-6, 20e-6))


def test_dead_current_fails():
    with pytest.raises(MeasurementError):
        settle_time(TIME, TIME * 0, 0.0, (15e-6, 20e-6))


def test_crossing_interpolates_and_respects_after():
    ramp = TIME / 1e-6
    assert crossing(TIME, ramp, 0.9) == pytest.approx(0.9e-6)
    assert crossing(TIME, np.sin(2 * np.pi * TIME / 4e-6), 0.5, after=3e-6) == pytest.approx(4e-6 + 4e-6 / 12, rel=1e-3)
    with pytest.raises(MeasurementError):
        crossing(TIME, ramp * 0, 0.9)


def test_final_window_outside_the_record_fails():
    current = 20e-3 * (1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 1e-6))
    with pytest.raises(MeasurementError):
        settle_time(TIME, current, 1e-6, (15e-6, 25e-6))
    with pytest.raises(MeasurementError):
        settle_time(TIME, current, -1e-6, (15e-6, 20e-6))


def test_non_finite_current_fails():
    current = 20e-3 * (1 - np.exp(-np.clip(TIME - 1e-6, 0, None) / 1e-6))
    for when in (17e-6, 3e-6):
        holed = current.copy()
        holed[np.searchsorted(TIME, when)] = np.nan
        with pytest.raises(MeasurementError):
            settle_time(TIME, holed, 1e-6, (15e-6, 20e-6))


def test_crossing_inside_a_high_stretch_waits_for_the_next_edge():
    # enable as the startup bench drives it: high, low, then a 10 ns step at 15 us
    enable = np.interp(TIME, [0, 1e-6, 10e-6, 10.01e-6, 15e-6, 15.01e-6], [0, 1.2, 1.2, 0, 0, 1.2])
    assert crossing(TIME, enable, 0.6) == pytest.approx(0.5e-6, rel=1e-6)
    assert crossing(TIME, enable, 0.6, after=15e-6) == pytest.approx(15.005e-6, rel=1e-6)
    assert crossing(TIME, enable, 0.6, after=5e-6) == pytest.approx(15.005e-6, rel=1e-6)
    sine = np.sin(2 * np.pi * TIME / 4e-6)
    assert crossing(TIME, sine, 0.5, after=1e-6) == pytest.approx(4e-6 + 4e-6 / 12, rel=1e-3)


def test_crossing_without_a_later_edge_fails():
    with pytest.raises(MeasurementError):
        crossing(TIME, TIME / 1e-6, 0.9, after=5e-6)
    with pytest.raises(MeasurementError):
        crossing(TIME, 1 - TIME / 1e-6, 0.5)


def test_crossing_refuses_non_finite_samples():
    ramp = TIME / 1e-6
    ramp[500] = np.nan
    with pytest.raises(MeasurementError):
        crossing(TIME, ramp, 0.9)
