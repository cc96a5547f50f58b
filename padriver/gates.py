"""Figures of the CG gate nodes: the real part looking into each node, and their TIE levels."""

import numpy as np

from .waveforms import MeasurementError


def lowest_resistance(frequency, impedance, low, high):
    """Lowest real part of an impedance from low to high, and the frequency where it lies.

    The sweep must reach both ends, so a run cut short cannot pass on the part it kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    if not np.iscomplexobj(impedance):
        raise MeasurementError("the impedance is not complex, so it has no real part to read")
    if frequency.ndim != 1 or frequency.size < 2 or impedance.shape != frequency.shape:
        raise MeasurementError("an impedance needs one value per frequency, at two frequencies or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasurementError("non-finite frequency or impedance")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError("the frequencies do not rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")

    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    resistance = impedance.real[inside]
    index = int(np.argmin(resistance))
    return float(resistance[index]), float(frequency[inside][index])


def lowest_node(lowest):
    """The node with the lowest resistance, from {node: (resistance, frequency)}, as (node, resistance, frequency)."""
    if not lowest:
        raise MeasurementError("no gate node was read")
    node = min(lowest, key=lambda name: lowest[name][0])
    return (node, *lowest[node])


def tie_error(tied, reference):
    """Largest distance of any tied gate level from any reference level, in the levels' unit."""
    tied = np.asarray(tied, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if tied.size == 0 or reference.size == 0:
        raise MeasurementError("the tie error needs tied levels and reference levels")
    if not (np.all(np.isfinite(tied)) and np.all(np.isfinite(reference))):
        raise MeasurementError("non-finite gate level")
    return float(np.max(np.abs(tied[:, None] - reference[None, :])))
