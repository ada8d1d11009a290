"""The amplifier beside the plain cross-coupled common-gate stage, written to doc/comparison.md."""

import datetime
import subprocess
import sys
import time
import tomllib

from .sweep import BUILD, CELLS, LIMITS, ROOT, Product, SweepError, mim, mim_capacitance, read_values

TABLE = ROOT / "doc" / "comparison.md"
CORNERS = ("tt", "ss_hot", "ss_cold")

# The sweep's pick at a boost of 1.7 (b17_step2): 174 fF of Cf in the schematic for 145 fF of net
# drain-to-source C. The product was later re-centred to 114 fF of net C for its drawn followers'
# drain load, and this comparison stays at the sweep's pick.
BOOST = 1.7
CF_SIDE = 6.45
CP_SIDE = 1.95

FIGURES = [
    # name, figure, label, unit, digits
    ("nf", "noise.nf_max_db", "Noise figure, highest over the band", "dB", 2),
    ("nf_model", "model.nf_model_max_db", "Noise figure, model", "dB", 2),
    ("gain", "ac.gain_min_db", "Gain, lowest over the band", "dB", 2),
    ("gain_model", "model.gain_model_min_db", "Gain, lowest, model", "dB", 2),
    ("gain_1g2", "ac.gain_1g2_db", "Gain at 1.2 GHz", "dB", 2),
    ("gain_1g2_model", "model.gain_model_db", "Gain at 1.2 GHz, model", "dB", 2),
    ("s11", "sp.s11_max_db", "S11, highest over the band", "dB", 2),
    ("s11_model", "model.s11_model_max_db", "S11, model", "dB", 2),
    ("iip3_model", "model.iip3_dbm", "IIP3 at 0.8 GHz, model", "dBm", 1),
    ("pair", "dc.pair_ma", "Pair current, each side", "mA", 3),
    ("power", "supply.power_mw", "Supply power", "mW", 2),
    ("drop", "dc.load_drop_v", "Load drop", "V", 3),
]


def points(product):
    amplifier = product.point("amplifier", "matched", BOOST)
    amplifier.cf_side, amplifier.cp_side = CF_SIDE, CP_SIDE
    without = product.point("amplifier_no_cf", "no_cf", BOOST)
    without.cp_side = CP_SIDE
    plain = product.point("plain", "plain", 1.0)
    return [amplifier, without, plain]


def configuration(point, folder):
    limits = tomllib.loads(LIMITS.read_text())
    relative = folder.relative_to(ROOT)
    lines = [f'name = "compare_{point.name}"', f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", f'no_liberty = "{limits["models"]["no_liberty"]}"', ""]
    for corner in limits["corner"]:
        if corner["name"] in CORNERS:
            lines += ["[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()] + [""]
    lines += ["[library]", f"cells = {list(CELLS)!r}".replace("'", '"'), f'schematic = "{relative}/netlist/{{cell}}.spice"', ""]
    for bench in sorted({figure.split(".")[0] for _, figure, *_ in FIGURES}):
        if bench == "model":
            lines += ["[[bench]]", 'name = "model"', f'command = "python3 -m model.bench --netlist {relative}/netlist"',
                      f"cell = {list(CELLS)!r}".replace("'", '"'), ""]
        else:
            lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{relative}/bench/{bench}.sp"', ""]
    for name, figure, label, *_ in FIGURES:
        lines += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"corners = {list(CORNERS)!r}".replace("'", '"'),
                  'reason = "the comparison records this figure at these corners"', "stretch = true", ""]
    path = folder / f"compare_{point.name}.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(point, product):
    folder = BUILD / f"compare_{point.name}"
    product.write(point, folder)
    config = configuration(point, folder)
    out = folder / "run"
    benches = sorted({figure.split(".")[0] for _, figure, *_ in FIGURES})
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "-j", "2", "--samples", "0", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    values = read_values(out / "spec/values.csv")
    missing = [f"{name} at {corner}" for name, *_ in FIGURES for corner in CORNERS if (name, corner) not in values]
    if missing:
        raise SweepError(f"{point.name} gave no {', '.join(missing)} (see {folder.relative_to(ROOT)}/signoff.log)")
    return {(name, corner): values[(name, corner)] for name, *_ in FIGURES for corner in CORNERS}


def summary(figures):
    """What Cf buys and costs: the amplifier against itself without Cf, and against the plain stage."""
    amplifier, without, plain = (figures[name] for name in ("amplifier", "amplifier_no_cf", "plain"))
    worst = lambda values, name, pick: pick(values[(name, corner)] for corner in CORNERS)
    s11 = [worst(values, "s11", max) for values in (amplifier, without, plain)]
    nf = [worst(values, "nf", max) for values in (amplifier, without, plain)]
    gain = [worst(values, "gain", min) for values in (amplifier, without, plain)]
    return [
        f"Over these three corners Cf takes the amplifier's worst S11 from {s11[1]:.2f} to {s11[0]:.2f} dB, "
        f"for {nf[0] - nf[1]:+.2f} dB of worst noise figure ({nf[1]:.2f} to {nf[0]:.2f} dB) and "
        f"{gain[0] - gain[1]:+.2f} dB of lowest gain ({gain[1]:.2f} to {gain[0]:.2f} dB) at the same pair current.",
        "",
        f"Against the plain stage, which draws less pair current for the same drop, the amplifier's worst S11 is "
        f"{s11[0] - s11[2]:+.2f} dB, its worst noise figure {nf[0] - nf[2]:+.2f} dB and its lowest gain "
        f"{gain[0] - gain[2]:+.2f} dB.",
    ]


def write_table(runs, figures, wall, today):
    lines = [
        "# The amplifier beside the plain cross-coupled stage", "",
        "Generated by make compare (sweep/compare.py), do not edit.", "",
        f"The figures come from the run of {today} on the schematic with the core's estimated wire loads "
        f"(netlist/lna_parasitics.spice), trim at 100, none from an extracted layout. It took {wall / 60:.1f} "
        "minutes with two simulations at a time. The transistors' rows are the benches of the sign-off; the model's "
        "rows are the model bench's, with every parameter simulated on the same point at the same corner.", "",
        "| Point | Boost | Fingers | RL unit L (um) | Cf | CP added |",
        "|---|---|---|---|---|---|",
    ]
    for point in runs:
        lines.append(f"| {point.name} | {point.boost:.1f} | {point.fingers} | {point.load_length:g} | {mim(point.cf_side)} | {mim(point.cp_side)} |")
    lines += ["", "| Figure | " + " | ".join(f"{point.name} {corner}" for corner in CORNERS for point in runs) + " |",
              "|---|" + "---|" * (len(CORNERS) * len(runs))]
    for name, _, label, unit, digits in FIGURES:
        cells = [f"{figures[point.name][(name, corner)]:.{digits}f}" for corner in CORNERS for point in runs]
        lines.append(f"| {label} ({unit}) | " + " | ".join(cells) + " |")
    lines += ["", "## What Cf buys", ""] + summary(figures)
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    start = time.monotonic()
    product = Product()
    runs = points(product)
    figures = {}
    for point in runs:
        figures[point.name] = simulate(point, product)
        print(f"{point.name}: done", flush=True)
    write_table(runs, figures, time.monotonic() - start, datetime.date.today().isoformat())
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"compare: {error}")
