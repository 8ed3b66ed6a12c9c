#!/usr/bin/env python3
"""Synthesis check of the control logic"""

import json
import re
import sys
from pathlib import Path

# Yosys internal cells that store state without a clock edge
INTERNAL_LATCHES = re.compile(r"^\$_?(dlatch|adlatch|dlatchsr|sr|DLATCH|DLATCHSR|SR)", re.IGNORECASE)


def library_cells(path):
    """Return every cell name in a Liberty file and the names of its latches."""
    text = Path(path).read_text()
    cells = {}
    current = None
    for line in text.splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if match:
            current = match.group(1)
            cells[current] = False
        elif current and re.match(r"\s*latch\s*\(", line):
            cells[current] = True
    if not cells:
        raise ValueError(f"no cells found in {path}")
    return set(cells), {name for name, is_latch in cells.items() if is_latch}


def report_cells(path):
    """Return the cell counts of the top module from a yosys stat -json report."""
    text = Path(path).read_text()
    start = text.find("{")
    if start < 0:
        raise ValueError(f"no JSON in {path}")
    data = json.loads(text[start:])
    modules = data.get("modules")
    if not modules:
        raise ValueError(f"no modules in {path}")
    if len(modules) != 1:
        raise ValueError(f"expected one flattened module in {path}, found {len(modules)}")
    module = next(iter(modules.values()))
    cells = module.get("num_cells_by_type")
    if cells is None:
        raise ValueError(f"no cell counts in {path}")
    return {name: int(count) for name, count in cells.items()}


def main(argv):
    if len(argv) != 3:
        print("usage: synth_check.py STAT_JSON LIBERTY")
        return 2
    try:
        known, latch_cells = library_cells(argv[2])
        cells = report_cells(argv[1])
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"synth check: cannot read the report: {error}")
        return 1

    # Sort every mapped cell
    foreign = sorted(name for name in cells if name not in known)
    latches = sorted(name for name in cells if name in latch_cells or INTERNAL_LATCHES.match(name))
    total = sum(cells.values())
    latch_count = sum(cells[name] for name in latches)
    foreign_count = sum(cells[name] for name in foreign)

    for name in foreign:
        print(f"synth check: cell not in the library: {name} x {cells[name]}")
    for name in latches:
        print(f"synth check: latch: {name} x {cells[name]}")
    if total == 0:
        print("synth check: the netlist has no cells")
        return 1
    print(f"cells = {total}")
    print(f"latches = {latch_count}")
    print(f"foreign_cells = {foreign_count}")
    return 1 if latch_count or foreign else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
