"""Fundamental phasor by I/Q demodulation over whole periods."""

import numpy as np

from .waveforms import MeasurementError, check_window


def phasor(time, signal, frequency, start, periods):
    """Complex amplitude of the component at `frequency` over `periods` whole periods from `start`.

    The result is a such that signal ~ |a| cos(2 pi f t + angle(a)), with the phase
    taken against absolute time, so a source sin(2 pi f t) has angle -90 degrees.
    """
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError(f"bad demodulation window: f={frequency}, periods={periods}")
    stop = start + periods / frequency
    check_window(time, start, stop)

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    if inside.sum() < 8 * periods:
        raise MeasurementError(f"fewer than 8 samples a period in the window at {start:.4g} s")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite samples in the window at {start:.4g} s")

    carrier = np.exp(-2j * np.pi * frequency * grid)
    return 2 * frequency / periods * np.trapezoid(values * carrier, grid)


def power_dbm(amplitude, resistance):
    """Power in dBm of a sine of peak `amplitude` volts across `resistance` ohms."""
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        raise MeasurementError("zero output: no power to express in dBm")
    return 10 * np.log10(power / 1e-3)
