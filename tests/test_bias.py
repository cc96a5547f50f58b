import numpy as np
import pytest

from padriver import design
from padriver.bias import BiasError, supply_change_pct, verify, verify_window
from padriver.waveforms import MeasurementError


def test_biased_amplifier_passes():
    verify(25e-3, 50e-6, 50e-6)


@pytest.mark.parametrize("idle, reference", [(9.9e-3, 50e-6), (25e-3, 24.9e-6), (0.0, 0.0), (float("nan"), 50e-6)])
def test_unbiased_amplifier_voids_the_run(idle, reference):
    with pytest.raises(BiasError):
        verify(idle, reference, 50e-6)


def transient(idle_a, reference_a):
    time = np.linspace(0, 100e-9, 101)
    return {
        "time": time,
        "i(vsup_vdd)": np.full(time.shape, -0.4 * idle_a),
        "i(vsup_vddpa)": np.full(time.shape, -0.6 * idle_a),
        "v(xdut.xbias.rs)": np.full(time.shape, reference_a * design.REFERENCE_OHM),
    }


def test_window_sums_both_supplies():
    idle, reference = verify_window(transient(25e-3, 50e-6), (10e-9, 90e-9))
    assert idle == pytest.approx(25e-3)
    assert reference == pytest.approx(50e-6)


def test_window_of_a_dead_bias_voids_the_run():
    with pytest.raises(BiasError):
        verify_window(transient(1e-3, 0.0), (10e-9, 90e-9))


def test_window_without_the_reference_node_fails():
    waves = transient(25e-3, 50e-6)
    del waves["v(xdut.xbias.rs)"]
    with pytest.raises(MeasurementError):
        verify_window(waves, (10e-9, 90e-9))


def test_supply_change_is_signed_against_the_full_supply():
    assert supply_change_pct(25e-3, 24e-3) == pytest.approx(4.0)
    assert supply_change_pct(24e-3, 25e-3) == pytest.approx(-100 / 24)


@pytest.mark.parametrize("idle, idle_low", [(0.0, 24e-3), (25e-3, 0.0), (float("nan"), 24e-3), (25e-3, float("nan"))])
def test_supply_change_without_two_currents_fails(idle, idle_low):
    with pytest.raises(MeasurementError):
        supply_change_pct(idle, idle_low)
