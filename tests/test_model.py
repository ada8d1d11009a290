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


# noise past the drain

@pytest.mark.parametrize("gm, a, gmb, gds, C, CP, Rout, Co, f", CASES)
def test_without_follower_noise_the_model_is_eq12(gm, a, gmb, gds, C, CP, Rout, Co, f):
    w, T, gamma = 2 * math.pi * f, 358.15, 1.4
    G = lna.conductance(gm, a, gmb)
    eq12 = lna.noise_factor(gm, G, C, CP, Rout, w, gamma, T=T, gds=gds)
    assert lna.noise_factor_past_drain(gm, G, C, CP, Rout, Co, w, gamma, 0.0, T=T, gds=gds) == eq12


@pytest.mark.parametrize("gm, a, gmb, gds, C, CP, Rout, Co, f", CASES)
def test_follower_noise_against_nodal(gm, a, gmb, gds, C, CP, Rout, Co, f):
    # a noise voltage in series with the followers' input, referred to the port's 100 ohm EMF
    w, density = 2 * math.pi * f, 4.8e-18
    G, Yo = lna.conductance(gm, a, gmb), lna.output_admittance(Rout, Co, w)
    drain = nodal(gm, a, gmb, gds, C, CP, Yo, w, (1.0, 0.0, 0.0))[1]
    expected = density / abs(drain) ** 2 / (4 * lna.K * lna.T0 * 100)
    got = lna.follower_noise_factor(density, G, C, CP, Yo, w, gds=gds)
    assert got == pytest.approx(expected, rel=1e-12)
    assert lna.port_to_drain(G, C, CP, Yo, w, gds=gds)[1] == pytest.approx(drain, rel=1e-12)
    F = lna.noise_factor_past_drain(gm, G, C, CP, Rout, Co, w, 1.4, density, gds=gds)
    assert F - lna.noise_factor(gm, G, C, CP, Rout, w, 1.4, gds=gds) == pytest.approx(expected, rel=1e-9)
    assert got != pytest.approx(2 * expected, rel=0.1) and got != pytest.approx(expected / 2, rel=0.1)


def test_follower_noise_of_a_unit_drain_gain():
    # C = CP = 0, Co = 0, gds = 0 and G RS = 1 with Rout = 2 RS: vs = vsrc / 2 and vd = vsrc
    w = 2 * math.pi * 1.2e9
    assert abs(lna.port_to_drain(1 / RS, 0.0, 0.0, 1 / (2 * RS), w)[1]) == pytest.approx(1.0, rel=1e-12)
    F = lna.follower_noise_factor(4 * lna.K * lna.T0 * 100, 1 / RS, 0.0, 0.0, 1 / (2 * RS), w)
    assert F == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("density", [None, float("nan"), -1e-18, "4.8e-18x"])
def test_follower_noise_fails_on_a_missing_or_garbled_density(density):
    w = 2 * math.pi * 1.2e9
    with pytest.raises(ValueError):
        lna.follower_noise_factor(density, 0.027, 115e-15, 580e-15, lna.output_admittance(740.0, 143e-15, w), w)


# IIP3 past the drain

def series_of(**terms):
    """Every term of the drain current's series, zero unless named (g210 is d3i / dvgs2 dvds)."""
    series = {powers: 0.0 for powers in lna.TERMS}
    for name, value in terms.items():
        series[tuple(int(digit) for digit in name[1:])] = value
    return series


# extracted core at tt, rounded
PAIR = dict(g100=0.01324, g010=0.000558, g001=0.00228, g200=0.1382, g110=0.0067, g020=-1.43e-5, g101=0.0228,
            g011=0.00097, g002=0.0080, g300=0.584, g210=0.0441, g120=-3.2e-4, g030=-1.4e-6, g201=0.091,
            g111=0.0052, g021=-1.8e-4, g102=0.054, g012=0.0044, g003=0.18)


