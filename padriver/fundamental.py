"""Fundamental phasor by I/Q demodulation over whole periods."""

import numpy as np

from .waveforms import MeasurementError


def phasor(time, signal, frequency, start, periods):
    """Complex amplitude of the component at `frequency` over `periods` whole periods from `start`.

    The result is a such that signal ~ |a| cos(2 pi f t + angle(a)), with the phase
    taken against absolute time, so a source sin(2 pi f t) has angle -90 degrees.
    """
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError(f"bad demodulation window: f={frequency}, periods={periods}")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    if inside.sum() < 8 * periods:
        raise MeasurementError(f"fewer than 8 samples a period in the window at {start:.4g} s")

    carrier = np.exp(-2j * np.pi * frequency * grid)
    return 2 * frequency / periods * np.trapezoid(values * carrier, grid)


def power_dbm(amplitude, resistance):
    """Power in dBm of a sine of peak `amplitude` volts across `resistance` ohms."""
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        raise MeasurementError("zero output: no power to express in dBm")
    return 10 * np.log10(power / 1e-3)
