import numpy as np
import pytest

from padriver.ringing import FLOOR_V, amplitudes, growth, worst
from padriver.waveforms import MeasurementError

KICK = 150e-9
EARLY = (250e-9, 350e-9)
LATE = (450e-9, 550e-9)
TIME = np.arange(0, 550e-9, 20e-12)


def measured(signal):
    return growth(amplitudes(TIME, signal, KICK, EARLY, LATE, before=30e-9))


def kicked(frequency, amplitude, rate):
    after = np.clip(TIME - KICK, 0, None)
    return np.where(TIME > KICK, amplitude * np.exp(rate * after) * np.sin(2 * np.pi * frequency * after), 0.0)


@pytest.mark.parametrize("frequency", [850e6, 40e6])
def test_damped_response_passes(frequency):
    # differential ringing at the carrier, supply ringing at 40 MHz: half-life 20 ns
    assert measured(1.5 + kicked(frequency, 0.05, -np.log(2) / 20e-9)) < 0.05


@pytest.mark.parametrize("frequency", [850e6, 40e6])
def test_growing_mode_fails(frequency):
    assert measured(kicked(frequency, 1e-3, np.log(4) / 400e-9)) > 1.5


def test_slow_small_mode_under_a_large_damped_kick_fails():
    # 10 mV damped kick response plus a 1 mV mode growing fourfold in 400 ns
    signal = kicked(850e6, 10e-3, -1 / 2e-9) + kicked(300e6, 1e-3, np.log(4) / 400e-9)
    assert measured(signal) > 1.5


def test_steady_oscillation_before_the_kick_fails():
    signal = 4e-3 * np.sin(2 * np.pi * 850e6 * TIME) + kicked(850e6, 10e-3, -1 / 2e-9)
    assert measured(signal) >= 1.0


def test_noise_below_the_floor_passes():
    signal = 2.0 + 0.2 * FLOOR_V * np.sin(2 * np.pi * 1e9 * TIME)
    assert measured(signal) < 0.5


def test_slow_bias_settling_is_not_oscillation():
    signal = 2.0 + 0.01 * np.where(TIME > KICK, np.exp(-(TIME - KICK) / 10e-9), 1.0)
    assert measured(signal) < 0.5


def test_windows_out_of_order_fail():
    with pytest.raises(MeasurementError):
        amplitudes(TIME, TIME * 0, KICK, LATE, EARLY, before=30e-9)


def test_missing_amplitude_fails():
    with pytest.raises(MeasurementError):
        growth({"early": 1.0, "late": 0.1})


def test_bias_drift_before_the_kick_is_not_oscillation():
    # 50 mV still relaxing with 30 ns, four time constants from the kick
    drifting = 2.0 + 0.05 * np.exp(-np.minimum(TIME, KICK) / 30e-9)
    assert measured(drifting) < 0.5


def test_window_before_the_record_fails():
    time = np.linspace(0, 400e-9, 4001)
    signal = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasurementError):
        amplitudes(time, signal, 20e-9, (120e-9, 220e-9), (300e-9, 400e-9), 30e-9)


@pytest.mark.parametrize("order", [("damped", "growing"), ("growing", "damped")])
def test_worst_picks_the_growing_node_in_either_order(order):
    signals = {
        "damped": 2.7 + kicked(850e6, 0.05, -np.log(2) / 20e-9),
        "growing": 2.7 + kicked(2e9, 1e-3, np.log(4) / 400e-9),
    }
    growths, worst_growth, late_peak = worst(TIME, {name: signals[name] for name in order}, KICK, EARLY, LATE, 30e-9)
    assert list(growths) == list(order)
    # fourfold in 400 ns, and the late window's peak comes 200 ns after the early one's
    assert worst_growth == growths["growing"] == pytest.approx(2.0, rel=0.05)
    assert growths["damped"] < 0.05
    assert late_peak == pytest.approx(4e-3, rel=0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst(TIME, {}, KICK, EARLY, LATE, 30e-9)


@pytest.mark.parametrize("signal", [np.zeros(TIME.size - 1), np.where(TIME > 500e-9, np.nan, 2.7)])
def test_garbled_node_fails(signal):
    with pytest.raises(MeasurementError):
        worst(TIME, {"cg1p": 2.7 + 0 * TIME, "cg1n": signal}, KICK, EARLY, LATE, 30e-9)