def pair_current(series, u):
    total = sum(lna.coefficient(series, powers) * numpy.prod([u[j] ** powers[j] for j in range(3)], axis=0) for powers in lna.TERMS)
    slope = [sum(lna.coefficient(series, powers) * powers[j] * numpy.prod([u[k] ** (powers[k] - (k == j)) for k in range(3)], axis=0)
                 for powers in lna.TERMS if powers[j]) for j in range(3)]
    return total, slope


def differential_two_tone(series, a, Rout, common, level, samples=4096, first=200):
    """IIP3 (dBm) of a memoryless differential pair by a two-tone solution in time.

    Each side's current is the series in (vgs, vds, vbs), the gate follows the opposite source by
    a, the drains see Rout, the port is 2 RS across the sources and a load of 1/common on their
    mean stands in for the chokes. The four node voltages are solved sample by sample by Newton's
    method, so the common mode and every product of the series come out by themselves.
    """
    t = numpy.arange(samples) / samples
    vsrc = level * (numpy.cos(2 * math.pi * first * t) + numpy.cos(2 * math.pi * (first + 1) * t))
    x = numpy.zeros((samples, 4))
    x[:, 0], x[:, 1] = vsrc / 2, -vsrc / 2
    for _ in range(40):
        sp, sn, dp, dn = x.T
        ip, slope_p = pair_current(series, (a * sn - sp, dp - sp, -sp))
        i_n, slope_n = pair_current(series, (a * sp - sn, dn - sn, -sn))
        port = (2 * vsrc - (sp - sn)) / (2 * RS)
        mean = (sp + sn) / 2 * common
        residual = numpy.stack([ip + port - mean, i_n - port - mean, ip + dp / Rout, i_n + dn / Rout], axis=1)
        # d(current)/d(sp, sn, dp, dn) of each side
        dip = numpy.stack([-slope_p[0] - slope_p[1] - slope_p[2], a * slope_p[0], slope_p[1], 0 * sp], axis=1)
        din = numpy.stack([a * slope_n[0], -slope_n[0] - slope_n[1] - slope_n[2], 0 * sp, slope_n[1]], axis=1)
        dport = numpy.array([-1, 1, 0, 0]) / (2 * RS)
        dmean = numpy.array([1, 1, 0, 0]) * common / 2
        jacobian = numpy.stack([dip + dport - dmean, din - dport - dmean,
                                dip + numpy.array([0, 0, 1 / Rout, 0]), din + numpy.array([0, 0, 0, 1 / Rout])], axis=1)
        x = x - numpy.linalg.solve(jacobian, residual[..., None])[..., 0]
    spectrum = abs(numpy.fft.rfft(x[:, 2] - x[:, 3]))
    return lna.available_dbm(level * math.sqrt(spectrum[first] / spectrum[first - 1]))


def common_response(series, a, Rout, common):
    """(vgs, vds, vbs) of each side per unit of common channel current, from the same circuit."""
    gm, gds, gmb = series[(1, 0, 0)], series[(0, 1, 0)], series[(0, 0, 1)]
    # unknowns s, d: the channel current j + gm (a - 1) s + gds (d - s) - gmb s leaves through
    # the source's load common * s and comes from the drain's, -d / Rout
    matrix = numpy.array([[gm * (a - 1) - gds - gmb - common, gds], [gm * (a - 1) - gds - gmb, gds + 1 / Rout]])
    s, d = numpy.linalg.solve(matrix, [-1.0, -1.0])
    return numpy.array([(a - 1) * s, d - s, -s])


def model_pair(series, a, Rout, common):
    G = lna.conductance(series[(1, 0, 0)], a, series[(0, 0, 1)])
    Z = common_response(series, a, Rout, common)
    return lna.available_dbm(lna.pair_intercept(series, G, 0.0, 0.0, 1 / Rout, a, 1.0, Z, Z, gds=series[(0, 1, 0)]))


