import math
import re
from pathlib import Path

import pytest

from sizing import kept, size

ROOT = Path(__file__).resolve().parent.parent

CASE = ROOT / "tests" / "cases" / "gmid_table.csv"
KEPT_CG = ROOT / "tests" / "cases" / "kept_lna_cg.spice"
KEPT_LOAD = ROOT / "tests" / "cases" / "kept_lna_load.spice"
RS = 50.0


# half circuit against the paper

@pytest.mark.parametrize("boost, rout, freq", [(1.2, 880.0, 1.2e9), (1.5, 600.0, 1.3e9), (1.05, 1500.0, 0.8e9)])
def test_nodal_equals_eq12_under_match(boost, rout, freq):
    gm = boost / (2 * RS)
    c, cp = size.match_paper(gm, rout, freq)
    nodal = size.noise_factor(gm, rout, c, cp, freq, 2 / 3)
    printed = size.noise_factor_eq12(gm, rout, c, cp, freq, 2 / 3)
    assert nodal == pytest.approx(printed, rel=1e-9, abs=1e-9)


def test_small_c_gives_cross_coupled_limit():
    limit = 1 + (2 / 3) / 2 + 4 * RS / 880
    assert limit == pytest.approx(1.5606, abs=1e-4)
    assert size.noise_factor(1 / (2 * RS), 880, 0.0, 0.0, 1.2e9, 2 / 3) == pytest.approx(limit, abs=1e-12)
    for epsilon in (1e-6, 1e-8, 1e-10):
        gm = (1 + epsilon) / (2 * RS)
        c, cp = size.match_paper(gm, 880, 1.2e9)
        assert c < 1e-15
        assert size.noise_factor(gm, 880, c, cp, 1.2e9, 2 / 3) == pytest.approx(1.5606, abs=1e-4)


def test_factor_of_two_in_gm_or_load():
    # eq. (4) by hand: 1 + gamma / (4 gm RS) + (1 + 2 gm RS)^2 / (4 gm^2 RS Rout)
    assert size.noise_factor(0.01, 880, 0, 0, 1e9, 2 / 3) == pytest.approx(1.560606, abs=1e-6)
    assert size.noise_factor(0.02, 880, 0, 0, 1e9, 2 / 3) == pytest.approx(1.294508, abs=1e-6)
    assert size.noise_factor(0.01, 1760, 0, 0, 1e9, 2 / 3) == pytest.approx(1.446970, abs=1e-6)

    c, cp = size.match_paper(0.012, 700, 1.3e9)
    base = size.noise_factor(0.012, 700, c, cp, 1.8e9, 1.5)
    assert abs(size.noise_factor(0.024, 700, c, cp, 1.8e9, 1.5) - base) > 0.1
    assert abs(size.noise_factor(0.012, 1400, c, cp, 1.8e9, 1.5) - base) > 0.05


def test_input_impedance_matches_eq6():
    gm, rout, c, cp, freq = 0.015, 700.0, 80e-15, 600e-15, 1.3e9
    w = 2 * math.pi * freq
    ct = c + cp
    numerator = 2 * gm + w**2 * c**2 * rout + 1j * w * (2 * c * gm * rout - w**2 * c**2 * cp * rout**2 - ct)
    denominator = (2 * gm - w**2 * c * cp * rout) ** 2 + w**2 * ct**2
    zin = 1 / size.input_admittance(gm, rout, c, cp, freq)
    assert zin == pytest.approx(numerator / denominator, rel=1e-12)


def test_exact_match_with_output_capacitance():
    gm, rl, gds, co = 0.013, 770.0, 5e-4, 130e-15
    c, cp = size.match(gm, rl, 1.3e9, gds, co)
    zin = 1 / size.input_admittance(gm, rl, c, cp, 1.3e9, gds, co)
    assert zin.real == pytest.approx(RS, rel=1e-9)
    assert abs(zin.imag) < 1e-6
    assert c > 0 and cp > 0


