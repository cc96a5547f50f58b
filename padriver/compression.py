"""Compression figures of a stepped CW drive sweep."""

import numpy as np

from .waveforms import MeasurementError

# the small-signal reference may sit this far from the zero-drive gain
FLAT_DB = 0.02
# AM-PM is taken from this input level up to P1dB
AM_PM_START_DBM = -20.0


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


def zero_drive_offset(pin_dbm, gain_db):
    """How far the first level's gain sits from the gain at zero drive (dB).

    Near zero drive the gain is a straight line in input power (a1 + a3 P), so the
    first two levels extend to P = 0.
    """
    power = 10 ** (np.asarray(pin_dbm[:2], dtype=float) / 10)
    slope = (gain_db[1] - gain_db[0]) / (power[1] - power[0])
    return float(slope * power[0])


def compression_point(pin_dbm, pout_dbm, drop_db=1.0, flat_db=FLAT_DB):
    """Input and output power where the gain has fallen drop_db below the small-signal gain.

    The first level sets the small-signal gain, so it must lie where the gain is still
    flat: a first level whose gain sits more than flat_db from the zero-drive gain, as the
    first two levels extend it, fails. The crossing is interpolated linearly between the
    last level above and the first level below the mark.
    """
    pin_dbm = _check_sweep(pin_dbm, pout_dbm)
    gain = np.asarray(pout_dbm, dtype=float) - pin_dbm
    offset = zero_drive_offset(pin_dbm, gain)
    if abs(offset) > flat_db:
        raise MeasurementError(
            f"the gain at the first level, {pin_dbm[0]:.1f} dBm, sits {offset:+.3f} dB from its zero-drive value, "
            f"more than {flat_db} dB: the sweep must start lower for a small-signal reference")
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


def level_index(pin_dbm, pin_level, tolerance=0.01):
    """Index of the sweep's level at pin_level dBm."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    index = int(np.argmin(np.abs(pin_dbm - pin_level)))
    if abs(pin_dbm[index] - pin_level) > tolerance:
        raise MeasurementError(f"the sweep has no level at {pin_level:g} dBm")
    return index


def interpolate_at(pin_dbm, values, pin_point):
    pin_dbm = _check_sweep(pin_dbm, values)
    if not pin_dbm[0] <= pin_point <= pin_dbm[-1]:
        raise MeasurementError(f"{pin_point:.2f} dBm lies outside the sweep")
    return float(np.interp(pin_point, pin_dbm, values))


def am_pm(pin_dbm, phase_deg, pin_point, start_dbm=AM_PM_START_DBM):
    """Largest change of output phase against the start level, from there up to pin_point (degrees)."""
    pin_dbm = _check_sweep(pin_dbm, phase_deg)
    start = level_index(pin_dbm, start_dbm)
    if pin_point < start_dbm:
        raise MeasurementError(f"P1dB at {pin_point:.2f} dBm input lies below the AM-PM start, {start_dbm:g} dBm")
    phase = np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, dtype=float))))
    change = phase - phase[start]
    end = interpolate_at(pin_dbm, change, pin_point)
    inside = change[(pin_dbm >= start_dbm - 0.01) & (pin_dbm <= pin_point)]
    return float(max(np.max(np.abs(inside)), abs(end)))


def pae_pct(pout_dbm, pin_dbm, supply_w):
    """Power-added efficiency in percent: (Pout - Pin) over the supply power."""
    if not supply_w > 0:
        raise MeasurementError(f"supply power must be positive, got {supply_w} W")
    pout = 1e-3 * 10 ** (np.asarray(pout_dbm) / 10)
    pin = 1e-3 * 10 ** (np.asarray(pin_dbm) / 10)
    return 100 * (pout - pin) / supply_w
