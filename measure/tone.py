"""Gain of a tone from a transient: amplitude at the mixer load over amplitude at the port."""

import argparse
import math
import sys

import numpy

from .waveform import MeasureError, column, read, run_file

SAMPLES_PER_PERIOD = 64


def amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the component at frequency over whole periods from start.

    The waveform is resampled on a uniform grid, because ngspice's steps are not, and the last
    grid point is dropped so that exactly a whole number of periods is transformed.
    """
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError("the window holds less than one period")
    if start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise MeasureError("the window lies outside the run")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + numpy.arange(count) * (period / SAMPLES_PER_PERIOD)
    values = numpy.interp(grid, time, signal)
    phase = numpy.exp(-2j * math.pi * frequency * (grid - start))
    return float(2 * abs(numpy.sum(values * phase)) / count)


def gain_db(time, source, load, frequency, start, stop):
    source_amplitude = amplitude(time, source, frequency, start, stop)
    if source_amplitude <= 0:
        raise MeasureError("no tone at the port")
    load_amplitude = amplitude(time, load, frequency, start, stop)
    if load_amplitude <= 0:
        return -math.inf
    return 20 * math.log10(load_amplitude / source_amplitude)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone")
    parser.add_argument("--file", default="function.txt")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="start of the window, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the window, s")
    parser.add_argument("--source", default="vin")
    parser.add_argument("--load", default="vout")
    args = parser.parse_args(argv)
    try:
        columns = read(run_file(args.file))
        time = columns[next(iter(columns))]
        gain = gain_db(time, column(columns, args.source), column(columns, args.load), args.frequency, args.start, args.stop)
        print(f"gain_db = {gain:.6g}")
    except MeasureError as error:
        sys.exit(f"tone: {error}")


if __name__ == "__main__":
    main()
