import math
import os

import numpy
import pytest

from measure import twotone
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

FIRST, SECOND = 800e6, 804e6
SPACING_PERIOD = 250e-9


def grid(points=2000, periods=1):
    return numpy.arange(points * periods) * (SPACING_PERIOD / points)


def source_amplitude(pin_dbm):
    """Peak open-circuit amplitude of a tone that makes pin_dbm available from 100 ohm."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def two_tones(time, amplitude, first=FIRST, second=SECOND):
    return amplitude * (numpy.cos(2 * math.pi * first * time) + numpy.cos(2 * math.pi * second * time + 0.7))


def cubic_level(pin_dbm, iip3_dbm, gain=8.0, time=None):
    """A matched port (half the source at the input) into y = a1 x + a3 x^3.

    The input amplitude at IIP3 is sqrt(4 a1 / 3 |a3|), so a3 follows from iip3_dbm.
    """
    time = grid() if time is None else time
    input_at_iip3 = source_amplitude(iip3_dbm) / 2
    cubic = -4 * gain / (3 * input_at_iip3 ** 2)
    source = two_tones(time, source_amplitude(pin_dbm))
    vin = source / 2
    return time, source, gain * vin + cubic * vin * vin * vin


def write_record(path, time, source, load):
    with open(path, "w") as stream:
        stream.write(" grid vsource vin vout\n")
        for stamp, port, output in zip(time, source, load):
            stream.write(f" {stamp:.10e} {port:.10e} {port / 2:.10e} {output:.10e}\n")


# known answers

def test_cubic_gives_its_iip3():
    low = twotone.analyse(*cubic_level(-30, 10), FIRST, SECOND)
    high = twotone.analyse(*cubic_level(-25, 10), FIRST, SECOND)
    results = twotone.figures(low, high)
    assert results["iip3_low_dbm"] == pytest.approx(10.0, abs=0.1)
    assert results["iip3_high_dbm"] == pytest.approx(10.0, abs=0.1)
    assert results["im3_slope_db_per_db"] == pytest.approx(3.0, abs=0.01)
    assert results["fund_slope_db_per_db"] == pytest.approx(1.0, abs=0.01)
    assert results["pin_low_dbm"] == pytest.approx(-30.0, abs=0.01)


def test_cubic_iip3_follows_its_coefficient():
    for iip3 in (-10.0, 0.0, 5.0):
        results = twotone.analyse(*cubic_level(-40, iip3), FIRST, SECOND)
        assert results["iip3"] == pytest.approx(iip3, abs=0.1)


def test_output_power_into_the_load():
    # 8 times 14.14 mV into 8 kohm differential
    time, source, load = cubic_level(-30, 30)
    results = twotone.analyse(time, source, load, FIRST, SECOND)
    amplitude = 8 * source_amplitude(-30) / 2
    assert results["fundamental"] == pytest.approx(10 * math.log10(amplitude ** 2 / 16000 / 1e-3), abs=0.01)


def test_im3_against_the_tones():
    # IM3 of the cubic is (3/4) |a3| A^3, so 2 (IIP3 - Pin) below the tones
    results = twotone.analyse(*cubic_level(-30, 0), FIRST, SECOND)
    assert results["fundamental"] - results["im3"] == pytest.approx(60.0, abs=0.1)


def lopsided(lower, upper, gain=8.0):
    """Linear gain with IM3 placed by hand: lower and upper are the sidebands' amplitudes."""
    time = grid()
    source = two_tones(time, source_amplitude(-30))
    load = gain * source / 2
    load = load + lower * numpy.cos(2 * math.pi * (2 * FIRST - SECOND) * time)
    load = load + upper * numpy.sin(2 * math.pi * (2 * SECOND - FIRST) * time)
    return time, source, load


@pytest.mark.parametrize("lower, upper", [(1e-5, 1e-6), (1e-6, 1e-5)])
def test_worse_sideband_is_taken(lower, upper):
    tone = 8 * source_amplitude(-30) / 2
    results = twotone.analyse(*lopsided(lower, upper), FIRST, SECOND)
    expected = -30 + 20 * math.log10(tone / 1e-5) / 2
    assert results["iip3"] == pytest.approx(expected, abs=0.05)
    assert results["im3"] == pytest.approx(twotone.dbm(1e-5, 8000), abs=0.05)


