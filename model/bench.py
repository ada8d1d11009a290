"""The model bench: the blocks simulated at the corner, the model's parameters, and its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy

from measure import waveform
from measure.waveform import MeasureError, column, read
from model import lna

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
GATE_SPAN, GATE_STEP = 0.06, 0.01
DRAIN_SPAN, DRAIN_STEP = 0.2, 0.05
SOURCE_SPAN, SOURCE_LEVELS = 0.15, 11
FIT_DEGREE = 5
GAIN_FREQUENCY = 1.2e9
IIP3_FREQUENCY = 0.8e9
BAND = (0.8e9, 1.8e9)
KELVIN = 273.15

# The two-tone bench's spacing, so that its IIP3 and the model's are taken alike
TONE_SPACING = 4e6


class BenchError(Exception):
    pass


# reading what ngspice printed

def printed(text, names):
    """{name: value} of the "name = value" lines that ngspice printed; every name must be there once."""
    try:
        return {name: waveform.printed(text, name) for name in names}
    except MeasureError as error:
        raise BenchError(str(error)) from None


def table(path, *names):
    """(scale, [columns]) of a wrdata file, each as a numpy array."""
    try:
        columns = read(path)
        return numpy.array(next(iter(columns.values()))), [numpy.array(column(columns, name)) for name in names]
    except MeasureError as error:
        raise BenchError(str(error)) from None


def at(scale, values, point):
    """The value at one point of the scale, which must be on the grid."""
    index = int(numpy.argmin(abs(scale - point)))
    if abs(scale[index] - point) > 1e-6 * point:
        raise BenchError(f"{point:g} is not a point of the sweep")
    return values[index]


# derivatives of the drain current

def derivatives(voltage, current, centre, degree=FIT_DEGREE):
    """(current, first, second and third derivative) at centre, from a least-squares polynomial.

    The sweep must hold the centre and twice as many points as the polynomial has terms.
    """
    voltage, current = numpy.asarray(voltage, float), numpy.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < 2 * (degree + 1):
        raise BenchError(f"{voltage.size} points for a polynomial of degree {degree}")
    if not voltage.min() < centre < voltage.max():
        raise BenchError(f"the sweep {voltage.min():g} to {voltage.max():g} V does not hold {centre:g} V")
    coefficients = numpy.polynomial.polynomial.polyfit(voltage - centre, current, degree)
    return tuple(coefficients[k] * math.factorial(k) for k in range(4))


def derivatives_grid(points, current, centre, degree=FIT_DEGREE):
    """{powers: derivative} at centre up to the third order, from a least-squares polynomial of the
    given total degree in every coordinate of the points (one row a point).

    The points must lie on both sides of the centre in every coordinate and number at least twice
    the polynomial's terms.
    """
    points, current = numpy.asarray(points, float), numpy.asarray(current, float)
    if points.ndim != 2 or current.shape != points.shape[:1]:
        raise BenchError(f"{current.size} currents for points of the shape {points.shape}")
    if not (numpy.all(numpy.isfinite(points)) and numpy.all(numpy.isfinite(current))):
        raise BenchError("the grid holds a value that is not finite")
    terms = [powers for powers in product(range(degree + 1), repeat=points.shape[1]) if sum(powers) <= degree]
    if len(points) < 2 * len(terms):
        raise BenchError(f"{len(points)} points for a polynomial of {len(terms)} terms")
    offset = points - numpy.asarray(centre, float)
    if not (numpy.all(offset.min(axis=0) < 0) and numpy.all(offset.max(axis=0) > 0)):
        raise BenchError(f"the grid does not surround {centre}")

    # scaled to the grid's reach, so that every column of the fit is of order one
    reach = abs(offset).max(axis=0)
    matrix = numpy.column_stack([numpy.prod((offset / reach) ** numpy.array(powers), axis=1) for powers in terms])
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(terms):
        raise BenchError("the grid does not fix every term of the polynomial")
    return {powers: coefficients[k] * math.prod(math.factorial(power) for power in powers) / numpy.prod(reach ** numpy.array(powers))
            for k, powers in enumerate(terms) if sum(powers) <= 3}


# the run folder

def substitute(text, values):
    """Fills each @name@ with its number, or with its numbers in a row."""
    for name, value in values.items():
        words = " ".join(f"{number:.6g}" for number in value) if isinstance(value, (list, tuple)) else f"{value:.6g}"
        text = text.replace(f"@{name}@", words)
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"no value for {', '.join(sorted(set(left)))}")
    return text


def subcircuit(path, name):
    """The lines of .subckt NAME in a netlist file, from its .subckt line to its .ends."""
    text = Path(path).read_text()
    block = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}\b", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"{path} holds no subckt {name}")
    return block[1].split(), block[2]


def lna_body(netlist=ROOT / "netlist"):
    """The lines of subckt lna with the trim at code 100, en high through 1 kohm and vss on ground."""
    ports, body = subcircuit(Path(netlist) / "lna.spice", "lna")
    if ports != ["inp", "inn", "outp", "outn", "trim2", "trim1", "trim0", "en", "vdd", "vss"]:
        raise BenchError(f"subckt lna has the ports {' '.join(ports)}")
    nodes = {"trim2": "vdd", "trim1": "0", "trim0": "0", "vss": "0"}
    lines = [" ".join(nodes.get(word, word) for word in line.split()) for line in body.splitlines()]
    lines.append("Ren vdd en 1k")
    return "\n".join(line for line in lines if line and not line.startswith("*")) + "\n"


@dataclass
class Run:
    folder: Path
    header: str
    cells: str
    netlist: Path = ROOT / "netlist"

    def deck(self, name, values=None):
        """Runs model/NAME.sp with the corner's header and cells; returns its log."""
        template = (HERE / f"{name}.sp").read_text()
        title, body = template.split("\n", 1)
        includes = [self.header, self.cells, self.netlist / "lna_parasitics.spice", ROOT / "bench/board.spice"]

        # A configuration that lists the core's children in place of lna_core (the design-point
        # sweep's) gets lna_core from the netlist folder.
        if not re.search(r"^\.subckt lna_core ", Path(self.cells).read_text(), re.M | re.I):
            ports, core = subcircuit(self.netlist / "lna_core.spice", "lna_core")
            (self.folder / "lna_core.spice").write_text(f".subckt lna_core {' '.join(ports)}\n{core}.ends lna_core\n")
            includes.append(self.folder / "lna_core.spice")
        if name in ("amplifier", "noise"):
            (self.folder / "lna_body.spice").write_text(lna_body(self.netlist))
            includes.append(self.folder / "lna_body.spice")
        deck = [title] + [f".include {path}" for path in includes] + [substitute(body, values or {})]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"Error|failed!", log):
            raise BenchError(f"ngspice failed on {name}.sp (see {self.folder / (name + '.log')})")
        return log


