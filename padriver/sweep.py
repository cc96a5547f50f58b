"""A stepped CW sweep as the drive and band benches record it."""

import numpy as np

from . import bias, compression, fundamental, levels, stress
from .stress import cell_device
from .waveforms import MeasurementError, column

LOAD_OHM = 50.0
PERIODS = 4

# differential signals of the chain, each the sum of its P vectors less the sum of its N vectors:
# pre-driver tank, power-cell CS gate, CS drain and cell drain, then the channel currents of the
# pre-driver pair, of the CS and of CG1 and CG2 together
STAGES = {
    "tank": (("v(xdut.xpd.tankp)",), ("v(xdut.xpd.tankn)",)),
    "cs_gate": (("v(xdut.pcgp)",), ("v(xdut.pcgn)",)),
    "cs_drain": (("v(xdut.xpc.csdp)",), ("v(xdut.xpc.csdn)",)),
    "drain": (("v(xdut.drp)",), ("v(xdut.drn)",)),
    "pd_channel": (("@n.xdut.xpd.xm1.nsg13_hv_nmos[ids]",), ("@n.xdut.xpd.xm2.nsg13_hv_nmos[ids]",)),
    "cs_channel": ((cell_device(1, "ids"),), (cell_device(2, "ids"),)),
    "cg_channel": ((cell_device(3, "ids"), cell_device(5, "ids")), (cell_device(4, "ids"), cell_device(6, "ids"))),
}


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
        self.amplitude = amplitude
        self.pin_dbm = levels.source_dbm(amplitude)
        self.pout_dbm = fundamental.power_dbm(abs(last), LOAD_OHM)
        self.phase_deg = float(np.degrees(np.angle(last)))
        self.settle_db, self.settle_deg = levels.settling(first, last)
        gate = column(waves, "v(xdut.pcgp)")
        self.gate_swing_v = abs(fundamental.phasor(time, gate, frequency, stop - PERIODS * period, PERIODS))

        # differential phasors along the chain, for the stage figures of the benches that save them
        self.stages = {}
        for name, (positive, negative) in STAGES.items():
            if all(vector in waves for vector in positive + negative):
                signal = sum(waves[vector] for vector in positive) - sum(waves[vector] for vector in negative)
                self.stages[name] = fundamental.phasor(time, signal, frequency, stop - PERIODS * period, PERIODS)

    def stage(self, name):
        if name == "source":
            return self.source
        if name not in self.stages:
            raise MeasurementError(f"the bench saved no nodes of stage {name!r}")
        return self.stages[name]

    @property
    def source(self):
        """Open-circuit source phasor: its amplitude, with the sine's -90 degrees against absolute time."""
        return -1j * self.amplitude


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


def single_levels(waves, frequency):
    """Levels of a bench that runs one sweep."""
    found = [item for item in levels.plateaus(waves["time"], column(waves, "v(ampctl)"), 20e-9) if item[2] > 0]
    if len(found) < 3:
        raise MeasurementError(f"found {len(found)} levels in the sweep")
    return [Level(waves, start, stop, amplitude, frequency) for start, stop, amplitude in found]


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


def verify_channel_current(waves, window, tolerance=0.1):
    """Idle CS channel currents of both sides against the VDDPA supply; returns their sum in A.

    A device current that the model reported per finger, or for one side only, would read far
    off the supply and voids the run.
    """
    time = waves["time"]
    channel = stress.mean(time, column(waves, cell_device(1, "ids")) + column(waves, cell_device(2, "ids")), *window)
    supply = stress.mean(time, -column(waves, "i(vsup_vddpa)"), *window)
    if not (supply > 0 and abs(channel - supply) <= tolerance * supply):
        raise MeasurementError(
            f"idle CS channel current {1e3 * channel:.3f} mA does not match the VDDPA current {1e3 * supply:.3f} mA")
    return channel


def lead_in(sweep):
    start = sweep[0].start
    return (start - 50e-9, start - 5e-9)


def verify_lead_in(waves, sweep):
    """Idle supply and reference current before the first level; voids an unbiased run."""
    return bias.verify_window(waves, lead_in(sweep))


def stage_changes(sweep, chain, pin, pin_point):
    """Each stage up to the P1dB input: largest phase change, phase change and gain change at P1dB.

    The phase is taken against the AM-PM start level, as the chain's AM-PM is, and the
    gain against the first level, the small-signal reference of P1dB.
    """
    start = compression.level_index(pin, compression.AM_PM_START_DBM)
    figures = {}
    for name, (begin, end) in chain.items():
        ratio = np.array([level.stage(end) / level.stage(begin) for level in sweep])
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        gain = 20 * np.log10(np.abs(ratio))
        figures[name] = (compression.am_pm(pin, phase, pin_point),
                         compression.interpolate_at(pin, phase - phase[start], pin_point),
                         compression.interpolate_at(pin, gain - gain[0], pin_point))
    return figures


def split_error(figures, chain, parts, whole):
    """Phase and gain change at P1dB of the parts of a stage, summed, less those of the whole stage.

    The parts must follow each other from the whole stage's start to its end.
    """
    try:
        links = [chain[name] for name in parts]
        start, end = chain[whole]
        changes = [figures[name] for name in parts]
        total = figures[whole]
    except KeyError as error:
        raise MeasurementError(f"stage {error} has no chain entry or no figures") from None
    nodes = [start] + [link[1] for link in links]
    if not links or [link[0] for link in links] != nodes[:-1] or nodes[-1] != end:
        raise MeasurementError(f"stages {parts} do not run from {start!r} to {end!r}")
    return tuple(sum(change[index] for change in changes) - total[index] for index in (1, 2))
