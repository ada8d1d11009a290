"""The noise budget's grouping of device contributions."""

import math
from pathlib import Path

import pytest

from measure import budget
from measure.waveform import MeasureError, read

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, frequency", [("budget_contributions.txt", 0.8), ("budget_contributions_rising.txt", 1.8)])
def test_budget_at_the_worst_point_in_either_order(name, frequency):
    figures = budget.figures(read(CASES / name))
    assert figures["frequency_ghz"] == pytest.approx(frequency)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["share_pair_pct"] == pytest.approx(50, abs=1e-6)
    assert figures["share_loads_pct"] == pytest.approx(25, abs=1e-6)
    assert figures["share_sf_pct"] == pytest.approx(20, abs=1e-6)
    assert figures["share_gate_resistance_pct"] == pytest.approx(4, abs=1e-6)
    assert figures["share_chokes_pct"] == pytest.approx(1, abs=1e-6)
    assert figures["nf_without_followers_db"] == pytest.approx(10 * math.log10(1.8), abs=1e-6)
    assert figures["nf_core_db"] == pytest.approx(10 * math.log10(1.75), abs=1e-6)


def test_partials_are_not_counted_twice():
    columns = read(CASES / "budget_contributions.txt")
    assert budget.device("onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8.id") is None
    assert budget.device("onoise_r.xdut.xcore.x8.x0.rbody_thermal") is None
    assert budget.device("onoise_r.xdut.xcore.x8.x0.rbody") == "r.xdut.xcore.x8.x0.rbody."
    assert budget.budget(columns, 0)[1]["pair"] == pytest.approx(0.5, abs=1e-9)


def test_drawn_blocks_by_their_instance():
    figures = budget.figures(read(CASES / "budget_contributions_drawn.txt"))
    assert figures["frequency_ghz"] == pytest.approx(1.8)
    assert figures["share_pair_pct"] == pytest.approx(50, abs=1e-6)
    assert figures["share_loads_pct"] == pytest.approx(20, abs=1e-6)
    assert figures["share_sf_pct"] == pytest.approx(20, abs=1e-6)
    assert figures["share_wiring_pct"] == pytest.approx(4, abs=1e-6)
    assert figures["share_cross_pct"] == pytest.approx(3, abs=1e-6)
    assert figures["share_gate_resistance_pct"] == pytest.approx(2, abs=1e-6)
    assert figures["share_chokes_pct"] == pytest.approx(1, abs=1e-6)
    assert figures["nf_without_followers_db"] == pytest.approx(10 * math.log10(1.8), abs=1e-6)


def test_split_needs_the_schematic_names():
    assert budget.figures(read(CASES / "budget_contributions.txt"), split=True) == pytest.approx(
        {"split_followers_pct": 20, "split_follower_sinks_pct": 0, "split_follower_gate_bias_pct": 0}, abs=1e-6)
    with pytest.raises(MeasureError):
        budget.figures(read(CASES / "budget_contributions_drawn.txt"), split=True)


@pytest.mark.parametrize("name", ["budget_unknown_device.txt", "budget_missing_device.txt", "nan_waveform.txt",
                                  "garbled_waveform.txt", "ragged_waveform.txt", "empty_waveform.txt", "no_such_file.txt"])
def test_budget_fails_on_a_bad_file(name):
    with pytest.raises(MeasureError):
        budget.figures(read(CASES / name))


def test_duplicate_columns_must_agree(tmp_path):
    path = tmp_path / "budget.txt"
    path.write_text("frequency frequency inoise_spectrum\n8e8 8e8 1e-9\n9e8 9.1e8 1e-9\n")
    with pytest.raises(MeasureError):
        read(path)


def test_main_fails_without_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert budget.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_table_lists_every_corner_and_fails_on_a_missing_figure(tmp_path):
    values = {(row, corner): 1.25 for _, row, _ in budget.TABLE_ROWS for corner in budget.CORNERS}
    split = {(row, corner): 2.5 for _, row, _ in budget.SPLIT_ROWS for corner in budget.CORNERS}
    values[("nf_model", "ss_hot")] = 3.19
    split[("budget_split_followers", "tt")] = 17.5
    out = tmp_path / "budget.md"
    budget.write_table(values, split, ["lna_core", "lna_sf"], out, "2026-12-23")
    text = out.read_text()
    assert "with lna_core, lna_sf extracted" in text
    line = next(line for line in text.splitlines() if line.startswith("| Noise figure of the model"))
    assert line.split("|")[1:5] == [" Noise figure of the model (dB) ", " 1.25 ", " 3.19 ", " 1.25 "]
    line = next(line for line in text.splitlines() if line.startswith("| Share: followers"))
    assert line.split("|")[2:4] == [" 17.5 ", " 2.5 "]
    with pytest.raises(MeasureError):
        budget.write_table(values, split, [], out, "2026-12-23")
    del split[("budget_split_follower_sinks", "ff_cold")]
    with pytest.raises(MeasureError):
        budget.write_table(values, split, ["lna_core"], out, "2026-12-23")
    del values[("share_pair", "ff_cold")]
    with pytest.raises(MeasureError):
        budget.write_table(values, {}, ["lna_core"], out, "2026-12-23")
