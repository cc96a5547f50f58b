"""Growth of the undriven amplifier's response after a kick."""

import numpy as np

from .waveforms import MeasurementError, check_window

# Oscillation below this is taken as numerical noise (100 uV is -76 dBm into 50 ohm).
FLOOR_V = 100e-6


def _window(time, signal, start, stop):
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise MeasurementError(f"fewer than 16 samples from {start:.4g} to {stop:.4g} s")
    return signal[inside]


def amplitudes(time, signal, kick, early, late, before, floor=FLOOR_V):
    """Peak deviation about the final mean in three windows.

    early and late are (start, stop) pairs after the kick, and before is the length of
    the window that ends at the kick. The final mean is the mean of the late window, so
    a slow settling of the bias shows up as deviation, not as offset.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError(f"{signal.size} samples against {time.size} time points")
    if not (early[0] > kick and early[1] <= late[0] and late[1] <= time[-1] * (1 + 1e-9)):
        raise MeasurementError(f"windows out of order: kick {kick}, early {early}, late {late}")
    final = _window(time, signal, *late).mean()

    # a straight line is taken off the window before the kick, so a bias still settling is no oscillation
    inside = (time >= kick - before) & (time <= kick)
    pre = _window(time, signal, kick - before, kick)
    trend = np.polyval(np.polyfit(time[inside] - kick, pre, 1), time[inside] - kick)
    return {
        "before": float(np.max(np.abs(pre - trend))),
        "early": float(np.max(np.abs(_window(time, signal, *early) - final))),
        "late": float(np.max(np.abs(_window(time, signal, *late) - final))),
    }


def growth(amplitude, floor=FLOOR_V):
    """Late over early peak, with the early peak no smaller than the floor.

    The early window starts after the kick's damped response has died, so a slow mode that
    the kick started is compared with itself, and a steady oscillation gives 1. An oscillation
    above the floor before the kick counts as growth of at least 1 as well.
    """
    for key in ("before", "early", "late"):
        if key not in amplitude or not np.isfinite(amplitude[key]) or amplitude[key] < 0:
            raise MeasurementError(f"amplitude {key!r} missing or invalid")
    ratio = amplitude["late"] / max(amplitude["early"], floor)
    standing = amplitude["before"] / floor if amplitude["before"] > floor else 0.0
    return float(max(ratio, standing))


def worst(time, signals, kick, early, late, before, floor=FLOOR_V):
    """Growth of each named signal, then the worst growth and the largest late peak over all of them."""
    if not signals:
        raise MeasurementError("no signal to watch")
    growths = {}
    late_peak = 0.0
    for name, signal in signals.items():
        amplitude = amplitudes(time, signal, kick, early, late, before, floor)
        growths[name] = growth(amplitude, floor)
        late_peak = max(late_peak, amplitude["late"])
    return growths, max(growths.values()), late_peak