def test_output_capacitance_enters_only_through_the_match():
    args = (0.013, 770.0, 100e-15, 700e-15, 1.8e9, 1.5)
    bare = size.noise_factor(*args)
    assert size.noise_factor(*args, co=150e-15) == pytest.approx(bare, rel=1e-12)
    assert size.noise_factor(*args, excess=358.15 / 290) - 1 == pytest.approx((bare - 1) * 358.15 / 290, rel=1e-12)


def test_no_match_below_half_source_conductance():
    with pytest.raises(ValueError):
        size.match_paper(0.009, 880, 1.3e9)
    with pytest.raises(ValueError):
        size.match(0.009, 880, 1.3e9)


# design rows

def test_boost_row_load_drop():
    point = dict(gm_id_per_v=12.5, id_w_ua_per_um=10.0, gm_gds=20.0, cdb_w_ff_per_um=0.4, gamma_1g8=1.5)
    row = size.boost_row(1.2, point)
    assert row["gm"] == pytest.approx(0.012)
    assert row["current"] == pytest.approx(0.96e-3)
    assert row["rl"] == pytest.approx(12.5 * 0.8 / 0.012)
    assert row["rl"] * row["current"] == pytest.approx(0.8)
    assert row["width"] == pytest.approx(96.0)
    assert row["co"] == pytest.approx(0.4e-15 * 96 + 80e-15 * 1.12)
    assert row["rout"] == pytest.approx(1 / (1 / row["rl"] + 0.012 / 20))
    assert size.boost_row(1.2, point, drop=1.6)["rl"] == pytest.approx(2 * row["rl"])


def test_follower_count_follows_gain():
    follower = dict(gm_id_per_v=12.0, gamma_1g8=1.6)
    sink = dict(gm_id_per_v=9.0, gamma_1g8=2.0)
    low, one_low = size.follower_fingers(follower, sink, 4.0)
    high, one_high = size.follower_fingers(follower, sink, 8.0)
    assert one_low == pytest.approx(4 * one_high)
    assert low > 3 * high


# table reader

def test_reader_reads_case():
    table = size.read_table(CASE)
    rows = size.length_rows(table, 0.15)
    assert len(rows["vgs_v"]) == 5
    point = size.at_gm_id(rows, 14.0)
    assert point["vgs_v"] == pytest.approx(0.75)
    assert point["id_w_ua_per_um"] == pytest.approx(math.sqrt(50))
    assert size.at_density(rows, 10.0)["gm_id_per_v"] == pytest.approx(12.0)


def test_reader_out_of_range():
    rows = size.length_rows(size.read_table(CASE), 0.15)
    with pytest.raises(size.TableError, match="does not reach"):
        size.at_gm_id(rows, 30.0)
    with pytest.raises(size.TableError, match="does not reach"):
        size.at_density(rows, 100.0)
    with pytest.raises(size.TableError, match="no rows"):
        size.length_rows(size.read_table(CASE), 0.18)


def test_reader_missing_file(tmp_path):
    with pytest.raises(size.TableError, match="missing"):
        size.read_table(tmp_path / "tt" / "nfet_01v8.csv")


def test_reader_missing_column(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines[1:]) + "\n")
    with pytest.raises(size.TableError, match="gamma_1g8"):
        size.read_table(path)


