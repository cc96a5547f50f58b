"""Memoryless complex-envelope model of the whole chain, taken from a stepped CW drive table.

Envelopes are in sqrt(mW): a complex envelope x carries the power |x|^2 mW
(a CW of available input power P has |x| = sqrt(P)). The output envelope is

    y = x G(|x|^2),

where G(P) is the complex gain at input power P, |G| the AM-AM and arg G the AM-PM
characteristic. The table gives G_k = sqrt(Pout_k / Pin_k) exp(j (phi_k - phi_ref)) at
each level P_k. Between levels, G follows a monotone piecewise-cubic curve in P (scipy's
PCHIP), for its real and imaginary parts each. Below the first level it follows the
first interval's straight line, since a smooth characteristic is linear in P near zero
(y = a1 x + a3 x|x|^2 + ...). Above the last level the model is undefined and refuses.
"""

from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import compression
from .waveforms import MeasurementError

TABLE_HEADER = "pin_dbm,pout_dbm,phase_deg"


def dbm_to_envelope(dbm):
    """Envelope magnitude sqrt(mW) of a CW of this power."""
    return np.sqrt(10 ** (np.asarray(dbm, dtype=float) / 10))


def envelope_to_dbm(magnitude):
    power = np.abs(np.asarray(magnitude)) ** 2
    if np.any(power <= 0):
        raise MeasurementError("zero envelope: no power to express in dBm")
    return 10 * np.log10(power)


