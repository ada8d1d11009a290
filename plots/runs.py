"""Reading a signoff sim run's folder for the datasheet's plots."""

import datetime
import math
import re
import tomllib
from pathlib import Path

from measure import waveform
from measure.values import ValuesError, netlist_kinds, read_values
from measure.waveform import MeasureError, read


class RunError(Exception):
    pass


# wrdata curves

def curves(path):
    """{column name: list of floats} of a wrdata file, the scale first."""
    try:
        return read(path)
    except MeasureError as error:
        raise RunError(str(error)) from None


def curve(columns, name):
    name = name.lower()
    if name not in columns:
        raise RunError(f"no column {name!r}; there are {', '.join(columns)}")
    return columns[name]


def band(scale, values, low, high, ends=False):
    """The points of a curve from low to high. With ends, the curve is also interpolated at low
    and high, as a line drawn through the points shows it.

    ngspice's meas takes only the simulated points in its from-to range, so the figures must be
    checked against the curve without ends.
    """
    if len(scale) != len(values):
        raise RunError("scale and values differ in length")
    if low >= high or low < scale[0] or high > scale[-1]:
        raise RunError(f"the band {low:g} to {high:g} lies outside the curve's {scale[0]:g} to {scale[-1]:g}")
    points = [(x, y) for x, y in zip(scale, values) if low <= x <= high]
    if ends:
        points = [(x, y) for x, y in points if low < x < high]
        points = [(low, interpolate(scale, values, low))] + points + [(high, interpolate(scale, values, high))]
    if len(points) < 2:
        raise RunError(f"the curve has fewer than two points from {low:g} to {high:g}")
    return [x for x, _ in points], [y for _, y in points]


def interpolate(scale, values, at):
    for index in range(1, len(scale)):
        if scale[index] >= at:
            left, right = scale[index - 1], scale[index]
            fraction = (at - left) / (right - left)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise RunError(f"{at:g} lies beyond the curve")


# figures

def values(path):
    """{(row, where): value} of signoff's values.csv."""
    try:
        return read_values(path)
    except ValuesError as error:
        raise RunError(str(error)) from None


def value(table, row, where):
    if (row, where) not in table:
        raise RunError(f"no figure {row} at {where} in the run")
    return table[row, where]


def printed(path, name):
    """The value that an ngspice log prints once as "name = number"."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        return waveform.printed(path.read_text(), name)
    except MeasureError as error:
        raise RunError(f"{path}: {error}") from None


def agree(curve_value, figure, what, tolerance=1e-3):
    """Fails unless a curve's extreme matches the figure printed by the same run."""
    if not math.isclose(curve_value, figure, rel_tol=tolerance, abs_tol=tolerance):
        raise RunError(f"{what}: the curve gives {curve_value:.6g} but the run printed {figure:.6g}")


# run folder

def folder(out, bench, corner):
    path = Path(out) / "spec" / bench / corner
    if not path.is_dir():
        raise RunError(f"{path} is missing: the run left out {bench} at {corner}")
    return path


def run_date(out):
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing: signoff sim wrote no figures")
    return datetime.date.fromtimestamp(path.stat().st_mtime)


def netlists(path):
    """{cell: "extracted" or "schematic"} of a run's cells.spice."""
    try:
        return netlist_kinds(path)
    except ValuesError as error:
        raise RunError(str(error)) from None


# specification

def corners(path, names):
    """{name: (vdd, temp)} of the named corners of a limits file, in the order given."""
    specification = limits_file(path)
    found = {corner["name"]: (corner["vdd"], corner["temp"]) for corner in specification.get("corner", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} has no corner {', '.join(missing)}")
    return {name: found[name] for name in names}


def limit(path, row):
    """(min, max) of a row of a limits file, None where it sets no bar."""
    for spec in limits_file(path).get("spec", []):
        if spec["name"] == row:
            return spec.get("min"), spec.get("max")
    raise RunError(f"{path} has no row {row}")


def limits_file(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, "rb") as stream:
        return tomllib.load(stream)
