"""Design-point sweep over the gm boost and the net feedback C, written to doc/design_sweep.md."""

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from measure import values as values_file

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sweep"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLE = ROOT / "doc" / "design_sweep.md"
CELLS = ("lna_cg", "lna_load", "lna_cross", "lna_sf", "lna_bias")
DRAWN_CELLS = ("lna_core", "lna_cross", "lna_sf", "lna_bias")

RS = 50.0
W_MATCH = 2 * math.pi * 1.3e9
BOOSTS = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
FINGERS_PER_BOOST = 40
SEEDS = 10
SEARCH_STEPS = 5
NET_STEPS = 4
JOBS = 4
S11_MAX = -10.0
DROP_MAX = 0.9
DROP_TARGET = 0.8
POWER_MAX = 14.0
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


def unit_side(total):
    """Side of each of the two units a side that give total, or None below half the smallest pair."""
    if total < mim_capacitance(MIM_SMALLEST):
        return None
    return mim_side(total / 2)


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


def shunt_total(conductance, rout, co, cf, w=W_MATCH):
    """The whole source shunt that cancels the pair's susceptance at this Cf."""
    return -pair_admittance(conductance, rout, co, cf, w).imag / w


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
    return cf, shunt_total(conductance, rout, co, cf, w)


@dataclass
class Match:
    """A boost's pair as the match deck sees it without Cf and CP, and the offset to net C.

    The deck's Co already holds the drain's path through Cgd and Cc to the opposite source, so
    eqs. (9) and (10) solved on its figures give the drawn C. The model bench's net C of the
    same pair (offset) is negative, and net C is drawn C plus offset.
    """
    conductance: float
    rout: float
    co: float
    present: float
    offset: float

    def drawn(self, net):
        return net - self.offset

    def net(self, drawn):
        return drawn + self.offset

    def matched_net(self):
        return self.net(matched_pair(self.conductance, self.rout, self.co)[0])

    def shunt_added(self, net):
        """CP to add at this net C: the total from the match less what the source already has."""
        return shunt_total(self.conductance, self.rout, self.co, self.drawn(net)) - self.present


def match_from(figures, offset):
    """The Match of a boost from its match deck figures (mS, ohm, fF) and its offset in F."""
    missing = [name for name in ("gm_ms", "gmb_ms", "divider", "yin_im_ms", "rout_ohm", "co_ff") if name not in figures]
    if missing:
        raise SweepError(f"the match deck gave no {', '.join(missing)}")
    conductance = (figures["gm_ms"] * (1 + figures["divider"]) + figures["gmb_ms"]) * 1e-3
    return Match(conductance, figures["rout_ohm"], figures["co_ff"] * 1e-15, figures["yin_im_ms"] * 1e-3 / W_MATCH, offset)


# the net C axis