def test_floor_margin():
    time, source, load = lopsided(1e-5, 1e-5)
    load = load + 1e-7 * numpy.cos(2 * math.pi * 1.2e9 * time)
    low = twotone.analyse(time, source, load, FIRST, SECOND)
    assert low["im3"] - low["floor"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("low_floor, high_floor, margin", [(-150.0, -120.0, 50.0), (-120.0, -150.0, 40.0)])
def test_floor_margin_is_the_lesser_level(low_floor, high_floor, margin):
    low = {"pin": -35.0, "fundamental": -34.0, "im3": -80.0, "iip3": -10.0, "floor": low_floor}
    high = {"pin": -30.0, "fundamental": -29.0, "im3": -70.0, "iip3": -10.0, "floor": high_floor}
    assert twotone.figures(low, high)["floor_margin_db"] == pytest.approx(margin)


def test_two_spacing_periods_read_the_same():
    one = twotone.analyse(*cubic_level(-30, 0), FIRST, SECOND)
    two = twotone.analyse(*cubic_level(-30, 0, time=grid(periods=2)), FIRST, SECOND)
    assert two["iip3"] == pytest.approx(one["iip3"], abs=0.01)


# records that must fail

def test_extra_point_is_not_coherent():
    time, source, load = cubic_level(-30, 0, time=numpy.arange(2001) * (SPACING_PERIOD / 2000))
    with pytest.raises(MeasureError, match="between bins"):
        twotone.analyse(time, source, load, FIRST, SECOND)


def test_tone_away_from_its_bin_fails():
    time = grid()
    source = two_tones(time, source_amplitude(-30), second=808e6)
    with pytest.raises(MeasureError, match="bins"):
        twotone.analyse(time, source, 8 * source / 2, FIRST, SECOND)


def test_uneven_grid_fails():
    time, source, load = cubic_level(-30, 0)
    time = time.copy()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasureError, match="uniform"):
        twotone.analyse(time, source, load, FIRST, SECOND)


def test_unequal_tones_fail():
    time = grid()
    source = source_amplitude(-30) * (numpy.cos(2 * math.pi * FIRST * time) + 0.9 * numpy.cos(2 * math.pi * SECOND * time))
    with pytest.raises(MeasureError, match="differ"):
        twotone.analyse(time, source, 8 * source / 2, FIRST, SECOND)


def test_levels_too_close_fail():
    low = twotone.analyse(*cubic_level(-30, 0), FIRST, SECOND)
    with pytest.raises(MeasureError):
        twotone.figures(low, low)


# the command

def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "twotone_low.txt", *cubic_level(-30, 0))
    write_record(tmp_path / "twotone_high.txt", *cubic_level(-25, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    twotone.main(["--first", "800e6", "--second", "804e6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_low_dbm"]) == pytest.approx(0.0, abs=0.1)
    assert float(printed["iip3_high_dbm"]) == pytest.approx(0.0, abs=0.1)
    assert float(printed["im3_slope_db_per_db"]) == pytest.approx(3.0, abs=0.02)
    assert float(printed["pin_high_dbm"]) == pytest.approx(-25.0, abs=0.01)


def test_command_fails_on_missing_record(tmp_path, monkeypatch):
    write_record(tmp_path / "twotone_low.txt", *cubic_level(-30, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        twotone.main(["--first", "800e6", "--second", "804e6"])
    assert "twotone:" in str(stop.value) and "missing" in str(stop.value)


@pytest.mark.parametrize("case", ["twotone_garbled.txt", "twotone_nan.txt", "twotone_empty.txt", "twotone_columns.txt"])
def test_command_fails_on_bad_record(case, tmp_path, monkeypatch):
    write_record(tmp_path / "twotone_high.txt", *cubic_level(-25, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        twotone.main(["--first", "800e6", "--second", "804e6", "--low", os.path.join(CASES, case)])
    assert "twotone:" in str(stop.value)
