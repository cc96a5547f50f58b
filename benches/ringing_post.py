#!/usr/bin/env python3
"""Figures of the ringing bench: growth after the kicks in each mode, worst of the watched nodes."""

from padriver import bias, post, ringing
from padriver.waveforms import column, read_wrdata

# kick instant of each run, and the windows after it
KICK = 150e-9
EARLY = (100e-9, 200e-9)
LATE = (300e-9, 400e-9)
BEFORE = 30e-9
GATES = ("cg1p", "cg1n", "cg2p", "cg2n")


def watched(waves):
    drain_p = column(waves, "v(xdut.drp)")
    drain_n = column(waves, "v(xdut.drn)")
    signals = {
        "rfout": column(waves, "v(rfout_pad)"),
        "drain_diff": drain_p - drain_n,
        "drain_mean": (drain_p + drain_n) / 2,
        "vddpa": column(waves, "v(vddpa_pad)"),
        "vcg1": column(waves, "v(xdut.vcg1)"),
        "vcg2": column(waves, "v(xdut.vcg2)"),
    }
    for node in GATES:
        signals[node] = column(waves, f"v(xdut.xpc.{node})")
    return signals


def measure():
    worst = 0.0
    latest = 0.0
    for mode in ("split", "tied"):
        waves = read_wrdata(post.run_folder() / f"ringing_{mode}.txt")
        bias.verify_window(waves, (KICK - 50e-9, KICK - 5e-9))
        growths, mode_worst, mode_late = ringing.worst(
            waves["time"], watched(waves), KICK, (KICK + EARLY[0], KICK + EARLY[1]),
            (KICK + LATE[0], KICK + LATE[1]), BEFORE)
        for name, growth in growths.items():
            post.emit(f"growth_{mode}_{name}", growth)
        worst = max(worst, mode_worst)
        latest = max(latest, mode_late)
    post.emit("growth", worst)
    post.emit("ring_late_uv", 1e6 * latest)


if __name__ == "__main__":
    post.main(measure)
