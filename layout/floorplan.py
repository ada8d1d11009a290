"""Places the LNA's blocks and writes the wiring between them as the top level's parasitic file."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
GDS_METALS = {67: "li", 68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4", 72: "metal5"}
PLACES = ("origin", "above", "below", "left")
DEFAULT_OUT = "netlist/lna_parasitics.spice"


class FloorplanError(Exception):
    pass


# kit

@dataclass
class Metal:
    area: float       # F/um^2 to substrate
    perimeter: float  # F/um of fringe to substrate
    sheet: float      # ohm/sq


def read_kit(path):
    """Nominal area and fringe capacitance and sheet resistance of metal1 to metal5 from Magic's tech file.

    Only the extract section's nominal variant counts: lines under a variants line that lists ()
    or *, since the corner variants (hrhc and the like) repeat the same keys with other values.
    """
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no tech file at {path}")
    found = {metal: {} for metal in METALS}
    section, nominal = None, True
    for raw in path.read_text().splitlines():
        line = raw.split("#")[0].strip()
        words = line.split()
        if not words:
            continue
        if raw[:1] not in (" ", "\t") and len(words) == 1:
            section = words[0] if words[0] != "end" else None
            continue
        if section != "extract":
            continue
        if words[0] == "variants":
            nominal = "*" in words[1:] or "()" in "".join(words[1:]).split(",")
            continue
        if not nominal:
            continue
        if words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4 and words[2] in found:
            found[words[2]][words[0]] = float(words[3]) * 1e-18
        elif words[0] == "resist" and len(words) >= 3:
            match = re.fullmatch(r"\(allm(\d)\)/metal(\d)", words[1])
            if match and match[1] == match[2]:
                found[f"metal{match[1]}"]["resist"] = float(words[2]) * 1e-3
    kit = {}
    for metal, values in found.items():
        missing = [key for key in ("defaultareacap", "defaultperimeter", "resist") if key not in values]
        if missing:
            raise FloorplanError(f"{path} gives no nominal {', '.join(missing)} for {metal}")
        kit[metal] = Metal(values["defaultareacap"], values["defaultperimeter"], values["resist"])
    return kit


# wires

@dataclass
class Segment:
    metal: str
    length: float
    width: float
    what: str
    inside: str | None = None

    def capacitance(self, kit):
        metal = kit[self.metal]
        return self.length * self.width * metal.area + 2 * (self.length + self.width) * metal.perimeter

    def resistance(self, kit):
        return kit[self.metal].sheet * self.length / self.width


@dataclass
class Block:
    name: str
    drawn: bool
    outline: tuple
    pins: dict
    loads: list = field(default_factory=list)
    schematic_loads: list = field(default_factory=list)
    offset: tuple = (0.0, 0.0)

    @property
    def placed(self):
        x1, y1, x2, y2 = self.outline
        dx, dy = self.offset
        return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)

    def pin(self, name):
        if name not in self.pins:
            raise FloorplanError(f"{self.name} has no pin {name}")
        metal, x, y = self.pins[name]
        return metal, x + self.offset[0], y + self.offset[1]


@dataclass
class Net:
    name: str
    ends: tuple
    nodes: list
    segments: list


# table

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FloorplanError(f"{where} is not a number: {value!r}")
    return float(value)


def need(table, key, where):
    if key not in table:
        raise FloorplanError(f"{where} has no {key}")
    return table[key]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no floorplan table at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{path} is not a TOML table: {error}") from None
    for key in ("gds", "netlist", "tech", "edge_margin", "gate_resistance", "footprint", "block", "net"):
        need(table, key, path.name)
    return table


def resolve(text):
    """A table's path with its environment variables filled in, relative to the project's root."""
    path = Path(os.path.expandvars(text))
    if "$" in str(path):
        raise FloorplanError(f"{text} names an environment variable that is not set")
    return path if path.is_absolute() else ROOT / path


def load_list(entries, where):
    loads = []
    for entry in entries:
        pins = need(entry, "pins", where)
        if not isinstance(pins, list) or not pins:
            raise FloorplanError(f"{where} has a load without pins")
        loads.append((pins, number(need(entry, "fF", where), f"{where} load") * 1e-15, need(entry, "what", where)))
    return loads


# blocks

def read_gds(path, cell):
    """Outline and pins (label centres on metal) of a drawn block's top cell, in its own um."""
    if not path.is_file() or path.stat().st_size == 0:
        raise FloorplanError(f"{cell} is marked drawn but {path} is missing (run make layout)")
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise FloorplanError(f"{path} has no cell {cell}")
    box = top.dbbox()
    pins = {}
    for index in layout.layer_indexes():
        metal = GDS_METALS.get(layout.get_info(index).layer)
        if metal is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins[text.string] = (metal, round(text.x, 4), round(text.y, 4))
    if not pins:
        raise FloorplanError(f"{path} has no pin labels on metal")
    return (box.left, box.bottom, box.right, box.top), pins


