"""Decks that write lna's body themselves must hold the same instances as netlist/lna.spice."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# lna's ports as every deck ties them, trim at mid-scale (100)
PORTS = {"trim2": "vdd", "trim1": "0", "trim0": "0", "vss": "0"}

# pins that a deck takes off lna's node, each through a 0 V source to that node
OPENED = {
    "dc.sp": {("xbias", "replica_source"): "vsensereplica", ("xsf", "vdd"): "vsensefollower"},
    "loop.sp": {("xbias", "pmirror"): "vequalizer", ("xbias", "replica_gate"): "vreplica"},
}


# netlist reading

def statements(path):
    """Lower-case lines of a SPICE file with continuations joined, comments and control blocks left out."""
    lines = []
    control = False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits():
    """Ports and body of every subcircuit under netlist/."""
    cells = {}
    for path in sorted((ROOT / "netlist").glob("*.spice")):
        name = None
        for line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                name = None
            elif name:
                cells[name][1].append(line)
    return cells


def instances(lines):
    """X lines as name to (cell, nodes)."""
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x"):
            assert words[0] not in found, f"{words[0]} appears twice"
            found[words[0]] = (words[-1], words[1:-1])
    return found


def sources(lines):
    """V lines as name to (positive node, negative node, DC value)."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("v"):
            rest = words[3:]
            if rest[:1] == ["dc"]:
                rest = rest[1:]
            try:
                value = float(rest[0])
            except (IndexError, ValueError):
                value = None
            found[words[0]] = (words[1], words[2], value)
    return found


CELLS = subcircuits()
BODY = instances(CELLS["lna"][1])
BODY_CELLS = {cell for cell, _ in BODY.values()}


def own_top_level(deck):
    return any(cell in BODY_CELLS for cell, _ in instances(statements(deck)).values())


# decks

def test_body_is_read():
    assert {"xcore", "xcross", "xsf", "xbias"} <= set(BODY)


def test_every_deck_with_its_own_top_level_is_declared():
    decks = {deck.name for deck in (ROOT / "bench").glob("*.sp") if own_top_level(deck)}
    assert decks == set(OPENED)


@pytest.mark.parametrize("deck", sorted(OPENED))
def test_deck_holds_the_body_of_lna(deck):
    lines = statements(ROOT / "bench" / deck)
    found = instances(lines)
    supplies = sources(lines)
    assert not any(cell == "lna" for cell, _ in found.values()), "the deck holds lna as well as its body"

    # lna's body as the deck ties it
    expected = {name: (cell, [PORTS.get(node, node) for node in nodes]) for name, (cell, nodes) in BODY.items()}

    # each opened pin, on a node of its own joined to lna's node by a 0 V source
    for (name, pin), source in OPENED[deck].items():
        cell, nodes = expected[name]
        index = CELLS[cell][0].index(pin)
        assert name in found, f"{deck} has no {name}"
        opened = found[name][1][index]
        assert source in supplies, f"{deck} has no {source}"
        positive, negative, value = supplies[source]
        assert value == 0, f"{source} is not a 0 V source"
        assert {positive, negative} == {opened, nodes[index]}, f"{source} does not join {name}'s {pin} to {nodes[index]}"
        nodes[index] = opened

    body = {name: instance for name, instance in found.items() if name in BODY or instance[0] in BODY_CELLS}
    assert body == expected
