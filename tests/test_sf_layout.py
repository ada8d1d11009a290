"""lna_sf's layout sizes against its netlist, device by device."""

import re
from collections import Counter
from pathlib import Path

import pytest

from sizing import kept

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "layout" / "lna_sf_params.tcl"
NETLIST = ROOT / "netlist" / "lna_sf.spice"


def devices(path):
    """Every kit device of lna_sf, flattened, as (INSTANCE.PATH, nodes, model, {PARAMETER: value})."""
    return [(instance.upper().replace("/", "."), nodes, model, {key.upper(): value for key, value in values.items()})
            for instance, nodes, model, values in kept.read_subckt(path, "lna_sf")]


def mismatches(params_path, netlist_path):
    p = kept.read_layout_params(params_path)
    every = devices(netlist_path)
    found = []

    def check(what, got, want):
        if got != pytest.approx(want, rel=1e-9):
            found.append(f"{what}: netlist {got}, layout {want}")

    side = [d for d in every if d[0].startswith(("XMP.", "XSP.", "XRP.", "XCP", "XRSP"))]
    shorted = lambda nodes: len(set(nodes)) == 1

    # followers and their dummies
    fingers = [d for d in side if d[0].startswith("XMP.")]
    active = [d for d in fingers if not shorted(d[1])]
    check("follower fingers", len(active), p["follower_fingers"])
    check("follower dummy fingers", len(fingers) - len(active), p["follower_dummy_fingers"])
    for _, _, model, values in fingers:
        if model != "sky130_fd_pr__nfet_01v8_lvt":
            found.append(f"follower model: netlist {model}")
        check("follower W", values["W"], p["follower_w"])
        check("follower L", values["L"], p["follower_l"])
        check("follower nf", values["NF"], 1)

    # sinks, by row, and their dummies
    sinks = [d for d in side if d[0].startswith("XSP.")]
    rows = Counter(d[0].split(".")[1] for d in sinks if not shorted(d[1]))
    check("sink rows", len(rows), p["sink_rows"])
    check("sink fingers", sum(rows.values()), p["sink_fingers"])
    check("sink dummy fingers", sum(shorted(d[1]) for d in sinks), p["sink_rows"] * p["sink_dummy_fingers"])
    for _, _, model, values in sinks:
        if model != "sky130_fd_pr__nfet_01v8":
            found.append(f"sink model: netlist {model}")
        check("sink W", values["W"], p["sink_w"])
        check("sink L", values["L"], p["sink_l"])
        check("sink nf", values["NF"], 1)

    # coupling MIM
    mims = [d for d in side if d[0].startswith("XCP")]
    check("coupling MIMs", len(mims), 1)
    for _, _, _, values in mims:
        check("MIM W", values["W"], p["cc_w"])
        check("MIM L", values["L"], p["cc_l"])

    # gate bias chain
    chain = [d for d in side if d[0].startswith("XRP.")]
    check("gate bias units", len(chain), p["rb_units"])
    check("gate bias length", sum(values["L"] for *_, values in chain), p["rb_l"])
    for _, _, _, values in chain:
        check("gate bias W", values["W"], p["rb_w"])
        check("gate bias unit L", values["L"], p["rb_l"] / p["rb_units"])

    # degeneration, a dummy at each end
    units = [d for d in side if d[0].startswith("XRSP")]
    check("degeneration units", sum(not shorted(d[1]) for d in units), p["rs_units"])
    check("degeneration dummies", sum(shorted(d[1]) for d in units), 2)
    for _, _, _, values in units:
        check("degeneration W", values["W"], p["rs_w"])
        check("degeneration L", values["L"], p["rs_l"])

    # the n half equals the p half
    other = [d for d in every if d[0].startswith(("XMN.", "XSN.", "XRN.", "XCN", "XRSN"))]
    check("n half devices", len(other), len(side))
    return found


def test_params_and_netlist_agree():
    assert mismatches(PARAMS, NETLIST) == []


@pytest.mark.parametrize("name, value, item", [
    ("sink_l", "0.6", "sink L"),
    ("sink_rows", "2", "sink rows"),
    ("follower_fingers", "30", "follower fingers"),
    ("rb_units", "3", "gate bias units"),
    ("cc_w", "12", "MIM W"),
    ("rs_w", "1.41", "degeneration W"),
])
def test_changed_size_is_caught(tmp_path, name, value, item):
    changed = tmp_path / "lna_sf_params.tcl"
    text = PARAMS.read_text()
    edited = re.sub(rf"^set {name} \S+$", f"set {name} {value}", text, flags=re.M)
    assert edited != text
    changed.write_text(edited)
    assert any(problem.startswith(item) for problem in mismatches(changed, NETLIST))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatches(tmp_path / "absent.tcl", NETLIST)
    garbled = tmp_path / "lna_sf_params.tcl"
    garbled.write_text(PARAMS.read_text() + "set follower_w\n")
    with pytest.raises(kept.NetlistError):
        mismatches(garbled, NETLIST)
