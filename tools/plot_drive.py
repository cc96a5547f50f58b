#!/usr/bin/env python3
"""Plot gain and AM-PM against output power from a drive run folder, split and tied."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from padriver.sweep import compress, split_levels  # noqa: E402
from padriver.waveforms import MeasurementError, read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder holding drive.txt")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--title", default="drive at tt, schematic")
    args = parser.parse_args()
    try:
        waves = read_wrdata(args.run / "drive.txt")
        sweeps = split_levels(waves, "v(tie_src)", args.vdd / 2, (850e6, 850e6))
    except MeasurementError as error:
        sys.exit(f"plot_drive.py: {error}")

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for label, sweep in zip(("split", "tied"), sweeps):
        pin, pout, phase, _, pout_point = compress(sweep)
        phase = np.degrees(np.unwrap(np.radians(phase)))
        gain_axis.plot(pout, pout - pin, marker=".", label=f"{label}, P1dB {pout_point:.1f} dBm")
        phase_axis.plot(pout, phase - phase[0], marker=".", label=label)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("AM-PM (deg)")
    phase_axis.set_xlabel("output power at RFOUT (dBm)")
    gain_axis.set_title(args.title)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
