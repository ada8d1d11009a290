"""Small-signal model of the LNA after Ito, Okada and Matsuzawa, "A 0.8-1.8 GHz Wideband Low Noise
Amplifier with Capacitive Feedback", section II, in the paper's half circuit and symbols.

Three things are added to the paper's circuit, because the transistors need them. The drain carries
Co beside Rout, so 1/Rout becomes Yo = 1/Rout + jwCo. The gate is driven through the divider a
(the gate's swing over the opposite source's), so the pair's conductance from its source node is
G = gm (1 + a) + gmb where the paper has 2 gm. The channel's gds sits beside C from drain to
source, where its current of gds (vd - vs) lowers the input conductance by about gds times the
drain gain, so the feedback admittance is Yf = gds + jwC. With Co = 0, a = 1 and gmb = gds = 0
every function below is the paper's equation.
"""

import math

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


def iip3_dbm(gm2, G, C, CP, Yo, a, w, RS=RS, gds=0.0):
    """Input IP3 of the pair, as the available power of each tone at the 100 ohm port.

    The drain current's power series i = gm v + gm1 v^2 / 2 + gm2 v^3 / 6 turns two tones of
    amplitude V at the gate-source into an IM3 current of gm2 V^3 / 8 (3/4 of the cubic term),
    which flows in the channel like its noise. The half circuit takes each from vsrc, the
    half-source's open-circuit amplitude, to the drain. The gm1 term makes only common-mode
    current in the balanced pair, which the cross-coupling cancels at vgs but for (1 - a), so it
    is left out, as are the followers and the drain's own swing.
    """
    Yf = gds + 1j * w * C
    A = 1 / RS + G + Yf + 1j * w * CP
    D = A * (Yo + Yf) - Yf * (G + Yf)
    vgs = (1 + a) * abs(Yo + Yf) / (RS * abs(D))
    fundamental = abs(G + Yf) / (RS * abs(D))
    im3 = abs(1 / RS + 1j * w * CP) / abs(D)
    vsrc_squared = 8 * fundamental / (im3 * abs(gm2) * vgs**3)
    return 10 * math.log10(vsrc_squared / (4 * RS) / 1e-3)
