import numpy as np
import pytest

from padriver.levels import plateaus, settling, source_dbm
from padriver.waveforms import MeasurementError


def test_plateaus_between_ramps():
    time = np.array([0, 10, 20, 21, 22, 30, 40, 41, 50, 60]) * 1e-9
    control = np.array([0.0, 0.0, 0.0, 0.5, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0])
    found = plateaus(time, control, minimum_s=5e-9)
    assert [value for _, _, value in found] == [0.0, 1.0, 2.0]
    assert found[1][:2] == pytest.approx((22e-9, 40e-9))


def test_short_stretches_are_dropped():
    time = np.array([0, 1, 2, 3, 20]) * 1e-9
    control = np.array([0.0, 1.0, 2.0, 3.0, 3.0])
    assert [value for _, _, value in plateaus(time, control, 5e-9)] == [3.0]


def test_source_power():
    # 1 V open circuit behind 50 ohm gives 1/(8*50) W = 4 dBm
    assert source_dbm(1.0) == pytest.approx(3.9794, abs=1e-3)
    assert source_dbm(2.0) - source_dbm(1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        source_dbm(0.0)


def test_settling_sign_and_size():
    gain, phase = settling(1.0 + 0j, 1.01 * np.exp(1j * np.radians(0.3)))
    assert gain == pytest.approx(0.0864, abs=1e-3)
    assert phase == pytest.approx(0.3)
    gain, phase = settling(1.01 * np.exp(1j * np.radians(0.3)), 1.0 + 0j)
    assert gain == pytest.approx(-0.0864, abs=1e-3)
    assert phase == pytest.approx(-0.3)
    with pytest.raises(MeasurementError):
        settling(0j, 1 + 0j)


def test_mismatched_vectors_fail():
    with pytest.raises(MeasurementError):
        plateaus([0, 1, 2], [0, 1], 1)
