"""The model's equations: the paper's limits, its closed form, and brute-force nodal solutions."""

import itertools
import math

import numpy
import pytest

from model import lna

RS = 50.0


def nodal(gm, a, gmb, gds, C, CP, Yo, w, excitation):
    """(vs, vd) of the half circuit for a source EMF vsrc behind RS, a current i_ch in the channel
    (drain to source) and a current i_o into the drain, by solving its two node equations."""
    vsrc, i_ch, i_o = excitation
    G = gm * (1 + a) + gmb
    Yf = gds + 1j * w * C
    matrix = numpy.array([[1 / RS + G + Yf + 1j * w * CP, -Yf],
                          [-(G + Yf), Yo + Yf]])
    return numpy.linalg.solve(matrix, numpy.array([vsrc / RS + i_ch, i_o - i_ch]))


GRID = list(itertools.product((5e-15, 36e-15, 150e-15, 400e-15), (300.0, 880.0, 2000.0), (0.8e9, 1.2e9, 1.8e9)))


# the paper's own equations

@pytest.mark.parametrize("C, Rout, f", GRID)
def test_closed_form_equals_eq12_under_the_match(C, Rout, f):
    w = 2 * math.pi * f
    for gamma in (2 / 3, 1.0, 1.5):
        gm, CP = lna.matched(C, Rout, w)
        general = lna.noise_factor(gm, lna.conductance(gm), C, CP, Rout, w, gamma)
        assert lna.noise_factor_matched(C, Rout, w, gamma) == pytest.approx(general, rel=0, abs=1e-9)


def test_closed_form_is_not_the_printed_eq13():
    # the printed gamma term, gamma / (2 + w^2 C^2 RS^2 / u^2), differs from eq. (12) under the match
    C, Rout, w, gamma = 400e-15, 880.0, 2 * math.pi * 1.2e9, 2 / 3
    u = 1 + (w * C * Rout) ** 2
    printed = gamma / (2 + (w * C * RS) ** 2 / u**2)
    derived = gamma / (2 + 2 * (w * C * RS) ** 2 / u**2)
    assert printed != pytest.approx(derived, rel=1e-6)
    assert abs(printed - derived) < 1e-4


def test_noise_factor_without_c_is_the_plain_cross_coupled_stage():
    w = 2 * math.pi * 1.2e9
    expected = 1 + (2 / 3) / 2 + 4 * RS / 880.0
    assert expected == pytest.approx(1.5606, abs=1e-4)
    assert lna.noise_factor_matched(0.0, 880.0, w, 2 / 3) == pytest.approx(expected, abs=1e-12)
    for C in (1e-16, 1e-18, 1e-20):
        gm, CP = lna.matched(C, 880.0, w)
        F = lna.noise_factor(gm, lna.conductance(gm, a=1.0), C, CP, 880.0, w, 2 / 3)
        assert F == pytest.approx(expected, abs=2e-3 * C / 1e-16 + 1e-9)


def test_noise_factor_falls_with_c_as_the_paper_plots():
    w = 2 * math.pi * 1.2e9
    figures = [lna.noise_factor_matched(C, 880.0, w, 2 / 3) for C in (0.0, 36e-15, 100e-15, 400e-15)]
    assert figures == sorted(figures, reverse=True)
    assert 10 * math.log10(figures[-1]) == pytest.approx(1.5, abs=0.3)


@pytest.mark.parametrize("C, Rout, f", GRID)
def test_input_impedance_is_eq6_without_the_additions(C, Rout, f):
    w = 2 * math.pi * f
    for gm, CP in ((0.01, 0.0), (0.02, 300e-15), (0.05, 1e-12)):
        general = lna.input_impedance(lna.conductance(gm), C, CP, lna.output_admittance(Rout, 0.0, w), w)
        assert general == pytest.approx(lna.input_impedance_eq6(gm, C, CP, Rout, w), rel=1e-12)


def test_match_gives_about_rs_where_eqs_8_and_11_hold():
    w = 2 * math.pi * 1.2e9
    gm, CP = lna.matched(36e-15, 880.0, w)
    Zin = lna.input_impedance(lna.conductance(gm), 36e-15, CP, lna.output_admittance(880.0, 0.0, w), w)
    assert abs(Zin - RS) < 0.05 * RS
    assert abs(lna.reflection(Zin)) < 0.03


def test_drain_gain_is_eq14():
    w, gm, C, R = 2 * math.pi * 1.2e9, 0.013, 146e-15, 740.0
    eq14 = (2 * gm + 1j * w * C) * R / (1 + 1j * w * C * R)
    assert lna.drain_gain(lna.conductance(gm), C, 1 / R, w) == pytest.approx(eq14, rel=1e-12)
    assert lna.voltage_gain(lna.conductance(gm), C, 1 / R, w, 0.5) == pytest.approx(eq14 / 2, rel=1e-12)


# the additions against a nodal solution of the half circuit

CASES = [
    # gm, a, gmb, gds, C, CP, Rout, Co, f
    (0.013, 0.88, 0.0022, 0.00066, 115e-15, 580e-15, 740.0, 143e-15, 1.2e9),
    (0.017, 0.84, 0.0025, 0.00075, 97e-15, 550e-15, 620.0, 137e-15, 1.8e9),
    (0.011, 0.60, 0.0, 0.0002, 30e-15, 200e-15, 1500.0, 50e-15, 0.8e9),
]


