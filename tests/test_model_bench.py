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


def test_body_of_lna_ties_trim_en_and_vss():
    body = bench.lna_body().splitlines()
    assert "Xcore inp inn dp dn gp gn vdd 0 lna_core" in body
    assert "Xbias vdd 0 0 en vbcg vbcg pgate pgate 0 hold vbsf vnsf vdd 0 lna_bias" in body
    assert "Ren vdd en 1k" in body
    assert not any(".include" in line or "vss" in line.split() for line in body)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the model's figures from parameters with a known answer

def paper_point(frequency, gain_db, nf_db=None, drain_noise=0.0):
    """The paper's half circuit (Co = 0, a = 1, gmb = gds = 0) with a follower of gain 1, a drain
    current of gm, gm1 and gm2 alone, no common-mode response and linear followers."""
    count = len(frequency)
    series = {powers: 0.0 for powers in lna.TERMS}
    series.update({(1, 0, 0): 0.0125, (2, 0, 0): 0.1, (3, 0, 0): 0.5})
    return bench.Parameters(
        frequency=numpy.array(frequency), gm=0.0125, gm1=0.1, gm2=0.5, gmb=0.0, gds_dc=0.0, gamma=2 / 3,
        load=880.0, divider=numpy.ones(count, complex), gds=numpy.zeros(count), C=numpy.full(count, 36e-15),
        Rout=numpy.full(count, 880.0), Co=numpy.zeros(count), CP=numpy.full(count, 300e-15),
        follower=numpy.ones(count, complex), gain_db=numpy.array(gain_db),
        yin=numpy.full(count, 0.019 + 0.002j), ychoke=numpy.zeros(count, complex),
        series=series, common_low=numpy.zeros(3, complex), common_double=numpy.zeros(3, complex),
        follower_slope=1.0, follower_quadratic=0.0, follower_cubic=0.0, follower_low=0.5 + 0j, follower_double=1 + 0j,
        drain_noise=numpy.full(count, drain_noise), nf_frequency=numpy.array(frequency),
        nf_db=numpy.array(nf_db if nf_db is not None else [3.0] * count))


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


