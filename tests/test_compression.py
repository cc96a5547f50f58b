import numpy as np
import pytest

from padriver.compression import am_pm, compression_point, interpolate_at, pae_pct
from padriver.waveforms import MeasurementError


def rapp(pin_dbm, gain_db=24.0, psat_dbm=17.0, smooth=2.0):
    """Rapp amplifier: known 1 dB point."""
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    linear = pin * 10 ** (gain_db / 10)
    psat = 1e-3 * 10 ** (psat_dbm / 10)
    amplitude = np.sqrt(linear) / (1 + (linear / psat) ** smooth) ** (1 / (2 * smooth))
    return 10 * np.log10(amplitude ** 2 / 1e-3)


def test_one_db_point_of_a_rapp_amplifier():
    pin = np.arange(-40, 0.01, 0.25)
    pout = rapp(pin)
    # closed form for smooth 2: compression c = 10^(-0.1), (1 + x^2)^(-1/4) = c  =>  x = ...
    c = 10 ** (-1 / 20)
    x = np.sqrt(c ** -4 - 1)
    expected_out = 17.0 + 10 * np.log10(x) + 20 * np.log10(c)
    pin_point, pout_point = compression_point(pin, pout)
    assert pout_point == pytest.approx(expected_out, abs=0.03)
    assert pout_point - pin_point == pytest.approx(24.0 - 1.0, abs=0.05)


def test_gain_reference_is_the_first_level():
    pin = np.array([-40.0, -35.0, -15.0, -10.0, -5.0])
    pout = np.array([-16.0, -11.0, 9.0, 13.5, 17.5])
    pin_point, pout_point = compression_point(pin, pout)
    # gain 24, 24, 24, 23.5, 22.5: mark 23 reached half way from -10 to -5
    assert pin_point == pytest.approx(-7.5)
    assert pout_point == pytest.approx(15.5)


def test_expansion_before_compression_is_passed_over():
    pin = np.array([-40.0, -35.0, -15.0, -10.0, -5.0, 0.0])
    pout = np.array([-16.0, -11.0, 9.5, 14.5, 18.5, 21.0])
    pin_point, _ = compression_point(pin, pout)
    # gain 24, 24, 24.5, 24.5, 23.5, 21: mark 23 is a fifth of the way from -5 to 0
    assert pin_point == pytest.approx(-4.0)


def test_reference_on_a_compressing_curve_fails():
    # a soft Rapp stage is already 0.2 dB down at -20 dBm, which would read P1dB 0.7 dB high
    late = np.arange(-20.0, 0.01, 0.25)
    with pytest.raises(MeasurementError, match="start lower"):
        compression_point(late, rapp(late, smooth=1.0))
    full = np.concatenate(([-40.0, -35.0], late))
    _, pout_point = compression_point(full, rapp(full, smooth=1.0))
    # smooth 1: 1 / (1 + x) = 10^(-0.1) with x the linear output over Psat
    x = 10 ** 0.1 - 1
    assert pout_point == pytest.approx(17.0 + 10 * np.log10(x) - 1.0, abs=0.02)


def test_expanding_reference_fails_too():
    pin = np.array([-20.0, -15.0, -10.0, -5.0])
    with pytest.raises(MeasurementError, match="start lower"):
        compression_point(pin, pin + np.array([24.0, 24.6, 24.0, 22.0]))


def test_no_compression_fails():
    with pytest.raises(MeasurementError):
        compression_point([-40, -30, -10, 0], [-16, -6, 14, 24])


def test_unsorted_or_short_sweeps_fail():
    with pytest.raises(MeasurementError):
        compression_point([-20, -10, -15], [4, 14, 8])
    with pytest.raises(MeasurementError):
        compression_point([-20, -10], [4, 14])
    with pytest.raises(MeasurementError):
        compression_point([-20, -10, 0], [4, 14])


def test_am_pm_takes_the_largest_change_either_sign():
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    rising = np.array([10.0, 11.0, 14.0, 12.0, 30.0])
    falling = np.array([10.0, 9.0, 6.0, 8.0, -10.0])
    assert am_pm(pin, rising, -5.0) == pytest.approx(4.0)
    assert am_pm(pin, falling, -5.0) == pytest.approx(4.0)
    assert am_pm(pin, rising, -2.5) == pytest.approx(11.0)


def test_am_pm_across_the_phase_wrap():
    pin = np.array([-20.0, -15.0, -10.0])
    assert am_pm(pin, [179.0, -179.0, -178.0], -10.0) == pytest.approx(3.0)


def test_am_pm_starts_at_minus_20_dbm():
    pin = np.array([-40.0, -35.0, -20.0, -15.0, -10.0])
    assert am_pm(pin, [0.0, 5.0, 10.0, 11.0, 14.0], -10.0) == pytest.approx(4.0)
    assert am_pm(pin, [20.0, 15.0, 10.0, 9.0, 6.0], -10.0) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        am_pm([-40.0, -35.0, -19.0, -10.0], [0.0, 5.0, 10.0, 14.0], -10.0)
    with pytest.raises(MeasurementError):
        am_pm(pin, [0.0, 5.0, 10.0, 11.0, 14.0], -25.0)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        interpolate_at([-20, -10, 0], [1, 2, 3], 2.0)


def test_pae_known_value():
    # 20 dBm out, 0 dBm in, 0.3 W supply: (100 - 1) / 300 = 33 %
    assert pae_pct(20.0, 0.0, 0.3) == pytest.approx(33.0)
    with pytest.raises(MeasurementError):
        pae_pct(20.0, 0.0, 0.0)


def test_non_finite_values_fail():
    pin = np.array([-20.0, -15.0, -10.0, -5.0])
    pout = np.array([4.0, 9.0, 13.5, 17.5])
    with pytest.raises(MeasurementError):
        compression_point(pin, [4.0, 9.0, np.nan, 17.5])
    with pytest.raises(MeasurementError):
        compression_point([-20.0, -15.0, np.nan, -5.0], pout)
    with pytest.raises(MeasurementError):
        interpolate_at([-20, -10, 0], [1, np.nan, 3], -5.0)
    with pytest.raises(MeasurementError):
        am_pm(pin, [10.0, np.nan, 14.0, 12.0], -7.5)
