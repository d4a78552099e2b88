import math

import numpy as np
import pytest

import restart
from helpers import fails_with, figures, run_script, write_wrdata

FREQUENCY = 10e9
EMF = 0.06325
# three bursts, each read over its last 10 ns
BURSTS = {"cold": (100e-9, 112e-9), "en": (300e-9, 312e-9), "vddl": (500e-9, 512e-9)}
ARGUMENTS = ["--tone", "cold", "102e-9", "112e-9", "--tone", "en", "302e-9", "312e-9",
             "--tone", "vddl", "502e-9", "512e-9", "--frequency", "10e9"]


def time_grid():
    pieces = [np.arange(0, 520e-9, 1e-9)] + [np.arange(t0, t1 + 1e-15, 2e-12) for t0, t1 in BURSTS.values()]
    return np.unique(np.round(np.concatenate(pieces), 15))


def write_run(folder, gains=(11.0, 6.0, 6.0), vrefs=(1.15, 0.03, 0.003), names=None):
    time = time_grid()
    emf = np.zeros_like(time)
    out = np.full_like(time, 0.02)
    vref = np.zeros_like(time)
    for (start, stop), gain, level in zip(BURSTS.values(), gains, vrefs):
        inside = (time >= start) & (time <= stop)
        emf = np.where(inside, EMF * np.sin(2 * math.pi * FREQUENCY * time), emf)
        # a matched stage sees half the EMF, with some delay
        out = out + np.where(inside, 10 ** (gain / 20) * EMF / 2 * np.sin(2 * math.pi * FREQUENCY * time - 0.7), 0)
        vref = np.where(time >= start - 50e-9, level, vref)
    names = names or ["v(emf)", "v(out)", "v(xdut.xrngs.vref)"]
    write_wrdata(folder / "restart.txt", "time", time,
                 [(names[0], emf), (names[1], out), (names[2], vref)])


def measure(folder, arguments=ARGUMENTS):
    return restart.measure(str(folder), restart.parse(arguments))


def test_known_run(tmp_path):
    write_run(tmp_path)
    result = measure(tmp_path)
    assert list(result) == ["gain_cold_db", "vref_cold_v", "gain_en_db", "vref_en_v", "gain_vddl_db", "vref_vddl_v"]
    assert result["gain_cold_db"] == pytest.approx(11.0, abs=0.02)
    assert result["gain_en_db"] == pytest.approx(6.0, abs=0.02)
    assert result["vref_cold_v"] == pytest.approx(1.15, abs=1e-6)
    assert result["vref_en_v"] == pytest.approx(0.03, abs=1e-6)


def test_bursts_are_not_swapped(tmp_path):
    write_run(tmp_path, gains=(4.5, 11.5, 9.5))
    result = measure(tmp_path)
    assert result["gain_cold_db"] == pytest.approx(4.5, abs=0.02)
    assert result["gain_en_db"] == pytest.approx(11.5, abs=0.02)
    assert result["gain_vddl_db"] == pytest.approx(9.5, abs=0.02)


def fails(tmp_path, monkeypatch, capsys, message, arguments=ARGUMENTS):
    fails_with(lambda: restart.main(arguments), tmp_path, monkeypatch, capsys, message)


def test_no_tone(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "no tone at the source", ARGUMENTS + ["--tone", "quiet", "200e-9", "210e-9"])


def test_window_outside_the_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "is not inside the run", ["--tone", "late", "510e-9", "530e-9"])


def test_missing_file(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "restart.txt: no such data file")


def test_missing_reference_column(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, names=["v(emf)", "v(out)", "v(vref)"])
    fails(tmp_path, monkeypatch, capsys, "no column v(xdut.xrngs.vref)")


@pytest.mark.parametrize("arguments", [["--tone", "en", "1e-9", "late"],
                                       ["--tone", "en", "1e-9", "2e-9", "--tone", "en", "3e-9", "4e-9"],
                                       []])
def test_bad_arguments(arguments):
    with pytest.raises(SystemExit) as stop:
        restart.parse(arguments)
    assert stop.value.code == 2


def test_script_from_the_project_root(tmp_path):
    write_run(tmp_path)
    done = run_script("restart", tmp_path, ARGUMENTS)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_vddl_db"] == pytest.approx(6.0, abs=0.02)
