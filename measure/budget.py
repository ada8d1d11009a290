"""Noise budget: each block's share of the amplifier's own noise, from one .noise run's contributions."""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from .waveform import MeasureError, run_file

K = 1.380649e-23
SOURCE = 4 * K * 290 * 100

# instance paths, in the order the table lists them
BLOCKS = [
    ("pair", r"m\.xdut\.xcore\."),
    ("loads", r"r\.xdut\.xcore\."),
    ("gate_resistance", r"r\.xdut\.xrg\."),
    ("pair_gate_bias", r"[mr]\.xdut\.xcross\."),
    ("followers", r"m\.xdut\.xsf\.xm[pn]\."),
    ("follower_sinks", r"[mr]\.xdut\.xsf\.x(s[pn]|rs[pn]\d*)\."),
    ("follower_gate_bias", r"r\.xdut\.xsf\.xr[pn]\."),
    ("bias", r"[mr]\.xdut\.xbias\."),
    ("chokes", r"r\.xchoke[pn]\."),
]
FOLLOWER_BLOCKS = ("followers", "follower_sinks", "follower_gate_bias")
CORE_BLOCKS = ("pair", "loads")


def device(name):
    """The device path of a contribution total, or None for a partial (a device's id, rd, thermal...)."""
    total = re.fullmatch(r"onoise\.(m\..*\.msky130_fd_pr__\w+)", name) or re.fullmatch(r"onoise_(r\..*?)", name)
    if not total or re.search(r"_(thermal|1overf)$", name):
        return None
    return total[1] + "."


def block(path):
    for name, pattern in BLOCKS:
        if re.match(pattern, path):
            return name
    raise MeasureError(f"the contribution of {path.rstrip('.')} belongs to no block")


def budget(columns, index):
    """(F, {block: share of F - 1}) at one point of the noise run."""
    if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
        raise MeasureError("the noise run wrote no inoise_spectrum or onoise_spectrum")
    F = 1 + columns["inoise_spectrum"][index] ** 2 / SOURCE
    total = columns["onoise_spectrum"][index] ** 2
    shares = {name: 0.0 for name, _ in BLOCKS}
    for name, values in columns.items():
        path = device(name)
        if path is not None:
            shares[block(path)] += values[index] ** 2
    found = sum(shares.values())
    if total <= 0 or not math.isclose(found, total, rel_tol=1e-3):
        raise MeasureError(f"the contributions add up to {found:.4g} V^2/Hz against a total of {total:.4g}")
    return F, {name: value / total for name, value in shares.items()}


def read_all(path):
    """{vector: values} of a wrdata file of every vector of a noise plot.

    Written with 'all', the file carries the frequency twice, as the scale and as a vector; the
    copy must equal the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no contributions")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no contributions")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a value is not a number") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    columns = {}
    for index, name in enumerate(names):
        values = [row[index] for row in rows]
        if name in columns and values != columns[name]:
            raise MeasureError(f"{path}: two columns named {name} differ")
        columns.setdefault(name, values)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    return columns


def figures(columns):
    frequency = columns[next(iter(columns))]
    noise = [budget(columns, index)[0] for index in range(len(frequency))]
    worst = max(range(len(frequency)), key=noise.__getitem__)
    F, shares = budget(columns, worst)
    without = lambda names: 10 * math.log10(F - (F - 1) * sum(shares[name] for name in names))
    result = {"nf_db": 10 * math.log10(F), "frequency_ghz": frequency[worst] / 1e9}
    result.update({f"share_{name}_pct": 100 * shares[name] for name, _ in BLOCKS})
    result["nf_without_followers_db"] = without(FOLLOWER_BLOCKS)
    result["nf_core_db"] = 10 * math.log10(1 + (F - 1) * sum(shares[name] for name in CORE_BLOCKS))
    return result


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TABLE_ROWS = [
    ("Noise figure, noise bench, highest over the band (dB)", "nf", 2),
    ("Noise figure, budget's worst point (dB)", "budget_nf", 2),
    ("Frequency of that point (GHz)", "budget_frequency", 1),
    ("Noise figure with only the pair and loads (dB)", "budget_nf_core", 2),
    ("Noise figure of the model, eq. (12) (dB)", "nf_model", 2),
    ("Noise figure without the followers (dB)", "budget_nf_without_followers", 2),
] + [(f"Share: {name.replace('_', ' ')} (%)", f"share_{name}", 1) for name, _ in BLOCKS]


def write_table(values, out, today):
    """doc/noise_budget.md from the values.csv of make noise-budget."""
    missing = [f"{row} at {corner}" for _, row, _ in TABLE_ROWS for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise MeasureError(f"the run gave no {', '.join(missing)}")
    lines = [
        "# Noise budget of the LNA", "",
        "Generated by make noise-budget (measure/budget.py), do not edit.", "",
        f"The figures come from the run of {today} with the core extracted and the other blocks as schematics, trim at 100. "
        "The budget is one .noise run over 0.8 to 1.8 GHz in eleven points with every device's contribution at the "
        "output. Each share is of the amplifier's own noise (F - 1) at the budget's worst point. The source is the "
        "noiseless port's 290 K, so F - 1 holds every other contribution. The model's figure is the model bench's, "
        "eq. (12) with its parameters simulated at the corner.", "",
        "| Figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for label, row, digits in TABLE_ROWS:
        lines.append(f"| {label} | " + " | ".join(f"{values[(row, corner)]:.{digits}f}" for corner in CORNERS) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.budget")
    parser.add_argument("--file", default="budget.txt", help="the noise run's contributions, in the run folder")
    parser.add_argument("--table", nargs=2, metavar=("VALUES", "OUT"), help="write the budget table from a values.csv")
    options = parser.parse_args(arguments)
    try:
        if options.table:
            from sweep.sweep import SweepError, read_values
            try:
                values = read_values(options.table[0])
            except SweepError as error:
                raise MeasureError(str(error)) from None
            write_table(values, options.table[1], datetime.date.today().isoformat())
            return 0
        figures_found = figures(read_all(run_file(options.file)))
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
