import math

import pytest

from sweep import sweep
from sweep.sweep import Point, SweepError

W = 2 * math.pi * 1.2e9


# passives

def test_mim_of_first_cut():
    assert sweep.mim_capacitance(4) == pytest.approx(34.445e-15, rel=1e-6)
    assert sweep.mim_side(34.445e-15) == pytest.approx(4.0)
    assert sweep.mim_side(120e-15) == pytest.approx(7.6)


def test_mim_never_under_smallest():
    assert sweep.mim_side(1e-15) == 1.0
    assert sweep.mim_side(-50e-15) == 1.0


def test_load_unit_scales_resistance():
    assert sweep.poly_resistance(2.85, 2.25) == pytest.approx(400, abs=0.5)
    assert sweep.poly_length(2.85, 400) == pytest.approx(2.25)
    length = sweep.poly_length(2.85, 300)
    assert sweep.poly_resistance(2.85, length) == pytest.approx(300, abs=0.5)
    assert length < 2.25 * 0.75


# matched pair

def test_eq10_known_answer():
    # G RS = 1.5, Rout 880 ohm: w C Rout = sqrt(0.5)
    assert sweep.eq10_feedback(30e-3, 880, W) == pytest.approx(math.sqrt(0.5) / (W * 880), rel=1e-9)
    assert sweep.eq10_feedback(18e-3, 880, W) == 0.0


def test_matched_pair_without_co_is_eqs_9_and_10():
    # Pick Cf, then the G that eqs. (9) and (10) match exactly: (G + w^2 C^2 R) / (1 + w^2 C^2 R^2) = 1/RS
    rout, cf = 880.0, 60e-15
    x = (W * cf * rout) ** 2
    conductance = (1 + x) / 50 - W * W * cf * cf * rout
    found_cf, found_cp = sweep.matched_pair(conductance, rout, 0.0, W)
    assert found_cf == pytest.approx(cf, rel=1e-9)
    assert found_cp == pytest.approx(cf * (conductance * rout - 1) / (1 + x), rel=1e-9)
    assert found_cp > 0


def test_matched_pair_with_co_matches():
    conductance, rout, co = 24.3e-3, 525.0, 95e-15
    cf, cp = sweep.matched_pair(conductance, rout, co, W)
    admittance = sweep.pair_admittance(conductance, rout, co, cf, W) + 1j * W * cp
    assert admittance.real == pytest.approx(1 / 50, rel=1e-9)
    assert admittance.imag == pytest.approx(0, abs=1e-12)
    assert 50e-15 < cf < 150e-15
    assert cf < sweep.matched_pair(conductance, rout, 0.0, W)[0]


def test_no_feedback_without_boost():
    cf, cp = sweep.matched_pair(18e-3, 525.0, 95e-15, W)
    assert cf == 0.0 and cp == pytest.approx(0, abs=1e-18)


# values.csv

def test_read_values_fails_as_sweep_error(tmp_path):
    with pytest.raises(SweepError):
        sweep.read_values(tmp_path / "values.csv")


# worst seed and recommendation

def seeds(values):
    return {("nf_mismatch", f"ss_hot sample {index}"): value for index, value in enumerate(values, 1)}


def test_worst_seed_either_order():
    values = [3.6 + 0.01 * index for index in range(10)]
    assert sweep.worst_seed(seeds(values), "nf_mismatch", "ss_hot") == (pytest.approx(3.69), 10)
    assert sweep.worst_seed(seeds(values[::-1]), "nf_mismatch", "ss_hot") == (pytest.approx(3.69), 1)


def test_worst_seed_ignores_other_rows_and_corners():
    values = seeds([3.5] * 10)
    values[("nf", "ss_hot")] = 9.0
    values[("nf_mismatch", "tt sample 1")] = 9.0
    assert sweep.worst_seed(values, "nf_mismatch", "ss_hot")[0] == 3.5


def test_worst_seed_needs_every_seed():
    with pytest.raises(SweepError):
        sweep.worst_seed(seeds([3.5] * 9), "nf_mismatch", "ss_hot")


def point(name, kind, nf_worst, failures=()):
    return Point(name, kind, 1.2, 48, 2.25, nf_worst=nf_worst, failures=list(failures))


def test_recommend_lowest_passing_matched_point():
    low, high = point("low", "matched", 3.5), point("high", "matched", 3.7)
    assert sweep.recommend([low, high]).name == "low"
    assert sweep.recommend([high, low]).name == "low"


def test_recommend_skips_failures_and_comparison_points():
    points = [point("failed", "matched", 3.3, ["S11 above -10 dB at ff_cold"]), point("no_cf", "no_cf", 3.2),
              point("plain", "plain", 3.1), point("kept", "matched", 3.8)]
    assert sweep.recommend(points).name == "kept"
    assert sweep.recommend(points[:3]) is None
