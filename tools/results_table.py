#!/usr/bin/env python3
"""Print one table of the rows that `signoff sim` judged, over every bench folder under a build path."""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py BUILD_FOLDER")
    tables = sorted(Path(sys.argv[1]).glob("*.sim.*/spec/table.md"))
    if not tables:
        sys.exit(f"results_table.py: no spec/table.md under {sys.argv[1]}; run the benches first")
    # each bench's run leaves every other bench's rows unmeasured, so keep a measured line per row
    header, rows = None, {}
    for table in tables:
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 2:
            sys.exit(f"results_table.py: {table} holds no table")
        header = header or lines[:2]
        for line in lines[2:]:
            row = line.split("|")[1].strip()
            if row not in rows or "not measured" in rows[row]:
                rows[row] = line
    print("\n".join(header + list(rows.values())))


if __name__ == "__main__":
    main()