@pytest.mark.parametrize("a, Rout, common", [(0.88, 740.0, 1 / 300), (0.6, 1500.0, 1 / 30), (1.0, 400.0, 1e-6)])
def test_pair_intercept_against_a_two_tone_solution(a, Rout, common):
    series = series_of(**PAIR)
    model = model_pair(series, a, Rout, common)
    assert differential_two_tone(series, a, Rout, common, 1e-3) == pytest.approx(model, abs=0.02)


@pytest.mark.parametrize("term", ["g210", "g110", "g201", "g101", "g300"])
def test_pair_intercept_catches_a_doubled_or_swapped_term(term):
    a, Rout, common = 0.88, 740.0, 1 / 300
    truth = differential_two_tone(series_of(**PAIR), a, Rout, common, 1e-3)
    for factor in (2.0, -1.0):
        wrong = series_of(**dict(PAIR, **{term: factor * PAIR[term]}))
        assert abs(model_pair(wrong, a, Rout, common) - truth) > 0.3


def test_pair_intercept_without_the_drain_terms_is_the_present_iip3():
    # only the vgs terms, no common-mode response and ideal followers
    w = 2 * math.pi * 0.8e9
    for gm, gm1, gm2, a, gmb, gds, C, CP, Rout, Co in [(0.0132, 0.138, 0.584, 0.88, 0.00225, 0.00066, 115e-15, 568e-15, 740.0, 143e-15),
                                                       (0.017, -0.1, -1.0, 0.6, 0.0, 0.0002, 30e-15, 200e-15, 1500.0, 50e-15)]:
        G, Yo = lna.conductance(gm, a, gmb), lna.output_admittance(Rout, Co, w)
        series = series_of(g100=gm, g200=gm1, g300=gm2)
        present = lna.iip3_dbm(gm2, G, C, CP, Yo, a, w, gds=gds)
        assert lna.iip3_past_drain_dbm(series, G, C, CP, Yo, a, w, math.inf, gds=gds) == pytest.approx(present, abs=1e-12)
        follower = lna.follower_intercept(0.87, 0.0, 0.79)
        assert lna.iip3_past_drain_dbm(series, G, C, CP, Yo, a, w, follower, gds=gds) == pytest.approx(present, abs=1e-12)


def test_cubic_current_against_a_sampled_polynomial():
    # complex phasors of (vgs, vds, vbs) through every cubic term, against the product in time
    u = numpy.array([0.3 - 0.2j, -1.1 + 0.7j, 0.4 + 0.1j])
    samples, first = 256, 20
    t = numpy.arange(samples) / samples
    wave = [(u[j] * (numpy.exp(2j * math.pi * first * t) + numpy.exp(2j * math.pi * (first + 1) * t))).real for j in range(3)]
    for powers in lna.TERMS:
        if sum(powers) == 3:
            series = {term: 0.0 for term in lna.TERMS}
            series[powers] = 6.0
            product = lna.coefficient(series, powers) * numpy.prod([wave[j] ** powers[j] for j in range(3)], axis=0)
            im3 = 2 * numpy.fft.fft(product)[first - 1] / samples
            assert lna.cubic_current(series, u) == pytest.approx(im3, rel=1e-9)


def test_mixing_current_against_a_sampled_polynomial():
    # the quadratic terms, their common-mode voltages and the mixing back, in time
    u = numpy.array([0.3 - 0.2j, -1.1 + 0.7j, 0.4 + 0.1j])
    low, double = numpy.array([2 - 1j, -30 + 4j, 5j]), numpy.array([-1 + 3j, 8 - 20j, -6 + 2j])
    series = series_of(g200=0.14, g110=0.0067, g020=-1.4e-5, g101=0.023, g011=0.001, g002=0.008)
    samples, first = 256, 20
    t = numpy.arange(samples) / samples
    tone = numpy.exp(2j * math.pi * first * t) + numpy.exp(2j * math.pi * (first + 1) * t)
    wave = numpy.array([(u[j] * tone).real for j in range(3)])
    Q = lna.quadratic_form(series)
    second = numpy.einsum("it,ij,jt->t", wave, Q, wave)
    spectrum = numpy.fft.fft(second) / samples
    # the spacing's and twice the first tone's components, each as a common-mode voltage in time
    spacing = 2 * spectrum[1] * numpy.exp(2j * math.pi * t)
    doubled = 2 * spectrum[2 * first] * numpy.exp(2j * math.pi * 2 * first * t)
    common = (low[:, None] * spacing).real + (double[:, None] * doubled).real
    mixed = 2 * numpy.einsum("it,ij,jt->t", wave, Q, common)
    im3 = 2 * numpy.fft.fft(mixed)[first - 1] / samples
    assert lna.mixing_current(series, u, low, double) == pytest.approx(im3, rel=1e-9)


