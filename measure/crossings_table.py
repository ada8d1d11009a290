"""Writes doc/crossings.md from the folders that signoff sim left for the crossing runs."""

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

from measure.values import ValuesError, read_values

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "doc" / "crossings.md"
CONFIG = ROOT / "bench" / "crossings.toml"
DROP = "load_drop"


class TableError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def configuration(path, root=ROOT):
    """(own crossings, bench names, rows) of a configuration and the files that it includes.

    Includes are named from the project's root, as signoff reads them, and come first.
    """
    own = read_toml(path)
    benches, rows, chain = [], [], [own]
    while "include" in chain[-1]:
        chain.append(read_toml(root / chain[-1]["include"]))
    for table in reversed(chain):
        benches += [bench["name"] for bench in table.get("bench", [])]
        rows += table.get("spec", [])
    names = [row["name"] for row in rows]
    twice = {name for name in names if names.count(name) > 1}
    if twice:
        raise TableError(f"the row {sorted(twice)[0]} is written twice in {path} and its includes")
    crossings = own.get("corner", [])
    if not crossings:
        raise TableError(f"{path} sets no corners of its own")
    return crossings, benches, rows


def bounds(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def limit_text(row):
    notes = (["stretch"] if row.get("stretch") else []) + ([f"{', '.join(row['corners'])} only"] if row.get("corners") else [])
    return bounds(row) + (f" ({', '.join(notes)})" if notes else "")


def met(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


# runs

def read_run(folder, benches):
    """(crossing, {row: value}, date, benches whose core is not extracted) of one --out folder."""
    folder = Path(folder)
    values_path = folder / "spec" / "values.csv"
    try:
        values = read_values(values_path)
    except ValuesError as error:
        raise TableError(str(error)) from None
    date = datetime.date.fromtimestamp(values_path.stat().st_mtime)
    places = {where for _, where in values}
    if len(places) != 1:
        raise TableError(f"{values_path} holds {len(places)} corners, not one")
    crossing = places.pop()

    schematic = []
    for bench in benches:
        cells = folder / "spec" / bench / crossing / "cells.spice"
        if not cells.is_file():
            raise TableError(f"{folder} holds no run of the {bench} bench at {crossing}")
        if "lna_core, extracted" not in cells.read_text():
            schematic.append(bench)
    return crossing, {row: value for (row, _), value in values.items()}, date, schematic


def order_runs(runs, crossings):
    found = {}
    for run in runs:
        if run[0] in found:
            raise TableError(f"two runs are at {run[0]}")
        if run[0] not in crossings:
            raise TableError(f"{run[0]} is not one of the crossings {', '.join(crossings)}")
        found[run[0]] = run
    missing = [crossing for crossing in crossings if crossing not in found]
    if missing:
        raise TableError(f"no run at {', '.join(missing)}")
    return [found[crossing] for crossing in crossings]


def figures(rows, runs):
    """{row: [value at each crossing]} of every row that takes no samples; each must be there."""
    judged = [row for row in rows if not row.get("samples")]
    known = {row["name"] for row in rows}
    table = {}
    for crossing, values, _, _ in runs:
        strange = sorted(set(values) - known)
        if strange:
            raise TableError(f"the run at {crossing} holds {strange[0]}, which is no row of the configuration")
        for row in judged:
            if row["name"] not in values:
                raise TableError(f"no figure for the row {row['name']} at {crossing}")
            table.setdefault(row["name"], []).append(values[row["name"]])
    return judged, table


# page

def passives(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res if res == cap else f"res {res}, cap {cap}"


def cell(row, value):
    text = f"{value:.4g}"
    return text if met(row, value) else f"{text} (missed)"


def page(runs, crossings, rows, config_name):
    names = [crossing["name"] for crossing in crossings]
    runs = order_runs(runs, names)
    judged, table = figures(rows, runs)
    dates = sorted({date.isoformat() for _, _, date, _ in runs})
    schematic = [(crossing, bench) for crossing, _, _, benches in runs for bench in benches]
    count = len(names)

    if schematic:
        places = ", ".join(f"{bench} at {crossing}" for crossing, bench in schematic)
        netlist = f"lna_core as its schematic in {places}, extracted from its layout elsewhere"
    else:
        netlist = "lna_core extracted from its layout (Magic, capacitance only) and the other blocks as their schematics"

    lines = [
        "# Crossings",
        "",
        "Generated by make crossings (measure/crossings_table.py) from the runs in build/crossings, do not edit.",
        "",
        "The locked corners pair slow transistors with high passives and fast transistors with low ones. "
        "The specification's ranges also allow the crossings below, so every bench of the whole amplifier "
        f"is run once at each of them with `make crossings` ({config_name}, which takes the benches and rows of "
        "signoff/lna.toml and adds these corners). "
        f"The figures come from the runs of {' and '.join(dates)} with {netlist}, trim at 100 and no mismatch.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives(corner)} |")
    lines += [
        "",
        "Each row of the configuration is printed below against its limit. A figure outside its limit is marked missed.",
        "",
        "| Row | Unit | Limit | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * count,
    ]
    for row in judged:
        cells = " | ".join(cell(row, value) for value in table[row["name"]])
        lines.append(f"| {row['name']} | {row.get('unit', '')} | {limit_text(row)} | {cells} |")
    lines.append("")

    misses = []
    for row in judged:
        for crossing, value in zip(names, table[row["name"]]):
            if met(row, value):
                continue
            unit = f" {row['unit']}" if row.get("unit") else ""
            kind = ""
            if row.get("stretch"):
                kind = " This is a stretch row."
            if row.get("corners"):
                kind += f" This row is set at {', '.join(row['corners'])} only."
            misses.append(f"- At {crossing}, {row['name']} reads {value:.4g}{unit} against a limit of {bounds(row)}.{kind}")
    binding = [row for row in judged if not row.get("stretch") and not row.get("corners")]
    missed_binding = any(not met(row, value) for row in binding for value in table[row["name"]])
    if misses:
        lines += ["These rows miss at a crossing:", "", *misses, ""]
    if not missed_binding:
        lines.append("Every row that holds at every corner also holds at every crossing.")
    limited = [row for row in judged if row.get("corners")]
    if limited:
        lines.append("Rows that name their corners ("
                     + ", ".join(f"{row['name']} at {', '.join(row['corners'])}" for row in limited)
                     + ") are printed here for comparison against the same limit.")
    left_out = [row["name"] for row in rows if row.get("samples")]
    if left_out:
        lines.append(f"The mismatch rows ({', '.join(left_out)}) are not run here, because the crossings take no samples.")
    lines += [
        "",
        "The first run of the crossings, on the bias before its start-up sense was widened, found the start-up "
        "circuit still injecting at ff_cold_highres: every trim code gave the same pair current and the equalizer "
        "loop read -4 degrees of phase margin. The mend is in the design failures.",
    ]
    if DROP in table:
        drop, where = max(zip(table[DROP], names))
        lines[-1] += (f" In these runs the load drop is highest at {where} ({drop:.3f} V). The slow, hot, low-passive crossing "
                      "is also kept as a row in CI (signoff/lna_crossings.toml).")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings_table")
    parser.add_argument("folders", nargs="+", help="signoff sim folders (--out), one a crossing")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--page", default=str(PAGE))
    args = parser.parse_args(argv)
    try:
        crossings, benches, rows = configuration(args.config)
        runs = [read_run(folder, benches) for folder in args.folders]
        config_name = Path(args.config).resolve()
        config_name = config_name.relative_to(ROOT) if config_name.is_relative_to(ROOT) else config_name
        text = page(runs, crossings, rows, config_name)
    except TableError as error:
        sys.exit(f"crossings_table: {error}")
    Path(args.page).write_text(text)


if __name__ == "__main__":
    main()
