"""Sweep of matched design points over the gm boost, written to doc/design_sweep.md."""

import datetime
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from measure import values as values_file

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sweep"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLE = ROOT / "doc" / "design_sweep.md"
CELLS = ("lna_cg", "lna_load", "lna_cross", "lna_sf", "lna_bias")

RS = 50.0
W_MATCH = 2 * math.pi * 1.3e9
BOOSTS = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)
FINGERS_PER_BOOST = 40
SEEDS = 10
S11_MAX = -10.0
DROP_MAX = 0.9
NF_MAX = 4.0
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# cap_mim_m3_1: 2 fF/um^2 on each side grown by 0.15 um; 1 um is the smallest width (capm.1)
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
MIM_SMALLEST = 1.0
MIM_GRID = 0.05

# res_high_po at nominal: head 345.83 ohm um, body 325 ohm/sq on L + 0.247
HEAD = 345.8312
SHEET = 325.0


class SweepError(Exception):
    pass


# passives

def mim_capacitance(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def mim_side(capacitance):
    """Side of the square MIM nearest to capacitance, never under the smallest one."""
    side = math.sqrt(max(capacitance, 0.0) / MIM_DENSITY) - MIM_GROWTH
    return max(MIM_SMALLEST, round(side / MIM_GRID) * MIM_GRID)


def poly_resistance(width, length):
    effective = width - 0.001
    return HEAD / (effective + 0.1558) + SHEET * (length + 0.247) / effective


def poly_length(width, resistance):
    effective = width - 0.001
    length = (resistance - HEAD / (effective + 0.1558)) * effective / SHEET - 0.247
    return round(length / 0.005) * 0.005


# matched pair

def eq10_feedback(conductance, rout, w=W_MATCH):
    """Cf of eq. (10), Re(Zin) = (1 + w^2 C^2 Rout^2) / G = RS, with G in place of 2 gm."""
    boost = conductance * RS
    return math.sqrt(boost - 1) / (w * rout) if boost > 1 else 0.0


def pair_admittance(conductance, rout, co, cf, w=W_MATCH):
    """Input admittance of the pair without its source shunt: Yo (G + jwC) / (Yo + jwC)."""
    output = 1 / rout + 1j * w * co
    return output * (conductance + 1j * w * cf) / (output + 1j * w * cf)


def matched_pair(conductance, rout, co, w=W_MATCH):
    """(Cf, CP) that make pair_admittance plus jwCP equal 1/RS: eqs. (9) and (10) with Co.

    Re = 1/RS is a quadratic in x = wCf. Without a boost (G RS <= 1) there is no positive root
    and Cf is 0. CP is the total shunt that cancels the imaginary part.
    """
    g, b, target = 1 / rout, w * co, 1 / RS
    a2, a1, a0 = g - target, b * (conductance - 2 * target), (g * g + b * b) * (conductance - target)
    discriminant = a1 * a1 - 4 * a2 * a0
    roots = [(-a1 + sign * math.sqrt(discriminant)) / (2 * a2) for sign in (1, -1)] if discriminant >= 0 else []
    positive = [root for root in roots if root > 0]
    cf = min(positive) / w if positive else 0.0
    cp = -pair_admittance(conductance, rout, co, cf, w).imag / w
    return cf, cp


# reading signoff's figures

def read_values(path):
    """{(row, where): value} of a values.csv that signoff wrote, through the project's one reader."""
    try:
        return values_file.read_values(path)
    except values_file.ValuesError as error:
        raise SweepError(str(error)) from None


def worst_seed(values, row, corner, seeds=SEEDS):
    """(highest value, its sample) of a mismatch row; every seed must be there."""
    found = {where: value for (name, where), value in values.items() if name == row and where.startswith(f"{corner} sample ")}
    if len(found) != seeds:
        raise SweepError(f"{row} at {corner} has {len(found)} of {seeds} samples")
    where = max(found, key=found.get)
    return found[where], int(where.split()[-1])


def recommend(points):
    """The matched point that passes, with the lowest noise figure at its worst seed."""
    candidates = [point for point in points if point.kind == "matched" and not point.failures and point.nf_worst is not None]
    return min(candidates, key=lambda point: point.nf_worst, default=None)


# points

@dataclass
class Point:
    name: str
    kind: str
    boost: float
    fingers: int
    load_length: float
    cf_side: float | None = None
    cp_side: float | None = None
    figures: dict = field(default_factory=dict)
    match: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    nf_worst: float | None = None
    worst_sample: int | None = None


def replica_fingers():
    """Finger count of the pair's replica in lna_bias, summed over its XNREP instances."""
    bias = (ROOT / "netlist/lna_bias.spice").read_text()
    fingers = [int(nf) for nf in re.findall(r"^XNREP\d* .* nf=(\d+)", bias, re.M)]
    if not fingers:
        raise SweepError("no XNREP with nf= in netlist/lna_bias.spice")
    return sum(fingers)


def substitute(text, pattern, replacement, count):
    text, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != count:
        raise SweepError(f"expected {count} lines matching {pattern!r}, found {found}")
    return text


class Product:
    """The product's pair, load and gate resistance, read from the netlists in the clone."""

    def __init__(self):
        self.cg = (ROOT / "netlist/lna_cg.spice").read_text()
        self.load = (ROOT / "netlist/lna_load.spice").read_text()
        pair = re.search(r"^XM1 .* W=(\S+) nf=(\d+) AD=(\S+) AS=(\S+) PD=(\S+) PS=(\S+)", self.cg, re.M)
        unit = re.search(r"^XRL1A .* W=(\S+) L=(\S+)", self.load, re.M)
        if not pair or not unit:
            raise SweepError("the pair XM1 or the load unit XRL1A is not where the sweep expects it")
        width, self.fingers, drain_area, source_area, drain_perimeter, source_perimeter = pair.groups()
        self.fingers = int(self.fingers)
        self.finger_width = float(width) / self.fingers
        drains, sources = self.fingers // 2, self.fingers // 2 + 1
        self.strip = (float(drain_area) / drains, float(source_area) / sources, float(drain_perimeter) / drains, float(source_perimeter) / sources)
        self.unit_width, self.unit_length = float(unit[1]), float(unit[2])

    def point(self, name, kind, boost):
        fingers = round(FINGERS_PER_BOOST * boost / 2) * 2
        resistance = poly_resistance(self.unit_width, self.unit_length) * self.fingers / fingers
        return Point(name, kind, boost, fingers, poly_length(self.unit_width, resistance))

    def write(self, point, folder):
        """Copies of the netlists and benches with the point's parameters applied."""
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(ROOT / "netlist", folder / "netlist")
        shutil.copytree(ROOT / "bench", folder / "bench")
        shutil.copy(ROOT / "sweep/match.sp", folder / "bench/match.sp")

        # The product simulates its core extracted; a schematic point carries the core's wire estimate.
        top = (folder / "netlist/lna.spice").read_text()
        top = substitute(top, r"^(Xwires .*)$", r"\1\nXcorewires inp inn dp dn vss lna_core_wires", 1)
        (folder / "netlist/lna.spice").write_text(top)

        drain_area, source_area, drain_perimeter, source_perimeter = self.strip
        drains, sources = point.fingers // 2, point.fingers // 2 + 1
        pair = (f"W={point.fingers * self.finger_width:g} nf={point.fingers} AD={drains * drain_area:.4g} AS={sources * source_area:.4g} "
                f"PD={drains * drain_perimeter:.5g} PS={sources * source_perimeter:.5g}")
        cg = substitute(self.cg, r"^(XM[12] .*) W=\S+ nf=\d+ AD=\S+ AS=\S+ PD=\S+ PS=\S+", rf"\1 {pair}", 2)
        for prefix, side in (("XCF", point.cf_side), ("XCP", point.cp_side)):
            replacement = rf"\1 W={side:g} L={side:g}" if side else ""
            cg = substitute(cg, rf"^({prefix}[12][AB] .*sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+", replacement, 4)
        (folder / "netlist/lna_cg.spice").write_text(cg)

        load = substitute(self.load, r"^(XRL\w+ .* W=\S+) L=\S+", rf"\1 L={point.load_length:g}", 4)
        (folder / "netlist/lna_load.spice").write_text(load)

        # The gate resistance estimate scales as 1/fingers.
        parasitics = (ROOT / "netlist/lna_parasitics.spice").read_text()
        parasitics = substitute(parasitics, r"^(RG[PN] \S+ \S+) (\S+)$",
                                lambda match: f"{match[1]} {float(match[2]) * self.fingers / point.fingers:.4g}", 2)
        (folder / "netlist/lna_parasitics.spice").write_text(parasitics)

        # The dc bench's pair ratio is taken against this point's N.
        dc = (folder / "bench/dc.sp").read_text()
        ratio = point.fingers / replica_fingers()
        (folder / "bench/dc.sp").write_text(substitute(dc, r"\(\S+ \* replica_ma\)", f"({ratio:.6g} * replica_ma)", 1))


# configuration and runs

ROWS = {
    "match": [(name, f"match.{name}", ["tt"], None) for name in ("gm_ms", "gmb_ms", "divider", "yin_re_ms", "yin_im_ms", "rout_ohm", "co_ff")],
    "figures": [
        ("nf", "noise.nf_max_db", ["tt", "ss_hot"], None),
        ("s11", "sp.s11_max_db", list(CORNERS), f"max = {S11_MAX}"),
        ("gain", "ac.gain_min_db", ["tt", "ss_hot"], None),
        ("drop", "dc.load_drop_v", ["ss_hot"], f"max = {DROP_MAX}"),
        ("pair_ratio", "dc.pair_ratio", ["ss_hot"], "min = 0.9\nmax = 1.1"),
    ],
    "mismatch": [("nf_mismatch", "noise.nf_max_db", ["ss_hot"], f"samples = {SEEDS}\nstretch = true")],
}


def configuration(point, folder, groups):
    limits = tomllib.loads(LIMITS.read_text())
    lines = [f'name = "sweep_{point.name}"', f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", f'no_liberty = "{limits["models"]["no_liberty"]}"', ""]
    for corner in limits["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    relative = folder.relative_to(ROOT)
    lines += ["[library]", f"cells = {list(CELLS)!r}".replace("'", '"'), f'schematic = "{relative}/netlist/{{cell}}.spice"', ""]
    benches = sorted({figure.split(".")[0] for group in groups for _, figure, _, _ in ROWS[group]})
    for bench in benches:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{relative}/bench/{bench}.sp"', ""]
    for group in groups:
        for name, figure, corners, limit in ROWS[group]:
            lines += ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f"corners = {corners!r}".replace("'", '"'),
                      'reason = "the sweep records this figure at these corners"', limit or "stretch = true", ""]
    path = folder / f"sweep_{point.name}.toml"
    path.write_text("\n".join(lines))
    return path, benches


def simulate(point, folder, groups):
    """One signoff sim of the point's benches on two cores; returns its figures."""
    config, benches = configuration(point, folder, groups)
    out = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "-j", "2", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    return read_values(out / "spec/values.csv")


def measure_match(point, product):
    folder = BUILD / point.name
    product.write(point, folder)
    values = simulate(point, folder, ["match"])
    missing = [name for name, *_ in ROWS["match"] if (name, "tt") not in values]
    if missing:
        raise SweepError(f"match deck gave no {', '.join(missing)} (see {folder.relative_to(ROOT)}/signoff.log)")
    return {name: values[(name, "tt")] for name, *_ in ROWS["match"]}


def run_point(point, product):
    folder = BUILD / point.name
    product.write(point, folder)
    groups = ["figures", "mismatch", "match"] if point.kind == "matched" else ["figures"]
    try:
        values = simulate(point, folder, groups)
    except SweepError as error:
        point.failures.append(f"simulation error: {error}")
        return
    for name, _, corners, _ in ROWS["figures"]:
        for corner in corners:
            point.figures[(name, corner)] = values.get((name, corner))
    if point.kind == "matched":
        admittance = values.get(("yin_re_ms", "tt")), values.get(("yin_im_ms", "tt"))
        point.figures[("yin", "tt")] = None if None in admittance else complex(*admittance) * 1e-3
        try:
            point.nf_worst, point.worst_sample = worst_seed(values, "nf_mismatch", "ss_hot")
        except SweepError as error:
            point.failures.append(f"simulation error: {error}")
    if any(value is None for value in point.figures.values()):
        point.failures.append(f"simulation error (see {folder.relative_to(ROOT)}/signoff.log)")
    high = [corner for corner in CORNERS if point.figures.get(("s11", corner)) is not None and point.figures[("s11", corner)] > S11_MAX]
    if high:
        point.failures.append(f"S11 above {S11_MAX:g} dB at {', '.join(high)}")
    drop = point.figures.get(("drop", "ss_hot"))
    if drop is not None and drop > DROP_MAX:
        point.failures.append(f"drop above {DROP_MAX:g} V")


def design(point, product):
    """Cf and CP of a matched point from the match deck of the same point without them."""
    bare = product.point(f"b{round(point.boost * 10)}_bare", "bare", point.boost)
    match = measure_match(bare, product)
    conductance = match["gm_ms"] * 1e-3 * (1 + match["divider"]) + match["gmb_ms"] * 1e-3
    rout, co = match["rout_ohm"], match["co_ff"] * 1e-15
    cf, cp_total = matched_pair(conductance, rout, co)
    floor = eq10_feedback(conductance, rout)
    present = match["yin_im_ms"] * 1e-3 / W_MATCH
    # Cf and CP are two equal units a side, as the core's common-centroid arrays draw them.
    point.cf_side = mim_side(max(cf, floor) / 2) if max(cf, floor) > 0 else None
    point.cp_side = mim_side((cp_total - present) / 2)
    point.match = dict(match, conductance_ms=conductance * 1e3, cf_match_ff=cf * 1e15, cf_eq10_ff=floor * 1e15,
                       cp_total_ff=cp_total * 1e15, cp_present_ff=present * 1e15)


# table

def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def mim(side):
    return "none" if side is None else f"2 of {side:g} x {side:g} ({2 * mim_capacitance(side) * 1e15:.1f} fF)"


def zin(point):
    admittance = point.figures.get(("yin", "tt"))
    if admittance is None:
        return ""
    impedance = 1 / admittance
    return f"{impedance.real:.1f} {'+' if impedance.imag >= 0 else '-'} j{abs(impedance.imag):.1f}"


def write_table(points, wall, today):
    best = recommend(points)
    lines = [
        "# Design-point sweep of the LNA", "",
        "Generated by make sweep (sweep/sweep.py), do not edit.", "",
        f"The figures come from the run of {today} on the schematic with estimated wire loads "
        f"(netlist/lna_parasitics.spice), trim at 100, none from an extracted layout. The whole sweep took "
        f"{wall / 60:.1f} minutes with two simulations at a time.",
        "",
        "Every matched point holds the load drop of the first cut at 85 C. The pair has 40 fingers per unit "
        f"of boost (2 gm RS), so its current follows the boost through the replica ratio N = fingers / {replica_fingers()}, and RL "
        "scales as 1 / boost through the length of its unit, so that N times RL and the replica chain stay as "
        "they are. The gate resistance estimate scales as 1 / fingers. The pair ratio is the pair current over "
        "N times the replica current.",
        "",
        "Cf and CP come from the match deck (sweep/match.sp) of the same point built without them, at 1.3 GHz "
        "and tt. It gives gm and gmb of M1, the gate divider a (the gate's swing over the opposite source's), "
        "Rout and Co (the drain's admittance with both sources held, Cf left out) and the input admittance Y0 of "
        "the half circuit. We solve eqs. (9) and (10) of \"A 0.8-1.8 GHz Wideband Low Noise Amplifier with "
        "Capacitive Feedback\" (Ito, Okada and Matsuzawa, section II) without their approximations, with the "
        "output admittance 1/Rout + jwCo and G = gm (1 + a) + gmb in place of 2 gm: Yo (G + jwCf) / (Yo + jwCf) "
        "+ jwCP = 1/RS. Cf never goes below eq. (10) with the same G, sqrt(G RS - 1) / (w Rout). The source "
        "already carries Im(Y0) / w (Cgs, Csb, Cc through the divider, the Cc bottom plate, wiring and the "
        "choke), so the CP that is added is the total minus that, never under a 1 um MIM. The points without "
        "Cf keep the matched point's CP, and the plain stage (boost 1) has neither. Cf's bottom-plate estimate "
        "stays at the first cut's 1 fF.",
        "",
        "Note that Re(Y0) is about a fifth below G, because the drain's swing reaches the source through the "
        "pair's output resistance, which the paper's half circuit leaves out. The matched points therefore land "
        "above 50 ohm at 1.3 GHz (column Zin, simulated on the matched point itself).",
        "",
        f"A point fails on a simulation error, S11 above {S11_MAX:g} dB at a corner or a drop above "
        f"{DROP_MAX:g} V. The noise figure over mismatch is the worst of {SEEDS} seeds at ss_hot.",
        "",
        "## Figures", "",
        "| Point | Boost | Fingers | RL unit L (um) | Cf W x L (um) | CP added W x L (um) | NF tt (dB) | NF ss_hot (dB) "
        "| NF ss_hot worst seed (dB) | S11 tt | S11 ss_hot | S11 ss_cold | S11 ff_cold | Gain tt (dB) | Gain ss_hot (dB) "
        "| Drop ss_hot (V) | Pair ratio ss_hot | Zin 1.3 GHz tt (ohm) | Status |",
        "|" + "---|" * 19,
    ]
    for point in points:
        figure = point.figures.get
        worst = "" if point.nf_worst is None else f"{point.nf_worst:.3f} (seed {point.worst_sample})"
        lines.append(
            f"| {point.name} | {point.boost:.1f} | {point.fingers} | {point.load_length:g} | {mim(point.cf_side)} | "
            f"{mim(point.cp_side)} | {number(figure(('nf', 'tt')))} | {number(figure(('nf', 'ss_hot')))} | {worst} | "
            + " | ".join(number(figure(("s11", corner))) for corner in CORNERS)
            + f" | {number(figure(('gain', 'tt')))} | {number(figure(('gain', 'ss_hot')))} | {number(figure(('drop', 'ss_hot')), 3)} | "
            f"{number(figure(('pair_ratio', 'ss_hot')), 3)} | {zin(point)} | {'; '.join(point.failures) or 'pass'} |")
    lines += [
        "", "## Match deck at tt, 1.3 GHz", "",
        "| Boost | gm (mS) | gmb (mS) | Divider a | G (mS) | Rout (ohm) | Co (fF) | Y0 (mS) | Cf matched (fF) "
        "| Cf eq. (10) (fF) | CP total (fF) | CP present (fF) |",
        "|" + "---|" * 12,
    ]
    for point in points:
        if point.kind != "matched" or not point.match:
            continue
        match = point.match
        lines.append(
            f"| {point.boost:.1f} | {match['gm_ms']:.2f} | {match['gmb_ms']:.2f} | {match['divider']:.3f} | "
            f"{match['conductance_ms']:.2f} | {match['rout_ohm']:.0f} | {match['co_ff']:.1f} | "
            f"{match['yin_re_ms']:.2f} + j{match['yin_im_ms']:.2f} | {match['cf_match_ff']:.1f} | {match['cf_eq10_ff']:.1f} | "
            f"{match['cp_total_ff']:.0f} | {match['cp_present_ff']:.0f} |")
    lines += ["", "## Recommended point", ""]
    if best is None:
        lines.append(f"No matched point holds S11 at {S11_MAX:g} dB at every corner with every figure measured.")
    else:
        sentences = [
            f"The matched point at a boost of {best.boost:.1f} has the lowest noise figure at ss_hot over mismatch "
            f"({best.nf_worst:.3f} dB at seed {best.worst_sample}) among the matched points that pass. It has "
            f"{best.fingers} fingers, RL units of {best.load_length:g} um, Cf {mim(best.cf_side)} and CP {mim(best.cp_side)}."]
        if best.nf_worst > NF_MAX:
            sentences.append(f"Its worst seed is above the {NF_MAX:.1f} dB of the specification's nf_mismatch row on the bias of this run.")
        others = sorted((point for point in points if point.kind == "matched" and point is not best and not point.failures),
                        key=lambda point: point.nf_worst)
        if others:
            sentences.append(f"The next is the boost of {others[0].boost:.1f} at {others[0].nf_worst:.3f} dB.")
        lines.append(" ".join(sentences))
    TABLE.write_text("\n".join(lines) + "\n")
    return best


def main():
    start = time.monotonic()
    product = Product()
    points = []
    for boost in BOOSTS:
        matched = product.point(f"b{round(boost * 10)}_matched", "matched", boost)
        try:
            design(matched, product)
        except SweepError as error:
            matched.failures.append(f"simulation error: {error}")
            points.append(matched)
            continue
        run_point(matched, product)
        without = product.point(f"b{round(boost * 10)}_no_cf", "no_cf", boost)
        without.cp_side = matched.cp_side
        run_point(without, product)
        points += [matched, without]
        print(f"boost {boost:.1f}: {'; '.join(matched.failures) or 'pass'}", flush=True)
    plain = product.point("plain", "plain", 1.0)
    run_point(plain, product)
    points.append(plain)
    best = write_table(points, time.monotonic() - start, datetime.date.today().isoformat())
    print(f"wrote {TABLE.relative_to(ROOT)}; recommended: {best.name if best else 'none'}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep: {error}")
