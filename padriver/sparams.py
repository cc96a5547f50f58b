"""Two-port figures from S-parameters, through scikit-rf."""

import numpy as np
import skrf

from .waveforms import MeasurementError


def network(frequency, s11, s12, s21, s22, z0=50.0):
    frequency = np.asarray(frequency, dtype=float)
    parts = [np.asarray(part, dtype=complex) for part in (s11, s12, s21, s22)]
    if frequency.size < 2 or any(part.shape != frequency.shape for part in parts):
        raise MeasurementError("S-parameters need one value of each term per frequency")
    if not np.all(np.isfinite(np.concatenate(parts))):
        raise MeasurementError("non-finite S-parameters")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = parts
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def band(ntwk, low, high):
    f = ntwk.frequency.f
    inside = (f >= low) & (f <= high)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points from {low:.4g} to {high:.4g} Hz")
    return inside


def rollett_k(ntwk):
    """Rollett K at each frequency.

    With S12 S21 = 0 the formula divides by zero and skrf reads +inf whatever the ports do.
    Such a two-port is stable only with |S11| < 1 and |S22| < 1, so K is +inf then and -inf otherwise.
    """
    s = ntwk.s
    s11, s22 = np.abs(s[:, 0, 0]), np.abs(s[:, 1, 1])
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    k = np.where((s11 < 1) & (s22 < 1), np.inf, -np.inf)
    bilateral = loop > 0
    numerator = 1 - s11 ** 2 - s22 ** 2 + delta(ntwk) ** 2
    k[bilateral] = numerator[bilateral] / (2 * loop[bilateral])
    return k


def delta(ntwk):
    s = ntwk.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def gain_db(ntwk):
    return 20 * np.log10(np.abs(ntwk.s[:, 1, 0]))
