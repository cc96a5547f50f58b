#!/usr/bin/env python3
"""Rewrite a copy of the power cell's schematic as a conventional cascode, the datasheet's reference.

Every CG gate network goes, and all four CG gates hang on VCG1 through the 33 ohm feeds
that the chain needed for stability before the networks, so the four gates share one
bypassed node (VCG1's 10 pF in cg_bias).
"""

import argparse
import re
import sys
from pathlib import Path

NETWORK = re.compile(r"^x(rf|rs|cs|cd|rg)[12][pn]\s")
FEEDS = [f"xrconv{gate}{side} VCG1 cg{gate}{side} VSS rppd w=6u l=0.5u" for gate in "12" for side in "pn"]


def rewrite(text):
    lines = text.splitlines()
    kept = [line for line in lines if not NETWORK.match(line)]
    if len(lines) - len(kept) < 8:
        raise ValueError("no CG gate networks found (expected at least 8 xrf/xrs/xcs lines)")
    if ".ends power_cell" not in kept:
        raise ValueError("no '.ends power_cell' line")
    end = kept.index(".ends power_cell")
    return "\n".join(kept[:end] + ["* conventional cascode: every CG gate on VCG1"] + FEEDS + kept[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path, help="copy of circuits/power_cell.sp, rewritten in place")
    args = parser.parse_args()
    try:
        args.schematic.write_text(rewrite(args.schematic.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"conventional.py: {args.schematic}: {error}")


if __name__ == "__main__":
    main()
