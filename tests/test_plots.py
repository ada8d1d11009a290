import os
from pathlib import Path

import pytest

from plots import runs
from plots.runs import RunError

CASES = Path(os.path.dirname(__file__)) / "cases"
LIMITS = Path(os.path.dirname(__file__)).parent / "signoff" / "lna.limits.toml"


# wrdata curves

def test_curves_read_back_exactly():
    columns = runs.curves(CASES / "plots_sp.txt")
    assert list(columns) == ["frequency", "s11", "k", "mag(delta)"]
    assert columns["frequency"] == [1e8, 2e8, 4e8]
    assert columns["s11"] == [-6.5, -7.25, -8.0]
    assert columns["k"] == [580.0, 560.5, 540.0]
    assert runs.curve(columns, "MAG(delta)") == [0.0185, 0.0125, 0.25]


def test_missing_column_fails():
    with pytest.raises(RunError, match="no column 'gain'"):
        runs.curve(runs.curves(CASES / "plots_sp.txt"), "gain")


@pytest.mark.parametrize("case", ["absent.txt", "empty_waveform.txt", "ragged_waveform.txt", "garbled_waveform.txt",
                                  "nan_waveform.txt", "backward_waveform.txt"])
def test_bad_curves_fail(case):
    with pytest.raises(RunError):
        runs.curves(CASES / case)


# band

def test_band_keeps_simulated_points_only():
    scale = [0.7, 0.8, 1.0, 1.2, 1.8, 1.9]
    values = [9.0, 1.0, 2.0, 3.0, 4.0, 8.0]
    assert runs.band(scale, values, 0.8, 1.8) == ([0.8, 1.0, 1.2, 1.8], [1.0, 2.0, 3.0, 4.0])
    assert runs.band(scale, values, 0.9, 1.7) == ([1.0, 1.2], [2.0, 3.0])


def test_band_ends_are_interpolated():
    scale = [0.6, 1.0, 1.4, 2.0]
    values = [-10.0, -20.0, -12.0, 0.0]
    frequency, curve = runs.band(scale, values, 0.8, 1.8, ends=True)
    assert frequency == [0.8, 1.0, 1.4, 1.8]
    assert curve == pytest.approx([-15.0, -20.0, -12.0, -4.0])


def test_band_worst_at_either_end():
    scale = [1.0, 2.0, 3.0, 4.0]
    assert max(runs.band(scale, [5.0, 1.0, 2.0, 3.0], 1.0, 4.0)[1]) == 5.0
    assert max(runs.band(scale, [3.0, 2.0, 1.0, 5.0], 1.0, 4.0)[1]) == 5.0
    assert min(runs.band(scale, [-5.0, 1.0, 2.0, 3.0], 1.0, 4.0)[1]) == -5.0
    assert min(runs.band(scale, [3.0, 2.0, 1.0, -5.0], 1.0, 4.0)[1]) == -5.0


def test_band_outside_curve_fails():
    with pytest.raises(RunError):
        runs.band([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 0.5, 2.0)
    with pytest.raises(RunError):
        runs.band([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 2.2, 2.8)
    with pytest.raises(RunError):
        runs.band([1.0, 2.0, 3.0], [1.0, 2.0], 1.0, 3.0)


def test_agree_catches_sign_and_factor():
    runs.agree(-17.16626, -17.1663, "s11")
    with pytest.raises(RunError, match="s11"):
        runs.agree(17.16626, -17.16626, "s11")
    with pytest.raises(RunError):
        runs.agree(0.051191, 2 * 0.051191, "trim step")


# values.csv

def test_values_read_back_exactly():
    table = runs.values(CASES / "values.csv")
    assert table[("s11", "tt")] == -17.16626
    assert runs.value(table, "s11", "tt") == -17.16626
    with pytest.raises(RunError, match="no figure s11 at ss_hot"):
        runs.value(table, "s11", "ss_hot")


def test_bad_values_fail_as_run_errors():
    with pytest.raises(RunError):
        runs.values(CASES / "values_twice.csv")


# ngspice logs

def test_printed_figures():
    assert runs.printed(CASES / "plots_printed.txt", "pair_code000_ma") == 0.7219667
    assert runs.printed(CASES / "plots_printed.txt", "pair_code001_ma") == 0.7731577
    assert runs.printed(CASES / "plots_printed.txt", "pair_000") == 7.219667e-4


def test_printed_missing_or_garbled_fails():
    with pytest.raises(RunError, match="pair_code111_ma printed 0 times"):
        runs.printed(CASES / "plots_printed.txt", "pair_code111_ma")
    with pytest.raises(RunError, match="not a number"):
        runs.printed(CASES / "plots_printed.txt", "pair_code010_ma")
    with pytest.raises(RunError, match="printed 0 times"):
        runs.printed(CASES / "plots_printed.txt", "pair_code011_ma")
    with pytest.raises(RunError, match="printed 2 times"):
        runs.printed(CASES / "plots_printed.txt", "pair_code100_ma")
    with pytest.raises(RunError):
        runs.printed(CASES / "absent.log", "pair_code000_ma")


def test_netlists_of_a_run():
    assert runs.netlists(CASES / "plots_cells.spice") == {"lna_core": "extracted", "lna_cross": "schematic"}
    with pytest.raises(RunError):
        runs.netlists(CASES / "plots_sp.txt")


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    assert runs.folder(tmp_path, "ac", "tt") == tmp_path / "spec" / "ac" / "tt"
    with pytest.raises(RunError, match="left out ac at ss_hot"):
        runs.folder(tmp_path, "ac", "ss_hot")
    with pytest.raises(RunError):
        runs.run_date(tmp_path)


# specification

def test_corners_and_limits_of_the_specification():
    assert runs.corners(LIMITS, ["ss_hot", "tt"]) == {"ss_hot": (1.62, 85), "tt": (1.8, 27)}
    assert runs.limit(LIMITS, "s11") == (None, -7.0)
    assert runs.limit(LIMITS, "gain") == (11.0, None)
    with pytest.raises(RunError):
        runs.corners(LIMITS, ["tt", "sf_hot"])
    with pytest.raises(RunError):
        runs.limit(LIMITS, "gain_typical")
