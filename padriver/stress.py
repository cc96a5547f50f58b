"""Peaks, troughs and triode share of device voltages over a window."""

import numpy as np

from .waveforms import MeasurementError, check_window, column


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


def share_below(time, signal, limit, start, stop):
    """Share of the window's time in which signal lies below limit (a number or a vector)."""
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    if inside.sum() < 4:
        raise MeasurementError(f"no samples from {start:.4g} to {stop:.4g} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    margin = np.interp(grid, time, np.asarray(signal, dtype=float) - np.asarray(limit, dtype=float))
    if not np.all(np.isfinite(margin)):
        raise MeasurementError(f"non-finite samples from {start:.4g} to {stop:.4g} s")

    # each step's time below, with a crossing placed by linear interpolation
    left, right, step = margin[:-1], margin[1:], np.diff(grid)
    below = np.where((left < 0) & (right < 0), step, 0.0)
    crossing = np.nonzero((left < 0) != (right < 0))[0]
    entering = left[crossing] >= 0
    fraction = np.where(entering, right[crossing], left[crossing]) / (left[crossing] - right[crossing])
    below[crossing] = step[crossing] * np.abs(fraction)
    return float(below.sum() / (stop - start))


def cell_device(index, quantity):
    """Vector of an operating-point quantity of the power cell's device xm<index>."""
    return f"@n.xdut.xpc.xm{index}.nsg13_hv_nmos[{quantity}]"


# CS, CG1 and CG2 of each side by their schematic index; every CG gate sits on
# its own node (cg1p, cg2p, cg1n, cg2n) with its own network
SOURCES = {"p": 1, "n": 2}
CASCODES = {"p": {"cg1": 3, "cg2": 5}, "n": {"cg1": 4, "cg2": 6}}


def _side_nodes(waves, side):
    return (column(waves, f"v(xdut.dr{side})"), column(waves, f"v(xdut.xpc.csd{side})"),
            column(waves, f"v(xdut.pcg{side})"))


def stack_peaks(waves, window):
    """Peak vds, vgd and vgs of CS, CG1 and CG2 over the window, the worse side of each."""
    time = waves["time"]
    vss = column(waves, "v(vss_pad)")
    peaks = {}
    for side in "pn":
        drain, node, gate = _side_nodes(waves, side)
        terminals = {"cs": (node - vss, node - gate, gate - vss)}
        for device in CASCODES[side]:
            bias = column(waves, f"v(xdut.xpc.{device}{side})")
            terminals[device] = (drain - node, drain - bias, bias - node)
        for device, voltages in terminals.items():
            for kind, signal in zip(("vds", "vgd", "vgs"), voltages):
                key = f"{kind}_{device}"
                peaks[key] = max(peaks.get(key, -np.inf), extreme(time, signal, *window, "max"))
    return peaks


def cascode_headroom(waves, window):
    """Trough vds and triode share of CG1 and CG2 over the window, the worse side of each.

    The saturation voltage is PSP's [vdss] of each device, at its running bias.
    """
    time = waves["time"]
    figures = {}
    for side, devices in CASCODES.items():
        drain, node, _ = _side_nodes(waves, side)
        vds = drain - node
        for device, index in devices.items():
            trough = extreme(time, vds, *window, "min")
            share = share_below(time, vds, column(waves, cell_device(index, "vdss")), *window)
            worst_trough, worst_share = figures.get(device, (np.inf, -np.inf))
            figures[device] = (min(worst_trough, trough), max(worst_share, share))
    return figures


def source_headroom(waves, window):
    """Least CS vds less its saturation voltage over the window, and the share of it in triode, worse side of each."""
    time = waves["time"]
    vss = column(waves, "v(vss_pad)")
    least, share = np.inf, -np.inf
    for side, index in SOURCES.items():
        vds = column(waves, f"v(xdut.xpc.csd{side})") - vss
        vdsat = column(waves, cell_device(index, "vdss"))
        least = min(least, extreme(time, vds - vdsat, *window, "min"))
        share = max(share, share_below(time, vds, vdsat, *window))
    return least, share
