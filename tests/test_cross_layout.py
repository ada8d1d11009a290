import os
import re
from pathlib import Path

import pytest

from sizing import kept

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "layout" / "lna_cross_params.tcl"
NETLIST = ROOT / "netlist" / "lna_cross.spice"


def read_instances(path):
    """{INSTANCE: {PARAMETER: value}} of lna_cross, from the kept-point reader."""
    return {instance.upper(): {key.upper(): value for key, value in values.items()}
            for instance, _, _, values in kept.read_subckt(path, "lna_cross")}


def expected(params):
    units = "ABCD"
    sizes = {}
    for side in (1, 2):
        for unit in units[: int(params["cc_units"])]:
            sizes[f"XCC{side}{unit}"] = {"W": params["cc_w"], "L": params["cc_l"]}
        for unit in units[: int(params["rg_units"])]:
            sizes[f"XRG{side}{unit}"] = {"W": params["rg_w"], "L": params["rg_l"]}
    width = params["switch_w"]
    junction = {"AD": 0.29 * width, "AS": 0.29 * width, "PD": 2 * (width + 0.29), "PS": 2 * (width + 0.29)}
    for name in ("XGBP", "XGBN"):
        sizes[name] = {"W": width, "L": params["switch_l"], "NF": 1.0, **junction}
    return sizes


def mismatches(params_path, netlist_path):
    want = expected(kept.read_layout_params(params_path))
    have = read_instances(netlist_path)
    problems = [f"{name} is not in the params file" for name in sorted(set(have) - set(want))]
    for name, sizes in want.items():
        if name not in have:
            problems.append(f"{name} is missing from the netlist")
            continue
        for key, value in sizes.items():
            if key not in have[name]:
                problems.append(f"{name} has no {key}")
            elif abs(have[name][key] - value) > 1e-9:
                problems.append(f"{name} {key}={have[name][key]:g} against {value:g}")
    return problems


def test_netlist_follows_params():
    assert mismatches(PARAMS, NETLIST) == []


def test_changed_size_is_caught(tmp_path):
    netlist = tmp_path / "lna_cross.spice"
    netlist.write_text(NETLIST.read_text().replace("XCC2C gn inp sky130_fd_pr__cap_mim_m3_1 W=22.2", "XCC2C gn inp sky130_fd_pr__cap_mim_m3_1 W=22.3"))
    assert mismatches(PARAMS, netlist) == ["XCC2C W=22.3 against 22.2"]

    params = tmp_path / "lna_cross_params.tcl"
    params.write_text(PARAMS.read_text().replace("set rg_l 9.76", "set rg_l 19.52"))
    assert len(mismatches(params, NETLIST)) == 4


def test_missing_unit_is_caught(tmp_path):
    netlist = tmp_path / "lna_cross.spice"
    netlist.write_text("".join(line for line in NETLIST.read_text().splitlines(True) if not line.startswith("XRG2B")))
    assert mismatches(PARAMS, netlist) == ["XRG2B is missing from the netlist"]


def test_garbled_or_missing_input_fails(tmp_path):
    params = tmp_path / "lna_cross_params.tcl"
    params.write_text(PARAMS.read_text() + "set cc_w [expr {22.2}]\n")
    with pytest.raises(kept.NetlistError):
        mismatches(params, NETLIST)
    empty = tmp_path / "empty.tcl"
    empty.write_text("")
    with pytest.raises(KeyError):
        mismatches(empty, NETLIST)
    with pytest.raises(FileNotFoundError):
        mismatches(tmp_path / "absent.tcl", NETLIST)
    netlist = tmp_path / "lna_cross.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt lna_cross", ".subckt lna_other"))
    with pytest.raises(kept.NetlistError):
        mismatches(PARAMS, netlist)


def test_each_cc_is_four_picofarads():
    # the kit's typical MIM terms: area and perimeter capacitance, and the drawn-to-real offset
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    corner = (kit / "r+c" / "res_typical__cap_typical__lin.spice").read_text()
    area = float(re.search(r"camimc\s*=\s*([0-9.e+-]+)", corner)[1])
    perimeter = float(re.search(r"cpmimc\s*=\s*([0-9.e+-]+)", corner)[1])
    offset = float(re.search(r"m3_dw\s*=\s*([0-9.e+-]+)u", (kit / "sky130_fd_pr__model__r+c.model.spice").read_text())[1])
    params = kept.read_layout_params(PARAMS)
    width, length = params["cc_w"] + offset, params["cc_l"] + offset
    total = params["cc_units"] * (area * width * length + perimeter * 2 * (width + length))
    assert total == pytest.approx(4.0e-12, rel=2e-3)
