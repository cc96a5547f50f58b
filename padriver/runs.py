"""Corner and netlist of a signoff run folder, read from the deck and cell netlist it leaves."""

import re
from dataclasses import dataclass
from pathlib import Path

from .waveforms import MeasurementError

# first line of run.sp, e.g. "* run at ss, 3 V, 85 C, res wcs, cap wcs, hbt wcs"
HEADER = re.compile(r"\* run at (\w+), (-?[\d.]+) V, (-?[\d.]+) C(?:, (.*))?$")
EXTRACTED = ", extracted by the project"


@dataclass
class Run:
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    models: str
    extracted: list
    schematic: list

    @property
    def netlist(self):
        parts = []
        if self.extracted:
            drawn = "its layout" if len(self.extracted) == 1 else "their layouts"
            parts.append(f"{', '.join(self.extracted)} extracted from {drawn}")
        if self.schematic:
            parts.append(f"{', '.join(self.schematic)} from schematics")
        return "; ".join(parts)


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")

    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    match = HEADER.match(lines[0].rstrip()) if lines else None
    if not match:
        raise MeasurementError(f"{deck}:1: not a signoff run header: {(lines or [''])[0][:60]!r}")
    process, vdd, temp = match.group(1), float(match.group(2)), float(match.group(3))
    models = (match.group(4) or "").strip()

    # cells.spice heads each cell with "* NAME" and marks a drawn one with a line of its own
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no such cell netlist")
    text = cells.read_text().splitlines()
    defined = {line.split()[1].lower() for line in text if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    names, extracted = [], []
    for line in text[1:]:
        if not line.startswith("* "):
            continue
        label = line[2:].strip()
        if label.endswith(EXTRACTED):
            extracted.append(label[:-len(EXTRACTED)])
        elif label.lower() in defined and label not in names:
            names.append(label)
    if not names:
        raise MeasurementError(f"{cells}: names no cells")
    missing = [name for name in extracted if name not in names]
    if missing:
        raise MeasurementError(f"{cells}: {', '.join(missing)} marked extracted but not defined")

    return Run(folder=folder, corner=folder.name, process=process, vdd=vdd, temp=temp, models=models,
               extracted=[name for name in names if name in extracted],
               schematic=[name for name in names if name not in extracted])
