import math
import os

import numpy
import pytest

from measure import powerdown
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = 1.2e9
DESIGN = 2.58e-3
SUPPLY = 1.8
RISE = 1.2e-6
TONE_EDGE = 10 ** (-0.5 / 20)


def enable_wave(time, corners):
    """en from (time, level) corners, levels in units of the supply."""
    stamps, levels = zip(*corners)
    return SUPPLY * numpy.interp(time, stamps, levels)


# en high, low from 0.1 us, back up at 1.2 us, 1 ns edges
NORMAL = [(0, 1), (0.1e-6, 1), (0.101e-6, 0), (RISE - 0.5e-9, 0), (RISE + 0.5e-9, 1), (1, 1)]


def run(pair_tau=0.1e-6, tone_ramp=0.2e-6, final=DESIGN, enable=NORMAL, stop=2.6e-6, step=40e-12, ripple=0.03):
    """Columns of a synthetic powerdown run: the pair current settles exponentially from the rise,
    with a ripple at twice the tone, and the tone at the load ramps linearly over tone_ramp."""
    time = numpy.arange(0, stop + step / 2, step)
    after = numpy.maximum(time - RISE, 0)
    awake = time > RISE
    pair = numpy.where(awake, final * (1 - numpy.exp(-after / pair_tau)), 0)
    pair = pair * (1 + ripple * numpy.sin(4 * math.pi * FREQUENCY * time))
    source = numpy.where(awake, 1e-3 * numpy.sin(2 * math.pi * FREQUENCY * after), 0)
    load = 8e-3 * numpy.minimum(after / tone_ramp, 1) * numpy.sin(2 * math.pi * FREQUENCY * after + 0.7)
    # supply current: the bias in operation, leakage while en is low
    current = numpy.where(enable_wave(time, enable) > SUPPLY / 2, 7.5e-3, numpy.where(time < RISE - 0.5e-6, 0.5e-6, 0.1e-6))
    return {
        "time": time, "v(en)": enable_wave(time, enable), "v(vdd)": numpy.full_like(time, SUPPLY),
        "supply": current, "pair": pair, "vin": source, "vout": load,
    }


def wake(columns, design=DESIGN):
    return powerdown.wake_us(columns["time"], columns["v(en)"], columns["v(vdd)"], columns["pair"],
                             columns["vin"], columns["vout"], FREQUENCY, design)


# wake-up time

def test_wake_of_exponential_pair_current():
    assert wake(run(pair_tau=0.1e-6, tone_ramp=0.1e-6)) == pytest.approx(0.1 * math.log(50), abs=0.003)


def test_wake_of_ramping_tone():
    assert wake(run(pair_tau=0.02e-6, tone_ramp=0.4e-6)) == pytest.approx(0.4 * TONE_EDGE, abs=0.003)


@pytest.mark.parametrize("pair_tau, tone_ramp, expected", [
    (0.1e-6, 0.15e-6, 0.1 * math.log(50)),
    (0.03e-6, 0.3e-6, 0.3 * TONE_EDGE),
])
def test_wake_is_the_later_of_pair_and_tone(pair_tau, tone_ramp, expected):
    assert wake(run(pair_tau=pair_tau, tone_ramp=tone_ramp)) == pytest.approx(expected, abs=0.003)


def test_slower_pair_reads_longer():
    fast = wake(run(pair_tau=0.05e-6, tone_ramp=0.05e-6))
    slow = wake(run(pair_tau=0.1e-6, tone_ramp=0.05e-6))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_pair_current_from_above():
    columns = run(pair_tau=0.1e-6, tone_ramp=0.05e-6)
    after = numpy.maximum(columns["time"] - RISE, 0)
    columns["pair"] = numpy.where(columns["time"] > RISE, DESIGN * (1 + 2 * numpy.exp(-after / 0.1e-6)), 0)
    assert wake(columns) == pytest.approx(0.1 * math.log(100), abs=0.003)


def test_ripple_of_the_tone_does_not_count():
    # 3 percent at twice the tone would never enter a 2 percent band unless it is averaged away
    assert wake(run(ripple=0.03)) == pytest.approx(wake(run(ripple=0)), abs=0.001)


def test_pair_under_half_design_reads_999():
    assert wake(run(final=0.4 * DESIGN)) == 999.0


def test_pair_still_moving_reads_999():
    assert wake(run(pair_tau=1e-6)) == 999.0


def test_settling_inside_the_final_window_reads_999():
    # a 10 percent step 1.22 us after the rise, inside the last 0.2 us of the run
    columns = run(pair_tau=0.05e-6)
    columns["pair"] = numpy.where(columns["time"] < RISE + 1.22e-6, 0.9, 1) * columns["pair"]
    assert wake(columns) == 999.0


def test_tone_still_rising_reads_999():
    assert wake(run(tone_ramp=2e-6)) == 999.0


def test_no_tone_at_port_fails():
    columns = run()
    columns["vin"] = 0 * columns["vin"]
    with pytest.raises(MeasureError):
        wake(columns)


def test_run_too_short_fails():
    with pytest.raises(MeasureError):
        wake(run(stop=RISE + 0.1e-6))


# en's edges

