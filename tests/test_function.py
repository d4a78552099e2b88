import math

import numpy as np
import pytest

import function
import rf
from helpers import fails_with, figures, replace_field, run_script, write_wrdata

FREQUENCY = 10e9
EMF = 0.06325
ENABLE, TAU = 20e-9, 10e-9
ARGUMENTS = ["--vcc", "3.3", "--vddl", "1.2", "--enable-time", "20e-9", "--quiet", "150e-9", "170e-9",
             "--tone-hi", "172e-9", "180e-9", "--tone-lo", "332e-9", "340e-9", "--frequency", "10e9"]


def time_grid():
    # coarse where nothing is measured, fine over the EN edge and the tone windows
    pieces = [np.arange(0, 20e-9, 1e-9), np.arange(20e-9, 150e-9, 0.1e-9), np.arange(150e-9, 170e-9, 1e-9),
              np.arange(170e-9, 182e-9, 2e-12), np.arange(182e-9, 330e-9, 1e-9), np.arange(330e-9, 340e-9 + 1e-15, 2e-12)]
    return np.unique(np.round(np.concatenate(pieces), 15))


def supply_current(time, final=18e-3):
    return np.where(time < ENABLE, 10e-6, final * (1 - np.exp(-(time - ENABLE) / TAU)))


def write_run(folder, gain_hi_db=11.0, gain_lo_db=4.5, current=None, vddl_current=1e-6, names=None):
    time = time_grid()
    tone = ((time >= 170e-9) & (time <= 180e-9)) | ((time >= 330e-9) & (time <= 340e-9))
    emf = np.where(tone, EMF, 0.0) * np.sin(2 * math.pi * FREQUENCY * time)
    gain = np.where(time < 185e-9, 10 ** (gain_hi_db / 20), 10 ** (gain_lo_db / 20))
    # a matched stage sees half the EMF, with some delay and a DC level on the output
    out = gain * np.where(tone, EMF / 2, 0.0) * np.sin(2 * math.pi * FREQUENCY * time - 1.1) + 0.02
    icc = supply_current(time) if current is None else current(time)
    names = names or ["v(emf)", "v(out)", "i(vcc)", "i(vddl)"]
    # ngspice gives a delivering source's current as negative
    write_wrdata(folder / "func.txt", "time", time,
                 [(names[0], emf), (names[1], out), (names[2], -icc), (names[3], -vddl_current * np.ones_like(time))])


def measure(folder, *extra):
    return function.measure(str(folder), function.parse(ARGUMENTS + list(extra)))


def test_known_run(tmp_path):
    write_run(tmp_path)
    result = measure(tmp_path)
    assert list(result) == ["gain_hi_db", "gain_lo_db", "power_hi_mw", "i_vcc_hi_ma", "startup_ns"]
    assert result["gain_hi_db"] == pytest.approx(11.0, abs=0.02)
    assert result["gain_lo_db"] == pytest.approx(4.5, abs=0.02)
    assert result["i_vcc_hi_ma"] == pytest.approx(18.0, rel=1e-4)
    assert result["power_hi_mw"] == pytest.approx(18e-3 * 3.3e3 + 1e-6 * 1.2e3, rel=1e-4)
    assert result["startup_ns"] == pytest.approx(TAU * math.log(50) * 1e9, abs=0.1)


def test_ranges_are_not_swapped(tmp_path):
    write_run(tmp_path, gain_hi_db=3.5, gain_lo_db=9.5)
    result = measure(tmp_path)
    assert result["gain_hi_db"] == pytest.approx(3.5, abs=0.02)
    assert result["gain_lo_db"] == pytest.approx(9.5, abs=0.02)


def test_power_uses_each_supply_voltage(tmp_path):
    write_run(tmp_path, vddl_current=2e-3)
    result = measure(tmp_path, "--vcc", "3.6", "--vddl", "1.08")
    assert result["power_hi_mw"] == pytest.approx(18 * 3.6 + 2 * 1.08, rel=1e-4)


def test_startup_counts_a_late_excursion(tmp_path):
    # settled by about 59 ns, then out of the band again from 100 to 110 ns
    def current(time):
        base = supply_current(time)
        return np.where((time >= 100e-9) & (time < 110e-9), base * 1.05, base)
    write_run(tmp_path, current=current)
    assert measure(tmp_path)["startup_ns"] == pytest.approx(110 - 20, abs=0.15)


def test_startup_from_above(tmp_path):
    # a current that overshoots and falls back into the band from above
    def current(time):
        return np.where(time < ENABLE, 0.0, 18e-3 * (1 + np.exp(-(time - ENABLE) / TAU)))
    write_run(tmp_path, current=current)
    assert measure(tmp_path)["startup_ns"] == pytest.approx(TAU * math.log(50) * 1e9, abs=0.1)


def fails(tmp_path, monkeypatch, capsys, message, extra=()):
    fails_with(lambda: function.main(ARGUMENTS + list(extra)), tmp_path, monkeypatch, capsys, message)


def test_not_settled(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, current=lambda time: np.where(time < ENABLE, 0.0, 18e-3 * (time / 170e-9)))
    fails(tmp_path, monkeypatch, capsys, "has not settled")


def test_supply_sign(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, current=lambda time: -supply_current(time))
    fails(tmp_path, monkeypatch, capsys, "VCC delivers no current")


def test_never_started(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, current=lambda time: np.full_like(time, 3e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function.main(ARGUMENTS)
    printed = capsys.readouterr()
    assert "startup_ns" not in printed.out
    assert "gain_hi_db" in printed.out
    assert "has not started" in printed.err


def test_no_tone(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "no tone at the source", extra=["--tone-hi", "100e-9", "110e-9"])


def test_window_outside_the_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "is not inside the run", extra=["--tone-lo", "335e-9", "345e-9"])


def test_enable_after_quiet(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "EN edge", extra=["--enable-time", "160e-9"])


def test_missing_file(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "func.txt: no such data file")


def test_missing_column(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, names=["v(emf)", "v(out)", "i(vcc)", "i(vdd)"])
    fails(tmp_path, monkeypatch, capsys, "no column i(vddl)")


@pytest.mark.parametrize("text, message", [("1,5e-3", "not a number"), ("inf", "NaN or infinity")])
def test_garbled_field(tmp_path, monkeypatch, capsys, text, message):
    write_run(tmp_path)
    replace_field(tmp_path / "func.txt", 500, 3, text)
    fails(tmp_path, monkeypatch, capsys, message)


def test_time_must_rise(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    replace_field(tmp_path / "func.txt", 10, 0, "0")
    fails(tmp_path, monkeypatch, capsys, "time does not rise")


def test_script_from_the_project_root(tmp_path):
    write_run(tmp_path)
    done = run_script("function", tmp_path, ARGUMENTS)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_hi_db"] == pytest.approx(11.0, abs=0.02)