def device_area(path, cell, footprint):
    """Sum of the devices' footprints in a flat schematic subcircuit, um^2."""
    if not path.is_file():
        raise FloorplanError(f"no schematic of {cell} at {path}")
    lines, inside, area = [], False, 0.0
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    count = 0
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            continue
        if words[0] == ".ends" or not inside or words[0].startswith("."):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        try:
            if "fet" in model:
                fingers = float(sizes.get("nf", 1))
                area += fingers * (float(sizes["l"]) + footprint["mos_pitch"]) * (float(sizes["w"]) / fingers + footprint["mos_margin"])
            elif "cap_mim" in model:
                area += (float(sizes["w"]) + footprint["mim_margin"]) * (float(sizes["l"]) + footprint["mim_margin"])
            elif "res_" in model:
                area += (float(sizes["w"]) + footprint["res_margin"][0]) * (float(sizes["l"]) + footprint["res_margin"][1])
            else:
                raise FloorplanError(f"{words[0]} of {cell} is a {model}, which has no footprint")
        except (KeyError, ValueError):
            raise FloorplanError(f"{words[0]} of {cell} lacks a size or has one that is not a number") from None
        count += 1
    if not count:
        raise FloorplanError(f"{path} holds no devices of {cell}")
    return area


def extent(blocks):
    """The box around the blocks."""
    boxes = [block.placed for block in blocks]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def place_blocks(table):
    """Every block of the table with its outline, pins and offset in the top's coordinates."""
    footprint = table["footprint"]
    for key in ("mos_pitch", "mos_margin", "mim_margin", "fill"):
        number(need(footprint, key, "footprint"), f"footprint {key}")
    if not 0 < footprint["fill"] <= 1:
        raise FloorplanError("footprint fill must lie in (0, 1]")

    placed = []
    for entry in table["block"]:
        name = need(entry, "name", "a block")
        drawn = need(entry, "drawn", name)
        if not isinstance(drawn, bool):
            raise FloorplanError(f"{name}: drawn must be true or false")
        place = need(entry, "place", name)
        if place not in PLACES:
            raise FloorplanError(f"{name}: place {place!r} is none of {', '.join(PLACES)}")
        if place != "origin" and not placed:
            raise FloorplanError(f"{name} is placed against blocks that come after it")
        gap = number(entry.get("gap", 0.0), f"{name} gap")
        loads = load_list(entry.get("load", []), name)
        schematic_loads = load_list(entry.get("schematic_load", []), name)

        if drawn:
            outline, pins = read_gds(resolve(table["gds"].format(cell=name)), name)
        elif entry.get("outline") == "devices":
            if place != "left":
                raise FloorplanError(f"{name}: an outline from devices stands left of the column")
            x1, y1, x2, y2 = extent(placed)
            height = y2 - y1
            area = device_area(resolve(table["netlist"].format(cell=name)), name, footprint) / footprint["fill"]
            outline, pins = (-area / height, y1, 0.0, y2), {}
        else:
            outline = need(entry, "outline", name)
            if not isinstance(outline, list) or len(outline) != 4:
                raise FloorplanError(f"{name}: outline must be [x1, y1, x2, y2]")
            outline = tuple(number(value, f"{name} outline") for value in outline)
            if outline[2] <= outline[0] or outline[3] <= outline[1]:
                raise FloorplanError(f"{name}: outline has no area")
            pins = {}
            for pin, value in need(entry, "pins", name).items():
                if not isinstance(value, list) or len(value) != 3 or value[0] not in METALS:
                    raise FloorplanError(f"{name} pin {pin} must be [metal, x, y]")
                pins[pin] = (value[0], number(value[1], f"{name} pin {pin}"), number(value[2], f"{name} pin {pin}"))
        block = Block(name, drawn, outline, pins, loads, schematic_loads)

        x1, y1, x2, y2 = outline
        if place == "origin":
            block.offset = (0.0, 0.0)
        elif place == "above":
            block.offset = (-(x1 + x2) / 2, extent(placed)[3] + gap - y1)
        elif place == "below":
            block.offset = (-(x1 + x2) / 2, extent(placed)[1] - gap - y2)
        else:
            left, bottom, _, top = extent(placed)
            block.offset = (left - gap - x2, (bottom + top) / 2 - (y1 + y2) / 2)

        # pins of an estimated block that face the pins they feed, on its right edge
        if not drawn:
            for pin, target in entry.get("facing", {}).items():
                other, _, target_pin = target.partition(".")
                feeds = [candidate for candidate in placed if candidate.name == other]
                if not feeds:
                    raise FloorplanError(f"{name} pin {pin} faces {target}, which is not placed before it")
                metal, _, y = feeds[0].pin(target_pin)
                block.pins[pin] = (metal, x2, y - block.offset[1])
        placed.append(block)
    return placed


