#!/usr/bin/env python3
"""Figures of the startup bench: settled current, settling time and standby of each start."""

from padriver import post, startup, stress
from padriver.waveforms import column, read_wrdata

# (name, origin search start, final window) of each start, in seconds
RAMP_1US = ("ramp1us", 0.0, (30e-6, 40e-6))
RESTART = ("restart", 80e-6, (110e-6, 120e-6))
RAMP_1MS = ("ramp1ms", 300e-6, (1330e-6, 1340e-6))
STANDBY = (70e-6, 80e-6)


def measure():
    vdd = post.corner_vdd()
    waves = read_wrdata(post.run_folder() / "startup.txt")
    time = waves["time"]
    supply = -(column(waves, "i(vsup_vdd)") + column(waves, "i(vsup_vddpa)"))

    currents, settles = [], []
    for name, after, final in (RAMP_1US, RESTART, RAMP_1MS):
        if name == "restart":
            origin = startup.crossing(time, column(waves, "v(en_src)"), vdd / 2, after=after)
        else:
            origin = startup.crossing(time, column(waves, "v(vdd_src)"), 0.9 * vdd, after=after)
        current, settle = startup.settle_time(time, supply, origin, final)
        post.emit(f"iq_{name}_ma", 1e3 * current)
        post.emit(f"settle_{name}_us", 1e6 * settle)
        currents.append(current)
        settles.append(settle)

    post.emit("iq_min_ma", 1e3 * min(currents))
    post.emit("settle_max_us", 1e6 * max(settles))
    post.emit("ioff_ua", 1e6 * stress.mean(time, supply, *STANDBY))
    for node in ("vcg1", "vcg2"):
        post.emit(f"{node}_off_v", stress.extreme(time, column(waves, f"v(xdut.{node})"), *STANDBY, "min"))


if __name__ == "__main__":
    post.main(measure)
