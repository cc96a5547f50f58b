#!/usr/bin/env python3
"""Figures of the quiescent bench: the undriven supply current once biased."""

from padriver import bias, design, post, stress
from padriver.waveforms import column, read_wrdata

SETTLED = (200e-9, 300e-9)


def measure():
    waves = read_wrdata(post.run_folder() / "quiescent.txt")
    time = waves["time"]
    supply = -(column(waves, "i(vsup_vdd)") + column(waves, "i(vsup_vddpa)"))
    idle = stress.mean(time, supply, *SETTLED)
    reference = stress.mean(time, column(waves, "v(xdut.xbias.rs)"), *SETTLED) / design.REFERENCE_OHM
    bias.verify(idle, reference, design.REFERENCE_DESIGN_A)
    post.emit("iq_ma", 1e3 * idle)
    post.emit("iref_ua", 1e6 * reference)


if __name__ == "__main__":
    post.main(measure)
