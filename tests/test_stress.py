import numpy as np
import pytest

from padriver.stress import extreme, mean
from padriver.waveforms import MeasurementError

TIME = np.linspace(0, 10e-6, 10001)
SINE = 0.5 + 0.8 * np.sin(2 * np.pi * TIME / 1e-6)


def test_extremes_and_mean_of_a_known_sine():
    assert extreme(TIME, SINE, 2e-6, 4e-6, "max") == pytest.approx(1.3, abs=1e-6)
    assert extreme(TIME, SINE, 2e-6, 4e-6, "min") == pytest.approx(-0.3, abs=1e-6)
    assert mean(TIME, SINE, 2e-6, 4e-6) == pytest.approx(0.5, abs=1e-5)
    # half a step either side, so the window holds the samples from 2 to 4 us
    assert mean(TIME, 3 - TIME / 1e-6, 1.9995e-6, 4.0005e-6) == pytest.approx(0.0, abs=1e-9)


def test_window_outside_the_record_fails():
    for start, stop in ((8e-6, 12e-6), (-2e-6, 2e-6)):
        with pytest.raises(MeasurementError):
            extreme(TIME, SINE, start, stop, "max")
        with pytest.raises(MeasurementError):
            mean(TIME, SINE, start, stop)


def test_non_finite_samples_fail():
    holed = SINE.copy()
    holed[3000] = np.nan
    with pytest.raises(MeasurementError):
        extreme(TIME, holed, 2e-6, 4e-6, "max")
    with pytest.raises(MeasurementError):
        extreme(TIME, holed, 2e-6, 4e-6, "min")
    with pytest.raises(MeasurementError):
        mean(TIME, holed, 2e-6, 4e-6)
