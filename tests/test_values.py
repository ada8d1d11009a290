import os
from pathlib import Path

import pytest

from measure.values import ValuesError, read_values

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
