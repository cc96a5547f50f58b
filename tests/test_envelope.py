import numpy as np
import pytest

from padriver.envelope import EnvelopeModel, im3_dbc, read_table, two_tone, write_table
from padriver.waveforms import MeasurementError


def rapp_table(gain_db=25.0, psat_dbm=17.0, smooth=2.0, phase_slope=0.0, pin=None):
    """Rapp AM-AM with an AM-PM of phase_slope degrees per mW of output."""
    pin = np.arange(-30.0, -1.9, 1.0) if pin is None else pin
    linear = 10 ** ((pin + gain_db) / 10)
    psat = 10 ** (psat_dbm / 10)
    pout_mw = linear / (1 + (linear / psat) ** smooth) ** (1 / smooth)
    return pin, 10 * np.log10(pout_mw), phase_slope * pout_mw


def rapp_p1db(gain_db=25.0, psat_dbm=17.0, smooth=2.0):
    """Closed form: (1 + u^s)^(-1/(2s)) = 10^(-1/20) with u the linear output over Psat."""
    u = (10 ** (smooth / 10) - 1) ** (1 / smooth)
    return psat_dbm + 10 * np.log10(u) - 1.0


def cubic_table(a1, a3, pin=None):
    """Levels of y = a1 x + a3 x|x|^2, whose gain a1 + a3 P is a straight line in input power P."""
    pin = np.arange(-30.0, 0.1, 2.0) if pin is None else pin
    gain = a1 + a3 * 10 ** (pin / 10)
    return pin, pin + 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


def test_p1db_of_a_rapp_characteristic():
    model = EnvelopeModel(*rapp_table(pin=np.arange(-20.0, -1.9, 2.0)))
    _, pout_point = model.p1db()
    assert pout_point == pytest.approx(rapp_p1db(), abs=0.05)


def test_p1db_against_the_small_signal_gain():
    # smooth 1 is already 0.2 dB down at -20 dBm, so a -20 dBm reference would read 0.7 dB high
    pin = np.concatenate(([-40.0, -34.0], np.arange(-20.0, -1.9, 1.0)))
    model = EnvelopeModel(*rapp_table(smooth=1.0, pin=pin))
    _, pout_point = model.p1db()
    assert pout_point == pytest.approx(rapp_p1db(smooth=1.0), abs=0.05)


def test_am_pm_between_levels():
    pin, pout, phase = rapp_table(phase_slope=0.05)
    model = EnvelopeModel(pin[::2], pout[::2], phase[::2])
    # the phase bends hardest near saturation, where the cubic is off by about 1% of it
    left_out = pin[1::2]
    assert model.am_pm_deg(left_out, reference_dbm=pin[0]) == pytest.approx(phase[1::2] - phase[0], abs=0.03)


def test_levels_of_the_table_are_kept():
    pin, pout, phase = rapp_table()
    model = EnvelopeModel(pin, pout, phase)
    assert model.am_am_db(pin) == pytest.approx(pout - pin, abs=1e-9)


def test_cubic_two_tone_im3_in_closed_form():
    """y = a1 x + a3 x|x|^2: tones a1 A + 3 a3 A^3, products a3 A^3."""
    a1, a3 = 10.0 * np.exp(0.3j), -4.0 * np.exp(-0.2j)
    model = EnvelopeModel(*cubic_table(a1, a3))
    amplitude = 0.1
    tones, products = two_tone(model, amplitude)
    expected = 20 * np.log10(abs(a3 * amplitude ** 3) / abs(a1 * amplitude + 3 * a3 * amplitude ** 3))
    assert products - tones == pytest.approx([expected, expected], abs=1e-6)


def test_im3_meets_its_total_output():
    a1, a3 = 10.0, -4.0
    model = EnvelopeModel(*cubic_table(a1, a3))
    worst, tones, _ = im3_dbc(model, 5.0)
    assert 10 * np.log10(np.sum(10 ** (tones / 10))) == pytest.approx(5.0, abs=1e-6)
    tone = np.sqrt(10 ** (tones[0] / 10))
    amplitude = min(root.real for root in np.roots([3 * a3, 0, a1, -tone]) if abs(root.imag) < 1e-12 and root.real > 0)
    expected = 20 * np.log10(abs(a3) * amplitude ** 3 / tone)
    assert worst == pytest.approx(expected, abs=1e-4)


def test_below_the_table_the_first_interval_is_extended():
    pin, pout, phase = rapp_table(phase_slope=0.05)
    model = EnvelopeModel(pin, pout, phase)
    power = 10 ** (pin[:2] / 10)
    first, second = model.gain(np.sqrt(power))
    below = model.gain(np.sqrt(power[0] / 4))
    assert below == pytest.approx(first - (second - first) * (0.75 * power[0]) / (power[1] - power[0]), abs=1e-12)


def test_table_needs_three_levels():
    pin, pout, phase = rapp_table()
    with pytest.raises(MeasurementError, match="at least"):
        EnvelopeModel(pin[:2], pout[:2], phase[:2])


def test_input_beyond_the_table_is_refused():
    model = EnvelopeModel(*rapp_table())
    with pytest.raises(MeasurementError, match="beyond"):
        model(np.array([2 * model.r_max]))


def test_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    pin, pout, phase = rapp_table()
    write_table(path, pin, pout, phase, "test table")
    again = read_table(path)
    assert np.allclose(again[0], pin) and np.allclose(again[1], pout, atol=1e-5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such drive table"):
        read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("body, message", [
    ("pin_dbm,pout_dbm,phase_deg\n-20,5,1\n-18,7\n-16,9,1\n", "fields"),
    ("pin_dbm,pout_dbm,phase_deg\n-20,5,1\n-18,seven,1\n-16,9,1\n", "not numbers"),
    ("pin_dbm,pout_dbm,phase_deg\n-20,5,1\n-22,7,1\n-16,9,1\n", "rise strictly"),
    ("pin,pout\n-20,5\n", "header"),
    ("pin_dbm,pout_dbm,phase_deg\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, body, message):
    path = tmp_path / "sweep.csv"
    path.write_text(body)
    with pytest.raises(MeasurementError, match=message):
        read_table(path)