def check_table(pin_dbm, pout_dbm, phase_deg, least=3):
    """A drive table: finite, strictly rising input levels, one output power and phase each."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape or pin.shape != phase.shape:
        raise MeasurementError("a drive table needs one output power and one phase for each input level")
    if pin.size < least:
        raise MeasurementError(f"a drive table needs at least {least} levels, got {pin.size}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout)) and np.all(np.isfinite(phase))):
        raise MeasurementError("non-finite value in the drive table")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input levels of a drive table must rise strictly")
    return pin, pout, phase


def measured_gain(pin_dbm, pout_dbm, phase_deg):
    """Complex gain at each level, with the phase taken against the first level."""
    pin, pout, phase = check_table(pin_dbm, pout_dbm, phase_deg)
    phase = np.unwrap(np.radians(phase))
    return 10 ** ((pout - pin) / 20) * np.exp(1j * (phase - phase[0]))


class EnvelopeModel:
    """y = x G(|x|^2), with G interpolated in input power P from a drive table."""

    def __init__(self, pin_dbm, pout_dbm, phase_deg):
        pin, pout, phase = check_table(pin_dbm, pout_dbm, phase_deg)
        self.power = 10 ** (pin / 10)
        self.table = measured_gain(pin, pout, phase)
        self.curve = PchipInterpolator(self.power, np.stack([self.table.real, self.table.imag], axis=-1))
        self.r_min = float(np.sqrt(self.power[0]))
        self.r_max = float(np.sqrt(self.power[-1]))

    def gain(self, r):
        """G(r^2): complex gain at envelope magnitude r (sqrt(mW)), r up to r_max."""
        power = np.abs(np.asarray(r, dtype=float)) ** 2
        if np.max(power, initial=0) > self.power[-1] * (1 + 1e-9):
            raise MeasurementError(
                f"input envelope {envelope_to_dbm(np.sqrt(np.max(power))):.2f} dBm lies beyond the "
                f"table's last level, {envelope_to_dbm(self.r_max):.2f} dBm")
        first = self.table[0] + (power - self.power[0]) * (self.table[1] - self.table[0]) / (self.power[1] - self.power[0])
        parts = self.curve(np.clip(power, self.power[0], self.power[-1]))
        return np.where(power < self.power[0], first, parts[..., 0] + 1j * parts[..., 1])

    def __call__(self, x):
        """Output envelope of the input envelope x."""
        x = np.asarray(x, dtype=complex)
        return x * self.gain(np.abs(x))

    def am_am_db(self, pin_dbm):
        return 20 * np.log10(np.abs(self.gain(dbm_to_envelope(pin_dbm))))

    def am_pm_deg(self, pin_dbm, reference_dbm=compression.AM_PM_START_DBM):
        """Phase of G against its value at the reference level."""
        gain = self.gain(dbm_to_envelope(pin_dbm)) / self.gain(dbm_to_envelope(reference_dbm))
        return np.degrees(np.angle(gain))

    def p1db(self, drop_db=1.0, points=4001):
        """(input, output) dBm where |G| has fallen drop_db below its small-signal value.

        The table's first level is the small-signal reference, as in the sweep's own
        compression point. Found on a fine grid of input power from there to the last level
        and refined linearly.
        """
        pin = np.linspace(envelope_to_dbm(self.r_min), envelope_to_dbm(self.r_max), points)
        gain = self.am_am_db(pin)
        mark = gain[0] - drop_db
        below = np.nonzero(gain < mark)[0]
        if below.size == 0:
            raise MeasurementError(f"the model's gain never falls {drop_db} dB within its table")
        after = below[0]
        before = after - 1
        share = (gain[before] - mark) / (gain[before] - gain[after])
        pin_point = pin[before] + share * (pin[after] - pin[before])
        return float(pin_point), float(pin_point + mark)


def sweep_p1db(pin_dbm, pout_dbm):
    """(input, output) P1dB of a drive table, against the gain of its first level."""
    pin, pout, _ = check_table(pin_dbm, pout_dbm, np.zeros(np.shape(pin_dbm)))
    return compression.compression_point(pin, pout)


def model_of_record(pin_dbm, pout_dbm, phase_deg):
    """The model that the model bench judges: every other level of its table, first and last included."""
    pin, pout, phase = check_table(pin_dbm, pout_dbm, phase_deg)
    if pin.size % 2 == 0:
        raise MeasurementError(f"the table has {pin.size} levels; every other level must end on the last")
    return EnvelopeModel(pin[::2], pout[::2], phase[::2])


def two_tone(model, tone_envelope, samples=512):
    """Two tones of envelope amplitude tone_envelope each, at -spacing/2 and +spacing/2.

    One period of the two-tone envelope holds bins at multiples of half the spacing:
    the tones sit in bins +-1 and the third-order products in bins +-3. Returns the
    output powers (dBm) of the lower and upper tone and of the lower and upper IM3 product.
    """
    if samples < 16 or samples % 2:
        raise MeasurementError("two_tone needs an even number of at least 16 samples")
    phase = 2 * np.pi * np.arange(samples) / samples
    x = tone_envelope * (np.exp(-1j * phase) + np.exp(1j * phase))
    spectrum = np.fft.fft(model(x)) / samples
    tones = envelope_to_dbm(spectrum[[-1, 1]])
    products = envelope_to_dbm(spectrum[[-3, 3]])
    return tones, products


def two_tone_drive(model, total_output_dbm, iterations=60):
    """Envelope amplitude of each tone for which both tones together give total_output_dbm.

    Found by bisection on the model's own total output, which rises monotonically up to compression.
    """
    def total(amplitude):
        tones, _ = two_tone(model, amplitude)
        return 10 * np.log10(np.sum(10 ** (tones / 10)))

    low, high = 1e-3 * model.r_min, model.r_max / 2
    if total(high) < total_output_dbm:
        raise MeasurementError(f"two tones within the fitted range never give {total_output_dbm:.2f} dBm in total")
    if total(low) > total_output_dbm:
        raise MeasurementError(f"{total_output_dbm:.2f} dBm in total lies below the model's smallest tone")
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if total(middle) < total_output_dbm:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def im3_dbc(model, total_output_dbm):
    """Worse IM3 product against the weaker tone when both tones together give total_output_dbm."""
    tones, products = two_tone(model, two_tone_drive(model, total_output_dbm))
    return float(np.max(products) - np.min(tones)), tones, products


def write_table(path, pin_dbm, pout_dbm, phase_deg, note):
    """The drive table that a model is fitted to, as CSV with a comment line saying what made it."""
    pin, pout, phase = check_table(pin_dbm, pout_dbm, phase_deg)
    rows = "\n".join(f"{a:.4f},{b:.6f},{c:.5f}" for a, b, c in zip(pin, pout, phase))
    Path(path).write_text(f"# {note}\n{TABLE_HEADER}\n{rows}\n")


def read_table(path):
    """(pin_dbm, pout_dbm, phase_deg) from a table that write_table wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such drive table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].replace(" ", "") != TABLE_HEADER:
        raise MeasurementError(f"{path}: the first line is not the header {TABLE_HEADER}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise MeasurementError(f"{path}: row {number} has {len(fields)} fields, not 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: row {number} is not numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: the table has no rows")
    table = np.array(rows)
    return check_table(table[:, 0], table[:, 1], table[:, 2])
