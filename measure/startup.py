"""Bias start-up time from a supply-ramp transient."""

import argparse
import sys

from .waveform import MeasureError, column, read, run_file

DEAD = 999.0


def final_current(time, current, ramp_end, final_window=1e-6):
    """Mean of the current over the last final_window seconds, which must lie after the ramp."""
    if len(time) != len(current) or len(time) < 2:
        raise MeasureError("time and current differ in length or are too short")
    if time[-1] - final_window <= ramp_end:
        raise MeasureError("the run ends before the final window clears the ramp")
    tail = [value for stamp, value in zip(time, current) if stamp >= time[-1] - final_window]
    return sum(tail) / len(tail)


def startup_us(time, current, ramp_end, design, band=0.02, final_window=1e-6):
    """max(0, t - ramp_end) in us, t being when the current last enters band of its final value.

    The final value is the mean over the last final_window seconds. A final value under half the
    design current means the loop never started, and gives 999.
    """
    final = final_current(time, current, ramp_end, final_window)
    if abs(final) < 0.5 * abs(design):
        return DEAD
    limit = band * abs(final)
    outside = [index for index, value in enumerate(current) if abs(value - final) > limit]
    if not outside:
        settled = time[0]
    elif outside[-1] + 1 == len(time):
        # Still outside at the last sample: it never settled, so the run's end is a lower bound
        settled = time[-1]
    else:
        # Entry into the band, interpolated between the last sample outside and the next one
        index = outside[-1]
        edge = final + limit if current[index] > final else final - limit
        step = current[index + 1] - current[index]
        fraction = min(max((edge - current[index]) / step, 0.0), 1.0) if step else 1.0
        settled = time[index] + fraction * (time[index + 1] - time[index])
    return max(0.0, settled - ramp_end) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup")
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--design", type=float, required=True, help="design value of the current, A")
    parser.add_argument("--columns", default="i(vsensep),i(vsensen)", help="columns summed into the current")
    args = parser.parse_args(argv)
    try:
        columns = read(run_file(args.file))
        names = args.columns.lower().split(",")
        time = columns[next(iter(columns))]
        parts = [column(columns, name) for name in names]
        current = [sum(values) for values in zip(*parts)]
        print(f"startup_us = {startup_us(time, current, args.ramp_end, args.design):.6g}")
        # The settled pair current, an analog figure that shows mismatch acting on the loop when
        # every sample settles before the ramp ends
        print(f"final_ma = {final_current(time, current, args.ramp_end) * 1e3:.6g}")
    except MeasureError as error:
        sys.exit(f"startup: {error}")


if __name__ == "__main__":
    main()
