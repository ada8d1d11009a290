"""Supply current with en low and wake-up time after en rises, from the powerdown transient."""

import argparse
import math
import sys

import numpy

from .tone import SAMPLES_PER_PERIOD, amplitude
from .waveform import MeasureError, column, read, run_file

DEAD = 999.0


def enable_edges(time, enable, supply):
    """(fall, rise): en's last rise through half the supply and the fall before it, interpolated.

    en must end high, and fall before that rise, or there is no wake-up to measure.
    """
    time, enable, supply = (numpy.asarray(values, dtype=float) for values in (time, enable, supply))
    if not len(time) == len(enable) == len(supply) or len(time) < 2:
        raise MeasureError("time, en and the supply differ in length or are too short")
    level = enable - supply / 2
    high = level > 0
    changes = numpy.flatnonzero(high[1:] != high[:-1])
    if len(changes) == 0 or not high[-1]:
        raise MeasureError("en does not end with a rise through half the supply")
    if len(changes) < 2:
        raise MeasureError("en rises without a fall before it")

    def crossing(index):
        fraction = level[index] / (level[index] - level[index + 1])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    return crossing(changes[-2]), crossing(changes[-1])


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, with both ends interpolated."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    stamps = numpy.concatenate([[start], time[inside], [stop]])
    samples = numpy.interp(stamps, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(stamps)) / (2 * (stop - start)))


def off_current(time, enable, supply, current, window=1e-6, guard=10e-9):
    """Mean supply current over window seconds that end guard seconds before en's rise.

    The guard keeps the first half of en's edge out, because its displacement current into the
    supply is no leakage and, averaged over the window, is as large as the leakage itself.
    """
    fall, rise = enable_edges(time, enable, supply)
    stop = rise - guard
    if stop - window < fall:
        raise MeasureError("en is low for less than the averaging window")
    return window_mean(time, current, stop - window, stop)


def entry_time(stamps, values, final, limit):
    """When values last enter final +- limit, interpolated, or None if they end outside."""
    outside = numpy.flatnonzero(numpy.abs(values - final) > limit)
    if len(outside) == 0:
        return float(stamps[0])
    index = outside[-1]
    if index + 1 == len(values):
        return None
    edge = final + limit if values[index] > final else final - limit
    step = values[index + 1] - values[index]
    fraction = min(max((edge - values[index]) / step, 0.0), 1.0) if step else 1.0
    return float(stamps[index] + fraction * (stamps[index + 1] - stamps[index]))


def wake_us(time, enable, supply, pair, source, load, frequency, design, band=0.02, tone_db=0.5,
            periods=4, final_window=0.2e-6):
    """Time in us from en's rise until both the pair current and the tone at the load settle.

    The pair current is averaged over each whole tone period and must stay within band of its
    final value, the mean over the last final_window seconds. The load's tone amplitude, over a
    sliding window of periods whole periods, must stay within tone_db of its amplitude over that
    same last window. A final pair current under half the design value, or a settling that is
    not over before the last window begins, gives 999.
    """
    time = numpy.asarray(time, dtype=float)
    _, rise = enable_edges(time, enable, supply)
    period = 1.0 / frequency
    end = float(time[-1])
    if end - final_window < rise + periods * period:
        raise MeasureError("the run ends before the final window clears en's rise")

    if amplitude(time, source, frequency, end - final_window, end) <= 0:
        raise MeasureError("no tone at the port")
    final = window_mean(time, pair, end - final_window, end)
    if abs(final) < 0.5 * abs(design):
        return DEAD
    steady = amplitude(time, load, frequency, end - final_window, end)
    if steady <= 0:
        return DEAD

    # Uniform grid of whole periods from the rise
    count = math.floor((end - rise) / period + 1e-9)
    step = period / SAMPLES_PER_PERIOD
    grid = rise + numpy.arange(count * SAMPLES_PER_PERIOD) * step

    # pair current, one period's mean about each centre
    current = numpy.interp(grid, time, pair)
    running = numpy.concatenate([[0.0], numpy.cumsum(current)])
    mean = (running[SAMPLES_PER_PERIOD:] - running[:-SAMPLES_PER_PERIOD]) / SAMPLES_PER_PERIOD
    centres = grid[: len(mean)] + (SAMPLES_PER_PERIOD - 1) * step / 2
    pair_settled = entry_time(centres, mean, final, band * abs(final))

    # tone at the load, sliding windows of whole periods
    phase = numpy.exp(-2j * math.pi * frequency * (grid - rise))
    sums = (numpy.interp(grid, time, load) * phase).reshape(count, SAMPLES_PER_PERIOD).sum(axis=1)
    running = numpy.concatenate([[0.0], numpy.cumsum(sums)])
    window = numpy.abs(running[periods:] - running[:-periods]) * 2 / (periods * SAMPLES_PER_PERIOD)
    level_db = 20 * numpy.log10(numpy.maximum(window, 1e-9 * steady) / steady)
    centres = rise + (numpy.arange(len(window)) + periods / 2) * period
    tone_settled = entry_time(centres, level_db, 0.0, tone_db)

    if pair_settled is None or tone_settled is None:
        return DEAD
    settled = max(pair_settled, tone_settled)
    if settled > end - final_window:
        return DEAD
    return (settled - rise) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.powerdown")
    parser.add_argument("--file", default="powerdown.txt")
    parser.add_argument("--design", type=float, help="design value of the pair current, both sides, A")
    parser.add_argument("--frequency", type=float, default=1.2e9, help="tone, Hz")
    parser.add_argument("--off-only", action="store_true", help="the supply current with en low, from a run without the tone")
    args = parser.parse_args(argv)
    if not args.off_only and args.design is None:
        parser.error("--design is needed for the wake-up time")
    try:
        columns = read(run_file(args.file))
        time = columns[next(iter(columns))]
        enable, supply = column(columns, "v(en)"), column(columns, "v(vdd)")
        current = column(columns, "supply")
        if not args.off_only:
            pair, source, load = (column(columns, name) for name in ("pair", "vin", "vout"))
            wake = wake_us(time, enable, supply, pair, source, load, args.frequency, args.design)
        off = off_current(time, enable, supply, current) * 1e6
        print(f"off_current_ua = {off:.6g}")
        if not args.off_only:
            print(f"wake_us = {wake:.6g}")
    except MeasureError as error:
        sys.exit(f"powerdown: {error}")


if __name__ == "__main__":
    main()
