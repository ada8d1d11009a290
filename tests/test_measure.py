import math
import os

import numpy
import pytest

from measure import startup, tone, waveform
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# tone amplitude

def test_amplitude_of_known_tone_among_others():
    time = numpy.linspace(0, 20e-9, 4001)
    signal = 0.3 * numpy.sin(2 * math.pi * 1.2e9 * time + 0.4) + 0.05 * numpy.sin(2 * math.pi * 2.4e9 * time) + 0.7
    assert tone.amplitude(time, signal, 1.2e9, 2e-9, 18e-9) == pytest.approx(0.3, rel=1e-3)


def test_amplitude_on_uneven_steps():
    time = numpy.sort(numpy.concatenate([numpy.linspace(0, 20e-9, 3000), numpy.linspace(5e-9, 6e-9, 700)[1:-1]]))
    signal = 0.01 * numpy.cos(2 * math.pi * 1.2e9 * time)
    assert tone.amplitude(time, signal, 1.2e9, 1e-9, 19e-9) == pytest.approx(0.01, rel=2e-3)


def test_gain_sign_and_factor():
    time = numpy.linspace(0, 30e-9, 8001)
    small = 1e-3 * numpy.sin(2 * math.pi * 1.2e9 * time)
    large = 3.1623e-3 * numpy.sin(2 * math.pi * 1.2e9 * time + 1.0)
    assert tone.gain_db(time, small, large, 1.2e9, 5e-9, 25e-9) == pytest.approx(10.0, abs=0.01)
    assert tone.gain_db(time, large, small, 1.2e9, 5e-9, 25e-9) == pytest.approx(-10.0, abs=0.01)
    assert tone.gain_db(time, small, 2 * small, 1.2e9, 5e-9, 25e-9) == pytest.approx(6.02, abs=0.01)


def test_window_outside_run_fails():
    time = numpy.linspace(0, 10e-9, 1001)
    signal = numpy.sin(2 * math.pi * 1.2e9 * time)
    with pytest.raises(MeasureError):
        tone.amplitude(time, signal, 1.2e9, 5e-9, 15e-9)
    with pytest.raises(MeasureError):
        tone.amplitude(time, signal, 1.2e9, 5e-9, 5.5e-9)


def test_no_tone_at_port_fails():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        tone.gain_db(time, 0 * time, numpy.sin(2 * math.pi * 1.2e9 * time), 1.2e9, 1e-9, 9e-9)


# start-up time

def settling(tau, start=10e-6, final=1.72e-3, stop=16e-6, points=6001, during_ramp=0.0):
    time = numpy.linspace(0, stop, points)
    current = numpy.where(time < start, during_ramp * time / start, final * (1 - numpy.exp(-(time - start) / tau)))
    return list(time), list(current)


def test_startup_of_exponential_settling():
    time, current = settling(0.2e-6)
    assert startup.startup_us(time, current, 10e-6, 1.72e-3) == pytest.approx(0.2 * math.log(50), abs=0.005)


def test_startup_from_above():
    time = numpy.linspace(0, 16e-6, 6001)
    current = numpy.where(time < 10e-6, 0, 1.72e-3 * (1 + 2 * numpy.exp(-(time - 10e-6) / 0.3e-6)))
    assert startup.startup_us(list(time), list(current), 10e-6, 1.72e-3) == pytest.approx(0.3 * math.log(100), abs=0.005)


def test_slower_loop_reads_longer():
    fast = startup.startup_us(*settling(0.1e-6), 10e-6, 1.72e-3)
    slow = startup.startup_us(*settling(0.4e-6), 10e-6, 1.72e-3)
    assert slow == pytest.approx(4 * fast, rel=0.01)


def test_loop_settled_during_ramp_reads_zero():
    time = numpy.linspace(0, 16e-6, 1601)
    current = numpy.minimum(time / 5e-6, 1.0) * 1.72e-3
    assert startup.startup_us(list(time), list(current), 10e-6, 1.72e-3) == 0.0


def test_dead_loop_reads_999():
    time, current = settling(0.2e-6, final=1e-6)
    assert startup.startup_us(time, current, 10e-6, 1.72e-3) == 999.0


def test_loop_at_under_half_design_reads_999():
    time, current = settling(0.2e-6, final=0.8e-3)
    assert startup.startup_us(time, current, 10e-6, 1.72e-3) == 999.0


def test_run_too_short_fails():
    time, current = settling(0.2e-6, stop=10.5e-6)
    with pytest.raises(MeasureError):
        startup.startup_us(time, current, 10e-6, 1.72e-3)


def test_startup_command_reads_run_folder(tmp_path, monkeypatch, capsys):
    time, current = settling(0.2e-6)
    with open(tmp_path / "startup.txt", "w") as stream:
        stream.write(" time i(Vsensep) i(Vsensen)\n")
        for stamp, value in zip(time, current):
            stream.write(f" {stamp:.9e} {value / 2:.9e} {value / 2:.9e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main(["--ramp-end", "10e-6", "--design", "1.72e-3"])
    lines = capsys.readouterr().out.splitlines()
    name, value = lines[0].split("=")
    assert name.strip() == "startup_us"
    assert float(value) == pytest.approx(0.2 * math.log(50), abs=0.005)
    name, value = lines[1].split("=")
    assert name.strip() == "final_ma"
    assert float(value) == pytest.approx(1.72, rel=1e-3)


def test_final_current_is_the_late_mean():
    time = numpy.linspace(0, 16e-6, 1601)
    # 1 mA until 15 us, then 2 mA: only the last microsecond counts
    current = numpy.where(time < 15e-6, 1e-3, 2e-3)
    assert startup.final_current(list(time), list(current), 10e-6) == pytest.approx(2e-3, rel=0.01)
    with pytest.raises(MeasureError):
        startup.final_current(list(time), list(current), 15.5e-6)


# waveform files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["garbled_waveform.txt", "nan_waveform.txt", "ragged_waveform.txt", "backward_waveform.txt", "empty_waveform.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(MeasureError):
        waveform.read(os.path.join(CASES, case))


def test_commands_fail_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(SystemExit) as stop:
        startup.main(["--file", "garbled_waveform.txt", "--ramp-end", "10e-6", "--design", "1.72e-3"])
    assert "startup:" in str(stop.value)
    with pytest.raises(SystemExit) as stop:
        tone.main(["--file", "garbled_waveform.txt", "--frequency", "1.2e9", "--start", "0", "--stop", "1e-9"])
    assert "tone:" in str(stop.value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        tone.main(["--frequency", "1.2e9", "--start", "0", "--stop", "1e-9"])
