"""IM3 and IIP3 from two-tone records, by a coherent FFT of whole periods of the tone spacing."""

import argparse
import math
import sys

import numpy

from .waveform import MeasureError, column, read, run_file

# The mixer's 4 kohm a side is 8 kohm across the outputs (its 100 pF coupling is a short here).
PORT_OHMS = 100.0
LOAD_OHMS = 8000.0

# Only products of order 100 and above fall between 1.0 and 1.4 GHz, so the band shows the
# solver's own floor.
FLOOR_BAND = (1.0e9, 1.4e9)

GRID_TOLERANCE = 1e-3
BIN_TOLERANCE = 1e-3
EQUAL_TONES_DB = 0.1


def dbm(amplitude, ohms):
    """Power in dBm of a sine of this peak amplitude into ohms."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude * amplitude / (2 * ohms) / 1e-3)


def spectrum(time, signal):
    """(record length, peak amplitude of each bin) of a record on a uniform grid.

    The record must hold whole periods, so it is transformed as it stands, without a window.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    count = len(time)
    if count < 16 or len(signal) != count:
        raise MeasureError("the record is too short")
    steps = numpy.diff(time)
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError("the record is not on a uniform grid (linearize it)")
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(signal)) / count
    return count * step, amplitudes


def tone_bin(frequency, duration, amplitudes):
    """The bin of frequency, which must fall exactly on one (a coherent record)."""
    position = frequency * duration
    index = round(position)
    if abs(position - index) > BIN_TOLERANCE:
        raise MeasureError(f"{frequency:.6g} Hz falls between bins ({position:.4f}): the record is not whole periods")
    if not 0 < index < len(amplitudes) - 1:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the record's band")
    return index


def check_tones(amplitudes, bins, what):
    """The two tones must be the two largest bins of the record, DC aside."""
    largest = set(numpy.argsort(amplitudes[1:])[-2:] + 1)
    if largest != set(bins):
        found = ", ".join(str(index) for index in sorted(largest))
        raise MeasureError(f"the tones of {what} are in bins {found}, not {bins[0]} and {bins[1]}")


def analyse(time, source, load, first, second, port=PORT_OHMS, ohms=LOAD_OHMS):
    """Figures of one level: input power a tone, output power of the tones, IM3 and the floor.

    The input is the power a tone makes available from the port (source amplitude A, A^2/8R).
    Each IM3 sideband is taken against its neighbouring tone, and the lower IIP3 is kept.
    """
    duration, source_spectrum = spectrum(time, source)
    _, load_spectrum = spectrum(time, load)
    bins = [tone_bin(frequency, duration, source_spectrum) for frequency in (first, second)]
    lower = tone_bin(2 * first - second, duration, source_spectrum)
    upper = tone_bin(2 * second - first, duration, source_spectrum)
    check_tones(source_spectrum, bins, "the port")
    check_tones(load_spectrum, bins, "the output")

    tones = [source_spectrum[index] for index in bins]
    if abs(20 * math.log10(tones[0] / tones[1])) > EQUAL_TONES_DB:
        raise MeasureError(f"the tones at the port differ: {tones[0]:.4g} and {tones[1]:.4g} V")
    pin = 10 * math.log10(numpy.mean(tones) ** 2 / (8 * port) / 1e-3)

    fundamental = [dbm(load_spectrum[index], ohms) for index in bins]
    im3 = [dbm(load_spectrum[index], ohms) for index in (lower, upper)]
    if not all(map(math.isfinite, im3)):
        raise MeasureError("an IM3 sideband is exactly zero")
    iip3 = [pin + (tone - product) / 2 for tone, product in zip(fundamental, im3)]
    worse = int(numpy.argmin(iip3))

    low_band = math.ceil(FLOOR_BAND[0] * duration)
    high_band = math.floor(FLOOR_BAND[1] * duration)
    if high_band >= len(load_spectrum) or high_band <= low_band:
        raise MeasureError("the record's grid is too coarse for the floor band")
    floor = dbm(float(numpy.max(load_spectrum[low_band:high_band + 1])), ohms)

    return {
        "pin": pin,
        "fundamental": fundamental[worse],
        "im3": im3[worse],
        "iip3": iip3[worse],
        "floor": floor,
    }


def slope(low, high, name):
    return (high[name] - low[name]) / (high["pin"] - low["pin"])


def figures(low, high):
    """The printed figures of the two levels, in order."""
    if high["pin"] - low["pin"] < 1.0:
        raise MeasureError(f"the levels {low['pin']:.2f} and {high['pin']:.2f} dBm are not 1 dB apart")
    return {
        "pin_low_dbm": low["pin"],
        "pin_high_dbm": high["pin"],
        "fund_low_dbm": low["fundamental"],
        "fund_high_dbm": high["fundamental"],
        "im3_low_dbm": low["im3"],
        "im3_high_dbm": high["im3"],
        "fund_slope_db_per_db": slope(low, high, "fundamental"),
        "im3_slope_db_per_db": slope(low, high, "im3"),
        "iip3_low_dbm": low["iip3"],
        "iip3_high_dbm": high["iip3"],
        "floor_margin_db": min(low["im3"] - low["floor"], high["im3"] - high["floor"]),
    }


def level(path, args):
    columns = read(path)
    time = columns[next(iter(columns))]
    source, load = column(columns, args.source), column(columns, args.load)
    try:
        return analyse(time, source, load, args.first, args.second, args.port, args.ohms)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.twotone")
    parser.add_argument("--low", default="twotone_low.txt", help="record at the lower level")
    parser.add_argument("--high", default="twotone_high.txt", help="record at the higher level")
    parser.add_argument("--first", type=float, required=True, help="lower tone, Hz")
    parser.add_argument("--second", type=float, required=True, help="upper tone, Hz")
    parser.add_argument("--source", default="vsource", help="open-circuit voltage of the port")
    parser.add_argument("--load", default="vout", help="differential output")
    parser.add_argument("--port", type=float, default=PORT_OHMS)
    parser.add_argument("--ohms", type=float, default=LOAD_OHMS, help="differential load")
    args = parser.parse_args(argv)
    try:
        results = figures(level(run_file(args.low), args), level(run_file(args.high), args))
    except MeasureError as error:
        sys.exit(f"twotone: {error}")
    for name, value in results.items():
        if not math.isfinite(value):
            sys.exit(f"twotone: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
