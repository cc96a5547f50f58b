"""Peaks and troughs of device voltages over a window."""

import numpy as np

from .waveforms import MeasurementError, check_window


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasurementError(f"no samples from {start:.4g} to {stop:.4g} s")
    values = np.asarray(signal)[inside]
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite samples from {start:.4g} to {stop:.4g} s")
    return time[inside], values


def extreme(time, signal, start, stop, kind):
    _, values = _window(time, signal, start, stop)
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasurementError(f"unknown extreme {kind!r}")


def mean(time, signal, start, stop):
    time, values = _window(time, signal, start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))