# the blocks

@dataclass
class Parameters:
    frequency: numpy.ndarray
    gm: float
    gm1: float
    gm2: float
    gmb: float
    gds_dc: float
    gamma: float
    load: float
    divider: numpy.ndarray
    gds: numpy.ndarray
    C: numpy.ndarray
    Rout: numpy.ndarray
    Co: numpy.ndarray
    CP: numpy.ndarray
    follower: numpy.ndarray
    gain_db: numpy.ndarray
    yin: numpy.ndarray
    ychoke: numpy.ndarray
    series: dict
    common_low: numpy.ndarray
    common_double: numpy.ndarray
    follower_slope: float
    follower_quadratic: float
    follower_cubic: float
    follower_low: complex
    follower_double: complex
    drain_noise: numpy.ndarray
    nf_frequency: numpy.ndarray
    nf_db: numpy.ndarray

    @property
    def G(self):
        return lna.conductance(self.gm, self.divider.real, self.gmb)

    @property
    def Yo(self):
        return lna.output_admittance(self.Rout, self.Co, 2 * math.pi * self.frequency)


def same_frequencies(scale, frequency, what):
    if scale.shape != frequency.shape or not numpy.allclose(scale, frequency):
        raise BenchError(f"{what} does not share the amplifier's frequencies")


