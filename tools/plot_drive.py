#!/usr/bin/env python3
"""Plot gain and AM-PM against output power from drive run folders, CG biases split, tied or both."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from padriver.compression import AM_PM_START_DBM, level_index  # noqa: E402
from padriver.runs import read_run  # noqa: E402
from padriver.sweep import compress, split_levels  # noqa: E402
from padriver.waveforms import MeasurementError, read_wrdata  # noqa: E402

FREQUENCY = 850e6
MODES = ("split", "tied")


def curves(folder, modes):
    """The run and, for each mode, (mode, pout, gain, AM-PM, and pout, gain and AM-PM at P1dB)."""
    run = read_run(folder)
    waves = read_wrdata(run.folder / "drive.txt")
    try:
        sweeps = dict(zip(MODES, split_levels(waves, "v(tie_src)", run.vdd / 2, (FREQUENCY, FREQUENCY))))
        compressed = {mode: compress(sweeps[mode]) for mode in modes}
    except MeasurementError as error:
        raise MeasurementError(f"{run.folder / 'drive.txt'}: {error}") from None
    found = []
    for mode in modes:
        pin, pout, phase, pin_point, pout_point = compressed[mode]
        phase = np.degrees(np.unwrap(np.radians(phase)))
        start = level_index(pin, AM_PM_START_DBM)
        gain, ampm = pout - pin, phase - phase[start]
        point = (pout_point, np.interp(pin_point, pin, gain), np.interp(pin_point, pin, ampm))
        found.append((mode, pout, gain, ampm, point))
    return run, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="drive run folders, each named after its corner")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--modes", nargs="+", choices=MODES, default=list(MODES))
    parser.add_argument("--run", default="signoff run signoff/pa_driver.toml",
                        help="command that made the runs, for the title")
    parser.add_argument("--reference", type=Path,
                        help="drive run folder of the conventional-cascode copy (make conventional), drawn beside one run")
    args = parser.parse_args()
    if args.reference and len(args.runs) != 1:
        sys.exit("plot_drive.py: --reference goes with exactly one run")
    corners = [folder.name for folder in args.runs]
    if len(set(corners)) != len(corners):
        sys.exit(f"plot_drive.py: two run folders for one corner in {', '.join(corners)}")
    try:
        loaded = [curves(folder, args.modes) for folder in args.runs]
        reference = curves(args.reference, ["split"]) if args.reference else None
    except MeasurementError as error:
        sys.exit(f"plot_drive.py: {error}")
    if reference and (reference[0].corner, reference[0].netlist) != (loaded[0][0].corner, loaded[0][0].netlist):
        sys.exit(f"plot_drive.py: the reference run ({reference[0].corner}, {reference[0].netlist}) does not match "
                 f"the run ({loaded[0][0].corner}, {loaded[0][0].netlist})")
    netlists = {run.netlist for run, _ in loaded}
    if len(netlists) != 1:
        sys.exit(f"plot_drive.py: the runs come from different netlists: {' / '.join(sorted(netlists))}")
    extracted = loaded[0][0].extracted
    netlist = f"{', '.join(extracted)} extracted, other blocks schematic" if extracted else "every block schematic"

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5, 5.5), sharex=True)
    for run, found in loaded:
        for mode, pout, gain, ampm, point in found:
            parts = [f"{run.corner} ({run.vdd:g} V, {run.temp:g} C)"] if len(loaded) > 1 else []
            if len(found) > 1 or not parts:
                parts.append(mode)
            label = ", ".join(parts)
            line, = gain_axis.plot(pout, gain, marker=".", markersize=4, label=f"{label}, P1dB {point[0]:.1f} dBm")
            phase_axis.plot(pout, ampm, marker=".", markersize=4, label=label)
            for axis, value in ((gain_axis, point[1]), (phase_axis, point[2])):
                axis.plot(point[0], value, marker="o", markersize=7, fillstyle="none", color=line.get_color())
    if reference:
        _, pout, gain, ampm, point = reference[1][0]
        gain_axis.plot(pout, gain, linestyle="--", color="grey", label=f"conventional cascode, P1dB {point[0]:.1f} dBm")
        phase_axis.plot(pout, ampm, linestyle="--", color="grey", label="conventional cascode")
        for axis, value in ((gain_axis, point[1]), (phase_axis, point[2])):
            axis.plot(point[0], value, marker="o", markersize=7, fillstyle="none", color="grey")

    if len(loaded) == 1:
        run = loaded[0][0]
        where = f"at {run.corner} ({run.vdd:g} V, {run.temp:g} C), CG biases {' and '.join(args.modes)}"
    else:
        where = f"at {len(loaded)} corners, CG biases {' and '.join(args.modes)}"
    gain_axis.set_title(f"Drive at {FREQUENCY / 1e9:g} GHz {where}, circles at P1dB\n{args.run}, {netlist}",
                        fontsize=8)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel(f"AM-PM from {AM_PM_START_DBM:g} dBm input (deg)")
    phase_axis.set_xlabel("output power at RFOUT (dBm)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
