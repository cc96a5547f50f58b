"""Compression figures of a stepped CW drive sweep."""

import numpy as np

from .waveforms import MeasurementError


def _check_sweep(pin_dbm, *series):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    if pin_dbm.size < 3:
        raise MeasurementError(f"a sweep needs at least 3 levels, got {pin_dbm.size}")
    if not np.all(np.isfinite(pin_dbm)):
        raise MeasurementError("non-finite input level")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasurementError("input levels must rise strictly")
    for values in series:
        if np.shape(values) != pin_dbm.shape:
            raise MeasurementError("every series needs one value per input level")
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise MeasurementError("non-finite value in the sweep")
    return pin_dbm


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Input and output power where the gain has fallen drop_db below its first-level value.

    The first level sets the small-signal gain. The crossing is interpolated linearly
    between the last level above and the first level below the mark.
    """
    pin_dbm = _check_sweep(pin_dbm, pout_dbm)
    gain = np.asarray(pout_dbm, dtype=float) - pin_dbm
    mark = gain[0] - drop_db
    below = np.nonzero(gain < mark)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain never fell {drop_db} dB: {gain[0]:.2f} dB at first, {gain.min():.2f} dB lowest")
    after = below[0]
    before = after - 1
    share = (gain[before] - mark) / (gain[before] - gain[after])
    pin_point = pin_dbm[before] + share * (pin_dbm[after] - pin_dbm[before])
    return pin_point, pin_point + mark


def interpolate_at(pin_dbm, values, pin_point):
    pin_dbm = _check_sweep(pin_dbm, values)
    if not pin_dbm[0] <= pin_point <= pin_dbm[-1]:
        raise MeasurementError(f"{pin_point:.2f} dBm lies outside the sweep")
    return float(np.interp(pin_point, pin_dbm, values))


def am_pm(pin_dbm, phase_deg, pin_point):
    """Largest change of output phase against the first level, up to pin_point (degrees)."""
    pin_dbm = _check_sweep(pin_dbm, phase_deg)
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    change = phase - phase[0]
    end = interpolate_at(pin_dbm, change, pin_point)
    inside = change[pin_dbm <= pin_point]
    return float(max(np.max(np.abs(inside)), abs(end)))


def pae_pct(pout_dbm, pin_dbm, supply_w):
    """Power-added efficiency in percent: (Pout - Pin) over the supply power."""
    if not supply_w > 0:
        raise MeasurementError(f"supply power must be positive, got {supply_w} W")
    pout = 1e-3 * 10 ** (np.asarray(pout_dbm) / 10)
    pin = 1e-3 * 10 ** (np.asarray(pin_dbm) / 10)
    return 100 * (pout - pin) / supply_w