def cubic_two_tone(stages, level=1e-3, samples=4096, first=200):
    """IIP3 amplitude of memoryless stages y = b1 x + b3 x^3 in a row, by FFT."""
    t = numpy.arange(samples) / samples
    signal = level * (numpy.cos(2 * math.pi * first * t) + numpy.cos(2 * math.pi * (first + 1) * t))
    for slope, cubic in stages:
        signal = slope * signal + cubic * signal * signal * signal
    spectrum = abs(numpy.fft.rfft(signal))
    return level * math.sqrt(spectrum[first] / spectrum[first - 1])


@pytest.mark.parametrize("slope, cubic, gain", [(0.87, -0.2, 0.79), (0.87, -0.05, 0.5), (1.2, 0.4, 1.0)])
def test_follower_intercept_of_a_cubic(slope, cubic, gain):
    # at the gate by FFT, then to the output through b1 and back to the drain through Af
    expected = cubic_two_tone([(slope, cubic)]) * abs(slope) / gain
    assert lna.follower_intercept(slope, cubic, gain) == pytest.approx(expected, rel=1e-4)
    assert lna.follower_intercept(slope, 2 * cubic, gain) == pytest.approx(expected / math.sqrt(2), rel=1e-4)
    assert lna.follower_intercept(slope, 0.0, gain) == math.inf


def test_cascade_of_two_cubic_stages():
    first, second = (6.0, -150.0), (0.87, -0.2)
    alone = [cubic_two_tone([first]), cubic_two_tone([second]) / first[0]]
    assert lna.cascade(*alone) == pytest.approx(cubic_two_tone([first, second]), rel=1e-3)
    assert lna.cascade(*alone[::-1]) == lna.cascade(*alone)
    assert lna.cascade(alone[0], math.inf) == pytest.approx(alone[0], rel=1e-12)
    assert lna.cascade(math.inf, alone[1]) == pytest.approx(alone[1], rel=1e-12)


@pytest.mark.parametrize("amplitudes", [(), (0.3, 0.0), (0.3, -0.2), (0.3, float("nan")), (None,)])
def test_cascade_fails_on_a_missing_or_garbled_intercept(amplitudes):
    with pytest.raises((ValueError, TypeError)):
        lna.cascade(*amplitudes)


def test_pair_intercept_fails_on_a_missing_or_garbled_term():
    w = 2 * math.pi * 0.8e9
    arguments = (0.027, 115e-15, 568e-15, lna.output_admittance(740.0, 143e-15, w), 0.88, w)
    series = series_of(**PAIR)
    assert math.isfinite(lna.pair_intercept(series, *arguments))
    missing = dict(series)
    del missing[(2, 1, 0)]
    for wrong in (missing, {**series, (1, 1, 0): float("nan")}, {**series, (3, 0, 0): None}, {**series, (1, 2, 0): "x"}):
        with pytest.raises(ValueError):
            lna.pair_intercept(wrong, *arguments)
    with pytest.raises(ValueError):
        lna.pair_intercept(series, *arguments, common_low=(0, float("inf"), 0))
    with pytest.raises(ValueError):
        lna.follower_intercept(0.87, float("nan"), 0.79)


