#!/usr/bin/env python3
"""Print the README's results table from finished `signoff run`s of signoff/pa_driver.toml."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# signoff says "on the schematic" of every pa_driver figure, since five of the six blocks are schematics
SIGNOFF_SOURCE = " on the schematic"
CELL_BORDER = re.compile(r"(?<!\\)\|")


class TableError(RuntimeError):
    pass


def rows():
    config = tomllib.loads((ROOT / "signoff/pa_driver.toml").read_text())
    included = config["include"]
    specs = []
    for path in [included] if isinstance(included, str) else included:
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return specs + config.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def source(row, extracted):
    """What a row's figure is taken from: the envelope model, the extracted layout or the schematic."""
    if "(model)" in row.get("about", "") or row["figure"].startswith("model."):
        return "model"
    return "extracted layout" if extracted else "schematic"


def status(word, row, extracted):
    """signoff's status of a row, restated with the figure's source, and signoff's own word beside it where it differs."""
    if word == "not measured":
        return word
    bare = word.replace(" (stretch)", "")
    own = f"{bare.replace(SIGNOFF_SOURCE, '')} on the {source(row, extracted)}"
    notes = ["stretch"] * bool(row.get("stretch")) + [f"signoff: {bare}"] * (own != bare)
    return own + (f" ({', '.join(notes)})" if notes else "")


def statuses_of(folder, specs):
    """signoff's status word of each row in a run's table.md, by row name."""
    table = Path(folder) / "table.md"
    if not table.is_file():
        raise TableError(f"{table}: no such file; give the spec folder of a finished signoff run")
    names = {(spec.get("about") or spec["name"]).replace("|", r"\|"): spec["name"] for spec in specs}
    found = {}
    for line in table.read_text().splitlines()[2:]:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in CELL_BORDER.split(line)[1:-1]]
        if len(cells) < 2 or cells[0] not in names:
            raise TableError(f"{table}: the row {cells[0][:60] if cells else line!r} is in no configuration")
        found[names[cells[0]]] = cells[-1]
    return found


def figures_of(folder):
    values = Path(folder) / "values.csv"
    if not values.is_file():
        raise TableError(f"{values}: no such file; give the spec folder of a finished signoff run")
    figures = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(record)
    return figures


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


def table(schematic=None, extracted=None):
    """The table's lines; the status is the extracted run's where there is one."""
    runs = [(folder, on_layout) for folder, on_layout in ((schematic, False), (extracted, True)) if folder is not None]
    if not runs:
        raise TableError("give a schematic or an extracted run, or both")
    specs = rows()
    figures = [figures_of(folder) for folder, _ in runs]
    judged, on_layout = runs[-1]
    words = statuses_of(judged, specs)

    if len(runs) == 1:
        lines = ["| Row | Limit | tt | Worst (corner) | Status |", "|---|---|---|---|---|"]
    else:
        lines = ["| Row | Limit | Schematic tt | Schematic worst (corner) | Extracted tt | Extracted worst (corner) | Status |",
                 "|---|---|---|---|---|---|---|"]
    for spec in specs:
        if spec["name"] not in words:
            raise TableError(f"{judged / 'table.md'}: no row {spec['name']}")
        columns = []
        for found in figures:
            columns += cells(spec, found.get(spec["name"], []))
        lines.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(columns)
                     + f" | {status(words[spec['name']], spec, on_layout)} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, help="spec folder of a run with every block simulated from its schematic")
    parser.add_argument("--extracted", type=Path, help="spec folder of a run with the drawn power cell extracted")
    args = parser.parse_args()
    if args.schematic is None and args.extracted is None:
        args.extracted = ROOT / "build/signoff/pa_driver/spec"
    try:
        print("\n".join(table(args.schematic, args.extracted)))
    except TableError as error:
        sys.exit(f"readme_table.py: {error}")


if __name__ == "__main__":
    main()
