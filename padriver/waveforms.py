"""Reading ngspice wrdata files written with wr_vecnames and wr_singlescale."""

from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A figure cannot be measured from what the simulation wrote."""


def check_window(time, start, stop):
    """Refuse a window that starts before the record or ends after it."""
    if not (time[0] <= start and stop <= time[-1] * (1 + 1e-12)):
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency"):
        raise MeasurementError(f"{path}: first line is not a wrdata header: {lines[0][:60]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    # a complex vector is written as two columns under one name: real, then imaginary
    waves = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in waves:
            raise MeasurementError(f"{path}: vector {name!r} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            waves[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            waves[name] = data[:, index]
            index += 1
    return waves


def column(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise MeasurementError(f"vector {name!r} missing; have {sorted(waves)}") from None


def read_values(path):
    """name = value lines, as ngspice's print writes them for an operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError("no '='")
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: cannot read {line[:60]!r}: {error}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        values[name.strip()] = value
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values
