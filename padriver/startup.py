"""Start-up figures: settled current and the time to settle within a band."""

import numpy as np

from .waveforms import MeasurementError, check_window


def crossing(time, signal, level, after=0.0):
    """First time after `after` at which the signal rises through level.

    Only a rising edge counts, so a signal already above level at `after` gives its next edge.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("non-finite samples in the crossing search")

    # edges between a sample below level and the next at or above it
    rising = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    share = (level - signal[rising]) / (signal[rising + 1] - signal[rising])
    edges = time[rising] + share * (time[rising + 1] - time[rising])
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasurementError(f"no rising edge through {level:.4g} after {after:.4g} s")
    return float(edges[0])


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
    check_window(time, origin, stop)
    span = (time >= origin) & (time <= stop)
    if not np.all(np.isfinite(current[span])):
        raise MeasurementError(f"non-finite current from {origin:.4g} to {stop:.4g} s")

    final = float(current[inside].mean())
    if final <= 0:
        raise MeasurementError(f"final current {final:.4g} A is not positive")
    outside = np.nonzero(span & (np.abs(current - final) > band * final))[0]
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    if time[last] >= start:
        raise MeasurementError(f"current still outside {100 * band:.0f}% in the final window")
    return final, float(time[last + 1] - origin)
