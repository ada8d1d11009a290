"""Noise budget: each block's share of the amplifier's own noise, from one .noise run's contributions."""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from .values import ValuesError, netlist_words, read_values
from .waveform import MeasureError, read, run_file

K = 1.380649e-23
SOURCE = 4 * K * 290 * 100

# Blocks by instance prefix, in the order the table lists them. A drawn block's devices are named
# X0, X1 and so on once extracted, so only the core is split further, by device kind (its
# transistors are the pair, its resistors the loads).
BLOCKS = [
    ("pair", r"m\.xdut\.xcore\."),
    ("loads", r"r\.xdut\.xcore\."),
    ("gate_resistance", r"r\.xdut\.xrg\."),
    ("wiring", r"r\.xdut\.xwires\."),
    ("cross", r"[mr]\.xdut\.xcross\."),
    ("sf", r"[mr]\.xdut\.xsf\."),
    ("bias", r"[mr]\.xdut\.xbias\."),
    ("chokes", r"r\.xchoke[pn]\."),
]
FOLLOWER_BLOCKS = ("sf",)
CORE_BLOCKS = ("pair", "loads")

# The split inside lna_sf by the schematic's instance names, for a run of the schematic only
SPLIT = [
    ("followers", r"m\.xdut\.xsf\.xm[pn]\."),
    ("follower_sinks", r"[mr]\.xdut\.xsf\.x(s[pn]|rs[pn]\d*)\."),
    ("follower_gate_bias", r"r\.xdut\.xsf\.xr[pn]\."),
]


def device(name):
    """The device path of a contribution total, or None for a partial (a device's id, rd, thermal...)."""
    total = re.fullmatch(r"onoise\.(m\..*\.msky130_fd_pr__\w+)", name) or re.fullmatch(r"onoise_(r\..*?)", name)
    if not total or re.search(r"_(thermal|1overf)$", name):
        return None
    return total[1] + "."


def group(path, groups, what):
    for name, pattern in groups:
        if re.match(pattern, path):
            return name
    raise MeasureError(f"the contribution of {path.rstrip('.')} belongs to no {what}")


def block(path):
    return group(path, BLOCKS, "block")


def budget(columns, index, split=False):
    """(F, {block: share of F - 1}) at one point of the noise run; with split, lna_sf's parts too."""
    if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
        raise MeasureError("the noise run wrote no inoise_spectrum or onoise_spectrum")
    F = 1 + columns["inoise_spectrum"][index] ** 2 / SOURCE
    total = columns["onoise_spectrum"][index] ** 2
    shares = {name: 0.0 for name, _ in BLOCKS}
    if split:
        shares.update({name: 0.0 for name, _ in SPLIT})
    for name, values in columns.items():
        path = device(name)
        if path is None:
            continue
        found = block(path)
        shares[found] += values[index] ** 2
        if split and found == "sf":
            shares[group(path, SPLIT, "part of lna_sf's schematic")] += values[index] ** 2
    found = sum(shares[name] for name, _ in BLOCKS)
    if total <= 0 or not math.isclose(found, total, rel_tol=1e-3):
        raise MeasureError(f"the contributions add up to {found:.4g} V^2/Hz against a total of {total:.4g}")
    return F, {name: value / total for name, value in shares.items()}


def figures(columns, split=False):
    frequency = columns[next(iter(columns))]
    noise = [budget(columns, index)[0] for index in range(len(frequency))]
    worst = max(range(len(frequency)), key=noise.__getitem__)
    F, shares = budget(columns, worst, split)
    if split:
        return {f"split_{name}_pct": 100 * shares[name] for name, _ in SPLIT}
    without = lambda names: 10 * math.log10(F - (F - 1) * sum(shares[name] for name in names))
    result = {"nf_db": 10 * math.log10(F), "frequency_ghz": frequency[worst] / 1e9}
    result.update({f"share_{name}_pct": 100 * shares[name] for name, _ in BLOCKS})
    result["nf_without_followers_db"] = without(FOLLOWER_BLOCKS)
    result["nf_core_db"] = 10 * math.log10(1 + (F - 1) * sum(shares[name] for name in CORE_BLOCKS))
    return result


CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LABELS = {
    "pair": "pair", "loads": "loads", "gate_resistance": "gate resistance", "wiring": "wiring between blocks",
    "cross": "lna_cross (pair gate bias)", "sf": "lna_sf (followers, sinks, gate bias)", "bias": "lna_bias",
    "chokes": "chokes", "followers": "followers", "follower_sinks": "follower sinks",
    "follower_gate_bias": "follower gate bias",
}
TABLE_ROWS = [
    ("Noise figure, noise bench, highest over the band (dB)", "nf", 2),
    ("Noise figure, budget's worst point (dB)", "budget_nf", 2),
    ("Frequency of that point (GHz)", "budget_frequency", 1),
    ("Noise figure with only the pair and loads (dB)", "budget_nf_core", 2),
    ("Noise figure of the model (dB)", "nf_model", 2),
    ("Noise figure without lna_sf (dB)", "budget_nf_without_followers", 2),
] + [(f"Share: {LABELS[name]} (%)", f"share_{name}", 1) for name, _ in BLOCKS]
SPLIT_ROWS = [("Noise figure, budget's worst point (dB)", "budget_nf", 2),
              ("Share: lna_sf (%)", "share_sf", 1)] + [
    (f"Share: {LABELS[name]} (%)", f"budget_split_{name}", 1) for name, _ in SPLIT]


def rows(values, table):
    missing = [f"{row} at {corner}" for _, row, _ in table for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise MeasureError(f"the run gave no {', '.join(missing)}")
    return [f"| {label} | " + " | ".join(f"{values[(row, corner)]:.{digits}f}" for corner in CORNERS) + " |"
            for label, row, digits in table]


def write_table(values, split_values, drawn, out, today):
    """doc/noise_budget.md from the two values.csv of make noise-budget, drawn blocks and schematic."""
    if not drawn:
        raise MeasureError("no drawn block named")
    header = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines = [
        "# Noise budget of the LNA", "",
        "Generated by make noise-budget (measure/budget.py), do not edit.", "",
        f"The figures come from the run of {today} with {netlist_words(drawn, {})}, trim at 100. The budget is one .noise run over 0.8 to 1.8 GHz in eleven points with every "
        "device's contribution at the output. Each share is of the amplifier's own noise (F - 1) at the budget's "
        "worst point. The source is the noiseless port's 290 K, so F - 1 holds every other contribution. An "
        "extracted block's devices are numbered, so each block's share is taken by its instance in the top level, "
        "and the core alone is split further, by device kind. The model's figure is the model bench's, eq. (12) "
        "with the followers' noise referred to the input through the model's drain gain, every parameter "
        "simulated at the corner.", "",
        *header, *rows(values, TABLE_ROWS), "",
        "## Inside lna_sf", "",
        "The split inside lna_sf comes from a second run of the same bench with every block as its schematic, "
        "where the devices keep their names. Its shares are of that run's F - 1.", "",
        *header, *rows(split_values, SPLIT_ROWS),
    ]
    Path(out).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.budget")
    parser.add_argument("--file", default="budget.txt", help="the noise run's contributions, in the run folder")
    parser.add_argument("--split", action="store_true",
                        help="print lna_sf's parts by the schematic's instance names (a run of the schematic)")
    parser.add_argument("--table", nargs=3, metavar=("VALUES", "SPLIT_VALUES", "OUT"),
                        help="write the budget table from the values.csv of the drawn run and of the schematic run")
    parser.add_argument("--drawn", nargs="*", default=[], help="the blocks that the drawn run extracted")
    options = parser.parse_args(arguments)
    try:
        if options.table:
            try:
                values = read_values(options.table[0])
                split_values = read_values(options.table[1])
            except ValuesError as error:
                raise MeasureError(str(error)) from None
            write_table(values, split_values, options.drawn, options.table[2], datetime.date.today().isoformat())
            return 0
        figures_found = figures(read(run_file(options.file)), options.split)
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
