import os
from pathlib import Path

import pytest

from measure import values
from measure.values import ValuesError, in_order, read_run, read_values

CASES = Path(os.path.dirname(__file__)) / "cases"


def test_values_read_back_exactly():
    assert read_values(CASES / "values.csv") == {
        ("gain", "tt"): 15.96828, ("gain", "ss_hot"): 14.27755, ("s11", "tt"): -17.16626,
        ("stability_k", "tt"): 24.541565262}


def test_mismatch_samples_keep_their_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnf_mismatch,ss_hot sample 1,3.9,dB,schematic\n"
                    "nf_mismatch,ss_hot sample 2,3.8,dB,schematic\n")
    assert read_values(path) == {("nf_mismatch", "ss_hot sample 1"): 3.9, ("nf_mismatch", "ss_hot sample 2"): 3.8}


@pytest.mark.parametrize("case", ["absent.csv", "values_empty.csv", "values_header.csv", "values_ragged.csv",
                                  "values_garbled.csv", "values_twice.csv", "values_nan.csv", "plots_sp.txt"])
def test_bad_values_fail(case):
    with pytest.raises(ValuesError):
        read_values(CASES / case)


def test_foreign_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner,figure\nnf,tt,3.1\n")
    with pytest.raises(ValuesError, match="header"):
        read_values(path)


def run_folder(tmp_path, text):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def test_run_at_one_corner(tmp_path):
    folder = run_folder(tmp_path, "row,where,value\niip3,ss_cold,-5.3\nnf,ss_cold,2.33\n")
    where, values, date = read_run(folder)
    assert where == "ss_cold" and values == {"iip3": -5.3, "nf": 2.33}
    assert date.year >= 2026


def test_run_at_two_corners_fails(tmp_path):
    folder = run_folder(tmp_path, "row,where,value\nnf,tt,2.7\nnf,ss_hot,3.6\n")
    with pytest.raises(ValuesError):
        read_run(folder)


def test_run_without_values_fails(tmp_path):
    with pytest.raises(ValuesError):
        read_run(tmp_path)


def test_in_order_either_order():
    runs = [("ss_hot", 2), ("tt", 1)]
    assert in_order(runs, ["tt", "ss_hot"]) == [("tt", 1), ("ss_hot", 2)]
    assert in_order(runs[::-1], ["tt", "ss_hot"]) == [("tt", 1), ("ss_hot", 2)]


@pytest.mark.parametrize("runs", [[("tt", 1)], [("tt", 1), ("tt", 2), ("ss_hot", 3)], [("tt", 1), ("ss_cold", 2)]])
def test_in_order_missing_twice_or_foreign_fails(runs):
    with pytest.raises(ValuesError):
        in_order(runs, ["tt", "ss_hot"])


def test_extracted_cells_and_their_words(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n* lna_sf, extracted by Magic\n"
                     ".subckt lna_sf a b\n.ends\n.subckt lna_bias a b\n.ends\n")
    assert values.extracted_cells(cells) == {"lna_core", "lna_sf"}
    words = values.netlist_words({"lna_sf", "lna_core"}, {})
    assert words.startswith("lna_core, lna_sf extracted from their layouts")
    assert values.netlist_words({"lna_core"}, {}).startswith("lna_core extracted from its layout ")
    assert values.netlist_words({"lna_core"}, {"lna_core": "dc at tt"}).endswith("except lna_core as its schematic in dc at tt")
    assert values.netlist_words(set(), {}) == "every block as its schematic"
    every = values.netlist_words({"lna_bias", "lna_core", "lna_cross", "lna_sf"}, {})
    assert every.startswith("every block (lna_bias, lna_core, lna_cross, lna_sf) extracted from their layouts")
    assert "schematic" not in every
    assert "other blocks as their schematics" in values.netlist_words({"lna_core", "lna_cross", "lna_sf"}, {})
    with pytest.raises(ValuesError):
        values.extracted_cells(tmp_path / "none.spice")
    cells.write_text("* lna_core, extracted by Magic\n")
    with pytest.raises(ValuesError):
        values.extracted_cells(cells)
