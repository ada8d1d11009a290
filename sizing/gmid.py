"""gm/ID tables of the kit's core devices from ngspice sweeps at the locked corners."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import kit

BOLTZMANN = 1.380649e-23
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
FINGER_WIDTH = 2.0
FINGERS = 2
DIFFUSION = 0.29
NOISE_FREQUENCIES = (1e9, 1.8e9)
VGS_START, VGS_STOP, VGS_STEP = 0.1, 1.8, 0.02
DONE = "gmid sweep complete"

COLUMNS = (
    "vgs_v", "l_um", "w_um", "id_a", "id_w_ua_per_um", "gm_id_per_v", "gm_gds", "ft_ghz",
    "cgg_w_ff_per_um", "cgs_w_ff_per_um", "cgd_w_ff_per_um", "cdb_w_ff_per_um", "gamma", "gamma_1g8",
)

# operating point parameters of the BSIM4 instance, in wrdata order
PARAMETERS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdb", "capbd", "cgso", "cgdo", "cgbo")


@dataclass(frozen=True)
class Bias:
    vds: float
    vsb: float
    polarity: int
    role: str


BIAS = {
    "nfet_01v8": Bias(1.0, 0.0, 1, "common-gate pair"),
    "nfet_01v8_lvt": Bias(1.0, 0.7, 1, "source follower, body at vss"),
    "pfet_01v8": Bias(0.4, 0.0, -1, "bias mirror"),
}


class SweepError(Exception):
    pass


def vgs_points():
    count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(count), 6)


def geometry():
    # Two 2 um fingers share the middle drain, so drain area and perimeter per um of
    # width match a long even-fingered device such as the pair.
    width = FINGER_WIDTH * FINGERS
    inner = DIFFUSION * FINGER_WIDTH
    perimeter = 2 * (DIFFUSION + FINGER_WIDTH)
    return dict(w=width, nf=FINGERS, ad=inner, pd=perimeter, as_=2 * inner, ps=2 * perimeter)


def instance(index, device):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def deck(corner, device, kit_name="sky130A"):
    bias = BIAS[device]
    sign = bias.polarity
    size = geometry()
    lines = [
        f"* gm/ID sweep of {device} at {corner}",
        kit.header(corner, kit_name).rstrip(),
        "",
        f"vsource s 0 {sign * bias.vsb}",
        f"vgate g s dc {sign * 0.6} ac 1",
    ]
    for index, length in enumerate(LENGTHS, 1):
        lines += [
            f"vdrain{index} d{index} s {sign * bias.vds}",
            f"xm{index} d{index} g s 0 {kit.device(device)} l={length} w={size['w']} nf={size['nf']}"
            f" ad={size['ad']:.4f} as={size['as_']:.4f} pd={size['pd']:.4f} ps={size['ps']:.4f}",
            f"hsense{index} o{index} 0 vdrain{index} 1",
        ]

    # Noise runs go first, because each one is cleared with destroy all.
    low, high = NOISE_FREQUENCIES
    control = [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite"]
    for vgs in vgs_points():
        control.append(f"alter vgate dc = {sign * vgs:.4f}")
        for index in range(1, len(LENGTHS) + 1):
            control += [
                f"noise v(o{index}) vgate lin 2 {low:g} {high:g}",
                "wrdata noise.txt noise1.onoise_spectrum",
                "destroy all",
            ]

    vectors = []
    saves = ["v(g)", "v(s)"]
    for index in range(1, len(LENGTHS) + 1):
        for name in PARAMETERS:
            saves.append(f"@{instance(index, device)}[{name}]")
    control.append("save " + " ".join(saves))
    stop = sign * VGS_STOP
    control.append(f"dc vgate {sign * VGS_START} {stop:.4f} {sign * VGS_STEP}")
    control.append("let vgs = v(g) - v(s)")
    for index in range(1, len(LENGTHS) + 1):
        for name in PARAMETERS:
            control.append(f"let {name}{index} = @{instance(index, device)}[{name}]")
            vectors.append(f"{name}{index}")
    control.append("wrdata sweep.txt vgs " + " ".join(vectors))
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def numbers(path, columns):
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number} is not numeric: {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise SweepError(f"{path}:{number} has {len(row)} columns, expected {columns}")
        rows.append(row)
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds a value that is not finite")
    return data


def tables(work, device, temperature):
    """Turn the raw ngspice outputs into one array of COLUMNS per device."""
    points = vgs_points()
    count = len(LENGTHS)
    sweep = numbers(work / "sweep.txt", 2 + count * len(PARAMETERS))
    noise = numbers(work / "noise.txt", 2)
    if len(sweep) != len(points):
        raise SweepError(f"{work / 'sweep.txt'} has {len(sweep)} points, expected {len(points)}")
    spots = len(NOISE_FREQUENCIES)
    if len(noise) != len(points) * count * spots:
        raise SweepError(f"{work / 'noise.txt'} has {len(noise)} points, expected {len(points) * count * spots}")
    if not np.allclose(noise[:, 0], np.tile(NOISE_FREQUENCIES, len(points) * count)):
        raise SweepError(f"{work / 'noise.txt'} is not at {NOISE_FREQUENCIES} Hz")
    vgs = np.abs(sweep[:, 1])
    if not np.allclose(vgs, points, atol=1e-3):
        raise SweepError(f"{work / 'sweep.txt'} does not follow the VGS grid")

    width = geometry()["w"]
    drain_noise = noise[:, 1].reshape(len(points), count, spots) ** 2
    kelvin = temperature + 273.15
    blocks = []
    for index in range(count):
        start = 2 + index * len(PARAMETERS)
        op = dict(zip(PARAMETERS, sweep[:, start:start + len(PARAMETERS)].T))
        current = np.abs(op["id"])
        gm, gds = op["gm"], op["gds"]
        if current[-1] <= 0 or gm.max() <= 0 or np.any(gds <= 0):
            raise SweepError(f"{device} at L = {LENGTHS[index]} um has no sensible operating point")

        # BSIM4 reports transcapacitances as dQx/dVy, so the off-diagonal ones are negated,
        # and its intrinsic charges leave out the overlaps.
        cgg = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
        cgs = -op["cgs"] + op["cgso"]
        cgd = -op["cgd"] + op["cgdo"]
        cdb = op["capbd"] - op["cdb"]
        femto = 1e15 / width
        blocks.append(np.column_stack([
            vgs,
            np.full_like(vgs, LENGTHS[index]),
            np.full_like(vgs, width),
            current,
            current / width * 1e6,
            gm / current,
            gm / gds,
            gm / (2 * math.pi * cgg) / 1e9,
            cgg * femto,
            cgs * femto,
            cgd * femto,
            cdb * femto,
            drain_noise[:, index, 0] / (4 * BOLTZMANN * kelvin * gm),
            drain_noise[:, index, 1] / (4 * BOLTZMANN * kelvin * gm),
        ]))
    return np.vstack(blocks)


def banner(corner, device, kit_name):
    entry = kit.corner(corner)
    bias = BIAS[device]
    return (
        f"# {kit_name} {kit.device(device)} at {corner} ({entry['process']}, {entry['temp']} C),"
        f" |VDS| {bias.vds} V, VSB {bias.vsb} V ({bias.role}), {FINGERS} fingers of {FINGER_WIDTH} um;"
        f" id_w in uA/um (equal to A/m); capacitances in fF per um of total width, Cgs and Cgd"
        f" with overlap, Cdb junction plus intrinsic; fT = gm / (2 pi Cgg); gamma = Sid / (4 k T gm)"
        f" at 1 GHz and gamma_1g8 at 1.8 GHz, both with the flicker part; vgs_v is |VGS|"
    )


def write_csv(path, text, data):
    part = path.with_suffix(".part")
    with open(part, "w") as stream:
        stream.write(text + "\n")
        stream.write(",".join(COLUMNS) + "\n")
        for row in data:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")
    part.replace(path)


def sweep(corner, device, out, kit_name="sky130A"):
    work = out / "work" / f"{corner}_{device}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "sweep.sp").write_text(deck(corner, device, kit_name))
    # The kit's models need HSPICE compatibility before the deck is read; ngspice reads this
    # file from its working folder, so the sweep does not depend on the user's HOME. The deck
    # itself sets one thread.
    (work / ".spiceinit").write_text("set ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = work / "sweep.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(
                ["ngspice", "-b", "sweep.sp"], cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                env=environment, timeout=600,
            )
        except OSError as error:
            raise SweepError(f"ngspice could not be started for {device} at {corner}: {error}") from None
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed or DONE not in text:
        reason = failed[0] if failed else f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed for {device} at {corner} ({reason}); see {log}")

    data = tables(work, device, kit.corner(corner)["temp"])
    target = out / corner / f"{device}.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    write_csv(target, banner(corner, device, kit_name), data)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid", description=__doc__)
    parser.add_argument("--out", type=Path, default=kit.ROOT / "build" / "gmid")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--devices", default=",".join(BIAS))
    options = parser.parse_args(argv)

    try:
        kit.library(options.kit)
        corners = [name for name in options.corners.split(",") if name]
        devices = [name for name in options.devices.split(",") if name]
        for name in corners:
            kit.corner(name)
        for name in devices:
            kit.device(name)
            if name not in BIAS:
                raise kit.KitError(f"device {name!r} has no sweep bias; the swept devices are {', '.join(BIAS)}")
        if not corners or not devices:
            raise kit.KitError("no corner or no device to sweep")
        if options.jobs < 1:
            raise kit.KitError("--jobs must be at least 1")
    except kit.KitError as error:
        sys.exit(f"gmid: {error}")

    start = time.monotonic()
    jobs = [(corner, device) for corner in corners for device in devices]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(sweep, corner, device, options.out, options.kit) for corner, device in jobs]
        errors = []
        for future in futures:
            try:
                print(f"wrote {future.result()}")
            except (SweepError, subprocess.TimeoutExpired, kit.KitError) as error:
                errors.append(str(error))
    if errors:
        sys.exit("gmid: " + "\ngmid: ".join(errors))
    print(f"{len(jobs)} tables in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