def least_passing(passes, low, high, steps=SEARCH_STEPS):
    """Least value in (low, high] for which passes() holds, by bisection in a fixed count of steps.

    passes(low) is taken as false, which the caller must have shown. passes(high) is run first;
    when it fails there is no least value and the result is None. The answer lies within
    (high - low) / 2^steps above the true threshold, for a passes() that is monotonic.
    """
    if not passes(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def net_steps(least, matched, count=NET_STEPS):
    """count equal steps from least up to matched, both ends included."""
    if count < 1:
        raise SweepError("the net C axis needs at least one step")
    if least > matched:
        raise SweepError(f"the least net C {least * 1e15:.1f} fF lies above the matched {matched * 1e15:.1f} fF")
    return [least + (matched - least) * k / count for k in range(count + 1)]


# reading signoff's figures

def read_values(path):
    """{(row, where): value} of a values.csv that signoff wrote, through the project's one reader."""
    try:
        return values_file.read_values(path)
    except values_file.ValuesError as error:
        raise SweepError(str(error)) from None


def seed_values(values, row, corner, seeds=SEEDS):
    """{sample: value} of a mismatch row; every seed must be there."""
    found = {int(where.split()[-1]): value for (name, where), value in values.items()
             if name == row and where.startswith(f"{corner} sample ")}
    if sorted(found) != list(range(1, seeds + 1)):
        raise SweepError(f"{row} at {corner} has {len(found)} of {seeds} samples")
    return found


def worst_seed(values, row, corner, seeds=SEEDS, pick=max):
    """(worst value, its sample) of a mismatch row, the highest unless pick says otherwise."""
    found = seed_values(values, row, corner, seeds)
    sample = pick(found, key=found.get)
    return found[sample], sample


def corner_values(values, row, corners=CORNERS):
    """{corner: value} of a row; every corner must be there."""
    missing = [corner for corner in corners if (row, corner) not in values]
    if missing:
        raise SweepError(f"{row} has no figure at {', '.join(missing)}")
    return {corner: values[(row, corner)] for corner in corners}


def spread(by_corner):
    """Highest minus lowest."""
    if not by_corner:
        raise SweepError("no figures to spread")
    return max(by_corner.values()) - min(by_corner.values())


def match_misses(values, limit=S11_MAX):
    """Where S11 is above limit, over the four corners and the seeds at tt."""
    corners = corner_values(values, "s11")
    seeds = seed_values(values, "s11_mismatch", "tt")
    return ([corner for corner in CORNERS if corners[corner] > limit]
            + [f"tt seed {sample}" for sample in sorted(seeds) if seeds[sample] > limit])


def is_candidate(twin_values):
    """A boost is a candidate when its pair without Cf misses the S11 margin somewhere."""
    return bool(match_misses(twin_values))


def recommend(points):
    """The candidate step that passes every test, with the lowest noise figure at its worst seed."""
    kept = [point for point in points if point.kind == "step" and not point.failures and not point.negative_shunt
            and point.nf_worst is not None]
    return sorted(kept, key=lambda point: point.nf_worst)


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
    net_target: float | None = None
    shunt_needed: float | None = None
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    nf_worst: float | None = None
    worst_sample: int | None = None
    s11_worst_seed: float | None = None
    twin: "Point | None" = None

    @property
    def negative_shunt(self):
        return self.shunt_needed is not None and self.shunt_needed < 0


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
        fingers = re.findall(r"^XF\d+ d g s b sky130_fd_pr__nfet_01v8 L=(\S+) W=(\S+) nf=1 AD=(\S+) AS=(\S+) PD=(\S+) PS=(\S+)$",
                             self.cg, re.M)
        self.units = len(re.findall(r"^XM1[A-Z] dp gp inp vss lna_cg_unit$", self.cg, re.M))
        unit = re.search(r"^XRL1A .* W=(\S+) L=(\S+)", self.load, re.M)
        if not fingers or not self.units or not unit:
            raise SweepError("the pair unit lna_cg_unit, its instances XM1 or the load unit XRL1A is not where the sweep expects it")
        self.fingers = self.units * len(fingers)
        self.finger_length, self.finger_width = fingers[0][0], float(fingers[0][1])
        areas = [float(value) for finger in fingers for value in finger[2:4]]
        perimeters = [float(value) for finger in fingers for value in finger[4:6]]
        self.strip = {"inner": (min(areas), min(perimeters)), "end": (max(areas), max(perimeters))}
        self.unit_width, self.unit_length = float(unit[1]), float(unit[2])
        feedback = re.search(r"^XCF1A .* W=(\S+) L=\S+", self.cg, re.M)
        shunt = re.search(r"^XCP1A .* W=(\S+) L=\S+", self.cg, re.M)
        if not feedback:
            raise SweepError("the feedback unit XCF1A is not where the sweep expects it")
        self.cf_side = float(feedback[1])
        self.cp_side = float(shunt[1]) if shunt else None

    def current(self):
        """The product's own point, as its netlists hold it."""
        return Point("product", "product", self.fingers / FINGERS_PER_BOOST, self.fingers, self.unit_length,
                     cf_side=self.cf_side, cp_side=self.cp_side)

    def point(self, name, kind, boost):
        fingers = round(FINGERS_PER_BOOST * boost / 2) * 2
        resistance = poly_resistance(self.unit_width, self.unit_length) * self.fingers / fingers
        return Point(name, kind, boost, fingers, poly_length(self.unit_width, resistance))

    def unit(self, fingers):
        """The pair unit's fingers for a side of fingers, as the layout draws them.

        Strips alternate source and drain from a source at one end, and each finger takes half of
        an inner strip. An end strip is whole, so with an even count both ends are sources.
        """
        if fingers % self.units:
            raise SweepError(f"{fingers} fingers do not split into {self.units} units")
        count = fingers // self.units
        lines = []
        for k in range(count):
            drain, source = (k + 1, k) if k % 2 == 0 else (k, k + 1)
            area = {strip: self.strip["end" if strip in (0, count) else "inner"] for strip in (drain, source)}
            lines.append(f"XF{k + 1} d g s b sky130_fd_pr__nfet_01v8 L={self.finger_length} W={self.finger_width:g} nf=1 "
                         f"AD={area[drain][0]:g} AS={area[source][0]:g} PD={area[drain][1]:g} PS={area[source][1]:g}\n")
        return "".join(lines)

    def write(self, point, folder, extracted=False):
        """Copies of the netlists and benches with the point's parameters applied.

        A schematic copy carries the core's wire estimate. An extracted copy leaves it out and
        gets its own layout script and sizes, for the core to be drawn from.
        """
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(ROOT / "netlist", folder / "netlist")
        shutil.copytree(ROOT / "bench", folder / "bench")
        match = (ROOT / "sweep/match.sp").read_text()
        match = substitute(match, r"^let unit_fingers = \d+$", f"let unit_fingers = {point.fingers // self.units}", 1)
        (folder / "bench/match.sp").write_text(match)

        if not extracted:
            top = (folder / "netlist/lna.spice").read_text()
            top = substitute(top, r"^(Xwires .*)$", r"\1\nXcorewires inp inn dp dn vss lna_core_wires", 1)
            (folder / "netlist/lna.spice").write_text(top)

        cg = substitute(self.cg, r"^(\.subckt lna_cg_unit .*\n)(?:XF\d+ .*\n)+", lambda match: match[1] + self.unit(point.fingers), 1)
        for prefix, side in (("XCF", point.cf_side), ("XCP", point.cp_side)):
            replacement = rf"\1 W={side:g} L={side:g}" if side else ""
            cg = substitute(cg, rf"^({prefix}[12][AB] .*sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+", replacement, 4)
        (folder / "netlist/lna_cg.spice").write_text(cg)

        load = substitute(self.load, r"^(XRL\w+ .* W=\S+) L=\S+", rf"\1 L={point.load_length:g}", 4)
        (folder / "netlist/lna_load.spice").write_text(load)

        # gate resistance as 1/fingers
        parasitics = (ROOT / "netlist/lna_parasitics.spice").read_text()
        parasitics = substitute(parasitics, r"^(RG[PN] \S+ \S+) (\S+)$",
                                lambda match: f"{match[1]} {float(match[2]) * self.fingers / point.fingers:.4g}", 2)
        (folder / "netlist/lna_parasitics.spice").write_text(parasitics)

        # the dc bench's pair ratio against this point's N
        dc = (folder / "bench/dc.sp").read_text()
        ratio = point.fingers / replica_fingers()
        (folder / "bench/dc.sp").write_text(substitute(dc, r"\(\S+ \* replica_ma\)", f"({ratio:.6g} * replica_ma)", 1))

        if extracted:
            self.write_layout(point, folder / "layout")

    def write_layout(self, point, folder):
        if point.cf_side is None or point.cp_side is None:
            raise SweepError(f"{point.name} has no Cf or no CP to draw")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "layout/lna_core.tcl", folder / "lna_core.tcl")
        params = (ROOT / "layout/lna_core_params.tcl").read_text()
        for name, value in (("pair_fingers", point.fingers), ("cf_w", point.cf_side), ("cf_l", point.cf_side),
                            ("cp_w", point.cp_side), ("cp_l", point.cp_side), ("rl_l", point.load_length)):
            params = substitute(params, rf"^set {name} \S+$", f"set {name} {value:g}", 1)
        (folder / "lna_core_params.tcl").write_text(params)


