"""Small-signal model of the LNA after Ito, Okada and Matsuzawa, "A 0.8-1.8 GHz Wideband Low Noise
Amplifier with Capacitive Feedback", section III, in the paper's half circuit and symbols.

Three things are added to the paper's circuit, because the transistors need them. The drain carries
Co beside Rout, so 1/Rout becomes Yo = 1/Rout + jwCo. The gate is driven through the divider a
(the gate's swing over the opposite source's), so the pair's conductance from its source node is
G = gm (1 + a) + gmb where the paper has 2 gm. The channel's gds sits beside C from drain to
source, where its current of gds (vd - vs) lowers the input conductance by about gds times the
drain gain, so the feedback admittance is Yf = gds + jwC. With Co = 0, a = 1 and gmb = gds = 0
every function below is the paper's equation.

The paper stops at the drain. The followers' noise and their third-order distortion are carried
on past it here, and the pair's own distortion takes the drain's and the body's swing into account
(see noise_factor_past_drain and iip3_past_drain_dbm).
"""

import math
from itertools import product

import numpy

RS = 50.0
K = 1.380649e-23
T0 = 290.0


def conductance(gm, a=1.0, gmb=0.0):
    """G: the gate moves by -a vs, so vgs = -(1 + a) vs, and the body adds gmb."""
    return gm * (1 + a) + gmb


def output_admittance(Rout, Co, w):
    return 1 / Rout + 1j * w * Co


def input_impedance(G, C, CP, Yo, w, gds=0.0):
    """Eq. (6): Zin = (Yo + Yf) / ((G + jwCP)(Yo + Yf) + Yf (Yo - G)), Yf = gds + jwC."""
    Yf = gds + 1j * w * C
    return (Yo + Yf) / ((G + 1j * w * CP) * (Yo + Yf) + Yf * (Yo - G))


def input_impedance_eq6(gm, C, CP, Rout, w):
    """Eq. (6) as printed, with Ct = C + CP (eq. 7)."""
    Ct = C + CP
    numerator = 2 * gm + w**2 * C**2 * Rout + 1j * w * (2 * C * gm * Rout - w**2 * C**2 * CP * Rout**2 - Ct)
    return numerator / ((2 * gm - w**2 * C * CP * Rout) ** 2 + w**2 * Ct**2)


def reflection(Zin, RS=RS):
    return (Zin - RS) / (Zin + RS)


def drain_gain(G, C, Yo, w, gds=0.0):
    """Eq. (14), drain over source: (G + Yf) / (Yo + Yf)."""
    Yf = gds + 1j * w * C
    return (G + Yf) / (Yo + Yf)


def voltage_gain(G, C, Yo, w, follower, gds=0.0):
    """Source to mixer load: eq. (14) times the follower's gain into the mixer."""
    return drain_gain(G, C, Yo, w, gds) * follower


def noise_factor(gm, G, C, CP, Rout, w, gamma, RS=RS, T=T0, gds=0.0):
    """Eq. (12) with G + gds in place of 2 gm, the channel noise 4kT gamma gm at the device
    temperature T, and Rout's noise 4kT / Rout.

    Yo drops out: the source's, the channel's and Rout's noise all reach the drain through the
    same determinant, so Co moves F only through the match.
    """
    Gf = G + gds
    denominator = Gf**2 + w**2 * C**2
    channel = gamma * gm * (1 + w**2 * CP**2 * RS**2) / (RS * denominator)
    load = ((1 + Gf * RS) ** 2 + w**2 * (C + CP) ** 2 * RS**2) / (RS * Rout * denominator)
    return 1 + (T / T0) * (channel + load)


def matched(C, Rout, w, RS=RS):
    """(gm, CP) of the match: eq. (10) sets 2 gm = (1 + w^2 C^2 Rout^2) / RS, and eq. (9) then gives
    CP = 2 C gm Rout / (1 + w^2 C^2 Rout^2) = C Rout / RS."""
    gm = (1 + w**2 * C**2 * Rout**2) / (2 * RS)
    CP = 2 * C * gm * Rout / (1 + w**2 * C**2 * Rout**2)
    return gm, CP