def simulate(run, temperature):
    """The model's parameters at each frequency of the amplifier's sweep.

    The amplifier is run whole five times over: from the port (the transistors' gain, the gate
    divider and the input admittance), with the drains driven and the sources held (Rout, Co and
    the feedback admittance gds + jwC), with the sources driven and the drains held, the choke
    alone, and with a common-mode current in both channels. The core alone gives the drain
    current's series and the channel noise, and the followers alone their gain, noise and cubic
    term. A .noise run of the whole amplifier gives the transistors' noise figure.
    """
    folder = run.folder
    log = run.deck("amplifier", {"spacing": TONE_SPACING, "double": 2 * IIP3_FREQUENCY})
    bias = printed(log, ["bias_gate_v", "bias_source_v", "bias_drain_v"])
    frequency, (gain_db, divider_re, divider_im, yin_re, yin_im) = table(folder / "port.txt", "gain_db", "divider_re", "divider_im", "yin_re", "yin_im")
    sweeps = [table(folder / "choke.txt", "ychoke_re", "ychoke_im"),
              table(folder / "drain.txt", "ydrain_re", "ydrain_im", "ytransfer_re", "ytransfer_im"),
              table(folder / "source.txt", "ysource_re", "ysource_im")]
    for scale, _ in sweeps:
        same_frequencies(scale, frequency, "one of the amplifier's sweeps")
    (ychoke_re, ychoke_im), (ydrain_re, ydrain_im, ytransfer_re, ytransfer_im), (ysource_re, ysource_im) = (columns for _, columns in sweeps)
    w = 2 * math.pi * frequency
    scale, columns = table(folder / "common.txt", *(f"common_{name}_{part}" for name in ("vgs", "vds", "vbs") for part in ("re", "im")))
    common = numpy.array([columns[k] + 1j * columns[k + 1] for k in (0, 2, 4)]).T

    # the core on a grid about the operating point
    # Each sweep ends half a step past its last point, which ngspice would otherwise drop now and
    # then to rounding.
    gate_level, drain_level = bias["bias_gate_v"], bias["bias_drain_v"]
    levels = {"gate": gate_level, "source": bias["bias_source_v"], "drain": drain_level,
              "gate_low": gate_level - GATE_SPAN, "gate_high": gate_level + GATE_SPAN + GATE_STEP / 2, "gate_step": GATE_STEP,
              "drain_low": drain_level - DRAIN_SPAN, "drain_high": drain_level + DRAIN_SPAN + DRAIN_STEP / 2,
              "drain_step": DRAIN_STEP,
              "source_span": SOURCE_SPAN, "source_step": 2 * SOURCE_SPAN / (SOURCE_LEVELS - 1),
              "indices": list(range(SOURCE_LEVELS))}
    log = run.deck("pair", levels)
    pair = printed(log, ["load_ohm", "channel_noise"])
    grid = [table(folder / f"pair_grid_{index}.txt", "gate", "drain", "source", "id")[1] for index in range(SOURCE_LEVELS)]
    gate, drain, source, current = (numpy.concatenate(values) for values in zip(*grid))
    centre = (levels["gate"] - levels["source"], levels["drain"] - levels["source"], -levels["source"])
    series = derivatives_grid(numpy.column_stack([gate - source, drain - source, -source]), current, centre)
    gm, gm1, gm2 = series[(1, 0, 0)], series[(2, 0, 0)], series[(3, 0, 0)]
    gamma = pair["channel_noise"] ** 2 / (4 * lna.K * (temperature + KELVIN) * gm)

    # the followers alone
    run.deck("follower", {"drain": levels["drain"], "spacing": TONE_SPACING, "double": 2 * IIP3_FREQUENCY})
    scale_follower, (follower_re, follower_im) = table(folder / "follower.txt", "follower_re", "follower_im")
    same_frequencies(scale_follower, frequency, "the followers' gain")
    scale_follower, (output_noise,) = table(folder / "follower_noise.txt", "output_noise")
    same_frequencies(scale_follower, frequency, "the followers' noise")
    follower = follower_re + 1j * follower_im
    shift, (output,) = table(folder / "follower_sweep.txt", "output")
    _, follower_slope, follower_second, follower_third = derivatives(shift, output, 0.0)
    scale_common, (common_re, common_im) = table(folder / "follower_common.txt", "common_re", "common_im")
    follower_common = common_re + 1j * common_im

    run.deck("noise")
    nf_frequency, (nf_db,) = table(folder / "noise.txt", "nf")

    return Parameters(frequency, gm, gm1, gm2, series[(0, 0, 1)], series[(0, 1, 0)], gamma, pair["load_ohm"],
                      divider_re + 1j * divider_im, gds=ytransfer_re, C=ytransfer_im / w,
                      Rout=1 / (ydrain_re - ytransfer_re), Co=(ydrain_im - ytransfer_im) / w,
                      CP=(ysource_im - ychoke_im - ytransfer_im) / w,
                      follower=follower, gain_db=gain_db,
                      yin=yin_re + 1j * yin_im, ychoke=ychoke_re + 1j * ychoke_im,
                      series={powers: value for powers, value in series.items() if sum(powers) >= 1},
                      common_low=at(scale, common, TONE_SPACING), common_double=at(scale, common, 2 * IIP3_FREQUENCY),
                      follower_slope=follower_slope, follower_quadratic=follower_second / 2, follower_cubic=follower_third / 6,
                      follower_low=at(scale_common, follower_common, TONE_SPACING),
                      follower_double=at(scale_common, follower_common, 2 * IIP3_FREQUENCY),
                      drain_noise=output_noise**2 / abs(follower) ** 2, nf_frequency=nf_frequency, nf_db=nf_db)


