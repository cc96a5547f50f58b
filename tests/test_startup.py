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
