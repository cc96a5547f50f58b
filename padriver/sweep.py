"""A stepped CW sweep as the drive and band benches record it."""

import numpy as np

from . import bias, compression, fundamental, levels, stress
from .waveforms import MeasurementError, column

LOAD_OHM = 50.0
PERIODS = 4


class Level:
    """One drive level, measured over its last two groups of PERIODS periods."""

    def __init__(self, waves, start, stop, amplitude, frequency):
        period = 1 / frequency
        time = waves["time"]
        output = column(waves, "v(rfout_pad)")
        first = fundamental.phasor(time, output, frequency, stop - 2 * PERIODS * period, PERIODS)
        last = fundamental.phasor(time, output, frequency, stop - PERIODS * period, PERIODS)
        self.frequency = frequency
        self.start, self.stop = start, stop
        self.window = (stop - 2 * PERIODS * period, stop)
        self.pin_dbm = levels.source_dbm(amplitude)
        self.pout_dbm = fundamental.power_dbm(abs(last), LOAD_OHM)
        self.phase_deg = float(np.degrees(np.angle(last)))
        self.settle_db, self.settle_deg = levels.settling(first, last)
        gate = column(waves, "v(xdut.pcgp)")
        self.gate_swing_v = abs(fundamental.phasor(time, gate, frequency, stop - PERIODS * period, PERIODS))


def split_levels(waves, selector, threshold, frequencies):
    """Levels of the two sweeps, told apart by the selector vector at each level's end.

    frequencies gives the carrier of the (low, high) selector state.
    """
    time = waves["time"]
    found = [item for item in levels.plateaus(time, column(waves, "v(ampctl)"), 20e-9) if item[2] > 0]
    state = column(waves, selector)
    low, high = [], []
    for start, stop, amplitude in found:
        is_high = np.interp(stop, time, state) > threshold
        frequency = frequencies[1] if is_high else frequencies[0]
        (high if is_high else low).append(Level(waves, start, stop, amplitude, frequency))
    if len(low) < 3 or len(high) < 3:
        raise MeasurementError(f"found {len(low)} and {len(high)} levels in the two sweeps")
    return low, high


def compress(sweep):
    pin = np.array([level.pin_dbm for level in sweep])
    pout = np.array([level.pout_dbm for level in sweep])
    phase = np.array([level.phase_deg for level in sweep])
    pin_point, pout_point = compression.compression_point(pin, pout)
    return pin, pout, phase, pin_point, pout_point


def first_at_or_above(sweep, pin_dbm):
    for level in sweep:
        if level.pin_dbm >= pin_dbm - 1e-9:
            return level
    raise MeasurementError(f"the sweep ends below {pin_dbm:.2f} dBm input")


def predriver_imin(waves, window):
    """Lowest drain current of either pre-driver device over the window."""
    return min(stress.extreme(waves["time"], column(waves, f"@n.xdut.xpd.xm{index}.nsg13_hv_nmos[ids]"),
                              *window, "min") for index in (1, 2))


def lead_in(sweep):
    start = sweep[0].start
    return (start - 50e-9, start - 5e-9)


def verify_lead_in(waves, sweep):
    """Idle supply and reference current before the first level; voids an unbiased run."""
    return bias.verify_window(waves, lead_in(sweep))
