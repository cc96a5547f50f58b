#!/usr/bin/env python3
"""Figures of the band bench: P1dB and AM-PM at both band edges, split."""

from padriver import compression, post
from padriver.sweep import compress, first_at_or_above, predriver_imin, split_levels, verify_lead_in
from padriver.waveforms import read_wrdata

EDGES = (755e6, 928e6)


def measure():
    folder = post.run_folder()
    waves = read_wrdata(folder / "band.txt")
    sweeps = split_levels(waves, "v(fsel)", 0.5, EDGES)

    verify_lead_in(waves, sweeps[0])

    lowest = None
    for frequency, sweep in zip(EDGES, sweeps):
        mhz = round(frequency / 1e6)
        pin, pout, phase, pin_point, pout_point = compress(sweep)
        at_p1db = first_at_or_above(sweep, pin_point)
        post.emit(f"op1db_{mhz}_dbm", pout_point)
        post.emit(f"ampm_{mhz}_deg", compression.am_pm(pin, phase, pin_point))
        post.emit(f"gain_{mhz}_db", pout[0] - pin[0])
        post.emit(f"pd_imin_{mhz}_ma", 1e3 * predriver_imin(waves, at_p1db.window))
        post.emit(f"cs_gate_swing_{mhz}_v", at_p1db.gate_swing_v)
        lowest = pout_point if lowest is None else min(lowest, pout_point)
    post.emit("op1db_min_dbm", lowest)


if __name__ == "__main__":
    post.main(measure)