def test_reader_garbled_number(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[3] = lines[3].replace("0.6,", "0.6x,", 1)
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(size.TableError, match="not a number"):
        size.read_table(path)


def test_reader_short_line(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 2)[0]
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(size.TableError, match="fields"):
        size.read_table(path)


def test_report_fails_without_tables(tmp_path):
    with pytest.raises(SystemExit) as stop:
        size.main([str(tmp_path)])
    assert "missing" in str(stop.value.code)


# kept point from the netlists

def test_kit_passives_at_nominal():
    assert kept.poly_resistance(2.85, 1.98) == pytest.approx(369.14, abs=0.01)
    assert kept.poly_resistance(1.41, 3.0) == pytest.approx(969.96, abs=0.01)
    assert kept.mim_capacitance(5.5, 5.5) == pytest.approx(63.845e-15, rel=1e-9)
    assert kept.mim_capacitance(2.0, 1.0) == pytest.approx(2e-15 * 2.15 * 1.15, rel=1e-9)


def test_kept_point_from_case():
    point = kept.kept_point(KEPT_CG, KEPT_LOAD)

    # two instances of 20 fingers a side
    assert (point["fingers"], point["finger_width"], point["length"]) == (40, 2.0, 0.15)

    # Cf in two units, one written source first, and one CP unit
    assert point["cf"] == pytest.approx(127.69e-15, rel=1e-6)
    assert point["cf_units"] == "2 x 5.5 x 5.5 um"
    assert point["cp"] == pytest.approx(9.245e-15, rel=1e-6)

    # 369.14 ohm in series with two units of 969.96 ohm in parallel
    assert point["rl"] == pytest.approx(369.14 + 969.96 / 2, abs=0.02)
    assert point["rl_units"] == "2 x 1.41 x 3 um, 1 x 2.85 x 1.98 um"


def test_product_netlists_read():
    point = kept.kept_point()
    assert point["fingers"] > 0 and point["rl"] > 0 and point["cf"] > 0 and point["cp"] > 0


def test_kept_beside_first_cut():
    first = dict(length=0.15, fingers=48, finger_width=2.0, rl=753.4, cf=69.94e-15, cp=612.3e-15)
    rows = dict((row[0], row[1:]) for row in size.kept_rows(first, kept.kept_point(KEPT_CG, KEPT_LOAD)))
    assert rows["M1, M2"] == ("nfet_01v8 L 0.15, 48 x 2 um", "nfet_01v8 L 0.15, 40 x 2 um")
    assert rows["RL"] == ("753 ohm", "854 ohm (2 x 1.41 x 3 um, 1 x 2.85 x 1.98 um)")
    assert rows["Cf"] == ("69.9 fF", "127.7 fF of MIM (2 x 5.5 x 5.5 um)")
    assert rows["CP"] == ("612.3 fF", "9.2 fF of MIM (1 x 2 x 2 um)")


def test_netlist_without_the_pair_fails():
    with pytest.raises(kept.NetlistError, match="pair is missing"):
        kept.kept_point(ROOT / "tests" / "cases" / "kept_lna_cg_no_pair.spice", KEPT_LOAD)


def test_sides_that_differ_fail(tmp_path):
    path = tmp_path / "lna_cg.spice"
    path.write_text(KEPT_CG.read_text().replace("XCF2B inn dn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5", ""))
    with pytest.raises(kept.NetlistError, match="differ in cf"):
        kept.kept_point(path, KEPT_LOAD)


def test_open_load_fails(tmp_path):
    path = tmp_path / "lna_load.spice"
    path.write_text(KEPT_LOAD.read_text().replace("XRL1A vdd dla", "XRL1A vss dla"))
    with pytest.raises(kept.NetlistError, match="open|no sky130_fd_pr__res_high_po network"):
        kept.kept_point(KEPT_CG, path)


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "lna_cg.spice"
    path.write_text(KEPT_CG.read_text().replace("W=2 L=2", "W=2x L=2", 1))
    with pytest.raises(kept.NetlistError, match="not a number"):
        kept.kept_point(path, KEPT_LOAD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kept.NetlistError, match="missing"):
        kept.kept_point(tmp_path / "lna_cg.spice", KEPT_LOAD)


def test_units_of_the_pair_are_expanded(tmp_path):
    path = tmp_path / "lna_cg.spice"
    units = KEPT_CG.read_text().replace(
        ".subckt lna_cg inp", ".subckt unit d g s b\n"
        "XF1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.33 AS=0.62 PD=2.33 PS=4.62\n"
        "XF2 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 AD=0.62 AS=0.33 PD=4.62 PS=2.33\n"
        ".ends unit\n.subckt lna_cg inp")
    units = re.sub(r"^(XM\d[AB] \S+ \S+ \S+ vss) .*\n(\+.*\n)?", r"\1 unit\n", units, flags=re.M)
    path.write_text(units)
    point = kept.kept_point(path, KEPT_LOAD)
    assert point["fingers"] == 4 and point["finger_width"] == 2.0

    path.write_text(units.replace("XM1A dp gp inp vss unit", "XM1A dp gp inp unit"))
    with pytest.raises(kept.NetlistError, match="gives 3 nodes"):
        kept.kept_point(path, KEPT_LOAD)
