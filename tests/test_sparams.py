import numpy as np
import pytest

from padriver.sparams import band, delta, gain_db, network, rollett_k
from padriver.waveforms import MeasurementError

F = np.array([0.5e9, 0.85e9, 2e9])


def test_k_and_delta_of_a_known_two_port():
    ntwk = network(F, [0.1] * 3, [0.01] * 3, [3.0] * 3, [0.2] * 3)
    # K = (1 - 0.01 - 0.04 + 0.01^2) / (2 * 0.01 * 3)
    assert rollett_k(ntwk) == pytest.approx([15.835] * 3)
    assert delta(ntwk) == pytest.approx([0.01] * 3)
    assert gain_db(ntwk) == pytest.approx([20 * np.log10(3)] * 3)


def test_unstable_two_port_reads_k_below_one():
    ntwk = network(F, [0.9] * 3, [0.3] * 3, [3.0] * 3, [0.9] * 3)
    assert np.all(rollett_k(ntwk) < 1)


def test_band_selects_inside_points():
    ntwk = network(F, [0.1] * 3, [0.01] * 3, [3.0] * 3, [0.2] * 3)
    assert list(band(ntwk, 0.4e9, 1e9)) == [True, True, False]
    with pytest.raises(MeasurementError):
        band(ntwk, 1e9, 1.5e9)


def test_garbled_terms_fail():
    with pytest.raises(MeasurementError):
        network(F, [0.1] * 3, [0.01] * 2, [3.0] * 3, [0.2] * 3)
    with pytest.raises(MeasurementError):
        network(F, [0.1, np.nan, 0.1], [0.01] * 3, [3.0] * 3, [0.2] * 3)


def test_k_of_a_bilateral_two_port_uses_the_complex_delta():
    ntwk = network(F, [0.5j] * 3, [0.1] * 3, [2.0] * 3, [0.5j] * 3)
    # delta = -0.25 - 0.2, K = (1 - 0.25 - 0.25 + 0.2025) / (2 * 0.2)
    assert rollett_k(ntwk) == pytest.approx([1.75625] * 3)


def test_unilateral_two_port_is_stable_only_with_both_ports_inside_the_unit_circle():
    assert np.all(rollett_k(network(F, [0.5] * 3, [0.0] * 3, [3.0] * 3, [0.8] * 3)) == np.inf)
    assert np.all(rollett_k(network(F, [0.5] * 3, [0.1] * 3, [0.0] * 3, [0.8] * 3)) == np.inf)
    assert np.all(rollett_k(network(F, [1.5] * 3, [0.0] * 3, [3.0] * 3, [0.5] * 3)) == -np.inf)
    assert np.all(rollett_k(network(F, [0.5] * 3, [0.0] * 3, [3.0] * 3, [1.5] * 3)) == -np.inf)
    assert np.all(rollett_k(network(F, [1.5] * 3, [0.0] * 3, [3.0] * 3, [1.5] * 3)) == -np.inf)


def test_k_per_frequency_mixes_unilateral_and_bilateral_points():
    ntwk = network(F, [0.1, 1.5, 0.1], [0.01, 0.0, 0.0], [3.0] * 3, [0.2] * 3)
    assert list(rollett_k(ntwk)) == [pytest.approx(15.835), -np.inf, np.inf]
