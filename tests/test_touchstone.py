import math

import numpy as np
import pytest
import skrf

import rf
import sparam
from helpers import run_script
from test_sparam import FREQ, butterworth, write_pair


def known_network():
    freq = np.array([1e9, 10e9, 35e9, 100e9])
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1 + 0.05j, -0.2j, 0.3, -0.01 + 0.02j]
    s[:, 1, 0] = [3.5 - 1.0j, 2.0 + 2.5j, -1.5j, 0.2]
    s[:, 0, 1] = [1e-6j, 2e-5, -3e-4 + 1e-4j, 0.01]
    s[:, 1, 1] = [-0.4, 0.25j, 0.1 - 0.1j, 0.5]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


def test_known_network_reads_back(tmp_path):
    network = known_network()
    path = rf.write_touchstone(network, str(tmp_path), "pocketwave_hi", ["high-gain range", "corner tt"])
    assert path == str(tmp_path / "pocketwave_hi.s2p")
    back = skrf.Network(path)
    assert back.f == pytest.approx(network.f, rel=1e-12)
    assert back.s == pytest.approx(network.s, rel=1e-9, abs=1e-15)
    assert back.z0 == pytest.approx(np.full((4, 2), 50.0))

    # S21 and S12 keep their places, so a swapped port order shows
    assert back.s[1, 1, 0] == pytest.approx(2.0 + 2.5j)
    assert back.s[1, 0, 1] == pytest.approx(2e-5)
    text = (tmp_path / "pocketwave_hi.s2p").read_text()
    assert "!corner tt" in text and "# Hz S RI R 50" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(rf.MeasureError, match="no folder for pocketwave_lo.s2p"):
        rf.write_touchstone(known_network(), str(tmp_path / "gone"), "pocketwave_lo")


def test_sparam_writes_both_ranges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    hi, lo = write_pair(tmp_path)
    sparam.measure(str(tmp_path))
    for name, expected in (("hi", hi), ("lo", lo)):
        back = skrf.Network(str(tmp_path / f"pocketwave_{name}.s2p"))
        assert back.f == pytest.approx(FREQ, rel=1e-12)
        assert back.s[:, 1, 0] == pytest.approx(expected["s21"], rel=1e-9)
        assert back.s[:, 0, 0] == pytest.approx(expected["s11"], rel=1e-9)
        assert "corner slow_hot" in (tmp_path / f"pocketwave_{name}.s2p").read_text()

    # 10 dB in the high range against 4 dB in the low range at 10 GHz
    high = skrf.Network(str(tmp_path / "pocketwave_hi.s2p"))
    low = skrf.Network(str(tmp_path / "pocketwave_lo.s2p"))
    index = int(np.argmin(abs(FREQ - 10e9)))
    assert 20 * np.log10(abs(high.s[index, 1, 0])) == pytest.approx(10 - 10 * math.log10(1 + (10 / 40) ** 4), abs=1e-6)
    assert 20 * np.log10(abs(low.s[index, 1, 0])) == pytest.approx(4 - 10 * math.log10(1 + (10 / 45) ** 4), abs=1e-6)


def test_printed_figures_are_unchanged(tmp_path):
    write_pair(tmp_path, hi=dict(s21=butterworth(FREQ, 11, 50e9)))
    done = run_script("sparam", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 26 and all(" = " in line for line in lines)
    assert (tmp_path / "pocketwave_hi.s2p").is_file() and (tmp_path / "pocketwave_lo.s2p").is_file()


def test_failed_measurement_writes_no_touchstone(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "op_lo.txt").unlink()
    done = run_script("sparam", tmp_path)
    assert done.returncode == 1
    assert not (tmp_path / "pocketwave_hi.s2p").exists()