@pytest.mark.parametrize("gm, a, gmb, gds, C, CP, Rout, Co, f", CASES)
def test_gain_and_impedance_against_nodal(gm, a, gmb, gds, C, CP, Rout, Co, f):
    w = 2 * math.pi * f
    G, Yo = lna.conductance(gm, a, gmb), lna.output_admittance(Rout, Co, w)
    vs, vd = nodal(gm, a, gmb, gds, C, CP, Yo, w, (1.0, 0.0, 0.0))
    assert lna.drain_gain(G, C, Yo, w, gds) == pytest.approx(vd / vs, rel=1e-12)
    Zin = vs / ((1.0 - vs) / RS)
    assert lna.input_impedance(G, C, CP, Yo, w, gds) == pytest.approx(Zin, rel=1e-12)


@pytest.mark.parametrize("gm, a, gmb, gds, C, CP, Rout, Co, f", CASES)
def test_noise_factor_against_nodal(gm, a, gmb, gds, C, CP, Rout, Co, f):
    w, T, gamma = 2 * math.pi * f, 358.15, 1.4
    G, Yo = lna.conductance(gm, a, gmb), lna.output_admittance(Rout, Co, w)
    k = lna.K
    source = abs(nodal(gm, a, gmb, gds, C, CP, Yo, w, (1.0, 0.0, 0.0))[1]) ** 2 * 4 * k * lna.T0 * RS
    channel = abs(nodal(gm, a, gmb, gds, C, CP, Yo, w, (0.0, 1.0, 0.0))[1]) ** 2 * 4 * k * T * gamma * gm
    load = abs(nodal(gm, a, gmb, gds, C, CP, Yo, w, (0.0, 0.0, 1.0))[1]) ** 2 * 4 * k * T / Rout
    expected = 1 + (channel + load) / source
    assert lna.noise_factor(gm, G, C, CP, Rout, w, gamma, T=T, gds=gds) == pytest.approx(expected, rel=1e-10)


def test_noise_factor_rises_with_temperature_as_t_over_t0():
    w = 2 * math.pi * 1.2e9
    cold = lna.noise_factor(0.013, 0.027, 115e-15, 580e-15, 740.0, w, 1.4, T=lna.T0)
    hot = lna.noise_factor(0.013, 0.027, 115e-15, 580e-15, 740.0, w, 1.4, T=2 * lna.T0)
    assert hot - 1 == pytest.approx(2 * (cold - 1), rel=1e-12)


# IIP3

def test_iip3_of_the_plain_matched_stage():
    # C = CP = 0, an ideal divider and G RS = 1: vs = vsrc / 2, vgs = vsrc, and half the IM3
    # current reaches the drain, so vsrc^2 = 16 gm / gm2 and P = vsrc^2 / (4 RS)
    gm, gm2, Rout = 0.01, 0.5, 800.0
    expected = 10 * math.log10(16 * gm / gm2 / (4 * RS) / 1e-3)
    got = lna.iip3_dbm(gm2, lna.conductance(gm), 0.0, 0.0, 1 / Rout, 1.0, 2 * math.pi * 0.8e9)
    assert got == pytest.approx(expected, abs=1e-9)
    assert lna.iip3_dbm(-gm2, lna.conductance(gm), 0.0, 0.0, 1 / Rout, 1.0, 1.0) == pytest.approx(expected, abs=1e-9)
    assert lna.iip3_dbm(2 * gm2, lna.conductance(gm), 0.0, 0.0, 1 / Rout, 1.0, 1.0) == pytest.approx(expected - 3.0103, abs=1e-3)


def two_tone_iip3(gm, gm2, a, Rout, level):
    """IIP3 of the resistive half circuit by a two-tone sweep in time: the source node solved
    point by point with Newton's method, the drain voltage transformed, then extrapolated."""
    samples, first, second = 4096, 200, 201
    t = numpy.arange(samples) / samples
    vsrc = level * (numpy.cos(2 * math.pi * first * t) + numpy.cos(2 * math.pi * second * t))
    current = lambda v: gm * v + gm2 * v**3 / 6
    slope = lambda v: gm + gm2 * v**2 / 2
    vs = vsrc / 2
    for _ in range(50):
        vgs = -(1 + a) * vs
        residual = current(vgs) - (vs - vsrc) / RS
        vs = vs - residual / (-(1 + a) * slope(vgs) - 1 / RS)
    vd = -current(-(1 + a) * vs) * Rout
    spectrum = abs(numpy.fft.rfft(vd)) * 2 / samples
    fundamental, im3 = spectrum[first], spectrum[2 * first - second]
    emf = 2 * level
    power = emf**2 / (8 * 2 * RS)
    return 10 * math.log10(power / 1e-3) + 10 * math.log10(fundamental / im3)


@pytest.mark.parametrize("gm, gm2, a", [(0.013, 0.58, 0.88), (0.017, -1.0, 0.6), (0.0075, 0.3, 1.0)])
def test_iip3_against_a_two_tone_sweep(gm, gm2, a):
    Rout = 740.0
    G = lna.conductance(gm, a)
    model = lna.iip3_dbm(gm2, G, 0.0, 0.0, 1 / Rout, a, 2 * math.pi * 0.8e9)
    assert two_tone_iip3(gm, gm2, a, Rout, 1e-3) == pytest.approx(model, abs=0.1)
