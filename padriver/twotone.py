"""Two-tone intermodulation, on a transient of the transistors and on the envelope model."""

import numpy as np

from . import envelope, fundamental
from .waveforms import MeasurementError

CENTRE_HZ = 850e6
SPACING_HZ = 2e6
RECORD_S = 1e-6
SETTLE_S = 250e-9
LEAD_IN_S = (50e-9, 5e-9)


def schedule(time, control, record=RECORD_S, settle=SETTLE_S):
    """Lead-in window and record start of a two-tone run, found from its tone amplitude control.

    The record is the last `record` seconds of the run, and the control must hold its
    final value for at least `settle` seconds before the record starts.
    """
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if time.shape != control.shape or time.size < 2:
        raise MeasurementError("the amplitude control and time must be equal non-trivial vectors")
    final = control[-1]
    if not final > 0:
        raise MeasurementError("the tones are off at the end of the run")

    on = np.nonzero(control > 0)[0]
    rise = time[on[0]] if on[0] > 0 else time[0]
    moving = np.nonzero(np.abs(control - final) > 1e-6 * final)[0]
    steady = time[moving[-1] + 1] if moving.size else time[0]
    start = time[-1] - record

    if rise - LEAD_IN_S[0] < time[0]:
        raise MeasurementError(f"the tones start at {1e9 * rise:.1f} ns, leaving no idle lead-in")
    if start - steady < settle * (1 - 1e-9):
        raise MeasurementError(
            f"the tones hold their level for {1e9 * (start - steady):.1f} ns before the record, "
            f"under {1e9 * settle:.0f} ns")
    return (rise - LEAD_IN_S[0], rise - LEAD_IN_S[1]), start


def tone_lines(spacing=SPACING_HZ, centre=CENTRE_HZ):
    """Lower product, lower tone, upper tone and upper product of two tones `spacing` apart."""
    if not spacing > 0:
        raise MeasurementError(f"a tone spacing of {spacing} Hz")
    return tuple(centre + step * spacing for step in (-1.5, -0.5, 0.5, 1.5))


def lines(time, signal, start, record=RECORD_S, spacing=SPACING_HZ):
    """Phasors at the lower product, the two tones and the upper product over `record` seconds from start."""
    phasors = []
    for frequency in tone_lines(spacing):
        periods = round(frequency * record)
        if abs(periods - frequency * record) > 1e-6:
            raise MeasurementError(f"{frequency / 1e6:g} MHz does not fit whole periods into {1e9 * record:g} ns")
        phasors.append(fundamental.phasor(time, signal, frequency, start, periods))
    return np.array(phasors)


def im3_dbc(phasors):
    """Worse third-order product against the weaker tone, from the four phasors of lines()."""
    magnitude = np.abs(np.asarray(phasors))
    if magnitude.shape != (4,):
        raise MeasurementError("im3_dbc needs the four phasors of lines()")
    if not np.all(magnitude > 0):
        raise MeasurementError("a tone or product of the two-tone record is exactly zero")
    return float(20 * np.log10(magnitude[[0, 3]].max() / magnitude[1:3].min()))


def model_im3(model, tone_dbm):
    """Lower and upper IM3 product against the weaker tone (dBc), and the total output (dBm), of the model."""
    tones, products = envelope.two_tone(model, envelope.dbm_to_envelope(tone_dbm))
    lower, upper = products - np.min(tones)
    return float(lower), float(upper), float(10 * np.log10(np.sum(10 ** (tones / 10))))