# configuration and runs

def row(name, figure, corners, samples=0):
    return {"name": name, "figure": figure, "corners": list(corners), "samples": samples}


GROUPS = {
    "match": [row(name, f"match.{name}", ["tt"]) for name in ("gm_ms", "gmb_ms", "divider", "yin_re_ms", "yin_im_ms", "rout_ohm", "co_ff")],
    "s11": [row("s11", "sp.s11_max_db", CORNERS), row("s11_mismatch", "sp.s11_max_db", ["tt"], SEEDS)],
    "figures": [
        row("nf", "noise.nf_max_db", ["tt", "ss_hot"]),
        row("nf_mismatch", "noise.nf_max_db", ["ss_hot"], SEEDS),
        row("gain_1g2", "ac.gain_1g2_db", CORNERS),
        row("gain", "ac.gain_min_db", ["tt", "ss_hot"]),
        row("drop", "dc.load_drop_v", ["ss_hot"]),
        row("pair_ratio", "dc.pair_ratio", ["ss_hot"]),
        row("power", "supply.power_mw", ["tt"]),
        row("c_ff", "model.c_ff", ["tt"]),
    ],
}


def configuration(name, folder, rows, layout=None):
    """A configuration of kind models for the copy in folder; layout points lna_core at a GDS."""
    limits = tomllib.loads(LIMITS.read_text())
    lines = [f'name = "{name}"', f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", f'no_liberty = "{limits["models"]["no_liberty"]}"', ""]
    for corner in limits["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    relative = folder.relative_to(ROOT)
    cells = DRAWN_CELLS if layout else CELLS
    lines += ["[library]", f"cells = {list(cells)!r}".replace("'", '"'), f'schematic = "{relative}/netlist/{{cell}}.spice"', ""]
    if layout:
        lines += ["[[cell]]", 'name = "lna_core"', f'layout = "{Path(layout).relative_to(ROOT)}"', ""]
    benches = sorted({spec["figure"].split(".")[0] for spec in rows})
    for bench in benches:
        if bench == "model":
            lines += ["[[bench]]", 'name = "model"', f'command = "python3 -m model.bench --netlist {relative}/netlist"',
                      f"cell = {list(cells)!r}".replace("'", '"'), ""]
        else:
            lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{relative}/bench/{bench}.sp"', ""]
    for spec in rows:
        lines += ["[[spec]]", f'name = "{spec["name"]}"', f'figure = "{spec["figure"]}"',
                  f"corners = {spec['corners']!r}".replace("'", '"'),
                  'reason = "the sweep records this figure at these corners"', "stretch = true"]
        if spec["samples"]:
            lines.append(f"samples = {spec['samples']}")
        lines.append("")
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path, benches


def simulate(name, folder, rows, layout=None):
    """One signoff sim of the rows' benches; returns its figures."""
    config, benches = configuration(name, folder, rows, layout)
    out = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "-j", str(JOBS), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    return read_values(out / "spec/values.csv")


def run_point(point, product, groups):
    """Simulates the point's copy and records its figures and failures; returns the raw figures."""
    folder = BUILD / point.name
    product.write(point, folder)
    rows = [spec for group in groups for spec in GROUPS[group]]
    try:
        values = simulate(f"sweep_{point.name}", folder, rows)
    except SweepError as error:
        point.failures.append(f"simulation error: {error}")
        return {}
    record(point, values, groups, folder)
    return values


def record(point, values, groups, folder):
    """Fills in the point's figures from a run and judges them against the sweep's bars."""
    where = folder.relative_to(ROOT)
    try:
        if "s11" in groups:
            point.figures.update({("s11", corner): value for corner, value in corner_values(values, "s11").items()})
            point.s11_worst_seed = worst_seed(values, "s11_mismatch", "tt")[0]
            misses = match_misses(values)
            if misses:
                point.failures.append(f"S11 above {S11_MAX:g} dB at {', '.join(misses)}")
        if "figures" in groups:
            for spec in GROUPS["figures"]:
                if not spec["samples"]:
                    point.figures.update({(spec["name"], corner): value
                                          for corner, value in corner_values(values, spec["name"], spec["corners"]).items()})
            point.nf_worst, point.worst_sample = worst_seed(values, "nf_mismatch", "ss_hot")
            if point.figures[("drop", "ss_hot")] > DROP_MAX:
                point.failures.append(f"drop above {DROP_MAX:g} V at ss_hot")
            if point.figures[("power", "tt")] > POWER_MAX:
                point.failures.append(f"power above {POWER_MAX:g} mW at tt")
    except SweepError as error:
        point.failures.append(f"simulation error: {error} (see {where}/signoff.log)")


def twin_match(twin, values):
    """The boost's Match from its twin's run: the match deck and the model bench's net C."""
    figures = {name: values[(name, "tt")] for name in (spec["name"] for spec in GROUPS["match"]) if (name, "tt") in values}
    if ("c_ff", "tt") not in values:
        raise SweepError(f"{twin.name} has no net C from the model bench")
    return match_from(figures, values[("c_ff", "tt")] * 1e-15)


def build(product, boost, net, match, name, kind):
    """The point at this boost whose net C lands on net, with CP solved for it."""
    point = product.point(name, kind, boost)
    point.net_target = net
    point.cf_side = unit_side(match.drawn(net))
    point.shunt_needed = match.shunt_added(net)
    point.cp_side = unit_side(point.shunt_needed) if point.shunt_needed > 0 else None
    return point


@dataclass
class Candidate:
    boost: float
    twin: Point
    match: Match
    matched: float
    least: float | None = None
    search: list = field(default_factory=list)
    steps: list = field(default_factory=list)


def sweep_boost(product, boost, candidate):
    tag = f"b{round(boost * 10)}"

    def holds(net):
        probe = build(product, boost, net, candidate.match, f"{tag}_search{len(candidate.search)}", "search")
        run_point(probe, product, ["s11"])
        candidate.search.append(probe)
        return not probe.failures

    candidate.least = least_passing(holds, candidate.match.offset, candidate.matched)
    if candidate.least is None:
        return
    for k, net in enumerate(net_steps(candidate.least, candidate.matched)):
        point = build(product, boost, net, candidate.match, f"{tag}_step{k}", "step")
        point.twin = candidate.twin
        run_point(point, product, ["s11", "figures"])
        candidate.steps.append(point)


# extraction of the best candidates

EXTRACTED = 3
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"


def draw(folder):
    """Runs the copied layout script in folder; Magic exits 0 on a script error, so the GDS is the test."""
    gds = folder / "lna_core.gds"
    gds.unlink(missing_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so Magic has no technology")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(root) / MAGIC_RC), str(folder / "lna_core.tcl")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, LAYOUT_DIR=str(folder)))
    (folder / "lna_core.log").write_text(result.stdout + result.stderr)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SweepError(f"Magic wrote no GDS (see {(folder / 'lna_core.log').relative_to(ROOT)})")
    return gds


def corrected_side(point, net_measured):
    """Cf's unit side that takes the drawn Cf down by the layout's own drain-to-source C.

    The extracted core carries coupling that the wire estimate leaves out, so the net C lands
    above its target by net_measured - target; the drawn Cf gives that much back.
    """
    if point.cf_side is None or point.net_target is None:
        raise SweepError(f"{point.name} has no Cf or no net C target to correct")
    excess = net_measured - point.net_target
    return unit_side(2 * mim_capacitance(point.cf_side) - excess)


def extract_point(point, product):
    """Draws, extracts and simulates one point; records its figures like a schematic point's."""
    folder = BUILD / point.name
    product.write(point, folder, extracted=True)
    rows = [spec for group in ("s11", "figures") for spec in GROUPS[group]]
    try:
        gds = draw(folder / "layout")
        values = simulate(f"sweep_{point.name}", folder, rows, layout=gds)
    except SweepError as error:
        point.failures.append(f"simulation error: {error}")
        return
    record(point, values, ("s11", "figures"), folder)


def extract(product, ranked, own, count=EXTRACTED):
    """The best count candidates drawn and extracted, each at its schematic Cf and then at the Cf
    that brings the extracted net C back to the candidate's target, and the product's own point as
    it is drawn. Returns every extracted point."""
    done = []
    for source in ranked[:count]:
        first = replace(source, name=f"{source.name}_ext", kind="extracted", figures={}, failures=[],
                        nf_worst=None, worst_sample=None, s11_worst_seed=None)
        extract_point(first, product)
        done.append(first)
        measured = first.figures.get(("c_ff", "tt"))
        if measured is None:
            continue
        second = replace(first, name=f"{source.name}_ext_cf", figures={}, failures=[], nf_worst=None,
                         worst_sample=None, s11_worst_seed=None, cf_side=corrected_side(first, measured * 1e-15))
        extract_point(second, product)
        done.append(second)
        print(f"  {first.name}: NF {first.nf_worst}, {second.name}: NF {second.nf_worst}", flush=True)
    drawn = replace(own, name="product_ext", kind="extracted", figures={}, failures=[], nf_worst=None,
                    worst_sample=None, s11_worst_seed=None)
    extract_point(drawn, product)
    done.append(drawn)
    print(f"  {drawn.name}: NF {drawn.nf_worst}", flush=True)
    return done


def kept(extracted):
    """The extracted point that passes every bar with the lowest noise figure at ss_hot over mismatch."""
    passing = [point for point in extracted if not point.failures and not point.negative_shunt and point.nf_worst is not None]
    return min(passing, key=lambda point: point.nf_worst, default=None)


# page

def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def femto(value, digits=1):
    return "" if value is None else f"{value * 1e15:.{digits}f}"


def mim(side):
    return "none" if side is None else f"2 of {side:g} x {side:g} ({2 * mim_capacitance(side) * 1e15:.1f} fF)"


def worst_s11(point):
    """Highest S11 of a point over the four corners and the seeds at tt, or None."""
    found = [point.figures.get(("s11", corner)) for corner in CORNERS] + [point.s11_worst_seed]
    return None if None in found else max(found)


def status(point):
    notes = list(point.failures)
    if point.negative_shunt:
        notes.append(f"needs a negative CP ({point.shunt_needed * 1e15:.0f} fF), comparison only")
    if point.kind in ("twin", "plain"):
        notes.append("comparison only")
    if point.kind == "product":
        notes.append("the product's own point")
    drop = point.figures.get(("drop", "ss_hot"))
    if drop is not None and DROP_TARGET < drop <= DROP_MAX:
        notes.append(f"drop above the {DROP_TARGET:g} V target")
    return "; ".join(notes) or "pass"


def write_page(twins, candidates, own, extracted, wall, today):
    steps = [point for candidate in candidates for point in candidate.steps]
    points = [twins[boost] for boost in BOOSTS] + steps + [own]
    ranked = recommend(points)
    replicas = replica_fingers()
    lines = [
        "# Design-point sweep of the LNA", "",
        "Generated by make sweep (sweep/sweep.py), do not edit.", "",
        f"The figures come from the run of {today} on the schematic with the core's estimated wire loads "
        f"(netlist/lna_parasitics.spice), trim at 100, none from an extracted layout. The whole sweep took "
        f"{wall / 60:.1f} minutes with {JOBS} simulations at a time.", "",
        "## How the points are built", "",
        f"Every point holds the load drop at 85 C. The pair has {FINGERS_PER_BOOST} fingers per unit of boost (2 gm RS), "
        f"so its current follows the boost through the replica ratio N = fingers / {replicas}, and RL scales as "
        "1 / boost through the length of its unit, so that N times RL and the replica chain stay as they are. The "
        "gate resistance estimate scales as 1 / fingers.", "",
        "At each boost we first build the pair without Cf and without CP (the Cf-free twin). Its source already "
        "carries more capacitance than any match asks for, so a CP would only make its S11 worse. The twin's S11 is "
        f"taken at the four corners and over {SEEDS} seeds at tt, and a boost is a candidate when the twin misses "
        f"{S11_MAX:g} dB anywhere, so that Cf is what holds the match. The twin at a boost of 1.0 is the plain "
        "cross-coupled stage.", "",
        "Cf is set on the net drain-to-source C, the model bench's c_ff at tt and 1.2 GHz, because the drain also "
        "reaches the opposite source through Cgd and Cc. The twin's net C is that offset alone (column Offset), and a "
        "point's net C is its drawn Cf plus the offset. Column Net C measured checks this on every point.", "",
        "The matched net C comes from the match deck (sweep/match.sp) run on the twin at 1.3 GHz and tt. It gives gm "
        "and gmb of M1, the gate divider a, Rout and Co (the drain's admittance with both sources held) and the input "
        "admittance Y0. We solve eqs. (9) and (10) of \"A 0.8-1.8 GHz Wideband Low Noise Amplifier with Capacitive "
        "Feedback\" (Ito, Okada and Matsuzawa, section II) without their approximations, with the output admittance "
        "1/Rout + jwCo and G = gm (1 + a) + gmb in place of 2 gm: Yo (G + jwC) / (Yo + jwC) + jwCP = 1/RS. The deck's "
        "Co already holds the drain's path to the opposite source, so the C of this solution is the drawn C, and the "
        "matched net C is that plus the offset.", "",
        f"The least net C is found by bisection in {SEARCH_STEPS} steps between the twin (which misses) and the "
        f"matched net C (which must hold), on S11 of {S11_MAX:g} dB or better at every corner and seed. From there the "
        f"net C takes {NET_STEPS} equal steps up to the matched value. At each step CP is solved again: the total shunt "
        "that cancels the pair's susceptance at that C, less Im(Y0) / w of the twin (Cgs, Csb, Cc through the divider, "
        "the Cc bottom plate, wiring and the choke). A step whose CP would be negative gets none and is kept for "
        "comparison only. Cf and CP are two equal units a side, never under a 1 um MIM.", "",
        f"A step is recommended when it holds S11 of {S11_MAX:g} dB at every corner and seed, a drop of "
        f"{DROP_MAX:g} V at ss_hot (the design target is {DROP_TARGET:g} V) and {POWER_MAX:g} mW at tt, with a CP of "
        f"zero or more. They are ranked by the noise figure at ss_hot over mismatch, the worst of {SEEDS} seeds.", "",
        "## Boosts", "",
        "| Boost | Fingers | RL unit L (um) | Twin S11 worst (dB) | Candidate | G (mS) | Rout (ohm) | Co (fF) "
        "| Im(Y0) / w (fF) | Offset (fF) | Matched drawn C (fF) | Matched net C (fF) | Least net C (fF) |",
        "|" + "---|" * 13,
    ]
    by_boost = {candidate.boost: candidate for candidate in candidates}
    for boost in BOOSTS:
        twin = twins[boost]
        candidate = by_boost.get(boost)
        worst = number(worst_s11(twin))
        match = candidate.match if candidate else None
        lines.append(
            f"| {boost:.1f} | {twin.fingers} | {twin.load_length:g} | {worst} | "
            f"{'yes' if candidate else ('no' if worst else 'unknown')} | "
            + (f"{match.conductance * 1e3:.2f} | {match.rout:.0f} | {femto(match.co)} | {femto(match.present, 0)} | "
               f"{femto(match.offset)} | {femto(match.drawn(candidate.matched))} | {femto(candidate.matched)} | "
               f"{femto(candidate.least) or 'none holds'} |" if match else "| | | | | | | |"))
    lines += [
        "", "## Points", "",
        "| Point | Boost | Net C target (fF) | Net C measured (fF) | Cf | CP needed (fF) | CP | Status |",
        "|" + "---|" * 8,
    ]
    for point in points:
        lines.append(
            f"| {point.name} | {point.boost:.1f} | {femto(point.net_target)} | {number(point.figures.get(('c_ff', 'tt')), 1)} | "
            f"{mim(point.cf_side)} | {femto(point.shunt_needed, 0)} | {mim(point.cp_side)} | {status(point)} |")
    lines += [
        "", "## Noise and match", "",
        "| Point | NF tt (dB) | NF ss_hot (dB) | NF ss_hot worst seed (dB) | S11 tt | S11 ss_hot | S11 ss_cold | S11 ff_cold "
        "| S11 tt worst seed | Twin S11 worst |",
        "|" + "---|" * 10,
    ]
    for point in points:
        figure = point.figures.get
        worst = "" if point.nf_worst is None else f"{point.nf_worst:.3f} (seed {point.worst_sample})"
        lines.append(
            f"| {point.name} | {number(figure(('nf', 'tt')))} | {number(figure(('nf', 'ss_hot')))} | {worst} | "
            + " | ".join(number(figure(("s11", corner))) for corner in CORNERS)
            + f" | {number(point.s11_worst_seed)} | {number(worst_s11(point.twin)) if point.twin else ''} |")
    lines += [
        "", "## Gain, drop and power", "",
        "| Point | Gain 1.2 GHz tt | ss_hot | ss_cold | ff_cold | Spread (dB) | Gain lowest tt (dB) | Gain lowest ss_hot (dB) "
        "| Drop ss_hot (V) | Pair ratio ss_hot | Power tt (mW) |",
        "|" + "---|" * 11,
    ]
    for point in points:
        figure = point.figures.get
        gains = {corner: figure(("gain_1g2", corner)) for corner in CORNERS}
        width = spread(gains) if None not in gains.values() else None
        lines.append(
            f"| {point.name} | " + " | ".join(number(gains[corner]) for corner in CORNERS)
            + f" | {number(width)} | {number(figure(('gain', 'tt')))} | {number(figure(('gain', 'ss_hot')))} | "
            f"{number(figure(('drop', 'ss_hot')), 3)} | {number(figure(('pair_ratio', 'ss_hot')), 3)} | {number(figure(('power', 'tt')))} |")
    searches = [probe for candidate in candidates for probe in candidate.search]
    if searches:
        lines += [
            "", "## Search for the least net C", "",
            "The first probe at each boost is the matched net C, the others are the bisection's steps in order.", "",
            "| Probe | Net C target (fF) | Cf | CP | S11 worst corner (dB) | S11 tt worst seed (dB) | Holds |",
            "|" + "---|" * 7,
        ]
        for probe in searches:
            corners = [probe.figures.get(("s11", corner)) for corner in CORNERS]
            worst = max(corners) if None not in corners else None
            lines.append(f"| {probe.name} | {femto(probe.net_target)} | {mim(probe.cf_side)} | {mim(probe.cp_side)} | "
                         f"{number(worst)} | {number(probe.s11_worst_seed)} | {'no' if probe.failures else 'yes'} |")
    lines += ["", "## Recommended points", ""]
    if not ranked:
        lines.append("No candidate step holds every bar.")
    else:
        lines += ["| Rank | Point | Boost | Net C (fF) | Cf | CP | NF ss_hot worst seed (dB) | Gain spread 1.2 GHz (dB) |",
                  "|" + "---|" * 8]
        for rank, point in enumerate(ranked, 1):
            gains = {corner: point.figures[("gain_1g2", corner)] for corner in CORNERS}
            lines.append(f"| {rank} | {point.name} | {point.boost:.1f} | {number(point.figures.get(('c_ff', 'tt')), 1)} | "
                         f"{mim(point.cf_side)} | {mim(point.cp_side)} | {point.nf_worst:.3f} | {spread(gains):.2f} |")
    lines += [
        "", "## Extracted candidates", "",
        f"The {EXTRACTED} best candidates above are drawn by a copy of layout/lna_core.tcl with their finger count, Cf, CP "
        "and load unit in its parameters, extracted by signoff (Magic, capacitance only) and run with the same rows, "
        "without the wire estimate. Each is drawn twice: first with the schematic's Cf (suffix _ext), then with Cf "
        "made smaller by the amount that the extracted net C lies above the candidate's target (suffix _ext_cf), "
        "since the drawn core couples its drain to its source by more than the wire estimate holds. The product's own "
        "point is drawn as its netlists hold it and extracted beside them (product_ext). Its CP needed is solved at its "
        "extracted net C from the twin of its boost, so it shows whether the product lies on the sweep's own terms, "
        "between the steps. The point kept is the one that passes every bar, with a CP of zero or more, at the lowest "
        f"noise figure at ss_hot over {SEEDS} seeds.", "",
    ]
    if not extracted:
        lines.append("No candidate was extracted.")
    else:
        lines += ["| Point | Net C target (fF) | Net C extracted (fF) | Cf | CP | NF tt (dB) | NF ss_hot (dB) "
                  "| NF ss_hot worst seed (dB) | S11 worst corner (dB) | S11 tt worst seed (dB) | Gain spread 1.2 GHz (dB) "
                  "| Power tt (mW) | CP needed (fF) | Status |",
                  "|" + "---|" * 14]
        for point in extracted:
            figure = point.figures.get
            corners = [figure(("s11", corner)) for corner in CORNERS]
            gains = {corner: figure(("gain_1g2", corner)) for corner in CORNERS}
            worst = "" if point.nf_worst is None else f"{point.nf_worst:.3f} (seed {point.worst_sample})"
            lines.append(
                f"| {point.name} | {femto(point.net_target)} | {number(figure(('c_ff', 'tt')), 1)} | {mim(point.cf_side)} | "
                f"{mim(point.cp_side)} | {number(figure(('nf', 'tt')))} | {number(figure(('nf', 'ss_hot')))} | {worst} | "
                f"{number(max(corners)) if None not in corners else ''} | {number(point.s11_worst_seed)} | "
                f"{number(spread(gains)) if None not in gains.values() else ''} | {number(figure(('power', 'tt')))} | "
                f"{femto(point.shunt_needed, 0)} | {status(point)} |")
        best = kept(extracted)
        lines.append("")
        lines.append("No extracted point passes every bar." if best is None else
                     f"Kept: {best.name}, {best.fingers} fingers, Cf {mim(best.cf_side)}, CP {mim(best.cp_side)}, "
                     f"RL units of {best.load_length:g} um, at {best.nf_worst:.3f} dB at ss_hot over {SEEDS} seeds.")
    TABLE.write_text("\n".join(lines) + "\n")
    return ranked


def main():
    start = time.monotonic()
    product = Product()
    twins, candidates = {}, []
    for boost in BOOSTS:
        twin = product.point(f"b{round(boost * 10)}_twin" if boost != 1.0 else "plain", "twin" if boost != 1.0 else "plain", boost)
        values = run_point(twin, product, ["match", "s11", "figures"])
        twins[boost] = twin
        try:
            candidate = is_candidate(values)
            match = twin_match(twin, values)
        except SweepError as error:
            twin.failures.append(f"simulation error: {error}")
            print(f"boost {boost:.1f}: {error}", flush=True)
            continue
        print(f"boost {boost:.1f}: {'candidate' if candidate else 'matched without Cf'}", flush=True)
        if candidate:
            entry = Candidate(boost, twin, match, match.matched_net())
            sweep_boost(product, boost, entry)
            candidates.append(entry)
            least = "none" if entry.least is None else f"{entry.least * 1e15:.1f} fF"
            print(f"  least net C {least}, matched {entry.matched * 1e15:.1f} fF", flush=True)
    own = product.current()
    run_point(own, product, ["s11", "figures"])
    ranked = recommend([point for candidate in candidates for point in candidate.steps])
    print(f"recommended: {', '.join(point.name for point in ranked[:EXTRACTED]) or 'none'}; extracting them", flush=True)
    extracted = extract(product, ranked, own)
    drawn, measured = extracted[-1], extracted[-1].figures.get(("c_ff", "tt"))
    for candidate in candidates:
        if math.isclose(candidate.boost, drawn.boost) and measured is not None:
            drawn.net_target = measured * 1e-15
            drawn.shunt_needed = candidate.match.shunt_added(drawn.net_target)
    write_page(twins, candidates, own, extracted, time.monotonic() - start, datetime.date.today().isoformat())
    best = kept(extracted)
    print(f"wrote {TABLE.relative_to(ROOT)}; kept: {best.name if best else 'none'}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep: {error}")
