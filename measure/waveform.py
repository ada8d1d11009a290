"""Reading ngspice wrdata files (with wr_vecnames and wr_singlescale set)."""

import math
import os
import re
from pathlib import Path


class MeasureError(Exception):
    pass


def read(path):
    """{column name: list of floats}. The first column is the scale (time)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names, rows = [name.lower() for name in lines[0]], lines[1:]
    table = [[] for _ in names]
    for number, words in enumerate(rows, 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        for values_of_name, value in zip(table, values):
            values_of_name.append(value)

    # Written with 'all', a file carries its scale twice, as the scale and as a vector.
    columns = {}
    for name, values in zip(names, table):
        if name in columns and values != columns[name]:
            raise MeasureError(f"{path}: two columns named {name} differ")
        columns.setdefault(name, values)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    return columns


def column(columns, name):
    name = name.lower()
    if name not in columns:
        raise MeasureError(f"no column {name!r}; there are {', '.join(columns)}")
    return columns[name]


def run_file(name):
    """A file in this run's folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def printed(text, name):
    """The number that an ngspice log prints exactly once as "name = number" (a meas line may
    carry its from= and to= after it)."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} is not finite")
    return value
