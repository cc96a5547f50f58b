"""Start-up figures: settled current and the time to settle within a band."""

import numpy as np

from .waveforms import MeasurementError


def crossing(time, signal, level, after=0.0):
    """First time after `after` at which the signal rises through level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = np.nonzero((time >= after) & (signal >= level))[0]
    if above.size == 0:
        raise MeasurementError(f"never reaches {level:.4g} after {after:.4g} s")
    index = above[0]
    if index == 0 or time[index - 1] < after:
        return float(time[index])
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def settle_time(time, current, origin, final_window, band=0.05):
    """Final value and the time from origin after which current stays within band of it.

    final_window is (start, stop); the final value is the mean current there.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start, stop = final_window
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4 or not origin < start:
        raise MeasurementError(f"bad final window {final_window} for origin {origin:.4g} s")
    final = float(current[inside].mean())
    if final <= 0:
        raise MeasurementError(f"final current {final:.4g} A is not positive")
    span = (time >= origin) & (time <= stop)
    outside = np.nonzero(span & (np.abs(current - final) > band * final))[0]
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    if time[last] >= start:
        raise MeasurementError(f"current still outside {100 * band:.0f}% in the final window")
    return final, float(time[last + 1] - origin)
