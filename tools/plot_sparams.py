#!/usr/bin/env python3
"""Plot |S21|, |S11| and |S22| of the split Touchstone files at several corners."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

BAND_HZ = (755e6, 928e6)
CORNER_LINE = re.compile(r"Corner (\w+): process \w+, VDD and VDDPA (-?[\d.]+) V, (-?[\d.]+) C")


class PlotError(RuntimeError):
    pass


def load(folder, corner):
    path = folder / f"pa_driver_{corner}_split.s2p"
    if not path.is_file():
        raise PlotError(f"{path}: no such Touchstone file; run make touchstone first")
    try:
        ntwk = skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"{path}: unreadable Touchstone file: {' '.join(str(error).split())}") from None
    if ntwk.nports != 2:
        raise PlotError(f"{path}: {ntwk.nports} ports, expected 2")

    comments = [line.strip() for line in (ntwk.comments or "").splitlines()]
    match = next((found for found in map(CORNER_LINE.match, comments) if found), None)
    netlist = next((line.removeprefix("Netlist: ") for line in comments if line.startswith("Netlist: ")), None)
    if not match or match.group(1) != corner or netlist is None:
        raise PlotError(f"{path}: comments do not name corner {corner} and its netlist")
    if not any(line.startswith("CG biases split") for line in comments):
        raise PlotError(f"{path}: comments do not say the CG biases are split")
    return ntwk, f"{corner} ({match.group(2)} V, {match.group(3)} C)", netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the pa_driver_CORNER_split.s2p files")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--run", default="make touchstone", help="command that made the files, for the title")
    args = parser.parse_args()
    try:
        loaded = [load(args.folder, corner) for corner in args.corners]
    except PlotError as error:
        sys.exit(f"plot_sparams.py: {error}")
    netlists = {netlist for _, _, netlist in loaded}
    if len(netlists) != 1:
        sys.exit(f"plot_sparams.py: the files come from different netlists: {' / '.join(sorted(netlists))}")

    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(800 / 90, 500 / 90))
    for index, (ntwk, label, _) in enumerate(loaded):
        color = f"C{index}"
        f_ghz = ntwk.frequency.f / 1e9
        decibels = 20 * np.log10(np.abs(ntwk.s))
        gain_axis.plot(f_ghz, decibels[:, 1, 0], color=color, linewidth=0.8, label=label)
        match_axis.plot(f_ghz, decibels[:, 0, 0], color=color, linewidth=0.8)
        match_axis.plot(f_ghz, decibels[:, 1, 1], color=color, linewidth=0.8, linestyle="--")

    for axis in (gain_axis, match_axis):
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)
        axis.set_xlim(0.1, 3.0)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.4)
    gain_axis.set_ylabel("|S21| (dB)")
    match_axis.set_ylabel("|S11|, |S22| (dB)")
    gain_axis.set_title("|S21|", fontsize=9)
    match_axis.set_title("|S11| solid, |S22| dashed", fontsize=9)
    gain_axis.legend(fontsize=7, title="755 to 928 MHz shaded", title_fontsize=7)
    figure.suptitle(f"PA driver S-parameters, CG biases split, from {args.run}\n{netlists.pop()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
