#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted netlist into per-finger devices with m.

Magic writes one MOS line a poly finger, about 550 for the power cell, which makes every
transient of the chain about eight times slower. Fingers with the same terminals, model,
length and finger width become one finger with m set to the count and the junction areas
and perimeters of the drawn fingers averaged, which is the form the schematics use. Every
other line, the capacitors first of all, is kept.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"a MOS line needs four terminals and a model: {line.strip()!r}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"cannot read the parameter {field!r} in {line.strip()!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}: {line.strip()!r}")
    return name, [drain, gate, source, body], model, params


def is_mos(fields):
    return len(fields) >= 6 and fields[0][0] in "xX" and fields[5] in MOS_MODELS


def device_key(model, gate, body, ends, finger_w, length):
    return (model, gate, body, frozenset(ends), f"{finger_w:.4e}", f"{length:.4e}")


def schematic_names(lines):
    """Name and drain of each MOS in a schematic, keyed by its terminals and finger size."""
    names = {}
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            continue
        name, (drain, gate, source, body), model, params = parse_mos(line)
        fingers = value(params.get("ng", "1"))
        key = device_key(model, gate, body, (drain, source), value(params["w"]) / fingers, value(params["l"]))
        names[key] = (name, drain)
    return names


def merge(lines, names=None):
    """The merged netlist, the number of fingers read and the number of devices written."""
    names = names or {}
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            kept.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, body), model, params = parse_mos(line)
        if "ng" in params and value(params["ng"]) != 1:
            raise NetlistError(f"{name} is already a multi-finger device")
        if "m" in params and value(params["m"]) != 1:
            raise NetlistError(f"{name} already has m")
        sizes = {key: value(params.get(key, "0")) for key in JUNCTIONS}
        # a finger may be drawn either way round
        if source < drain:
            drain, source = source, drain
            sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
            sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
        others = tuple(sorted((key, text) for key, text in params.items()
                              if key not in JUNCTIONS + ("ng", "m", "pre_layout")))
        key = (model, drain, gate, source, body, f"{value(params['w']):.4e}", others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{k: 0.0 for k in JUNCTIONS}}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTIONS:
            group[k] += sizes[k]

    if not groups:
        raise NetlistError("the netlist has no MOS device to merge")
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, body, width, others = item
        group = groups[item]
        count = group["count"]
        junction = {k: group[k] / count for k in JUNCTIONS}
        params = dict(others)
        name = group["name"]
        known = names.get(device_key(model, gate, body, (drain, source), float(width), value(params["l"])))
        if known:
            name, schematic_drain = known
            if schematic_drain != drain:
                drain, source = source, drain
                junction["as"], junction["ad"] = junction["ad"], junction["as"]
                junction["ps"], junction["pd"] = junction["pd"], junction["ps"]
        fields = [name, drain, gate, source, body, model, f"w={float(width):.6g}", "ng=1", f"m={count}"]
        fields += [f"{k}={junction[k]:.6g}" for k in JUNCTIONS]
        fields += [f"{key}={text}" for key, text in others if key != "w"]
        # pre_layout=1 keeps the model's own gate fringe, which Magic adds back only in part
        out.append(" ".join(fields + ["pre_layout=1"]))
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--names", type=Path, help="schematic whose device names and drains the merged devices take")
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"merge_fingers.py: no netlist at {args.netlist}; run signoff extract first")
    lines = args.netlist.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers.py: {args.netlist} holds no subcircuit")
    names = {}
    if args.names:
        if not args.names.is_file():
            sys.exit(f"merge_fingers.py: no schematic at {args.names}")
        try:
            names = schematic_names(args.names.read_text().splitlines())
        except NetlistError as error:
            sys.exit(f"merge_fingers.py: {args.names}: {error}")
        if not names:
            sys.exit(f"merge_fingers.py: {args.names} holds no MOS device")
    try:
        merged, fingers, devices = merge(lines, names)
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: {args.netlist}: {error}")
    header = [f"* generated by tools/merge_fingers.py from {args.netlist}: {fingers} fingers in {devices} devices"]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + merged) + "\n")
    print(f"merge_fingers.py: {fingers} fingers in {devices} devices, written to {args.output}")


if __name__ == "__main__":
    main()
