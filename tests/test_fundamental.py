import numpy as np
import pytest

from padriver.fundamental import phasor, power_dbm
from padriver.waveforms import MeasurementError

F = 850e6


def uneven_time(stop, step=20e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.0, int(stop / step * 2)) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_amplitude_and_phase_of_a_known_sine():
    time = uneven_time(20e-9)
    signal = 0.8 * np.cos(2 * np.pi * F * time + np.radians(30)) + 0.3 * np.cos(2 * np.pi * 2 * F * time) + 0.5
    a = phasor(time, signal, F, 5e-9, 8)
    assert abs(a) == pytest.approx(0.8, rel=2e-3)
    assert np.degrees(np.angle(a)) == pytest.approx(30, abs=0.2)


def test_sine_source_reads_minus_90_degrees():
    time = uneven_time(10e-9)
    a = phasor(time, np.sin(2 * np.pi * F * time), F, 1e-9, 4)
    assert np.degrees(np.angle(a)) == pytest.approx(-90, abs=0.2)


def test_power_of_one_volt_into_50_ohm():
    assert power_dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(2.0, 50) - power_dbm(1.0, 50) == pytest.approx(6.0206, abs=1e-3)


def test_window_outside_the_waveform_fails():
    time = uneven_time(5e-9)
    with pytest.raises(MeasurementError):
        phasor(time, np.sin(2 * np.pi * F * time), F, 2e-9, 8)


def test_partial_period_fails():
    time = uneven_time(10e-9)
    with pytest.raises(MeasurementError):
        phasor(time, np.sin(2 * np.pi * F * time), F, 1e-9, 2.5)


def test_sparse_samples_fail():
    time = np.linspace(0, 20e-9, 60)
    with pytest.raises(MeasurementError):
        phasor(time, np.sin(2 * np.pi * F * time), F, 1e-9, 8)


def test_zero_output_has_no_power():
    with pytest.raises(MeasurementError):
        power_dbm(0.0, 50)


def test_non_finite_samples_fail():
    time = uneven_time(10e-9)
    signal = np.sin(2 * np.pi * F * time)
    signal[np.searchsorted(time, 3e-9)] = np.nan
    with pytest.raises(MeasurementError):
        phasor(time, signal, F, 1e-9, 4)
