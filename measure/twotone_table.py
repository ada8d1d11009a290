"""Writes doc/twotone.md from the folders that signoff sim left for the two-tone runs."""

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

from measure.values import ValuesError, read_values

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "doc" / "twotone.md"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
BENCH = "twotone"

# (row in values.csv, line of the table, digits)
FIGURES = (
    ("pin_low_dbm", "input level per tone, lower (dBm)", 1),
    ("pin_high_dbm", "input level per tone, higher (dBm)", 1),
    ("fund_slope_db_per_db", "slope of the output tones (dB/dB)", 3),
    ("im3_slope_db_per_db", "IM3 slope (dB/dB)", 3),
    ("iip3_low_dbm", "IIP3 from the lower level, transistors (dBm)", 2),
    ("iip3_high_dbm", "IIP3 from the higher level, transistors (dBm)", 2),
    ("iip3", "IIP3, model (dBm)", 2),
    ("floor_margin_db", "IM3 over the solver's floor, least (dB)", 1),
)

MODEL = "iip3"
SLOPE = (2.9, 3.1)
FLOOR_MARGIN = 20.0

# The aim sits 3 dB inside the specification's -12 dBm.
AIM = -9.0
AGREEMENT = 3.0


class TableError(Exception):
    pass


def locked_corners(path=LIMITS):
    with open(path, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def read_run(folder):
    """(corner, values, date, core, settings) of one signoff sim folder (its --out)."""
    folder = Path(folder)
    values_path = folder / "spec" / "values.csv"
    try:
        values = read_values(values_path)
    except ValuesError as error:
        raise TableError(str(error)) from None
    date = datetime.date.fromtimestamp(values_path.stat().st_mtime)
    corners = {where for _, where in values}
    if len(corners) != 1:
        raise TableError(f"{values_path} holds {len(corners)} corners, not one")
    corner = corners.pop()

    runs = folder / "spec" / BENCH / corner
    cells = runs / "cells.spice"
    deck = runs / "run.sp"
    if not cells.is_file() or not deck.is_file():
        raise TableError(f"{runs} holds no deck or cells of the {BENCH} bench")
    core = "extracted" if "lna_core, extracted" in cells.read_text() else "schematic"
    settings = [line.strip() for line in deck.read_text().splitlines() if line.lower().startswith((".options", "tran "))]
    settings = list(dict.fromkeys(settings))
    return corner, {name: value for (name, _), value in values.items()}, date, core, settings


def order_runs(runs, corners):
    """The runs in the order of the locked corners, one a corner, none missing."""
    found = {}
    for run in runs:
        corner = run[0]
        if corner in found:
            raise TableError(f"two runs are at {corner}")
        if corner not in corners:
            raise TableError(f"{corner} is not one of the corners {', '.join(corners)}")
        found[corner] = run
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise TableError(f"no run at {', '.join(missing)}")
    return [found[corner] for corner in corners]


def column(corner, values):
    missing = [name for name, _, _ in FIGURES if name not in values]
    if missing:
        raise TableError(f"no {', '.join(missing)} at {corner}")
    return values


def compare(values):
    """The transistors' IIP3 (the lesser of the two levels), the model's gap to it and the aim's margin."""
    transistors = min(values["iip3_low_dbm"], values["iip3_high_dbm"])
    gap = values[MODEL] - transistors
    return dict(transistors=transistors, gap=gap, within=abs(gap) <= AGREEMENT, margin=transistors - AIM)


def failures(corner, values):
    """Sentences for every check that a corner misses."""
    found = []
    slope = values["im3_slope_db_per_db"]
    if not SLOPE[0] <= slope <= SLOPE[1]:
        found.append(f"At {corner} IM3 rises at {slope:.2f} dB/dB, outside {SLOPE[0]} to {SLOPE[1]}, so the levels are not in the cubic region and the IIP3 there is not an intercept.")
    margin = values["floor_margin_db"]
    if margin < FLOOR_MARGIN:
        found.append(f"At {corner} IM3 stands only {margin:.1f} dB above the solver's floor, less than {FLOOR_MARGIN:.0f} dB, so it is partly numerical.")

    result = compare(values)
    if not result["within"]:
        side = "above" if result["gap"] > 0 else "below"
        found.append(f"At {corner} the model reads {abs(result['gap']):.2f} dB {side} the transistors, outside {AGREEMENT:.0f} dB.")
    if result["margin"] < 0:
        found.append(f"At {corner} the transistors' IIP3 of {result['transistors']:.2f} dBm misses the {AIM:.0f} dBm aim by {-result['margin']:.2f} dB.")
    return found


def page(runs, corners):
    runs = order_runs(runs, corners)
    dates = sorted({date.isoformat() for _, _, date, _, _ in runs})
    cores = {core for _, _, _, core, _ in runs}
    settings = runs[0][4]
    columns = [column(corner, values) for corner, values, *_ in runs]
    results = [compare(values) for values in columns]

    if cores == {"extracted"}:
        netlist = "lna_core extracted from its layout (Magic, capacitance only) and the other blocks as their schematics"
    else:
        netlist = "lna_core as its schematic, not the extracted layout"
    lines = [
        "# Two-tone IIP3 on transistors",
        "",
        "Generated by make twotone (measure/twotone_table.py), do not edit.",
        "",
        f"The figures come from the runs of {' and '.join(dates)} (`signoff sim bench/twotone.toml twotone model`, one corner a run) "
        f"with {netlist}, trim at 100 and no mismatch.",
        "",
        "The two-tone bench (bench/twotone.sp) drives the whole amplifier from the 100 ohm port through the balun, "
        "with both source chokes and the mixer loads, at two equal tones of 800 and 804 MHz. "
        "Each level starts from the operating point and settles until the start time of the tran line below. "
        "The 250 ns after it (one period of the 4 MHz spacing) are kept on a uniform grid, which measure/twotone.py transforms without a window. "
        "The input level is the power of one tone available from the port. "
        f"The levels are chosen for IM3 to rise at 3 dB/dB, within {SLOPE[0]} to {SLOPE[1]}. "
        "A first run from -30 to -25 dBm gave 2.89 dB/dB at tt and 2.76 at ss_hot, so both levels were moved 5 dB lower. "
        "From -35 to -30 dBm ff_cold then rose at 3.13 dB/dB, so every corner was moved another 5 dB lower. "
        "IIP3 is Pin + (Pout - PIM3) / 2 with the higher of the two IM3 sidebands (796 and 808 MHz) against its neighbouring tone.",
        "",
        "We take the lesser of the two levels' IIP3 as the transistors' figure. "
        f"It should clear {AIM:.0f} dBm, 3 dB inside the specification's -12 dBm, and the model's figure "
        "(the iip3 row of the specification, from the model bench at the same corner) should lie within "
        f"{AGREEMENT:.0f} dB of it. The gap is the model minus the transistors, so a positive gap means that the model reads high.",
        "",
        "The solver ran with these lines of the deck:",
        "",
        *[f"    {line}" for line in settings],
        "",
        "At the default reltol of 1e-3, IM3 at -30 dBm read 0.15 dB higher at tt. A reltol of 1e-6 and a step of 1.25 ps "
        "each moved it by 0.001 dB, so these settings are converged. "
        "The floor is the largest output bin between 1.0 and 1.4 GHz, where no product below order 100 falls.",
        "",
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name, label, digits in FIGURES:
        lines.append(f"| {label} | " + " | ".join(f"{values[name]:.{digits}f}" for values in columns) + " |")
    lines += [
        "| IIP3, transistors, lesser of the two levels (dBm) | " + " | ".join(f"{result['transistors']:.2f}" for result in results) + " |",
        "| model minus transistors (dB) | " + " | ".join(f"{result['gap']:+.2f}" for result in results) + " |",
        f"| model within {AGREEMENT:.0f} dB | " + " | ".join("yes" if result["within"] else "no" for result in results) + " |",
        f"| margin to the {AIM:.0f} dBm aim (dB) | " + " | ".join(f"{result['margin']:+.2f}" for result in results) + " |",
        "",
    ]

    found = [sentence for corner, values in zip(corners, columns) for sentence in failures(corner, values)]
    if found:
        lines += found
    else:
        lines.append(f"IM3 rises at {SLOPE[0]} to {SLOPE[1]} dB/dB and stands at least {FLOOR_MARGIN:.0f} dB above the solver's floor, "
                     f"the model lies within {AGREEMENT:.0f} dB of the transistors and the transistors clear {AIM:.0f} dBm at every corner.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.twotone_table")
    parser.add_argument("folders", nargs="+", help="signoff sim folders (--out), one a corner")
    parser.add_argument("--page", default=str(PAGE))
    args = parser.parse_args(argv)
    try:
        text = page([read_run(folder) for folder in args.folders], locked_corners())
    except TableError as error:
        sys.exit(f"twotone_table: {error}")
    Path(args.page).write_text(text)


if __name__ == "__main__":
    main()