def noise_factor_matched(C, Rout, w, gamma, RS=RS):
    """Eq. (12) under eqs. (9) and (10), derived afresh.

    The channel term is gamma / (2 + 2 w^2 C^2 RS^2 / u^2) with u = 1 + w^2 C^2 Rout^2; the
    printed eq. (13) has w^2 C^2 RS^2 / u^2 there, which differs by under 1e-4 at the paper's values.
    The Rout term is the paper's.
    """
    u = 1 + w**2 * C**2 * Rout**2
    channel = gamma / (2 + 2 * w**2 * C**2 * RS**2 / u**2)
    load = RS * ((1 + u) ** 2 + w**2 * C**2 * (RS + Rout) ** 2) / (Rout * (u**2 + w**2 * C**2 * RS**2))
    return 1 + channel + load


def finite(**values):
    """Raises ValueError on a parameter that is missing (None) or not a finite number."""
    for name, value in values.items():
        if value is None or not numpy.all(numpy.isfinite(numpy.asarray(value, dtype=complex))):
            raise ValueError(f"the model's {name} is {value}")


def determinant(G, C, CP, Yo, w, RS=RS, gds=0.0):
    Yf = gds + 1j * w * C
    return (1 / RS + G + Yf + 1j * w * CP) * (Yo + Yf) - Yf * (G + Yf)


def port_to_drain(G, C, CP, Yo, w, RS=RS, gds=0.0):
    """(vs, vd) for a unit EMF of the half source, from the half circuit's node equations.

    (1/RS + G + Yf + jwCP) vs - Yf vd = vsrc / RS and -(G + Yf) vs + (Yo + Yf) vd = 0 give
    vs = (Yo + Yf) / (RS D) and vd = (G + Yf) / (RS D), with the determinant
    D = (1/RS + G + Yf + jwCP)(Yo + Yf) - Yf (G + Yf).
    """
    Yf = gds + 1j * w * C
    D = determinant(G, C, CP, Yo, w, RS, gds)
    return (Yo + Yf) / (RS * D), (G + Yf) / (RS * D)


def follower_noise_factor(drain_noise, G, C, CP, Yo, w, RS=RS, gds=0.0):
    """The followers' and their sinks' part of F, referred through the model's own drain gain.

        F_sf = vnd^2 / (4 k T0 (2 RS) |Ad|^2),   Ad = vd / vsrc = (G + Yf) / (RS D)

    vnd^2 is the differential noise density that lna_sf puts out into the mixer with its drains
    held, divided by its own gain squared, so it stands at the drain like a voltage in series with
    the followers' input. It is simulated at the die temperature. Ad is the half circuit's gain
    from the half source's EMF to the drain, which is also the differential gain from the port's
    EMF to the drains, and the port's source is 2 RS.
    """
    finite(drain_noise=drain_noise, G=G, C=C, CP=CP, Yo=Yo, w=w, gds=gds)
    if numpy.any(numpy.asarray(drain_noise) < 0):
        raise ValueError(f"the drain's noise density is negative ({drain_noise})")
    drain = port_to_drain(G, C, CP, Yo, w, RS, gds)[1]
    return drain_noise / (4 * K * T0 * 2 * RS * abs(drain) ** 2)


def noise_factor_past_drain(gm, G, C, CP, Rout, Co, w, gamma, drain_noise, RS=RS, T=T0, gds=0.0):
    """F = F(12) + F_sf: eq. (12) of the pair and its loads, plus the followers and their sinks.

    For example, a drain gain |Ad| of 4.3 and vnd of 2.2 nV/rtHz give F_sf = 4.9e-18 / (1.6e-18 x 18.5),
    about 0.17, which is what the followers add at 1.8 GHz to the 0.76 of eq. (12) at tt.
    """
    Yo = output_admittance(Rout, Co, w)
    return (noise_factor(gm, G, C, CP, Rout, w, gamma, RS, T, gds)
            + follower_noise_factor(drain_noise, G, C, CP, Yo, w, RS, gds))


def iip3_dbm(gm2, G, C, CP, Yo, a, w, RS=RS, gds=0.0):
    """Input IP3 of the pair, as the available power of each tone at the 100 ohm port.

    The drain current's power series i = gm v + gm1 v^2 / 2 + gm2 v^3 / 6 turns two tones of
    amplitude V at the gate-source into an IM3 current of gm2 V^3 / 8 (3/4 of the cubic term),
    which flows in the channel like its noise. The half circuit takes each from vsrc, the
    half-source's open-circuit amplitude, to the drain. The gm1 term makes only common-mode
    current in the balanced pair, so it is left out here, as are the followers and the drain's own
    swing. iip3_past_drain_dbm carries all three.
    """
    Yf = gds + 1j * w * C
    A = 1 / RS + G + Yf + 1j * w * CP
    D = A * (Yo + Yf) - Yf * (G + Yf)
    vgs = (1 + a) * abs(Yo + Yf) / (RS * abs(D))
    fundamental = abs(G + Yf) / (RS * abs(D))
    im3 = abs(1 / RS + 1j * w * CP) / abs(D)
    vsrc_squared = 8 * fundamental / (im3 * abs(gm2) * vgs**3)
    return 10 * math.log10(vsrc_squared / (4 * RS) / 1e-3)