# nets

def end_point(blocks, end, outline, start):
    """A net end's metal and place: a block's pin, or the IP's edge nearest to the start."""
    if end == "edge":
        x, y = start
        left, bottom, right, top = outline
        distance = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
        side = min(distance, key=distance.get)
        return None, {"left": (left, y), "right": (right, y), "bottom": (x, bottom), "top": (x, top)}[side]
    name, _, pin = end.partition(".")
    if name not in blocks:
        raise FloorplanError(f"no block {name} for {end}")
    metal, x, y = blocks[name].pin(pin)
    return metal, (x, y)


def route(table, blocks):
    """The nets between blocks with their segments, in table order."""
    margin = number(table["edge_margin"], "edge_margin")
    left, bottom, right, top = extent(blocks.values())
    outline = (left - margin, bottom - margin, right + margin, top + margin)
    nets = []
    for entry in table["net"]:
        name = need(entry, "name", "a net")
        metal = need(entry, "metal", name)
        if metal not in METALS:
            raise FloorplanError(f"net {name}: {metal!r} is not a metal")
        width = number(need(entry, "width", name), f"net {name} width")
        nodes = need(entry, "nodes", name)
        if not isinstance(nodes, list) or len(nodes) not in (1, 2):
            raise FloorplanError(f"net {name}: nodes must be one node, or two with the net's resistance between them")
        if need(entry, "from", name) == "edge":
            raise FloorplanError(f"net {name} must start at a block's pin")
        _, start = end_point(blocks, entry["from"], outline, None)
        _, stop = end_point(blocks, need(entry, "to", name), outline, start)
        segments = []
        for length, what in ((abs(stop[0] - start[0]), "across"), (abs(stop[1] - start[1]), "up" if stop[1] > start[1] else "down")):
            if length > 1e-6:
                segments.append(Segment(metal, length, width, what))
        for inner in entry.get("inside", []):
            block = need(inner, "block", f"net {name} inside")
            if block not in blocks:
                raise FloorplanError(f"net {name} runs inside {block}, which is not placed")
            if inner.get("metal") not in METALS:
                raise FloorplanError(f"net {name} inside {block}: {inner.get('metal')!r} is not a metal")
            segments.append(Segment(inner["metal"], number(need(inner, "length", name), f"net {name} inside length"),
                                    number(need(inner, "width", name), f"net {name} inside width"),
                                    need(inner, "what", name), block))
        if any(segment.width <= 0 or segment.length < 0 for segment in segments):
            raise FloorplanError(f"net {name} has a segment without width")
        nets.append(Net(name, (entry["from"], entry["to"]), nodes, segments))
    return nets, outline


def counted(segment, blocks):
    """Whether a segment's capacitance counts: wiring between blocks always, inside a block only while it is estimated."""
    return segment.inside is None or not blocks[segment.inside].drawn


def node_at(nets, end):
    """The netlist node at a block's pin, from the net that ends there."""
    for net in nets:
        if end in net.ends:
            return net.nodes[net.ends.index(end)] if len(net.nodes) == 2 else net.nodes[0]
    raise FloorplanError(f"a load sits on {end}, where no net ends")


# netlist

HEADER = """\
* Generated by make floorplan (layout/floorplan.py from layout/floorplan.toml), do not edit.
* lna_parasitics: the top level's estimated parasitics between blocks
"""

GATE_RESISTANCE = """
* gate resistance of the pair, between the core's gate pins and lna_cross
* The kit's MOS model has no gate resistance, so it is estimated here, outside the drawn core.
* As drawn, each of the 68 fingers (2 um of 0.15 um poly at 48.2 ohm/sq) is contacted at both
* ends with one 152 ohm licon, reached through 0.11 um of the 0.15 um stem and 0.08 um of the
* 0.33 um contact head (35 + 12 ohm). That gives (48.2 * 13.3 / 12 + (152 + 47) / 2) / 68
* = 2.25 ohm. It is noisy, as the gate is.
.subckt lna_gate_resistance gp gn gcp gcn
RGP gp gcp {ohms:g}
RGN gn gcn {ohms:g}
.ends lna_gate_resistance
"""


