"""Drive levels of a stepped sweep, found from the bench's amplitude control."""

import numpy as np

from .waveforms import MeasurementError


def plateaus(time, control, minimum_s, tolerance=1e-6):
    """(start, stop, value) of each stretch where control stays within tolerance of one value.

    Stretches shorter than minimum_s (the ramps between levels) are dropped.
    """
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if time.shape != control.shape or time.size < 2:
        raise MeasurementError("control and time must be equal non-trivial vectors")
    found = []
    first = 0
    for index in range(1, time.size + 1):
        if index == time.size or abs(control[index] - control[first]) > tolerance:
            if time[index - 1] - time[first] >= minimum_s:
                found.append((time[first], time[index - 1], float(control[first])))
            first = index
    return found


def source_dbm(amplitude, resistance=50.0):
    """Available power in dBm of a source of open-circuit peak amplitude behind resistance."""
    if amplitude <= 0:
        raise MeasurementError(f"source amplitude must be positive, got {amplitude}")
    return 10 * np.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def settling(first, second):
    """Gain (dB) and phase (deg) difference between two phasors of one level."""
    if first == 0 or second == 0:
        raise MeasurementError("zero phasor in the settling check")
    ratio = second / first
    return 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))