def shunt_needed(p):
    """The CP that the transistors' own input admittance asks for beside the pair's (a check on CP)."""
    w = 2 * math.pi * p.frequency
    pair_alone = 1 / lna.input_impedance(p.G, p.C, 0.0, p.Yo, w, p.gds)
    return (p.yin - p.ychoke - pair_alone).imag / w


# the model at each frequency

def within_band(frequency):
    return (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))


def evaluate(p, temperature):
    w = 2 * math.pi * p.frequency
    T = temperature + KELVIN
    G, Yo = p.G, p.Yo
    gain = abs(lna.voltage_gain(G, p.C, Yo, w, p.follower, p.gds))
    F = lna.noise_factor_past_drain(p.gm, G, p.C, p.CP, p.Rout, p.Co, w, p.gamma, p.drain_noise, T=T, gds=p.gds)
    F12 = lna.noise_factor(p.gm, G, p.C, p.CP, p.Rout, w, p.gamma, T=T, gds=p.gds)
    Zin = lna.input_impedance(G, p.C, p.CP, Yo, w, p.gds)
    s11_model = abs(lna.reflection(1 / (1 / Zin + p.ychoke)))
    s11 = abs(lna.reflection(1 / p.yin))
    band = within_band(p.frequency)
    nf_band = within_band(p.nf_frequency)
    if not nf_band.any():
        raise BenchError("the noise run holds no point of the band")
    k = lambda values: at(p.frequency, values, GAIN_FREQUENCY)
    i = lambda values: at(p.frequency, values, IIP3_FREQUENCY)
    worst = numpy.flatnonzero(band)[numpy.argmax(F[band])]
    gain_model_db = 20 * math.log10(k(gain))
    nf_model_max_db = 10 * math.log10(F[worst])
    nf_max_db = float(p.nf_db[nf_band].max())

    # IIP3 at 0.8 GHz: the pair with its drain and common mode, and the followers
    stage = dict(G=i(G), C=i(p.C), CP=i(p.CP), Yo=i(Yo), w=2 * math.pi * IIP3_FREQUENCY, gds=i(p.gds))
    pair = lna.pair_intercept(p.series, a=i(p.divider.real), common_low=p.common_low, common_double=p.common_double, **stage)
    follower = lna.follower_intercept(p.follower_slope, p.follower_cubic, i(p.follower))
    mixing = lna.follower_mixing_intercept(p.series, a=i(p.divider.real), common_low=p.common_low,
                                           common_double=p.common_double, slope=p.follower_slope,
                                           quadratic=p.follower_quadratic, gain=i(p.follower),
                                           follower_low=p.follower_low, follower_double=p.follower_double, **stage)
    drain = abs(lna.port_to_drain(**stage)[1])

    return {
        "iip3_dbm": lna.iip3_past_drain_dbm(p.series, a=i(p.divider.real), follower=follower, common_low=p.common_low,
                                            common_double=p.common_double, mixing=mixing, **stage),
        "iip3_pair_dbm": lna.available_dbm(pair),
        "iip3_follower_dbm": lna.available_dbm(follower / drain),
        "iip3_mixing_dbm": lna.available_dbm(mixing),
        "iip3_gate_only_dbm": lna.iip3_dbm(p.gm2, a=i(p.divider.real), **stage),
        "gain_error_db": abs(gain_model_db - k(p.gain_db)),
        "gain_model_db": gain_model_db,
        "gain_db": k(p.gain_db),
        "gain_model_min_db": float(20 * numpy.log10(gain[band]).min()),
        "gain_min_db": float(p.gain_db[band].min()),
        "nf_model_max_db": nf_model_max_db,
        "nf_max_db": nf_max_db,
        "nf_error_db": abs(nf_model_max_db - nf_max_db),
        "nf_model_1g2_db": 10 * math.log10(k(F)),
        "nf_eq12_max_db": float(10 * numpy.log10(F12[band]).max()),
        "follower_share_pct": 100 * (F[worst] - F12[worst]) / (F[worst] - 1),
        "drain_noise_nv": 1e9 * math.sqrt(p.drain_noise[worst]),
        "s11_model_max_db": float(20 * numpy.log10(s11_model[band]).max()),
        "s11_max_db": float(20 * numpy.log10(s11[band]).max()),
        "gm_ms": 1e3 * p.gm,
        "gm1_ms_per_v": 1e3 * p.gm1,
        "gm2_ms_per_v2": 1e3 * p.gm2,
        "gmb_ms": 1e3 * p.gmb,
        "gds_dc_ms": 1e3 * p.gds_dc,
        "gm_drain_ms_per_v": 1e3 * p.series[(1, 1, 0)],
        "gm_body_ms_per_v": 1e3 * p.series[(1, 0, 1)],
        "gm1_drain_ms_per_v2": 1e3 * p.series[(2, 1, 0)],
        "gm1_body_ms_per_v2": 1e3 * p.series[(2, 0, 1)],
        "common_drain_ohm": abs(p.common_low[1]),
        "common_source_ohm": abs(p.common_double[2]),
        "follower_slope": p.follower_slope,
        "follower_quadratic_per_v": p.follower_quadratic,
        "follower_cubic_per_v2": p.follower_cubic,
        "follower_low_db": 20 * math.log10(abs(p.follower_low)),
        "gds_ms": 1e3 * k(p.gds),
        "gamma": p.gamma,
        "load_ohm": p.load,
        "divider": k(p.divider.real),
        "divider_imag": k(p.divider.imag),
        "conductance_ms": 1e3 * k(G),
        "rout_ohm": k(p.Rout),
        "co_ff": 1e15 * k(p.Co),
        "c_ff": 1e15 * k(p.C),
        "cp_ff": 1e15 * k(p.CP),
        "cp_needed_ff": 1e15 * k(shunt_needed(p)),
        "follower_db": 20 * math.log10(k(abs(p.follower))),
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: the model bench runs under signoff")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist", help="folder of lna.spice, lna_core.spice and lna_parasitics.spice")
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        run = Run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), options.netlist.resolve())
        temperature = float(environment("SIGNOFF_TEMP"))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        figures = evaluate(simulate(run, temperature), temperature)
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