def test_rise_is_taken_at_half_the_supply():
    time = numpy.linspace(0, 2e-6, 20001)
    slow = [(0, 1), (0.1e-6, 1), (0.2e-6, 0), (RISE, 0), (RISE + 0.2e-6, 1), (1, 1)]
    fall, rise = powerdown.enable_edges(time, enable_wave(time, slow), numpy.full_like(time, SUPPLY))
    assert fall == pytest.approx(0.15e-6, abs=1e-9)
    assert rise == pytest.approx(RISE + 0.1e-6, abs=1e-9)


@pytest.mark.parametrize("corners", [
    # falls last instead of rising
    [(0, 1), (0.1e-6, 1), (0.101e-6, 0), (RISE, 0), (RISE + 1e-9, 1), (1.5e-6, 1), (1.501e-6, 0), (1, 0)],
    # rises from reset and falls, the wrong order
    [(0, 0), (RISE, 0), (RISE + 1e-9, 1), (1.5e-6, 1), (1.501e-6, 0), (1, 0)],
    # rises with no power-down before it
    [(0, 0), (RISE, 0), (RISE + 1e-9, 1), (1, 1)],
    # never moves
    [(0, 1), (1, 1)],
])
def test_swapped_or_missing_edge_fails(corners):
    columns = run(enable=corners)
    with pytest.raises(MeasureError):
        wake(columns)
    with pytest.raises(MeasureError):
        powerdown.off_current(columns["time"], columns["v(en)"], columns["v(vdd)"], columns["supply"])


# supply current with en low

def off(columns):
    return powerdown.off_current(columns["time"], columns["v(en)"], columns["v(vdd)"], columns["supply"])


def test_off_current_is_the_mean_of_the_last_microsecond():
    # 0.5 uA until 0.5 us before the rise, then 0.1 uA, over the microsecond that ends 10 ns
    # before the rise; the 7.5 mA either side must not count
    assert off(run()) == pytest.approx(0.51 * 0.5e-6 + 0.49 * 0.1e-6, rel=1e-3)


def test_edge_of_en_does_not_count():
    # en's first half-edge pushes 50 uA back into the supply, as a drawn en line does
    columns = run()
    edge = (columns["time"] > RISE - 0.5e-9) & (columns["time"] < RISE)
    assert edge.any()
    quiet = off(columns)
    columns["supply"] = numpy.where(edge, -50e-6, columns["supply"])
    assert off(columns) == pytest.approx(quiet, rel=1e-6)


def test_charge_before_the_guard_counts():
    # 1 pC taken 20 ns before the rise, over a 1 us window, reads 1 uA more
    columns = run()
    quiet = off(columns)
    pulse = (columns["time"] > RISE - 25e-9) & (columns["time"] < RISE - 15e-9)
    columns["supply"] = numpy.where(pulse, columns["supply"] + 1e-12 / 10e-9, columns["supply"])
    assert off(columns) - quiet == pytest.approx(1e-6, rel=0.02)


def test_short_power_down_fails():
    columns = run(enable=[(0, 1), (0.7e-6, 1), (0.701e-6, 0), (RISE - 0.5e-9, 0), (RISE + 0.5e-9, 1), (1, 1)])
    with pytest.raises(MeasureError):
        powerdown.off_current(columns["time"], columns["v(en)"], columns["v(vdd)"], columns["supply"])


# command

def write_run(folder, columns, names=("time", "v(en)", "v(vdd)", "supply", "pair", "vin", "vout"), file="powerdown.txt"):
    table = numpy.column_stack([columns[name] for name in names])
    numpy.savetxt(folder / file, table, fmt="%.9e", header=" ".join(names), comments="")


def test_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run(pair_tau=0.1e-6, tone_ramp=0.1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerdown.main(["--design", str(DESIGN)])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == ["off_current_ua", "wake_us"]
    assert float(lines[0].split("=")[1]) == pytest.approx(0.304, rel=1e-3)
    assert float(lines[1].split("=")[1]) == pytest.approx(0.1 * math.log(50), abs=0.003)


def test_command_off_only(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run(), names=("time", "v(en)", "v(vdd)", "supply"), file="off.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerdown.main(["--file", "off.txt", "--off-only"])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split("=")
    assert name.strip() == "off_current_ua"
    assert float(value) == pytest.approx(0.304, rel=1e-3)


@pytest.mark.parametrize("folder, file, arguments", [
    ("tmp", "powerdown.txt", ["--design", str(DESIGN)]),
    ("cases", "garbled_waveform.txt", ["--design", str(DESIGN)]),
    ("cases", "empty_waveform.txt", ["--off-only"]),
    ("tmp", "no_vout.txt", ["--design", str(DESIGN)]),
    ("tmp", "no_supply.txt", ["--off-only"]),
])
def test_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, folder, file, arguments):
    columns = run(step=0.5e-9)
    write_run(tmp_path, columns, names=("time", "v(en)", "v(vdd)", "supply", "pair", "vin"), file="no_vout.txt")
    write_run(tmp_path, columns, names=("time", "v(en)", "v(vdd)", "pair"), file="no_supply.txt")
    monkeypatch.setenv("SIGNOFF_DIR", CASES if folder == "cases" else str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        powerdown.main(["--file", file, *arguments])
    assert "powerdown:" in str(stop.value)
    assert capsys.readouterr().out == ""


def test_command_needs_design_for_the_wake(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        powerdown.main([])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
