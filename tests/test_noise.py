import math

import numpy as np
import pytest

import noise
import rf
from helpers import fails_with, figures, replace_field, run_script, write_wrdata

BOLTZMANN = 1.380649e-23
FREQ = np.array([1e9, 2e9, 5e9, 10e9, 20e9, 35e9, 50e9, 100e9])
# noise figure in dB at each frequency of the sweep
TABLE = np.array([8.0, 6.0, 5.5, 5.0, 5.5, 7.0, 8.0, 10.0])


def density(nf_db, celsius):
    # input-referred EMF noise: the 50 ohm source at the circuit's temperature, plus the
    # amplifier's added noise, which is (F - 1) times the source's noise at 290 K
    added = (10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * 290 * 50
    return np.sqrt(4 * BOLTZMANN * (celsius + 273.15) * 50 + added)


def write_noise(folder, celsius=27.0, nf_db=TABLE, freq=FREQ, name="inoise_spectrum"):
    write_wrdata(folder / "noise.txt", "frequency", freq, [(name, density(nf_db, celsius))])


@pytest.mark.parametrize("celsius", [-20.0, 27.0, 85.0])
def test_known_figures(tmp_path, monkeypatch, celsius):
    write_noise(tmp_path, celsius)
    monkeypatch.setenv("SIGNOFF_TEMP", str(celsius))
    result = noise.measure(str(tmp_path))
    assert list(result) == ["nf_hi_db", "nf_hi_2g_db", "nf_hi_35g_db"]
    assert result["nf_hi_db"] == pytest.approx(5.0, abs=1e-6)
    assert result["nf_hi_2g_db"] == pytest.approx(6.0, abs=1e-6)
    assert result["nf_hi_35g_db"] == pytest.approx(7.0, abs=1e-6)


def test_temperature_is_in_kelvin(tmp_path, monkeypatch):
    # The same spectrum read at 85 C instead of -20 C: 105 K more of it is the source's own,
    # so the added noise, and with it F - 1, is smaller by 105 K over 290 K.
    write_noise(tmp_path, -20.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    result = noise.measure(str(tmp_path))
    assert result["nf_hi_db"] == pytest.approx(10 * math.log10(10 ** 0.5 - 105 / 290), abs=1e-6)


def test_reference_is_290_kelvin(tmp_path, monkeypatch):
    # an amplifier that adds as much noise as a 290 K source has F = 2, whatever the simulation temperature
    write_wrdata(tmp_path / "noise.txt", "frequency", FREQ,
                 [("inoise_spectrum", np.sqrt(4 * BOLTZMANN * 50 * (358.15 + 290)) * np.ones_like(FREQ))])
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.measure(str(tmp_path))["nf_hi_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_below_the_source(tmp_path, monkeypatch, capsys):
    # less input noise than the 50 ohm source alone gives at 27 C
    write_wrdata(tmp_path / "noise.txt", "frequency", FREQ,
                 [("inoise_spectrum", np.sqrt(0.9 * 4 * BOLTZMANN * 50 * 300.15) * np.ones_like(FREQ))])
    fails(tmp_path, monkeypatch, capsys, "no more than the source's own")


def test_between_sweep_points(tmp_path, monkeypatch):
    # power is interpolated linearly between 5 and 20 GHz
    freq = np.array([1e9, 2e9, 5e9, 20e9, 35e9, 100e9])
    table = np.array([8.0, 6.0, 4.0, 7.0, 7.0, 9.0])
    write_noise(tmp_path, 27.0, table, freq)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    expected = 10 * math.log10(10 ** 0.4 + (10e9 - 5e9) / 15e9 * (10 ** 0.7 - 10 ** 0.4))
    assert noise.measure(str(tmp_path))["nf_hi_db"] == pytest.approx(expected, abs=1e-6)


def fails(tmp_path, monkeypatch, capsys, message, temperature="27"):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    fails_with(noise.main, tmp_path, monkeypatch, capsys, message)


def test_missing_temperature(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "SIGNOFF_TEMP is not set", temperature=None)


@pytest.mark.parametrize("value, message", [("warm", "not a number"), ("-300", "not a temperature"),
                                            ("nan", "not a temperature")])
def test_garbled_temperature(tmp_path, monkeypatch, capsys, value, message):
    write_noise(tmp_path)
    fails(tmp_path, monkeypatch, capsys, message, temperature=value)


def test_missing_file(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "noise.txt: no such data file")


def test_wrong_column(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, name="onoise_spectrum")
    fails(tmp_path, monkeypatch, capsys, "no column inoise_spectrum")


def test_negative_density(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    replace_field(tmp_path / "noise.txt", 3, 1, "-1e-9")
    fails(tmp_path, monkeypatch, capsys, "positive real density")


def test_garbled_field(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    replace_field(tmp_path / "noise.txt", 2, 1, "1.2.3")
    fails(tmp_path, monkeypatch, capsys, "not a number")


def test_falling_frequencies(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, freq=FREQ[::-1])
    fails(tmp_path, monkeypatch, capsys, "frequencies do not rise")


def test_sweep_misses_35_ghz(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, nf_db=TABLE[:5], freq=FREQ[:5])
    fails(tmp_path, monkeypatch, capsys, "35 GHz lies outside the noise sweep")


def test_script_from_the_project_root(tmp_path):
    write_noise(tmp_path, 85.0)
    done = run_script("noise", tmp_path, temperature=85)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["nf_hi_db"] == pytest.approx(5.0, abs=1e-6)
