import math
import re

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


def test_recommend_ranks_passing_steps_in_either_order():
    low, high = point("low", "step", 3.5), point("high", "step", 3.7)
    assert [p.name for p in sweep.recommend([low, high])] == ["low", "high"]
    assert [p.name for p in sweep.recommend([high, low])] == ["low", "high"]


def test_recommend_skips_failures_negative_shunt_and_comparison_points():
    negative = point("negative", "step", 3.2)
    negative.shunt_needed = -100e-15
    points = [point("failed", "step", 3.3, ["S11 above -10 dB at ff_cold"]), negative, point("twin", "twin", 3.2),
              point("plain", "plain", 3.1), point("kept", "step", 3.8)]
    assert [p.name for p in sweep.recommend(points)] == ["kept"]
    assert sweep.recommend(points[:4]) == []


# the net C axis

def test_least_passing_finds_threshold_within_resolution():
    probes = []

    def passes(value):
        probes.append(value)
        return value >= 37.0

    found = sweep.least_passing(passes, 0.0, 160.0, steps=5)
    assert probes[0] == 160.0
    assert 37.0 <= found <= 37.0 + 160.0 / 2 ** 5
    assert len(probes) == 6


def test_least_passing_none_when_top_fails():
    assert sweep.least_passing(lambda value: False, 0.0, 100.0) is None


def test_net_steps_ends_included_and_ordered():
    steps = sweep.net_steps(20e-15, 180e-15, 4)
    assert steps == pytest.approx([20e-15, 60e-15, 100e-15, 140e-15, 180e-15])
    with pytest.raises(SweepError):
        sweep.net_steps(180e-15, 20e-15, 4)


def match():
    return sweep.Match(31e-3, 430.0, 108e-15, 1000e-15, -26e-15)


def test_match_offset_sign():
    m = match()
    assert m.drawn(100e-15) == pytest.approx(126e-15)
    assert m.net(126e-15) == pytest.approx(100e-15)


def test_shunt_added_falls_as_net_c_falls():
    m = match()
    assert m.shunt_added(m.matched_net()) > m.shunt_added(m.matched_net() / 2)


def test_matched_net_zeroes_the_input_susceptance():
    m = match()
    drawn = m.drawn(m.matched_net())
    total = sweep.pair_admittance(m.conductance, m.rout, m.co, drawn, sweep.W_MATCH) + 1j * sweep.W_MATCH * (
        m.present + m.shunt_added(m.matched_net()))
    assert total.real == pytest.approx(1 / sweep.RS, rel=1e-6)
    assert total.imag == pytest.approx(0, abs=1e-9)


def test_match_from_needs_every_figure():
    with pytest.raises(SweepError):
        sweep.match_from({"gm_ms": 13.0}, -20e-15)


def s11_values(corners, seeds_tt):
    values = {("s11", corner): value for corner, value in zip(sweep.CORNERS, corners)}
    values.update({("s11_mismatch", f"tt sample {index}"): value for index, value in enumerate(seeds_tt, 1)})
    return values


def test_match_misses_names_corners_and_seeds():
    values = s11_values([-12.0, -11.0, -10.5, -9.5], [-11.0] * 9 + [-9.9])
    assert sweep.match_misses(values) == ["ff_cold", "tt seed 10"]
    assert sweep.is_candidate(values)
    assert not sweep.is_candidate(s11_values([-12.0] * 4, [-11.0] * 10))


def test_match_misses_needs_every_corner():
    values = s11_values([-12.0] * 4, [-11.0] * 10)
    del values[("s11", "ss_cold")]
    with pytest.raises(SweepError):
        sweep.match_misses(values)


def test_spread_known_answer():
    assert sweep.spread({"tt": 18.0, "ss_hot": 16.5, "ff_cold": 19.0}) == pytest.approx(2.5)
    with pytest.raises(SweepError):
        sweep.spread({})


# extraction

def test_corrected_side_takes_the_excess_off_the_drawn_cf():
    p = point("x", "extracted", 3.6)
    p.cf_side, p.net_target = 6.45, 145.8e-15
    drawn = 2 * sweep.mim_capacitance(6.45)
    side = sweep.corrected_side(p, 162.8e-15)
    assert 2 * sweep.mim_capacitance(side) == pytest.approx(drawn - 17e-15, abs=1.5e-15)
    assert sweep.corrected_side(p, 145.8e-15) == pytest.approx(6.45)
    p.net_target = None
    with pytest.raises(SweepError):
        sweep.corrected_side(p, 160e-15)


def test_kept_lowest_passing_extracted_either_order():
    a, b = point("a", "extracted", 3.70), point("b", "extracted", 3.66)
    failed = point("failed", "extracted", 3.5, ["S11 above -10 dB at ff_cold"])
    assert sweep.kept([a, b, failed]).name == "b"
    assert sweep.kept([failed, b, a]).name == "b"
    assert sweep.kept([failed]) is None


def test_kept_skips_a_point_that_needs_negative_cp():
    negative, positive = point("negative", "extracted", 3.60), point("positive", "extracted", 3.70)
    negative.shunt_needed, positive.shunt_needed = -20e-15, 14e-15
    assert sweep.kept([negative, positive]).name == "positive"
    assert sweep.kept([positive, negative]).name == "positive"


def test_product_point_reads_the_netlists():
    product = sweep.Product()
    own = product.current()
    assert own.kind == "product" and own.fingers == product.fingers
    assert own.boost == pytest.approx(product.fingers / sweep.FINGERS_PER_BOOST)
    assert own.cf_side > 0 and own.load_length == product.unit_length


# pair unit

def test_pair_unit_is_the_committed_one():
    product = sweep.Product()
    committed = re.findall(r"^XF\d+ .*$", (sweep.ROOT / "netlist/lna_cg.spice").read_text(), re.M)
    assert product.fingers == 68 and product.units == 4
    assert product.unit(68).splitlines() == committed


def test_pair_unit_ends_as_drawn():
    product = sweep.Product()
    odd = product.unit(68).splitlines()
    assert len(odd) == 17
    assert "AD=0.33 AS=0.62 PD=2.33 PS=4.62" in odd[0] and "AD=0.62 AS=0.33 PD=4.62 PS=2.33" in odd[-1]
    assert all("AD=0.33 AS=0.33 PD=2.33 PS=2.33" in line for line in odd[1:-1])

    # an even count has a source at both ends
    even = product.unit(48).splitlines()
    assert len(even) == 12
    assert "AS=0.62 PD=2.33 PS=4.62" in even[0] and "AS=0.62 PD=2.33 PS=4.62" in even[-1]


def test_pair_unit_needs_whole_units():
    with pytest.raises(SweepError):
        sweep.Product().unit(50)
