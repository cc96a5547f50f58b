#!/usr/bin/env python3
"""Figures of the sparam bench: gain, stability, match, stage gains, the gate nodes and the TIE error."""

import numpy as np

from padriver import bias, design, gates, post, sparams
from padriver.waveforms import column, read_values, read_wrdata

BAND = (755e6, 928e6)
# the rows judge K and delta to 3 GHz; the sweep runs on to 6 GHz
JUDGED = (0.1e9, 3e9)
STAGE_POINTS = (755e6, 850e6, 928e6)
GATES = ("cg1p", "cg1n", "cg2p", "cg2n")
GATE_SWEEP = (0.1e9, 6e9)


def operating_point(path):
    values = read_values(path)
    supply = -(values["i(vsup_vdd)"] + values["i(vsup_vddpa)"])
    reference = values["v(xdut.xbias.rs)"] / design.REFERENCE_OHM
    bias.verify(supply, reference, design.REFERENCE_DESIGN_A)
    return supply, values


def network(path):
    waves = read_wrdata(path)
    terms = [column(waves, f"S_{row}_{col}") for row, col in ((1, 1), (1, 2), (2, 1), (2, 2))]
    return sparams.network(column(waves, "frequency"), *terms)


def at(waves, frequency, name):
    f = column(waves, "frequency")
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e6:
        raise post.MeasurementError(f"no AC point near {frequency / 1e6:.0f} MHz")
    return column(waves, name)[index]


def gate_level(values, node):
    return column(values, f"v(xdut.xpc.{node})")


def gate_resistances(folder, mode):
    lowest = {}
    for node in GATES:
        waves = read_wrdata(folder / f"zgate_{mode}_{node}.txt")
        lowest[node] = gates.lowest_resistance(column(waves, "frequency"), column(waves, f"v(xdut.xpc.{node})"),
                                               *GATE_SWEEP)
    return lowest


def measure():
    folder = post.run_folder()
    supply_split, split = operating_point(folder / "op_split.txt")
    _, tied = operating_point(folder / "op_tied.txt")

    worst_k, worst_delta = np.inf, 0.0
    wide_k, wide_delta = np.inf, 0.0
    for mode in ("split", "tied"):
        ntwk = network(folder / f"sp_{mode}.txt")
        k, mismatch = sparams.rollett_k(ntwk), sparams.delta(ntwk)
        judged = sparams.band(ntwk, *JUDGED)
        worst_k = min(worst_k, float(k[judged].min()))
        worst_delta = max(worst_delta, float(mismatch[judged].max()))
        wide_k = min(wide_k, float(k.min()))
        wide_delta = max(wide_delta, float(mismatch.max()))
        if k.min() < 1:
            post.emit(f"k_below_1_from{'' if mode == 'split' else '_tied'}_ghz", ntwk.frequency.f[k < 1].min() / 1e9)
        inside = sparams.band(ntwk, *BAND)
        gain = sparams.gain_db(ntwk)[inside]
        s11 = 20 * np.log10(np.abs(ntwk.s[inside, 0, 0]))
        suffix = "" if mode == "split" else "_tied"
        post.emit(f"gain_min{suffix}_db", gain.min())
        post.emit(f"gain_ripple{suffix}_db", gain.max() - gain.min())
        post.emit(f"s11_max{suffix}_db", s11.max())
    post.emit("k_min", worst_k)
    post.emit("delta_max", worst_delta)
    post.emit("k_min_6ghz", wide_k)
    post.emit("delta_max_6ghz", wide_delta)

    stages = read_wrdata(folder / "stages_split.txt")
    for frequency in STAGE_POINTS:
        def differential(positive, negative):
            return abs(at(stages, frequency, positive) - at(stages, frequency, negative))
        gate = differential("v(xdut.pdgp)", "v(xdut.pdgn)")
        tank = differential("v(xdut.xpd.tankp)", "v(xdut.xpd.tankn)")
        cs_gate = differential("v(xdut.pcgp)", "v(xdut.pcgn)")
        drain = differential("v(xdut.drp)", "v(xdut.drn)")
        mhz = round(frequency / 1e6)
        post.emit(f"pd_gain_{mhz}_db", 20 * np.log10(tank / gate))
        post.emit(f"coupling_{mhz}_db", 20 * np.log10(cs_gate / tank))
        post.emit(f"pc_gain_{mhz}_db", 20 * np.log10(drain / cs_gate))

    lowest = np.inf
    for probe, node in (("ct", "v(vddpa_pad)"), ("cg1", "v(xdut.vcg1)"), ("cg2", "v(xdut.vcg2)")):
        waves = read_wrdata(folder / f"zcm_{probe}.txt")
        resistance = float(np.real(column(waves, node)).min())
        post.emit(f"zcm_{probe}_rmin_ohm", resistance)
        lowest = min(lowest, resistance)
    post.emit("cm_rmin_ohm", lowest)

    for mode in ("split", "tied"):
        suffix = "" if mode == "split" else "_tied"
        nodes = gate_resistances(folder, mode)
        for node, (resistance, _) in nodes.items():
            post.emit(f"zgate_{node}_rmin{suffix}_ohm", resistance)
        _, resistance, frequency = gates.lowest_node(nodes)
        post.emit(f"gate_rmin{suffix}_ohm", resistance)
        post.emit(f"gate_rmin{suffix}_ghz", frequency / 1e9)

    post.emit("op_iq_ma", 1e3 * supply_split)
    vdd = post.corner_vdd()
    post.emit("vcg1_v", split["v(xdut.vcg1)"])
    post.emit("vcg2_v", split["v(xdut.vcg2)"])
    post.emit("vcg1_drop_v", vdd - split["v(xdut.vcg1)"])
    post.emit("vcg2_drop_v", vdd - split["v(xdut.vcg2)"])
    post.emit("vcg_split_v", split["v(xdut.vcg1)"] - split["v(xdut.vcg2)"])
    tie_error = gates.tie_error([gate_level(tied, node) for node in GATES],
                               [gate_level(split, node) for node in ("cg1p", "cg1n")])
    post.emit("vcg_tie_error_mv", 1e3 * tie_error)


if __name__ == "__main__":
    post.main(measure)