# IIP3 past the drain
#
# The pair's drain current is a power series in u = (vgs, vds, vbs) about the operating point,
# keyed by the powers of each: series[(m, n, p)] = d^(m+n+p) i / dvgs^m dvds^n dvbs^p, with every
# term up to the third order. Its term c u^k of degree 3, c = series[k] / (m! n! p!), turns two
# tones of equal phasor u into an IM3 current at 2 w1 - w2 of (c/4) sum_j k_j conj(u_j) u^k / u_j:
# one of the three factors takes the lower tone's conjugate. With u = vgs alone this is the
# (3/4) gm2 V^3 / 6 of iip3_dbm.
#
# The quadratic terms, i2 = u^T Q u, make the same current in both channels, so it is common mode.
# It flows at w1 - w2 (u^H Q u) and at 2 w1 (u^T Q u / 2), and moves both sides' u by Z i2, where
# Z is the amplifier's common-mode response per unit of channel current at that frequency. The
# response is measured at the spacing w2 - w1, so w1 - w2 takes its conjugate. The drains swing
# there through RL, and at 2 w1 the sources swing on the chokes, so neither is small. Q mixes them
# back with the differential u into an IM3 current of
# u^T Q conj(Z_low) i_low + u^H Q Z_double i_double.
#
# Both currents flow in the channel, as its noise does, and reach the drain through
# -(1/RS + jwCP) / D. The pair's intercept is the EMF of the half source at which that equals the
# fundamental at the drain.

TERMS = [powers for powers in product(range(4), repeat=3) if 1 <= sum(powers) <= 3]


def coefficient(series, powers):
    return series[powers] / math.prod(math.factorial(power) for power in powers)


def check_series(series):
    missing = [powers for powers in TERMS if powers not in series]
    if missing:
        raise ValueError(f"the drain current's series has no term {missing[0]}")
    finite(**{f"series term {powers}": series[powers] for powers in TERMS})


def swing(G, C, CP, Yo, a, w, RS=RS, gds=0.0):
    """u = (vgs, vds, vbs) of the pair for a unit EMF of the half source. The gate moves by -a vs
    and the body stays on vss."""
    vs, vd = port_to_drain(G, C, CP, Yo, w, RS, gds)
    return numpy.array([-(1 + a) * vs, vd - vs, -vs])


def cubic_current(series, u):
    total = 0
    for powers in TERMS:
        if sum(powers) == 3:
            for j in range(3):
                if powers[j]:
                    rest = [power - (index == j) for index, power in enumerate(powers)]
                    total += coefficient(series, powers) * powers[j] * numpy.conj(u[j]) * math.prod(u ** numpy.array(rest))
    return total / 4


def quadratic_form(series):
    Q = numpy.zeros((3, 3))
    for powers in TERMS:
        if sum(powers) == 2:
            j, k = [index for index in range(3) for _ in range(powers[index])]
            Q[j, k] = Q[k, j] = coefficient(series, powers) / (1 if j == k else 2)
    return Q


def mixing_current(series, u, common_low, common_double):
    Q = quadratic_form(series)
    low = numpy.conj(common_low) * (numpy.conj(u) @ Q @ u)
    double = numpy.asarray(common_double) * (u @ Q @ u / 2)
    return u @ Q @ low + numpy.conj(u) @ Q @ double


def pair_intercept(series, G, C, CP, Yo, a, w, common_low=(0, 0, 0), common_double=(0, 0, 0), RS=RS, gds=0.0):
    """EMF amplitude of the half source at the pair's IP3, taken at its drain."""
    check_series(series)
    finite(G=G, C=C, CP=CP, Yo=Yo, a=a, w=w, gds=gds, common_low=common_low, common_double=common_double)
    u = swing(G, C, CP, Yo, a, w, RS, gds)
    im3 = cubic_current(series, u) + mixing_current(series, u, common_low, common_double)
    drain_im3 = abs(im3 * (1 / RS + 1j * w * CP) / determinant(G, C, CP, Yo, w, RS, gds))
    fundamental = abs(port_to_drain(G, C, CP, Yo, w, RS, gds)[1])
    return math.inf if drain_im3 == 0 else math.sqrt(fundamental / drain_im3)