def test_follower_mixing_against_a_sampled_follower():
    # the pair's common-mode drain swing and its differential one through b2 v^2, in time
    w = 2 * math.pi * 0.8e9
    stage = dict(G=0.027, C=115e-15, CP=568e-15, Yo=lna.output_admittance(740.0, 143e-15, w), a=0.88, w=w, gds=0.00056)
    series = series_of(**PAIR)
    low, double = numpy.array([-5.7 + 0.4j, -479 + 2j, -6.8 - 4.6j]), numpy.array([-4 + 2.6j, -256 + 164j, -195 + 161j])
    slope, quadratic, gain, follower_low, follower_double = 0.868, 0.056, 0.78 - 0.03j, 0.30 + 0.375j, 0.77 - 0.07j
    u = lna.swing(**stage)
    drain = lna.port_to_drain(**{name: value for name, value in stage.items() if name != "a"})[1]
    Q = lna.quadratic_form(series)

    samples, first, level = 512, 20, 1e-3
    t = numpy.arange(samples) / samples
    tone = level * (numpy.exp(2j * math.pi * first * t) + numpy.exp(2j * math.pi * (first + 1) * t))
    wave = numpy.array([(u[j] * tone).real for j in range(3)])
    spectrum = numpy.fft.fft(numpy.einsum("it,ij,jt->t", wave, Q, wave)) / samples
    # each common-mode component through the drain's response, then the followers' gain over b1
    drain_common = lambda Z, k: 2 * spectrum[k] * (Z[1] - Z[2]) * numpy.exp(2j * math.pi * k * t)
    gate = ((gain * drain * tone).real + (follower_low * drain_common(low, 1)).real
            + (follower_double * drain_common(double, 2 * first)).real) / slope
    output = numpy.fft.fft(slope * gate + quadratic * gate * gate) * 2 / samples
    expected = level * math.sqrt(abs(output[first]) / abs(output[first - 1]))
    got = lna.follower_mixing_intercept(series, common_low=low, common_double=double, slope=slope, quadratic=quadratic,
                                        gain=gain, follower_low=follower_low, follower_double=follower_double, **stage)
    assert got == pytest.approx(expected, rel=1e-5)
    twice = lna.follower_mixing_intercept(series, common_low=low, common_double=double, slope=slope, quadratic=2 * quadratic,
                                          gain=gain, follower_low=follower_low, follower_double=follower_double, **stage)
    assert twice == pytest.approx(expected / math.sqrt(2), rel=1e-5)
    swapped = lna.follower_mixing_intercept(series, common_low=low, common_double=double, slope=slope, quadratic=quadratic,
                                            gain=gain, follower_low=-follower_low, follower_double=follower_double, **stage)
    assert abs(math.log10(swapped / expected)) > 0.01
    flat = lna.follower_mixing_intercept(series, common_low=low, common_double=double, slope=slope, quadratic=0.0,
                                         gain=gain, follower_low=follower_low, follower_double=follower_double, **stage)
    assert flat == math.inf


def test_mixing_adds_to_the_cascade():
    w = 2 * math.pi * 0.8e9
    stage = dict(G=0.027, C=115e-15, CP=568e-15, Yo=lna.output_admittance(740.0, 143e-15, w), a=0.88, w=w, gds=0.00056)
    series = series_of(**PAIR)
    pair = lna.pair_intercept(series, **stage)
    drain = abs(lna.port_to_drain(**{name: value for name, value in stage.items() if name != "a"})[1])
    follower = 2.6
    without = lna.iip3_past_drain_dbm(series, follower=follower, **stage)
    assert without == pytest.approx(lna.available_dbm(lna.cascade(pair, follower / drain)), abs=1e-12)
    assert lna.iip3_past_drain_dbm(series, follower=follower, mixing=math.inf, **stage) == without
    mixing = 0.8
    assert lna.iip3_past_drain_dbm(series, follower=follower, mixing=mixing, **stage) == pytest.approx(
        lna.available_dbm(lna.cascade(pair, follower / drain, mixing)), abs=1e-12)
