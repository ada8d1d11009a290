"""The model bench: the blocks simulated at the corner, the model's parameters, and its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from measure import waveform
from measure.waveform import MeasureError, column, read
from model import lna

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
SWEEP_SPAN = 0.06
FIT_DEGREE = 5
GAIN_FREQUENCY = 1.2e9
IIP3_FREQUENCY = 0.8e9
BAND = (0.8e9, 1.8e9)
KELVIN = 273.15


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


# the run folder

def substitute(text, values):
    for name, value in values.items():
        text = text.replace(f"@{name}@", f"{value:.6g}")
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
    """The lines of subckt lna with the trim at code 100 and vss on ground."""
    ports, body = subcircuit(Path(netlist) / "lna.spice", "lna")
    if ports != ["inp", "inn", "outp", "outn", "trim2", "trim1", "trim0", "vdd", "vss"]:
        raise BenchError(f"subckt lna has the ports {' '.join(ports)}")
    nodes = {"trim2": "vdd", "trim1": "0", "trim0": "0", "vss": "0"}
    lines = [" ".join(nodes.get(word, word) for word in line.split()) for line in body.splitlines()]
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
        if name == "amplifier":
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

    @property
    def G(self):
        return lna.conductance(self.gm, self.divider.real, self.gmb)

    @property
    def Yo(self):
        return lna.output_admittance(self.Rout, self.Co, 2 * math.pi * self.frequency)


def simulate(run, temperature):
    """The model's parameters at each frequency of the amplifier's sweep.

    The amplifier is run whole four times over: from the port (the transistors' gain, the gate
    divider and the input admittance), with the drains driven and the sources held (Rout, Co and
    the feedback admittance gds + jwC), with the sources driven and the drains held, and the choke
    alone. The core alone gives gm and its derivatives, gmb, gds and the channel noise, and the
    followers alone their gain into the mixer.
    """
    log = run.deck("amplifier")
    bias = printed(log, ["bias_gate_v", "bias_source_v", "bias_drain_v"])
    folder = run.folder
    frequency, (gain_db, divider_re, divider_im, yin_re, yin_im) = table(folder / "port.txt", "gain_db", "divider_re", "divider_im", "yin_re", "yin_im")
    sweeps = [table(folder / "choke.txt", "ychoke_re", "ychoke_im"),
              table(folder / "drain.txt", "ydrain_re", "ydrain_im", "ytransfer_re", "ytransfer_im"),
              table(folder / "source.txt", "ysource_re", "ysource_im")]
    for scale, _ in sweeps:
        if scale.shape != frequency.shape or not numpy.allclose(scale, frequency):
            raise BenchError("the amplifier's sweeps do not share their frequencies")
    (ychoke_re, ychoke_im), (ydrain_re, ydrain_im, ytransfer_re, ytransfer_im), (ysource_re, ysource_im) = (columns for _, columns in sweeps)
    w = 2 * math.pi * frequency

    levels = {"gate": bias["bias_gate_v"], "source": bias["bias_source_v"], "drain": bias["bias_drain_v"]}
    for name in ("gate", "source", "drain"):
        levels[f"{name}_low"] = levels[name] - SWEEP_SPAN
        levels[f"{name}_high"] = levels[name] + SWEEP_SPAN
    log = run.deck("pair", levels)
    pair = printed(log, ["load_ohm", "channel_noise"])
    voltage, (current,) = table(folder / "pair_gate.txt", "id")
    _, gm, gm1, gm2 = derivatives(voltage, current, levels["gate"])
    voltage, (current,) = table(folder / "pair_source.txt", "id")
    source_slope = derivatives(voltage, current, levels["source"])[1]
    voltage, (current,) = table(folder / "pair_drain.txt", "id")
    gds_dc = derivatives(voltage, current, levels["drain"])[1]
    gmb = -source_slope - gm - gds_dc
    gamma = pair["channel_noise"] ** 2 / (4 * lna.K * (temperature + KELVIN) * gm)

    run.deck("follower", {"drain": levels["drain"]})
    scale, (follower_re, follower_im) = table(folder / "follower.txt", "follower_re", "follower_im")
    if scale.shape != frequency.shape or not numpy.allclose(scale, frequency):
        raise BenchError("the follower's sweep does not match the amplifier's")

    return Parameters(frequency, gm, gm1, gm2, gmb, gds_dc, gamma, pair["load_ohm"], divider_re + 1j * divider_im,
                      gds=ytransfer_re, C=ytransfer_im / w,
                      Rout=1 / (ydrain_re - ytransfer_re), Co=(ydrain_im - ytransfer_im) / w,
                      CP=(ysource_im - ychoke_im - ytransfer_im) / w,
                      follower=follower_re + 1j * follower_im, gain_db=gain_db,
                      yin=yin_re + 1j * yin_im, ychoke=ychoke_re + 1j * ychoke_im)


def shunt_needed(p):
    """The CP that the transistors' own input admittance asks for beside the pair's (a check on CP)."""
    w = 2 * math.pi * p.frequency
    pair_alone = 1 / lna.input_impedance(p.G, p.C, 0.0, p.Yo, w, p.gds)
    return (p.yin - p.ychoke - pair_alone).imag / w


# the model at each frequency

def evaluate(p, temperature):
    w = 2 * math.pi * p.frequency
    G, Yo = p.G, p.Yo
    gain = abs(lna.voltage_gain(G, p.C, Yo, w, p.follower, p.gds))
    F = lna.noise_factor(p.gm, G, p.C, p.CP, p.Rout, w, p.gamma, T=temperature + KELVIN, gds=p.gds)
    Zin = lna.input_impedance(G, p.C, p.CP, Yo, w, p.gds)
    s11_model = abs(lna.reflection(1 / (1 / Zin + p.ychoke)))
    s11 = abs(lna.reflection(1 / p.yin))
    band = (p.frequency >= BAND[0] * (1 - 1e-9)) & (p.frequency <= BAND[1] * (1 + 1e-9))
    k = lambda values: at(p.frequency, values, GAIN_FREQUENCY)
    i = lambda values: at(p.frequency, values, IIP3_FREQUENCY)
    gain_model_db = 20 * math.log10(k(gain))
    return {
        "iip3_dbm": lna.iip3_dbm(p.gm2, i(G), i(p.C), i(p.CP), i(Yo), i(p.divider.real), 2 * math.pi * IIP3_FREQUENCY, gds=i(p.gds)),
        "gain_error_db": abs(gain_model_db - k(p.gain_db)),
        "gain_model_db": gain_model_db,
        "gain_db": k(p.gain_db),
        "gain_model_min_db": float(20 * numpy.log10(gain[band]).min()),
        "gain_min_db": float(p.gain_db[band].min()),
        "nf_model_max_db": float(10 * numpy.log10(F[band]).max()),
        "nf_model_1g2_db": 10 * math.log10(k(F)),
        "s11_model_max_db": float(20 * numpy.log10(s11_model[band]).max()),
        "s11_max_db": float(20 * numpy.log10(s11[band]).max()),
        "gm_ms": 1e3 * p.gm,
        "gm1_ms_per_v": 1e3 * p.gm1,
        "gm2_ms_per_v2": 1e3 * p.gm2,
        "gmb_ms": 1e3 * p.gmb,
        "gds_dc_ms": 1e3 * p.gds_dc,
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
