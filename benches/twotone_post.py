#!/usr/bin/env python3
"""Figures of the two-tone bench: IM3 at the output, the CS gates and the drains."""

import numpy as np

from padriver import bias, fundamental, levels, post, twotone
from padriver.sweep import LOAD_OHM
from padriver.waveforms import column, read_values, read_wrdata


def differential(waves, node):
    return column(waves, f"v(xdut.{node}p)") - column(waves, f"v(xdut.{node}n)")


def measure():
    folder = post.run_folder()
    waves = read_wrdata(folder / "twotone.txt")
    time = waves["time"]
    control = column(waves, "v(ampctl)")
    spacing = read_values(folder / "spacing.txt")["spacing_hz"]
    lead_in, start = twotone.schedule(time, control)
    idle_a, reference_a = bias.verify_window(waves, lead_in)

    output = twotone.lines(time, column(waves, "v(rfout_pad)"), start, spacing=spacing)
    gate = twotone.lines(time, differential(waves, "pcg"), start, spacing=spacing)
    drain = twotone.lines(time, differential(waves, "dr"), start, spacing=spacing)

    tones_dbm = [fundamental.power_dbm(amplitude, LOAD_OHM) for amplitude in output[1:3]]
    weaker = np.abs(output[1:3]).min()

    post.emit("spacing_mhz", spacing / 1e6)
    post.emit("im3_dbc", twotone.im3_dbc(output))
    post.emit("im3_lower_dbc", 20 * np.log10(abs(output[0]) / weaker))
    post.emit("im3_upper_dbc", 20 * np.log10(abs(output[3]) / weaker))
    post.emit("tone_lower_dbm", tones_dbm[0])
    post.emit("tone_upper_dbm", tones_dbm[1])
    post.emit("total_dbm", 10 * np.log10(sum(10 ** (power / 10) for power in tones_dbm)))
    post.emit("tone_in_dbm", levels.source_dbm(control[-1]))
    post.emit("im3_gate_dbc", twotone.im3_dbc(gate))
    post.emit("im3_drain_dbc", twotone.im3_dbc(drain))
    post.emit("idle_ma", 1e3 * idle_a)
    post.emit("iref_ua", 1e6 * reference_a)


if __name__ == "__main__":
    post.main(measure)
