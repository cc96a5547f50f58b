import numpy as np
import pytest

from padriver.gates import lowest_node, lowest_resistance, tie_error
from padriver.waveforms import MeasurementError

F = np.linspace(0.1e9, 6e9, 591)


def gate_node(frequency, feed=5e3, series=20.0, capacitance=1.35e-12):
    # feed resistor in parallel with the RF ground, a series R and C to VSS
    ground = series + 1 / (2j * np.pi * frequency * capacitance)
    return 1 / (1 / feed + 1 / ground)


def test_rc_ground_reads_its_series_resistance_at_the_top():
    resistance, frequency = lowest_resistance(F, gate_node(F), 0.1e9, 6e9)
    # at 6 GHz the MIM is 19.6 ohm, so the 5 kohm feed moves the 20 ohm by under 0.01 ohm
    assert frequency == pytest.approx(6e9)
    assert resistance == pytest.approx(20.0, abs=0.02)


def test_negative_real_part_keeps_its_sign_and_place():
    dip = -40.0 * np.exp(-((F - 0.8e9) / 50e6) ** 2)
    resistance, frequency = lowest_resistance(F, gate_node(F) + dip, 0.1e9, 6e9)
    assert resistance == pytest.approx(gate_node(0.8e9).real - 40.0, abs=0.5)
    assert resistance < -15
    assert frequency == pytest.approx(0.8e9, abs=10e6)


def test_window_limits_the_search():
    impedance = gate_node(F) - 30.0 * (F > 5e9)
    assert lowest_resistance(F, impedance, 0.1e9, 3e9)[0] > 0
    assert lowest_resistance(F, impedance, 0.1e9, 6e9)[0] < 0


def test_sweep_short_of_the_window_fails():
    short = F[F <= 3e9]
    with pytest.raises(MeasurementError):
        lowest_resistance(short, gate_node(short), 0.1e9, 6e9)


@pytest.mark.parametrize("impedance", [
    np.abs(gate_node(F)),
    gate_node(F)[:-1],
    np.where(F > 1e9, np.nan, 1.0) * gate_node(F),
])
def test_garbled_impedance_fails(impedance):
    with pytest.raises(MeasurementError):
        lowest_resistance(F, impedance, 0.1e9, 6e9)


def test_falling_frequencies_fail():
    with pytest.raises(MeasurementError):
        lowest_resistance(F[::-1], gate_node(F[::-1]), 0.1e9, 6e9)


@pytest.mark.parametrize("order", [("cg1p", "cg2n"), ("cg2n", "cg1p")])
def test_lowest_node_in_either_order(order):
    readings = {"cg1p": (-3.0, 0.8e9), "cg2n": (6.0, 2.5e9)}
    assert lowest_node({name: readings[name] for name in order}) == ("cg1p", -3.0, 0.8e9)


def test_no_node_fails():
    with pytest.raises(MeasurementError):
        lowest_node({})


def test_tie_error_is_the_worst_pair_in_either_order():
    assert tie_error([2.743, 2.745], [2.744]) == pytest.approx(1e-3)
    assert tie_error([2.745, 2.743], [2.744]) == pytest.approx(1e-3)
    # a tied level 4 mV low reads 4 mV whichever CG1 reference it is paired with
    assert tie_error([2.740, 2.744, 2.744, 2.744], [2.744, 2.7445]) == pytest.approx(4.5e-3)
    assert tie_error([2.744, 2.744, 2.744, 2.740], [2.7445, 2.744]) == pytest.approx(4.5e-3)


def test_tie_error_has_no_sign():
    assert tie_error([2.75], [2.74]) == pytest.approx(tie_error([2.73], [2.74]))
    assert tie_error([2.75], [2.74]) == pytest.approx(0.01)


@pytest.mark.parametrize("tied, reference", [([], [2.7]), ([2.7], []), ([np.nan], [2.7])])
def test_missing_level_fails(tied, reference):
    with pytest.raises(MeasurementError):
        tie_error(tied, reference)


def test_tie_that_moves_nothing_reads_the_vcg_gap():
    # CG2 gate nodes left on the split VCG2 level
    assert tie_error([2.743, 2.743, 2.441, 2.441], [2.743, 2.743]) == pytest.approx(0.302)
