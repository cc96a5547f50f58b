#!/usr/bin/env python3
"""Figures of the quiescent bench: the undriven supply current once biased."""

from padriver import bias, post
from padriver.waveforms import read_wrdata

SETTLED = (200e-9, 300e-9)


def measure():
    waves = read_wrdata(post.run_folder() / "quiescent.txt")
    idle, reference = bias.verify_window(waves, SETTLED)
    post.emit("iq_ma", 1e3 * idle)
    post.emit("iref_ua", 1e6 * reference)


if __name__ == "__main__":
    post.main(measure)
