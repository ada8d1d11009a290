"""The design point kept in the product, read from netlist/lna_cg.spice and netlist/lna_load.spice."""

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PAIR = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po"

# cap_mim_m3_1 at nominal, 2 fF/um^2 with each side grown by 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

# res_high_po at nominal, a head of 345.83 ohm um and a body of 325 ohm/sq on L + 0.247
HEAD = 345.8312
SHEET = 325.0


class NetlistError(Exception):
    pass


def mim_capacitance(width, length):
    return MIM_DENSITY * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def poly_resistance(width, length):
    effective = width - 0.001
    return HEAD / (effective + 0.1558) + SHEET * (length + 0.247) / effective


def read_layout_params(path):
    """{name: value} of a layout script's params file, one `set name number` a line."""
    params = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"set (\w+) (-?[0-9.]+)", line)
        if not match:
            raise NetlistError(f"{Path(path).name}: unparsed line: {line}")
        params[match[1]] = float(match[2])
    return params


def read_layout_rows(path):
    """[(kind, [item, ...])] of a row-based params file's `set rows { ... }` block, each item a list of words."""
    rows, inside = [], False
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not inside:
            if line == "set rows {":
                inside = True
            continue
        if line == "}":
            break
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "row":
            if len(words) != 2 or words[1] not in ("passive", "n", "p"):
                raise NetlistError(f"{Path(path).name}: unparsed row: {line}")
            rows.append((words[1], []))
        elif words[0] in ("mos", "dummy", "res", "mim") and rows:
            rows[-1][1].append(words)
        else:
            raise NetlistError(f"{Path(path).name}: unparsed line: {line}")
    else:
        raise NetlistError(f"{Path(path).name}: no closed `set rows {{` block")
    return rows


def read_subckt(path, name):
    """[(instance, nodes, model, {parameter: value})] of one subcircuit, names in lower case.

    Instances of a subcircuit written in the same file (the pair's units) are expanded, so each
    finger comes back as a device of its own. Their inner nodes are prefixed with the instance.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
            continue
        if words[0] == ".ends":
            current = None
            continue
        if current is None or words[0].startswith("."):
            continue
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                key, text = word.split("=", 1)
                try:
                    parameters[key] = float(text)
                except ValueError:
                    raise NetlistError(f"{path}: {key}={text} of {words[0]} is not a number") from None
        cells[current][1].append((positional[0], positional[1:-1], positional[-1], parameters))
    if name not in cells:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return expand(cells, name, path)


def expand(cells, name, path, depth=0):
    if depth > 8:
        raise NetlistError(f"{path}: subcircuit {name} nests too deep")
    devices = []
    for instance, nodes, model, parameters in cells[name][1]:
        if model not in cells:
            devices.append((instance, nodes, model, parameters))
            continue
        ports = cells[model][0]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {instance} gives {len(nodes)} nodes to {model}, which has {len(ports)}")
        mapping = dict(zip(ports, nodes))
        for inner, inner_nodes, inner_model, inner_parameters in expand(cells, model, path, depth + 1):
            renamed = [mapping.get(node, f"{instance}/{node}") for node in inner_nodes]
            devices.append((f"{instance}/{inner}", renamed, inner_model, inner_parameters))
    return devices


def size(device, key):
    if key not in device[3]:
        raise NetlistError(f"{device[0]} has no {key.upper()}")
    return device[3][key]


def between(devices, model, ends):
    """Devices of model whose two first nodes are exactly ends, in either order."""
    return [device for device in devices if device[2] == model and sorted(device[1][:2]) == sorted(ends)]


def pair_side(devices, drain, source):
    fingers = [device for device in devices if device[2] == PAIR and device[1][0] == drain and device[1][2] == source]
    if not fingers:
        raise NetlistError(f"no {PAIR} from {drain} to {source}: the pair is missing")
    count = sum(int(size(device, "nf")) for device in fingers)
    finger_widths = {size(device, "w") / size(device, "nf") for device in fingers}
    lengths = {size(device, "l") for device in fingers}
    if len(finger_widths) != 1 or len(lengths) != 1:
        raise NetlistError(f"the pair from {drain} to {source} mixes finger sizes")
    return count, finger_widths.pop(), lengths.pop()


def units_text(units):
    """"2 x 5.5 x 5.5 um" for a set of units, one group a unit size."""
    counts = {}
    for unit in units:
        key = (size(unit, "w"), size(unit, "l"))
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{count} x {width:g} x {length:g} um" for (width, length), count in sorted(counts.items()))


def capacitors(devices, ends, what):
    units = between(devices, MIM, ends)
    if not units:
        raise NetlistError(f"no {MIM} between {ends[0]} and {ends[1]}: {what} is missing")
    return sum(mim_capacitance(size(unit, "w"), size(unit, "l")) for unit in units), units_text(units)


def resistance(devices, start, end):
    """Resistance of the res_high_po network from start to end, by nodal analysis."""
    units = [device for device in devices if device[2] == POLY]
    nodes = sorted({node for unit in units for node in unit[1][:2]})
    if start not in nodes or end not in nodes:
        raise NetlistError(f"no {POLY} network from {start} to {end}")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for unit in units:
        a, b = (index[node] for node in unit[1][:2])
        conductance = 1 / poly_resistance(size(unit, "w"), size(unit, "l"))
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    # hold end at ground and drive 1 A into start
    keep = [number for number in range(len(nodes)) if number != index[end]]
    drive = np.zeros(len(nodes))
    drive[index[start]] = 1.0
    try:
        solved = np.linalg.solve(matrix[np.ix_(keep, keep)], drive[keep])
    except np.linalg.LinAlgError:
        raise NetlistError(f"the {POLY} network from {start} to {end} is open") from None
    voltages = np.zeros(len(nodes))
    voltages[keep] = solved
    if not np.isfinite(voltages).all() or voltages[index[start]] > 1e12:
        raise NetlistError(f"the {POLY} network from {start} to {end} is open")

    # units that carry the drive, to name the network's own units only
    carrying = [unit for unit in units if abs(voltages[index[unit[1][0]]] - voltages[index[unit[1][1]]]) > 1e-9]
    return float(voltages[index[start]]), units_text(carrying)


def kept_point(cg=ROOT / "netlist" / "lna_cg.spice", load=ROOT / "netlist" / "lna_load.spice"):
    """Each side's pair, Cf, CP and RL as drawn; the two sides must agree."""
    core = read_subckt(cg, "lna_cg")
    loads = read_subckt(load, "lna_load")
    sides = []
    for drain, source in (("dp", "inp"), ("dn", "inn")):
        fingers, finger_width, length = pair_side(core, drain, source)
        cf, cf_units = capacitors(core, (drain, source), "Cf")
        cp, cp_units = capacitors(core, (source, "vss"), "CP")
        rl, rl_units = resistance(loads, drain, "vdd")
        sides.append(dict(fingers=fingers, finger_width=finger_width, length=length, cf=cf, cp=cp, rl=rl,
                          cf_units=cf_units, cp_units=cp_units, rl_units=rl_units))
    differ = [key for key, value in sides[0].items()
              if (value != sides[1][key] if isinstance(value, str) else not np.isclose(value, sides[1][key], rtol=1e-9))]
    if differ:
        raise NetlistError(f"the two sides of {Path(cg).name} and {Path(load).name} differ in {differ[0]}")
    return sides[0]
