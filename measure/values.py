"""Reading the values.csv that signoff sim and signoff run write beside their runs."""

import csv
import datetime
import math
import re
from pathlib import Path


class ValuesError(Exception):
    pass


def read_values(path):
    """{(row, where): value}; every line must hold a finite number, and no figure may appear twice."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing: signoff left no figures")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines:
        raise ValuesError(f"{path} is empty")
    header = [name.strip().lower() for name in lines[0]]
    if header[:3] != ["row", "where", "value"]:
        raise ValuesError(f"{path}: the header {','.join(lines[0])!r} does not begin with row,where,value")
    if len(lines) < 2:
        raise ValuesError(f"{path} holds no figures")

    table = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise ValuesError(f"{path}, line {number}: {len(line)} fields under {len(header)} names")
        row, where, text = (field.strip() for field in line[:3])
        try:
            value = float(text)
        except ValueError:
            raise ValuesError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}, line {number}: {row} at {where} is not finite")
        if (row, where) in table:
            raise ValuesError(f"{path}, line {number}: {row} at {where} appears twice")
        table[row, where] = value
    return table


def read_run(folder):
    """(where, {row: value}, date) of one run folder (signoff sim --out) taken at a single corner."""
    path = Path(folder) / "spec" / "values.csv"
    values = read_values(path)
    places = {where for _, where in values}
    if len(places) != 1:
        raise ValuesError(f"{path} holds {len(places)} corners, not one")
    date = datetime.date.fromtimestamp(path.stat().st_mtime)
    return places.pop(), {row: value for (row, _), value in values.items()}, date


def in_order(runs, names, kind="corners"):
    """The runs (each starting with its corner) in the order of names, one each, none missing."""
    found = {}
    for run in runs:
        if run[0] in found:
            raise ValuesError(f"two runs are at {run[0]}")
        if run[0] not in names:
            raise ValuesError(f"{run[0]} is not one of the {kind} {', '.join(names)}")
        found[run[0]] = run
    missing = [name for name in names if name not in found]
    if missing:
        raise ValuesError(f"no run at {', '.join(missing)}")
    return [found[name] for name in names]


def netlist_kinds(path):
    """{cell: "extracted" or "schematic"} of a run's cells.spice, from the line above each subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    cells = {}
    previous = ""
    for line in path.read_text().splitlines():
        match = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            extracted = re.match(rf"^\*\s*{re.escape(name)},\s*extracted\b", previous)
            cells[name] = "extracted" if extracted else "schematic"
        previous = line
    if not cells:
        raise ValuesError(f"{path} holds no subcircuit")
    return cells


def extracted_cells(path):
    """The blocks that a run's cells.spice holds as Magic's extraction."""
    return {cell for cell, kind in netlist_kinds(path).items() if kind == "extracted"}


# the leaf blocks under the top level
LEAVES = frozenset({"lna_bias", "lna_core", "lna_cross", "lna_sf"})


def netlist_words(drawn, missing):
    """How a page names its netlist: the drawn blocks, and where one of them ran as its schematic."""
    names = ", ".join(sorted(drawn))
    if not drawn:
        return "every block as its schematic"
    layouts = "its layout" if len(drawn) == 1 else "their layouts"
    if set(drawn) >= LEAVES:
        words = f"every block ({names}) extracted from {layouts} (Magic, capacitance only)"
    else:
        words = f"{names} extracted from {layouts} (Magic, capacitance only) and the other blocks as their schematics"
    if missing:
        places = "; ".join(f"{cell} as its schematic in {where}" for cell, where in sorted(missing.items()))
        words += f", except {places}"
    return words
