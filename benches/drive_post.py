#!/usr/bin/env python3
"""Figures of the drive bench: compression, AM-PM, PAE and device stress, split and tied."""

from padriver import compression, fundamental, post, stress
from padriver.bias import supply_current
from padriver.sweep import (PERIODS, compress, first_at_or_above, lead_in, predriver_imin, split_error, split_levels,
                             stage_changes, verify_channel_current, verify_lead_in)
from padriver.waveforms import column, read_wrdata

FREQUENCY = 850e6

# (from, to) of each stage; "source" is the RF source, whose phase is the same at every level
CHAIN = {
    "interstage": ("source", "cs_gate"),
    "predriver": ("source", "tank"),
    "predriver_gm": ("source", "pd_channel"),
    "predriver_load": ("pd_channel", "tank"),
    "coupling": ("tank", "cs_gate"),
    "cell": ("cs_gate", "drain"),
    "cell_cs": ("cs_gate", "cs_drain"),
    "cell_cg": ("cs_drain", "drain"),
    "channel_cs": ("cs_gate", "cs_channel"),
    "channel_cg": ("cs_channel", "cg_channel"),
    "channel_load": ("cg_channel", "drain"),
}
CHANNELS = ("channel_cs", "channel_cg", "channel_load")


def side_extreme(waves, node, window, kind):
    """Least or greatest of a node of either side against VSS, node given as a pattern of the side."""
    vss = column(waves, "v(vss_pad)")
    values = (stress.extreme(waves["time"], column(waves, node.format(side=side)) - vss, *window, kind)
              for side in "pn")
    return min(values) if kind == "min" else max(values)


def cs_vds_min(waves, window):
    return side_extreme(waves, "v(xdut.xpc.csd{side})", window, "min")


def drain_peak(waves, window):
    """Highest drain voltage against VSS, the drain junction's stress."""
    return side_extreme(waves, "v(xdut.dr{side})", window, "max")


def second_harmonic(waves, level):
    """Second-harmonic amplitude at each drain and in the tank's common mode over a level's last periods."""
    time = waves["time"]
    start = level.stop - PERIODS / FREQUENCY
    tank_mean = (column(waves, "v(xdut.xpd.tankp)") + column(waves, "v(xdut.xpd.tankn)")) / 2
    signals = {"drp": column(waves, "v(xdut.drp)"), "drn": column(waves, "v(xdut.drn)"), "tank_cm": tank_mean}
    return {name: abs(fundamental.phasor(time, signal, 2 * FREQUENCY, start, 2 * PERIODS))
            for name, signal in signals.items()}


def measure():
    folder = post.run_folder()
    vdd = post.corner_vdd()
    waves = read_wrdata(folder / "drive.txt")
    split, tied = split_levels(waves, "v(tie_src)", vdd / 2, (FREQUENCY, FREQUENCY))

    idle_a, reference_a = verify_lead_in(waves, split)
    verify_channel_current(waves, lead_in(split))

    pin, pout, phase, pin_point, pout_point = compress(split)
    pin_tied, _, phase_tied, pin_point_tied, pout_point_tied = compress(tied)
    ampm = compression.am_pm(pin, phase, pin_point)
    ampm_tied = compression.am_pm(pin_tied, phase_tied, pin_point_tied)
    pae = [compression.pae_pct(level.pout_dbm, level.pin_dbm, vdd * supply_current(waves, level.window))
           for level in split]
    at_p1db = first_at_or_above(split, pin_point)
    beyond = first_at_or_above(split, pin_point + 3)
    at_p1db_tied = first_at_or_above(tied, pin_point_tied)

    post.emit("op1db_dbm", pout_point)
    post.emit("ip1db_dbm", pin_point)
    post.emit("op1db_tied_dbm", pout_point_tied)
    post.emit("gain_db", pout[0] - pin[0])
    post.emit("ampm_deg", ampm)
    post.emit("ampm_tied_deg", ampm_tied)
    post.emit("ampm_gain_deg", ampm_tied - ampm)
    post.emit("pae_pct", compression.interpolate_at(pin, pae, pin_point))
    post.emit("idle_ma", 1e3 * idle_a)
    post.emit("iref_ua", 1e6 * reference_a)

    for suffix, sweep, sweep_pin, point in (("", split, pin, pin_point), ("_tied", tied, pin_tied, pin_point_tied)):
        stages = stage_changes(sweep, CHAIN, sweep_pin, point)
        for name, (largest, phase, gain) in stages.items():
            post.emit(f"ampm_{name}{suffix}_deg", largest)
            post.emit(f"phase_{name}{suffix}_p1db_deg", phase)
            post.emit(f"gain_{name}{suffix}_p1db_db", gain)
        phase_error, gain_error = split_error(stages, CHAIN, CHANNELS, "cell")
        post.emit(f"phase_channel_sum_error{suffix}_p1db_deg", phase_error)
        post.emit(f"gain_channel_sum_error{suffix}_p1db_db", gain_error)
    for name, amplitude in second_harmonic(waves, at_p1db).items():
        post.emit(f"h2_{name}_p1db_v", amplitude)

    stressed = stress.stack_peaks(waves, at_p1db.window)
    for key, value in stressed.items():
        post.emit(f"{key}_p1db_v", value)
    for key, value in stress.stack_peaks(waves, beyond.window).items():
        post.emit(f"{key}_p1db3_v", value)
    post.emit("vds_peak_v", max(value for key, value in stressed.items() if key.startswith("vds")))
    post.emit("vgd_peak_v", max(value for key, value in stressed.items() if key.startswith("vgd")))
    post.emit("drain_peak_p1db_v", drain_peak(waves, at_p1db.window))
    post.emit("drain_peak_p1db3_v", drain_peak(waves, beyond.window))
    post.emit("cs_vds_min_v", cs_vds_min(waves, at_p1db.window))
    post.emit("cs_vds_min_tied_v", cs_vds_min(waves, at_p1db_tied.window))
    for suffix, level in (("", at_p1db), ("_tied", at_p1db_tied)):
        least, share = stress.source_headroom(waves, level.window)
        post.emit(f"cs_headroom{suffix}_p1db_v", least)
        post.emit(f"cs_triode_share{suffix}_p1db", share)
    for suffix, level in (("", at_p1db), ("_tied", at_p1db_tied)):
        for device, (trough, share) in stress.cascode_headroom(waves, level.window).items():
            post.emit(f"{device}_vds_trough{suffix}_p1db_v", trough)
            post.emit(f"{device}_triode_share{suffix}_p1db", share)
    post.emit("pd_imin_ma", 1e3 * predriver_imin(waves, at_p1db.window))
    post.emit("cs_gate_swing_v", at_p1db.gate_swing_v)

    checked = [level for level in split + tied if level.pin_dbm <= pin_point + 3]
    post.emit("settle_db", max(abs(level.settle_db) for level in checked))
    post.emit("settle_deg", max(abs(level.settle_deg) for level in checked))


if __name__ == "__main__":
    post.main(measure)
