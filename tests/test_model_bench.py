"""What the model bench reads and measures: printed figures, wrdata tables, derivatives, the body."""

import math

import numpy
import pytest

from model import bench, lna


# printed figures

def test_printed_reads_each_name():
    text = "No. of Data Rows : 1\nbias_gate_v = 7.481170e-01\n  load_ohm = 7.374985e+02\n"
    assert bench.printed(text, ["bias_gate_v", "load_ohm"]) == {"bias_gate_v": 0.748117, "load_ohm": 737.4985}


@pytest.mark.parametrize("text", ["", "load_ohm = \n", "load_ohm = 7.3e+02x\n", "load_ohm = nan\n",
                                  "load_ohm = 1\nload_ohm = 2\n", "load_ohm_x = 1\n"])
def test_printed_fails_on_a_missing_garbled_or_doubled_figure(text):
    with pytest.raises(bench.BenchError):
        bench.printed(text, ["load_ohm"])


# tables

def test_table_reads_columns(tmp_path):
    path = tmp_path / "port.txt"
    path.write_text(" frequency gain_db yin_re\n 8e8 17.5 0.018\n 1.2e9 18.0 0.0176\n 1.8e9 16.1 0.0169\n")
    scale, (gain, yin) = bench.table(path, "gain_db", "yin_re")
    assert list(scale) == [8e8, 1.2e9, 1.8e9]
    assert list(gain) == [17.5, 18.0, 16.1]
    assert list(yin) == [0.018, 0.0176, 0.0169]
    assert bench.at(scale, gain, 1.2e9) == 18.0


@pytest.mark.parametrize("text", [None, "", " frequency gain_db\n 8e8 1\n 1.2e9\n", " frequency gain_db\n 8e8 x\n 1e9 2\n"])
def test_table_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "port.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.table(path, "gain_db")


def test_table_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "port.txt"
    path.write_text(" frequency gain_db\n 8e8 1\n 1e9 2\n")
    with pytest.raises(bench.BenchError):
        bench.table(path, "yin_re")


def test_at_fails_off_the_grid():
    with pytest.raises(bench.BenchError):
        bench.at(numpy.array([0.8e9, 0.9e9, 1.0e9]), numpy.zeros(3), 1.2e9)


# derivatives

def test_derivatives_of_a_known_polynomial():
    voltage = numpy.arange(0.688, 0.808 + 1e-9, 0.002)
    x = voltage - 0.748
    current = 9.3e-4 + 0.0132 * x + 0.069 * x**2 + 0.0973 * x**3 - 0.5 * x**4
    value, gm, gm1, gm2 = bench.derivatives(voltage, current, 0.748)
    assert value == pytest.approx(9.3e-4, rel=1e-9)
    assert gm == pytest.approx(0.0132, rel=1e-9)
    assert gm1 == pytest.approx(0.138, rel=1e-9)
    assert gm2 == pytest.approx(0.5838, rel=1e-9)
    assert bench.derivatives(voltage, -current, 0.748)[3] == pytest.approx(-0.5838, rel=1e-9)


def test_derivatives_of_a_square_law_have_no_cubic_term():
    voltage = numpy.linspace(0.5, 0.7, 41)
    current = 0.05 * (voltage - 0.4) ** 2
    _, gm, gm1, gm2 = bench.derivatives(voltage, current, 0.6)
    assert (gm, gm1) == pytest.approx((0.02, 0.1), rel=1e-9)
    assert abs(gm2) < 1e-9


@pytest.mark.parametrize("voltage, centre", [(numpy.linspace(0.5, 0.7, 41), 0.8), (numpy.linspace(0.5, 0.7, 8), 0.6)])
def test_derivatives_fail_outside_or_short_of_points(voltage, centre):
    with pytest.raises(bench.BenchError):
        bench.derivatives(voltage, voltage**2, centre)


# the deck's text

def test_substitute_fills_every_placeholder():
    assert bench.substitute("Vgp gp 0 @gate@", {"gate": 0.748117}) == "Vgp gp 0 0.748117"
    with pytest.raises(bench.BenchError):
        bench.substitute("dc Vgp @gate_low@ @gate_high@ 2m", {"gate_low": 0.7})


def test_body_of_lna_ties_trim_and_vss():
    body = bench.lna_body().splitlines()
    assert "Xcore inp inn dp dn gp gn vdd 0 lna_core" in body
    assert "Xbias vdd 0 0 vbcg vbsf vnsf vdd 0 lna_bias" in body
    assert not any(".include" in line or "vss" in line.split() for line in body)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the model's figures from parameters with a known answer

def paper_point(frequency, gain_db):
    """The paper's half circuit (Co = 0, a = 1, gmb = gds = 0) with a follower of gain 1."""
    count = len(frequency)
    return bench.Parameters(
        frequency=numpy.array(frequency), gm=0.0125, gm1=0.1, gm2=0.5, gmb=0.0, gds_dc=0.0, gamma=2 / 3,
        load=880.0, divider=numpy.ones(count, complex), gds=numpy.zeros(count), C=numpy.full(count, 36e-15),
        Rout=numpy.full(count, 880.0), Co=numpy.zeros(count), CP=numpy.full(count, 300e-15),
        follower=numpy.ones(count, complex), gain_db=numpy.array(gain_db),
        yin=numpy.full(count, 0.019 + 0.002j), ychoke=numpy.zeros(count, complex))


def test_evaluate_gives_eq14_and_the_error_in_both_directions():
    frequency = [0.8e9, 1.2e9, 1.8e9]
    w = 2 * math.pi * 1.2e9
    eq14 = 20 * math.log10(abs((2 * 0.0125 + 1j * w * 36e-15) * 880 / (1 + 1j * w * 36e-15 * 880)))
    low = bench.evaluate(paper_point(frequency, [0.0, eq14 - 0.6, 0.0]), 16.85)
    high = bench.evaluate(paper_point(frequency, [0.0, eq14 + 0.4, 0.0]), 16.85)
    assert low["gain_model_db"] == pytest.approx(eq14, abs=1e-9)
    assert low["gain_error_db"] == pytest.approx(0.6, abs=1e-9)
    assert high["gain_error_db"] == pytest.approx(0.4, abs=1e-9)


def test_evaluate_takes_the_worst_over_the_band_in_either_order():
    frequency = [0.8e9, 1.0e9, 1.2e9, 1.4e9, 1.8e9]
    forward = bench.evaluate(paper_point(frequency, [0.0] * 5), 16.85)
    backward = bench.evaluate(paper_point(frequency[::-1], [0.0] * 5), 16.85)
    F = [lna.noise_factor(0.0125, 0.025, 36e-15, 300e-15, 880.0, 2 * math.pi * f, 2 / 3, T=290.0) for f in frequency]
    assert forward["nf_model_max_db"] == pytest.approx(10 * math.log10(max(F)), abs=1e-9)
    assert max(F) != min(F)
    for name in ("nf_model_max_db", "gain_model_min_db", "iip3_dbm", "gain_model_db", "s11_model_max_db"):
        assert backward[name] == pytest.approx(forward[name], abs=1e-12)
