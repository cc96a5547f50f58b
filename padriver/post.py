"""Shared plumbing of the bench post scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveforms import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR is not set to a run folder")
    return Path(folder)


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from None


def emit(name, value, digits=4):
    if not np.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Run measure(); a failed measurement voids the run with a non-zero exit."""
    try:
        measure()
    except MeasurementError as error:
        print(f"void: {error}", file=sys.stderr)
        sys.exit(1)
