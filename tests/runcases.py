"""Run folders for the page generators' tests: copies of tests/cases with values.csv edited."""

import datetime
import os
import shutil
from pathlib import Path

CASES = Path(os.path.dirname(__file__)) / "cases"
STAMP = datetime.datetime(2026, 12, 23, 12).timestamp()


def copy_runs(tmp_path, prefix, names):
    """Copies of tests/cases/{prefix}_{name}, each dated 2026-12-23 by its values.csv."""
    folders = []
    for name in names:
        folder = tmp_path / name
        shutil.copytree(CASES / f"{prefix}_{name}", folder)
        os.utime(folder / "spec" / "values.csv", (STAMP, STAMP))
        folders.append(folder)
    return folders


def set_value(folder, row, value):
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines(True)
    values.write_text("".join(
        ",".join([row, fields[1], str(value), *fields[3:]]) if fields[0] == row else line
        for line, fields in ((line, line.split(",")) for line in lines)))


def drop_row(folder, row):
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith(row + ",")))
