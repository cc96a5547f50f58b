#!/usr/bin/env python3
"""Figures of the quiescent bench: the undriven supply current once biased, and its supply slope."""

from padriver import bias, post
from padriver.waveforms import read_wrdata

SETTLED = (200e-9, 300e-9)
SETTLED_LOW = (1200e-9, 1300e-9)


def measure():
    folder = post.run_folder()
    waves = read_wrdata(folder / "quiescent.txt")
    idle, reference = bias.verify_window(waves, SETTLED)
    idle_low, _ = bias.verify_window(waves, SETTLED_LOW)
    post.emit("iq_ma", 1e3 * idle)
    post.emit("iref_ua", 1e6 * reference)
    post.emit("iq_low_ma", 1e3 * idle_low)
    post.emit("iq_supply_pct", bias.supply_change_pct(idle, idle_low))


if __name__ == "__main__":
    post.main(measure)
