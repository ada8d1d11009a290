"""lna_bias's layout rows against its netlist, finger by finger."""

from collections import Counter
from pathlib import Path

import pytest

from sizing import kept

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "layout" / "lna_bias_params.tcl"
NETLIST = ROOT / "netlist" / "lna_bias.spice"
KIT = "sky130_fd_pr__"


def drawn(params_path):
    """Every drawn finger, resistor unit and MIM as a comparable tuple."""
    found = Counter()
    for kind, items in kept.read_layout_rows(params_path):
        rail = "vdd" if kind == "p" else "vss"
        for item in items:
            try:
                if item[0] == "mos":
                    model, w, l, gate, strips = item[1], float(item[2]), float(item[3]), item[4], item[5:]
                elif item[0] == "dummy":
                    model, w, l = item[1], float(item[2]), float(item[3])
                    gate, strips = rail, [rail] * (int(item[4]) + 1)
                elif item[0] == "res":
                    found[(KIT + "res_high_po", float(item[1]), float(item[2]), tuple(sorted(item[3:5])), item[5])] += 1
                    continue
                else:
                    found[(KIT + "cap_mim_m3_1", float(item[1]), float(item[2]), tuple(item[3:5]), "")] += 1
                    continue
            except (IndexError, ValueError):
                raise kept.NetlistError(f"unparsed item: {' '.join(item)}") from None
            if len(strips) < 2:
                raise kept.NetlistError(f"no finger in: {' '.join(item)}")
            for left, right in zip(strips, strips[1:]):
                found[(KIT + model, w, l, tuple(sorted((left, right))), f"{gate} {rail}")] += 1
    return found


def drawn_in_netlist(netlist_path):
    found = Counter()
    for instance, nodes, model, values in kept.read_subckt(netlist_path, "lna_bias"):
        if "fet" in model:
            if values.get("nf") != 1:
                raise kept.NetlistError(f"{instance} is not one finger")
            drain, gate, source, body = nodes
            found[(model, values["w"], values["l"], tuple(sorted((drain, source))), f"{gate} {body}")] += 1
        elif model.endswith("res_high_po"):
            found[(model, values["w"], values["l"], tuple(sorted(nodes[:2])), nodes[2])] += 1
        else:
            found[(model, values["w"], values["l"], tuple(nodes), "")] += 1
    return found


def mismatches(params_path, netlist_path):
    layout, netlist = drawn(params_path), drawn_in_netlist(netlist_path)
    return ([f"layout only: {count} x {device}" for device, count in (layout - netlist).items()]
            + [f"netlist only: {count} x {device}" for device, count in (netlist - layout).items()])


def test_rows_and_netlist_agree():
    assert mismatches(PARAMS, NETLIST) == []


@pytest.mark.parametrize("old, new", [
    ("mos pfet_01v8 20 1 pmirror vdd reference vdd degenerated", "mos pfet_01v8 20 1 pmirror vdd degenerated vdd degenerated"),
    ("res 2.85 48.4 rb leg2 vss", "res 2.85 48.4 rb leg2 vdd"),
    ("mim 22 22 vbcg vss", "mim 22 22 vss vbcg"),
    ("mos nfet_01v8 2 0.15 trim0 leg0 vss", "mos nfet_01v8 2 0.15 trim0 leg0 vss leg0"),
    ("dummy nfet_01v8 2 0.15 2", "dummy nfet_01v8 2 0.15 4"),
])
def test_changed_row_is_caught(tmp_path, old, new):
    changed = tmp_path / "lna_bias_params.tcl"
    text = PARAMS.read_text()
    assert old in text
    changed.write_text(text.replace(old, new, 1))
    assert mismatches(changed, NETLIST)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatches(tmp_path / "absent.tcl", NETLIST)
    for garble in ("    mos nfet_01v8 2 0.15\n", "    fet nfet_01v8 2 0.15 en vss enb\n", "    res 2.85 wide a b vss\n"):
        garbled = tmp_path / "lna_bias_params.tcl"
        garbled.write_text(PARAMS.read_text().replace("set rows {\n", "set rows {\n    row n\n" + garble, 1))
        with pytest.raises(kept.NetlistError):
            mismatches(garbled, NETLIST)
    unclosed = tmp_path / "unclosed.tcl"
    unclosed.write_text(PARAMS.read_text().split("\n}\n")[0])
    with pytest.raises(kept.NetlistError):
        mismatches(unclosed, NETLIST)
