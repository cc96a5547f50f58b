#!/usr/bin/env python3
"""Print the README's results table from finished `signoff run`s of signoff/pa_driver.toml."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows():
    config = tomllib.loads((ROOT / "signoff/pa_driver.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits["spec"] + config.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def figures_of(folder):
    table, values = folder / "table.md", folder / "values.csv"
    if not table.is_file() or not values.is_file():
        sys.exit(f"readme_table.py: no table.md and values.csv in {folder}; run signoff run first")
    statuses = [line.split("|")[-2].strip() for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    figures = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(record)
    return statuses, figures


def cells(spec, found):
    typical = next((record["value"] for record in found if record["where"] == "tt"), "")
    worst = ""
    if found:
        values = [(float(record["value"]), record["where"]) for record in found]
        if "min" in spec and "max" in spec:
            worst = f"{min(values)[0]:.4g} to {max(values)[0]:.4g}"
        else:
            pick = min(values) if "min" in spec else max(values)
            worst = f"{pick[0]:.4g} ({pick[1]})"
    samples = [float(record["value"]) for record in found if record["where"].startswith("tt sample")]
    if typical:
        typical = f"{float(typical):.4g}"
    elif samples:
        typical = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)"
    elif "tt" not in spec.get("corners", ["tt"]):
        typical = "not a tt row"
    else:
        typical = "not measured"
    return typical, worst


def main():
    """With one run folder, one tt and worst column; with two (schematic, then extracted), both side by side."""
    folders = [Path(arg) for arg in sys.argv[1:]] or [ROOT / "build/signoff/pa_driver/spec"]
    if len(folders) > 2:
        sys.exit("usage: readme_table.py [SCHEMATIC_SPEC_FOLDER] [EXTRACTED_SPEC_FOLDER]")
    runs = [figures_of(folder) for folder in folders]
    specs = rows()
    for folder, (statuses, _) in zip(folders, runs):
        if len(statuses) != len(specs):
            sys.exit(f"readme_table.py: {len(statuses)} rows in {folder / 'table.md'} against {len(specs)} in the configuration")

    if len(runs) == 1:
        print("| Row | Limit | tt | Worst (corner) | Status |")
        print("|---|---|---|---|---|")
    else:
        print("| Row | Limit | Schematic tt | Schematic worst (corner) | Extracted tt | Extracted worst (corner) | Status |")
        print("|---|---|---|---|---|---|---|")
    for index, spec in enumerate(specs):
        columns = []
        for _, figures in runs:
            columns += cells(spec, figures.get(spec["name"], []))
        status = runs[-1][0][index]
        print(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(columns) + f" | {status} |")


if __name__ == "__main__":
    main()