def test_evaluate_gives_the_noise_error_in_both_directions():
    frequency = [0.8e9, 1.2e9, 1.8e9]
    model = bench.evaluate(paper_point(frequency, [0.0] * 3), 16.85)["nf_model_max_db"]
    above = bench.evaluate(paper_point(frequency, [0.0] * 3, nf_db=[model - 1.0, model - 0.5, model + 0.3]), 16.85)
    below = bench.evaluate(paper_point(frequency, [0.0] * 3, nf_db=[model - 0.2, model - 0.5, model - 1.0]), 16.85)
    assert above["nf_max_db"] == pytest.approx(model + 0.3, abs=1e-12)
    assert above["nf_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert below["nf_error_db"] == pytest.approx(0.2, abs=1e-9)


def test_evaluate_takes_the_transistors_worst_in_the_band_in_either_order():
    frequency = [0.8e9, 1.2e9, 1.8e9]
    forward = paper_point(frequency, [0.0] * 3, nf_db=[2.0, 2.9, 2.5])
    backward = paper_point(frequency, [0.0] * 3, nf_db=[2.5, 2.9, 2.0])
    assert bench.evaluate(forward, 16.85)["nf_max_db"] == bench.evaluate(backward, 16.85)["nf_max_db"] == 2.9

    # points of the noise run outside the band do not count
    outside = paper_point(frequency, [0.0] * 3)
    outside.nf_frequency, outside.nf_db = numpy.array([0.7e9, 0.8e9, 1.8e9, 1.9e9]), numpy.array([5.0, 2.0, 2.4, 6.0])
    assert bench.evaluate(outside, 16.85)["nf_max_db"] == 2.4
    outside.nf_frequency = numpy.array([0.5e9, 0.6e9, 1.9e9, 2.0e9])
    with pytest.raises(bench.BenchError):
        bench.evaluate(outside, 16.85)


def test_evaluate_adds_the_follower_noise_at_the_drain():
    frequency = [0.8e9, 1.2e9, 1.8e9]
    quiet = bench.evaluate(paper_point(frequency, [0.0] * 3), 16.85)
    assert quiet["nf_model_max_db"] == quiet["nf_eq12_max_db"]
    assert quiet["follower_share_pct"] == 0.0

    density = 5e-18
    noisy = bench.evaluate(paper_point(frequency, [0.0] * 3, drain_noise=density), 16.85)
    F = []
    for f in frequency:
        w = 2 * math.pi * f
        drain = lna.port_to_drain(0.025, 36e-15, 300e-15, 1 / 880.0, w)[1]
        F.append(lna.noise_factor(0.0125, 0.025, 36e-15, 300e-15, 880.0, w, 2 / 3, T=290.0)
                 + density / (4 * lna.K * 290 * 100 * abs(drain) ** 2))
    assert noisy["nf_model_max_db"] == pytest.approx(10 * math.log10(max(F)), abs=1e-9)
    assert noisy["drain_noise_nv"] == pytest.approx(1e9 * math.sqrt(density), rel=1e-12)
    assert 0 < noisy["follower_share_pct"] < 100


def test_evaluate_without_the_drain_terms_gives_the_present_iip3():
    frequency = [0.8e9, 1.2e9, 1.8e9]
    figures = bench.evaluate(paper_point(frequency, [0.0] * 3), 16.85)
    w = 2 * math.pi * 0.8e9
    present = lna.iip3_dbm(0.5, 0.025, 36e-15, 300e-15, 1 / 880.0, 1.0, w)
    assert figures["iip3_gate_only_dbm"] == pytest.approx(present, abs=1e-12)
    assert figures["iip3_dbm"] == pytest.approx(present, abs=1e-12)
    assert figures["iip3_pair_dbm"] == pytest.approx(present, abs=1e-12)


# the pair's grid

def known_current(gate, drain, body):
    """A drain current with every kind of cross term, about (0.75, 1.1, 0)."""
    x, y, z = gate - 0.75, drain - 1.1, body
    return (9.3e-4 + 0.0132 * x + 5.6e-4 * y + 2.3e-3 * z + 0.069 * x * x + 6.7e-3 * x * y + 0.0115 * x * z
            - 7e-6 * y * y + 4e-3 * z * z + 5e-4 * y * z + 0.0973 * x**3 + 0.022 * x * x * y - 1.5e-4 * x * y * y
            + 0.046 * x * x * z + 0.027 * x * z * z + 5e-3 * x * y * z + 0.03 * z**3 - 0.5 * x**4 + 0.2 * x * x * y * y)


KNOWN = {(1, 0, 0): 0.0132, (0, 1, 0): 5.6e-4, (0, 0, 1): 2.3e-3, (2, 0, 0): 0.138, (1, 1, 0): 6.7e-3,
         (1, 0, 1): 0.0115, (0, 2, 0): -1.4e-5, (0, 0, 2): 8e-3, (0, 1, 1): 5e-4, (3, 0, 0): 0.5838,
         (2, 1, 0): 0.044, (1, 2, 0): -3e-4, (2, 0, 1): 0.092, (1, 0, 2): 0.054, (1, 1, 1): 5e-3, (0, 0, 3): 0.18,
         (0, 3, 0): 0.0, (0, 2, 1): 0.0, (0, 1, 2): 0.0}


def known_grid():
    axes = numpy.meshgrid(numpy.arange(0.69, 0.811, 0.01), numpy.arange(0.9, 1.31, 0.05), numpy.arange(-0.15, 0.151, 0.03), indexing="ij")
    points = numpy.column_stack([axis.ravel() for axis in axes])
    return points, known_current(*points.T)


def test_derivatives_grid_of_a_known_polynomial_with_cross_terms():
    points, current = known_grid()
    found = bench.derivatives_grid(points, current, (0.75, 1.1, 0.0))
    assert found[(0, 0, 0)] == pytest.approx(9.3e-4, rel=1e-9)
    for powers, value in KNOWN.items():
        assert found[powers] == pytest.approx(value, rel=1e-6, abs=1e-12), powers

    # the order of the points does not matter, and a swapped sign comes back swapped
    order = numpy.random.default_rng(1).permutation(len(current))
    shuffled = bench.derivatives_grid(points[order], -current[order], (0.75, 1.1, 0.0))
    for powers, value in KNOWN.items():
        assert shuffled[powers] == pytest.approx(-value, rel=1e-6, abs=1e-12), powers


def test_derivatives_grid_fails_on_a_short_one_sided_or_garbled_grid():
    points, current = known_grid()
    with pytest.raises(bench.BenchError):
        bench.derivatives_grid(points[:100], current[:100], (0.75, 1.1, 0.0))
    with pytest.raises(bench.BenchError):
        bench.derivatives_grid(points, current, (0.75, 1.1, 0.2))
    with pytest.raises(bench.BenchError):
        bench.derivatives_grid(points, current[:-1], (0.75, 1.1, 0.0))
    garbled = current.copy()
    garbled[7] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.derivatives_grid(points, garbled, (0.75, 1.1, 0.0))
    # one drain level: the drain's terms are not fixed
    flat = points[:, 1] == points[0, 1]
    with pytest.raises(bench.BenchError):
        bench.derivatives_grid(numpy.column_stack([points[flat, 0], points[flat, 1] + 1e-3 * points[flat, 2], points[flat, 2]]),
                               current[flat], (0.75, points[0, 1] + 1e-4, 0.0))


def test_substitute_fills_a_row_of_numbers():
    assert bench.substitute("foreach index @indices@", {"indices": [0, 1, 2]}) == "foreach index 0 1 2"


# the blocks' files, as the decks write them

FREQUENCY = numpy.linspace(0.8e9, 1.8e9, 11)
COMMON_LOW, COMMON_DOUBLE = (-5.7 + 0.4j, -479 + 2j, -6.8 - 4.6j), (-4 + 2.6j, -256 + 164j, -195 + 161j)
FOLLOWER_LOW, FOLLOWER_DOUBLE = 0.30 + 0.375j, 0.77 - 0.07j


def write_columns(path, names, *columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


class SyntheticRun:
    """Writes what each deck would, from known answers, in place of ngspice."""

    def __init__(self, folder, missing=None):
        self.folder, self.missing = folder, missing

    def deck(self, name, values=None):
        log = getattr(self, name)(values or {})
        if self.missing:
            (self.folder / self.missing).unlink(missing_ok=True)
        return log

    def amplifier(self, values):
        w = 2 * math.pi * FREQUENCY
        ychoke = 1 / (1j * w * 60e-9)
        transfer = 5.6e-4 + 1j * w * 115e-15
        write_columns(self.folder / "port.txt", ["frequency", "gain_db", "divider_re", "divider_im", "yin_re", "yin_im"],
                      FREQUENCY, numpy.full(11, 18.0), numpy.full(11, 0.88), numpy.full(11, 0.04), numpy.full(11, 0.018), numpy.full(11, 0.002))
        write_columns(self.folder / "choke.txt", ["frequency", "ychoke_re", "ychoke_im"], FREQUENCY, ychoke.real, ychoke.imag)
        drain = 1 / 740 + transfer + 1j * w * 143e-15
        write_columns(self.folder / "drain.txt", ["frequency", "ydrain_re", "ydrain_im", "ytransfer_re", "ytransfer_im"],
                      FREQUENCY, drain.real, drain.imag, transfer.real, transfer.imag)
        source = 0.027 + transfer + ychoke + 1j * w * 568e-15
        write_columns(self.folder / "source.txt", ["frequency", "ysource_re", "ysource_im"], FREQUENCY, source.real, source.imag)
        common = numpy.array([COMMON_LOW, [0, 0, 0], COMMON_DOUBLE])
        scale = [values["spacing"], (values["spacing"] + values["double"]) / 2, values["double"]]
        write_columns(self.folder / "common.txt", ["frequency"] + [f"common_{name}_{part}" for name in ("vgs", "vds", "vbs") for part in ("re", "im")],
                      scale, *[getattr(common[:, j], part) for j in range(3) for part in ("real", "imag")])
        return "bias_gate_v = 0.75\nbias_source_v = 0.0\nbias_drain_v = 1.1\n"

    def pair(self, values):
        for index in values["indices"]:
            offset = values["source_step"] * index - values["source_span"]
            source = values["source"] + offset
            gate = numpy.arange(values["gate_low"], values["gate_high"], values["gate_step"]) + offset
            drain = numpy.arange(values["drain_low"], values["drain_high"], values["drain_step"]) + offset
            gate, drain = (axis.ravel() for axis in numpy.meshgrid(gate, drain, indexing="ij"))
            current = known_current(gate - source, drain - source, -source)
            write_columns(self.folder / f"pair_grid_{index}.txt", ["point", "gate", "drain", "source", "id"],
                          numpy.arange(len(gate)), gate, drain, numpy.full(len(gate), source), current)
        return "load_ohm = 740.0\nchannel_noise = 1.8e-11\n"

    def follower(self, values):
        gain = 0.78 - 0.03j - 0.01j * (FREQUENCY / 1e9)
        write_columns(self.folder / "follower.txt", ["frequency", "follower_re", "follower_im"], FREQUENCY, gain.real, gain.imag)
        write_columns(self.folder / "follower_noise.txt", ["frequency", "output_noise"], FREQUENCY, numpy.full(11, 1.7e-9))
        shift = numpy.linspace(-0.1, 0.1, 41)
        write_columns(self.folder / "follower_sweep.txt", ["v-sweep", "output"], shift, 0.57 + 0.868 * shift + 0.056 * shift**2 - 0.2 * shift**3)
        scale = [values["spacing"], (values["spacing"] + values["double"]) / 2, values["double"]]
        common = numpy.array([FOLLOWER_LOW, 0.7, FOLLOWER_DOUBLE])
        write_columns(self.folder / "follower_common.txt", ["frequency", "common_re", "common_im"], scale, common.real, common.imag)
        return ""

    def noise(self, values):
        frequency = numpy.linspace(0.8e9, 1.8e9, 101)
        write_columns(self.folder / "noise.txt", ["frequency", "nf"], frequency, 2.5 + 0.4 * (frequency / 1e9 - 0.8))
        return ""


def test_simulate_reads_every_block(tmp_path):
    p = bench.simulate(SyntheticRun(tmp_path), 27.0)
    for powers, value in KNOWN.items():
        assert p.series[powers] == pytest.approx(value, rel=1e-6, abs=1e-12), powers
    assert (p.gm, p.gm1, p.gm2, p.gmb, p.gds_dc) == pytest.approx((0.0132, 0.138, 0.5838, 2.3e-3, 5.6e-4), rel=1e-6)
    assert p.Rout == pytest.approx(numpy.full(11, 740.0), rel=1e-9)
    assert p.C == pytest.approx(numpy.full(11, 115e-15), rel=1e-9)
    assert p.Co == pytest.approx(numpy.full(11, 143e-15), rel=1e-9)
    assert p.CP == pytest.approx(numpy.full(11, 568e-15), rel=1e-9)
    assert p.common_low == pytest.approx(numpy.array(COMMON_LOW), rel=1e-12)
    assert p.common_double == pytest.approx(numpy.array(COMMON_DOUBLE), rel=1e-12)
    assert (p.follower_low, p.follower_double) == pytest.approx((FOLLOWER_LOW, FOLLOWER_DOUBLE), rel=1e-12)
    assert (p.follower_slope, p.follower_quadratic, p.follower_cubic) == pytest.approx((0.868, 0.056, -0.2), rel=1e-6)
    assert p.drain_noise == pytest.approx(1.7e-9**2 / abs(p.follower) ** 2, rel=1e-12)
    assert p.gamma == pytest.approx(1.8e-11**2 / (4 * lna.K * 300.15 * 0.0132), rel=1e-6)
    figures = bench.evaluate(p, 27.0)
    assert figures["nf_max_db"] == pytest.approx(2.9, abs=1e-9)
    assert all(math.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("name", ["port.txt", "common.txt", "pair_grid_0.txt", "pair_grid_10.txt", "follower.txt",
                                  "follower_noise.txt", "follower_sweep.txt", "follower_common.txt", "noise.txt"])
def test_simulate_fails_on_a_missing_file(tmp_path, name):
    with pytest.raises(bench.BenchError):
        bench.simulate(SyntheticRun(tmp_path, missing=name), 27.0)


def test_simulate_fails_on_a_garbled_grid(tmp_path):
    run = SyntheticRun(tmp_path)
    pair = run.pair

    def garbled(values):
        log = pair(values)
        path = tmp_path / "pair_grid_3.txt"
        path.write_text(path.read_text().replace("e-04", "e-0x", 1))
        return log
    run.pair = garbled
    with pytest.raises(bench.BenchError):
        bench.simulate(run, 27.0)
