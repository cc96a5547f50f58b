#!/usr/bin/env python3
"""Run a block's unit bench from benches/unit at one corner of the specification, or at one
crossing of its ranges from benches/crossings.toml, in plain ngspice."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RESISTOR_CAPACITOR = {"wcs": "wcs", "bcs": "bcs", None: "typ"}


def corners():
    limits = tomllib.loads((ROOT / "signoff/pa_driver.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def crossings():
    table = tomllib.loads((ROOT / "benches/crossings.toml").read_text())
    return {crossing["name"]: crossing for crossing in table["crossing"]}


def lookup(name):
    known, crossed = corners(), crossings()
    if set(known) & set(crossed):
        sys.exit(f"run_unit.py: benches/crossings.toml reuses corner names {sorted(set(known) & set(crossed))}")
    if name in known:
        return known[name]
    if name in crossed:
        return crossed[name]
    sys.exit(
        f"run_unit.py: unknown corner {name!r}; the specification's corners are {', '.join(known)}"
        f" and the crossings are {', '.join(crossed)}"
    )


def header(corner, params):
    models = KIT / "models"
    lines = [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{RESISTOR_CAPACITOR[corner.get('res')]}",
        f".lib {models}/cornerCAP.lib cap_{RESISTOR_CAPACITOR[corner.get('cap')]}",
        f".include {ROOT}/models/magnetics.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {param}" for param in params]
    lines.append(".options method=gear reltol=1e-4")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="name of a deck in benches/unit, without .sp")
    parser.add_argument("--corner", default="tt", help="a corner of the limits file or a crossing")
    parser.add_argument("--param", action="append", default=[], help="extra .param, such as ibpd=200u")
    args = parser.parse_args()

    deck = ROOT / "benches/unit" / f"{args.bench}.sp"
    if not deck.is_file():
        sys.exit(f"run_unit.py: no unit bench {deck.relative_to(ROOT)}")
    corner = lookup(args.corner)
    if not KIT.is_dir():
        sys.exit(f"run_unit.py: the IHP SG13G2 kit is not at {KIT}")

    folder = ROOT / "build/unit" / f"{args.bench}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    (folder / "run.sp").write_text(title + "\n" + header(corner, args.param) + body)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {KIT}/osdi/{name}" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = re.search(r"(?m)^\s*(error|Error|ERROR)\b", run.stdout + run.stderr)
    if run.returncode != 0 or failed:
        sys.exit(f"run_unit.py: ngspice failed, see {folder / 'run.log'}")
    print(run.stdout)


if __name__ == "__main__":
    main()