def femto(value):
    return f"{value * 1e15:.3f}f"


def wiring(nets, blocks, kit, tech):
    # each net's first node, then the far ends of the nets that carry resistance
    ports = [net.nodes[0] for net in nets] + [net.nodes[1] for net in nets if len(net.nodes) == 2]
    if len(set(ports)) != len(ports):
        raise FloorplanError("two nets share a node")
    lines = [
        "", "* wiring between blocks, from the floorplan",
        "* Each segment's C is its area times the kit's defaultareacap plus its perimeter times",
        f"* defaultperimeter, to substrate, and its R is the sheet resistance, all nominal ({tech}).",
        "* A net with two nodes is a pi: its R between them and half its C at each end. Estimated",
        "* blocks add the loads of their own insides at their pins.",
        f".subckt lna_wires {' '.join(ports)} vss",
    ]
    capacitance = {node: 0.0 for node in ports}
    notes = {node: [] for node in ports}
    for net in nets:
        lines.append(f"* {net.name}: {net.ends[0]} to {net.ends[1]}")
        resistance, wire = 0.0, 0.0
        for segment in net.segments:
            where = f" inside {segment.inside}" if segment.inside else ""
            c = segment.capacitance(kit) if counted(segment, blocks) else 0.0
            r = segment.resistance(kit)
            resistance += r
            wire += c
            c_text = f"{c * 1e15:.3f} fF" if counted(segment, blocks) else f"C extracted with {segment.inside}"
            r_text = f"{r:.3f} ohm, " if len(net.nodes) == 2 else ""
            lines.append(f"*   {segment.metal} {segment.length:.2f} x {segment.width:.2f} um{where} ({segment.what}): {r_text}{c_text}")
        if len(net.nodes) == 2:
            first, second = net.nodes
            lines.append(f"R{net.name} {first} {second} {resistance:.4g}")
            for node in net.nodes:
                capacitance[node] += wire / 2
        else:
            capacitance[net.nodes[0]] += wire

    # loads of the estimated blocks
    for block in blocks.values():
        if block.drawn:
            continue
        for pins, value, what in block.loads:
            for pin in pins:
                node = node_at(nets, f"{block.name}.{pin}")
                capacitance[node] += value
                notes[node].append(f"{block.name} {what} {value * 1e15:g} fF")

    lines.append("* node capacitance: wiring, and what estimated blocks add")
    for node in ports:
        if notes[node]:
            lines.append(f"* {node}: {'; '.join(notes[node])}")
        lines.append(f"C{node} {node} vss {femto(capacitance[node])}")
    lines.append(".ends lna_wires")
    return lines


def core_wires(blocks):
    core = blocks.get("lna_core")
    if core is None or not core.schematic_loads:
        raise FloorplanError("lna_core has no schematic loads for lna_core_wires")
    pins = [pin for pins, _, _ in core.schematic_loads for pin in pins]
    lines = ["", "* wire loads of the core, for schematic studies of it (the design-point sweep); the product",
             "* simulates the core extracted", f".subckt lna_core_wires {' '.join(pins)} vss"]
    for pins, value, what in core.schematic_loads:
        lines.append(f"* {what}")
        lines += [f"C{pin} {pin} vss {value * 1e15:g}f" for pin in pins]
    lines.append(".ends lna_core_wires")
    return lines


def parasitics(table_path):
    """The parasitic file's text, with the placed blocks and routed nets."""
    table = read_table(table_path)
    tech = str(table["tech"])
    kit = read_kit(resolve(tech))
    blocks = {block.name: block for block in place_blocks(table)}
    nets, outline = route(table, blocks)
    ohms = number(table["gate_resistance"], "gate_resistance")
    text = HEADER + GATE_RESISTANCE.format(ohms=ohms) + "\n".join(wiring(nets, blocks, kit, Path(tech).name) + core_wires(blocks)) + "\n"
    return text, blocks, nets, outline


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, nargs="?", default=ROOT / "layout/floorplan.toml")
    parser.add_argument("--out", type=Path, default=ROOT / DEFAULT_OUT)
    arguments = parser.parse_args()
    text, blocks, nets, outline = parasitics(arguments.table)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    for block in blocks.values():
        x1, y1, x2, y2 = block.placed
        print(f"{block.name:10} {'drawn' if block.drawn else 'estimated':9} x {x1:8.2f} to {x2:8.2f}, y {y1:8.2f} to {y2:8.2f}")
    print(f"IP outline {outline[2] - outline[0]:.1f} x {outline[3] - outline[1]:.1f} um; wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")