def follower_intercept(slope, cubic, gain):
    """Amplitude at one follower's drain at its own IP3.

    The follower's transfer from its gate, v_out = b1 v + b3 v^3 + ..., puts its output at IP3 at
    |b1| sqrt(4 |b1| / (3 |b3|)), and the followers' gain Af from the drain takes it back there.
    """
    finite(slope=slope, cubic=cubic, gain=gain)
    if slope == 0 or gain == 0:
        raise ValueError("a follower without gain has no intercept")
    if cubic == 0:
        return math.inf
    return abs(slope) * math.sqrt(4 * abs(slope) / (3 * abs(cubic))) / abs(gain)


def follower_mixing_intercept(series, G, C, CP, Yo, a, w, common_low, common_double, slope, quadratic, gain,
                              follower_low, follower_double, RS=RS, gds=0.0):
    """EMF amplitude of the half source at which the followers' quadratic term, mixing the pair's
    common-mode drain swing into the differential one, makes an IM3 equal to the fundamental.

    The pair's common-mode current (see mixing_current) moves both drains by (vds - vbs) of Z i2.
    The followers take that to their gates through their own common-mode gain over b1 (follower_low
    at the spacing, where the coupling capacitors cut it, and follower_double), and the
    differential swing through Af / b1. The quadratic term b2 v^2 turns the two into an IM3 at the
    output of b2 (vg conj(vg_low) + conj(vg) vg_double), beside the fundamental Af vd.
    """
    check_series(series)
    finite(common_low=common_low, common_double=common_double, slope=slope, quadratic=quadratic, gain=gain,
           follower_low=follower_low, follower_double=follower_double)
    if slope == 0 or gain == 0:
        raise ValueError("a follower without gain has no intercept")
    u = swing(G, C, CP, Yo, a, w, RS, gds)
    drain = port_to_drain(G, C, CP, Yo, w, RS, gds)[1]
    Q = quadratic_form(series)
    drain_low = (common_low[1] - common_low[2]) * (numpy.conj(u) @ Q @ u)
    drain_double = (common_double[1] - common_double[2]) * (u @ Q @ u / 2)
    gate = gain * drain / slope
    gate_low = numpy.conj(follower_low * drain_low) / slope
    gate_double = follower_double * drain_double / slope
    im3 = abs(quadratic * (gate * gate_low + numpy.conj(gate) * gate_double))
    return math.inf if im3 == 0 else math.sqrt(abs(gain * drain) / im3)


def cascade(*amplitudes):
    """1 / A^2 = sum of 1 / Ai^2, each stage's intercept referred to the same point. The stages'
    IM3 are taken to add in phase, which is the worst case."""
    if not amplitudes or any(not amplitude > 0 for amplitude in amplitudes):
        raise ValueError(f"an intercept must be positive ({amplitudes})")
    total = sum(1 / amplitude**2 for amplitude in amplitudes)
    return math.inf if total == 0 else 1 / math.sqrt(total)


def available_dbm(amplitude, RS=RS):
    """Power of each tone available from the port when the half source's EMF has this amplitude."""
    return 10 * math.log10(amplitude**2 / (4 * RS) / 1e-3)


def iip3_past_drain_dbm(series, G, C, CP, Yo, a, w, follower, common_low=(0, 0, 0), common_double=(0, 0, 0),
                        mixing=math.inf, RS=RS, gds=0.0):
    """Input IP3 of the pair and the followers, in dBm at the port.

        1 / A^2 = 1 / Ap^2 + |Ad|^2 / Af^2 + 1 / Am^2

    Ap is the pair's intercept (pair_intercept), Af the followers' at their drains
    (follower_intercept), Ad = vd / vsrc the model's own drain gain, so Af / |Ad| is the
    followers' intercept referred to the half source, and Am the followers' mixing of the pair's
    common mode (follower_mixing_intercept). With only the vgs terms, no common mode and ideal
    followers this is iip3_dbm.
    """
    pair = pair_intercept(series, G, C, CP, Yo, a, w, common_low, common_double, RS, gds)
    drain = port_to_drain(G, C, CP, Yo, w, RS, gds)[1]
    return available_dbm(cascade(pair, follower / abs(drain), mixing), RS)
