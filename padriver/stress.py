"""Peaks and troughs of device voltages over a window."""

import numpy as np

from .waveforms import MeasurementError


def extreme(time, signal, start, stop, kind):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasurementError(f"no samples from {start:.4g} to {stop:.4g} s")
    values = np.asarray(signal, dtype=float)[inside]
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasurementError(f"unknown extreme {kind!r}")


def mean(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasurementError(f"no samples from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(np.asarray(signal)[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
