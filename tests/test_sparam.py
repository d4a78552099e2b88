import math

import numpy as np
import pytest
import skrf

import sparam
from helpers import fails_with, figures, replace_field, run_script, write_two_port, write_wrdata

FREQ = np.arange(1e9, 100e9 + 1, 0.25e9)
LOW_FREQ = np.logspace(7, math.log10(2e9), 93)


def butterworth(freq, gain_db, corner):
    return 10 ** (gain_db / 20) / np.sqrt(1 + (freq / corner) ** 4) * np.exp(-2j * math.pi * freq * 20e-12)


def edge(corner):
    # |S21|^2 falls to half of its value at 2 GHz
    return corner * (10 ** 0.3 * (1 + (2e9 / corner) ** 4) - 1) ** 0.25


def rising(freq):
    return np.where(freq <= 35e9, 0.1 + 0.2 * (freq / 35e9) ** 4, 0.9)


def falling(freq):
    return np.where(freq >= 2e9, 0.1 + 0.2 * (2e9 / freq) ** 4, 0.9)


def reference_stability(freq, s11, s21, s12, s22):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    two_port = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    return np.min(two_port.stability), np.min(mu)


def cell_nodes(collector=2.0, middle=1.0, emitter=0.1, **changes):
    """Node voltages of the six cells; changes such as m3=0.9 move one node."""
    voltages = {}
    for cell in range(1, 7):
        voltages[f"c{cell}"], voltages[f"m{cell}"], voltages[f"e{cell}"] = collector, middle, emitter
    voltages.update(changes)
    return voltages


def write_op(path, voltages):
    write_wrdata(path, "index", [0.0], [(f"v(xdut.{node})", [value]) for node, value in voltages.items()])


def high_pass(freq, gain_db, corner, peak_db=0.0, peak_at=200e6):
    """First-order high pass with an optional gain bump of peak_db (in dB, a Gaussian in log f)."""
    x = 1j * freq / corner
    bump = peak_db * np.exp(-(np.log10(freq / peak_at) / 0.15) ** 2)
    return 10 ** ((gain_db + bump) / 20) * x / (1 + x)


def lower_edge_of(corner, reference=2e9):
    # |x|^2 / (1 + |x|^2) falls to half of its value at the reference
    ratio = 0.5 * (reference / corner) ** 2 / (1 + (reference / corner) ** 2)
    return corner * math.sqrt(ratio / (1 - ratio))


def write_low_band(folder, hi=None, lo=None, freq=LOW_FREQ):
    hi = dict(dict(s11=0.2 * (freq / 2e9) + 0j, s21=high_pass(freq, 10, 30e6), s12=0.02, s22=0.25 * (100e6 / freq) ** 0.5 + 0j),
              **(hi or {}))
    lo = dict(dict(s11=0.1 * (100e6 / freq) ** 0.5 + 0j, s21=high_pass(freq, 4, 45e6), s12=0.05, s22=0.3 * (freq / 2e9) + 0j),
              **(lo or {}))
    write_two_port(folder / "sp_lf_hi.txt", freq, hi["s11"], hi["s21"], hi["s12"], hi["s22"])
    write_two_port(folder / "sp_lf_lo.txt", freq, lo["s11"], lo["s21"], lo["s12"], lo["s22"])


def write_pair(folder, hi=None, lo=None, freq=FREQ, op_hi=None, op_lo=None):
    write_op(folder / "op_hi.txt", op_hi or cell_nodes())
    write_op(folder / "op_lo.txt", op_lo or cell_nodes())
    hi = dict(dict(s11=rising(freq), s21=butterworth(freq, 10, 40e9), s12=0.02, s22=0.5 * falling(freq)), **(hi or {}))
    lo = dict(dict(s11=falling(freq), s21=butterworth(freq, 4, 45e9), s12=0.05, s22=0.5 * rising(freq)), **(lo or {}))
    write_two_port(folder / "sp_hi.txt", freq, hi["s11"], hi["s21"], hi["s12"], hi["s22"])
    write_two_port(folder / "sp_lo.txt", freq, lo["s11"], lo["s21"], lo["s12"], lo["s22"])
    write_low_band(folder)
    return hi, lo


def test_known_two_ports(tmp_path):
    write_pair(tmp_path)
    result = sparam.measure(str(tmp_path))
    assert list(result) == ["s21_hi_db", "s21_lo_db", "bw_hi_ghz", "bw_lo_ghz", "s11_hi_db", "s11_lo_db",
                            "k_min", "mu_min", "s21_hi_2g_db", "s21_hi_35g_db", "s21_lo_2g_db",
                            "s21_lo_35g_db", "flat_hi_db", "flat_lo_db", "vce_upper_max_v", "vce_lower_min_v",
                            "s22_hi_db", "s22_lo_db", "lowedge_hi_mhz", "peak_hi_db", "lowedge_lo_mhz",
                            "peak_lo_db", "s11_lf_hi_db", "s22_lf_hi_db", "s11_lf_lo_db", "s22_lf_lo_db"]
    assert result["s21_hi_db"] == pytest.approx(10 - 10 * math.log10(1 + (10 / 40) ** 4), abs=1e-6)
    assert result["s21_lo_db"] == pytest.approx(4 - 10 * math.log10(1 + (10 / 45) ** 4), abs=1e-6)
    assert result["bw_hi_ghz"] == pytest.approx(edge(40e9) / 1e9, abs=0.05)
    assert result["bw_lo_ghz"] == pytest.approx(edge(45e9) / 1e9, abs=0.05)
    assert result["s21_hi_2g_db"] == pytest.approx(10 - 10 * math.log10(1 + (2 / 40) ** 4), abs=1e-6)
    assert result["s21_lo_35g_db"] == pytest.approx(4 - 10 * math.log10(1 + (35 / 45) ** 4), abs=1e-6)
    # a falling response is flat to within its drop from 2 to 35 GHz
    assert result["flat_hi_db"] == pytest.approx(10 * math.log10((1 + (35 / 40) ** 4) / (1 + (2 / 40) ** 4)), abs=1e-6)
    assert result["flat_lo_db"] == pytest.approx(10 * math.log10((1 + (35 / 45) ** 4) / (1 + (2 / 45) ** 4)), abs=1e-6)
    assert result["vce_upper_max_v"] == pytest.approx(1.0)
    assert result["vce_lower_min_v"] == pytest.approx(0.9)


def test_low_band(tmp_path):
    write_pair(tmp_path)
    result = sparam.measure(str(tmp_path))
    assert result["lowedge_hi_mhz"] == pytest.approx(lower_edge_of(30e6) / 1e6, rel=0.01)
    assert result["lowedge_lo_mhz"] == pytest.approx(lower_edge_of(45e6) / 1e6, rel=0.01)
    # a plain high pass rises all the way to the reference, so it never peaks
    assert result["peak_hi_db"] == pytest.approx(0.0, abs=1e-9)
    # each worst match sits at its own end of 100 MHz to 2 GHz
    assert result["s11_lf_hi_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert result["s22_lf_hi_db"] == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert result["s11_lf_lo_db"] == pytest.approx(20 * math.log10(0.1), abs=0.01)
    assert result["s22_lf_lo_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)


@pytest.mark.parametrize("peak_hi, peak_lo", [(1.4, 0.3), (0.3, 1.4)])
def test_low_band_peaking_per_range(tmp_path, peak_hi, peak_lo):
    write_pair(tmp_path)
    write_low_band(tmp_path, hi=dict(s21=high_pass(LOW_FREQ, 10, 5e6, peak_db=peak_hi)),
                   lo=dict(s21=high_pass(LOW_FREQ, 4, 5e6, peak_db=peak_lo)))
    result = sparam.measure(str(tmp_path))
    assert result["peak_hi_db"] == pytest.approx(peak_hi, abs=0.02)
    assert result["peak_lo_db"] == pytest.approx(peak_lo, abs=0.02)


def test_low_band_that_never_falls(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    write_low_band(tmp_path, lo=dict(s21=np.full(LOW_FREQ.shape, 1.5 + 0j)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam.main()
    captured = capsys.readouterr()
    assert figures(captured.out)["lowedge_lo_mhz"] == pytest.approx(10.0)
    assert "lowedge_lo_mhz is the bottom of the sweep" in captured.err


def test_low_band_sweep_must_start_at_10_mhz(tmp_path):
    write_pair(tmp_path)
    write_low_band(tmp_path, freq=np.logspace(8, math.log10(2e9), 50))
    with pytest.raises(sparam.rf.MeasureError, match="does not cover 0.01 to 2 GHz"):
        sparam.measure(str(tmp_path))


def bump(freq, peak_db, centre):
    # gain in dB of 1 dB at both ends of the band and peak_db at the centre, with a 3 dB dip at 60 GHz
    gain = 1 + (peak_db - 1) * np.exp(-((freq - centre) / 4e9) ** 2) - 3 * np.exp(-((freq - 60e9) / 3e9) ** 2)
    return 10 ** (gain / 20) + 0j


@pytest.mark.parametrize("peak_hi, peak_lo", [(2.5, 1.7), (1.7, 2.5)])
def test_flatness_takes_the_peak_inside_the_band(tmp_path, peak_hi, peak_lo):
    write_pair(tmp_path, hi=dict(s21=bump(FREQ, peak_hi, 12e9)), lo=dict(s21=bump(FREQ, peak_lo, 20e9)))
    result = sparam.measure(str(tmp_path))
    assert result["flat_hi_db"] == pytest.approx(peak_hi - 1, abs=2e-3)
    assert result["flat_lo_db"] == pytest.approx(peak_lo - 1, abs=2e-3)


def test_flatness_counts_a_dip_at_the_band_edge(tmp_path):
    # falls 0.8 dB from 30 GHz to 35 GHz, then 10 dB more above it
    gain = np.where(FREQ <= 30e9, 0.0, -0.16 * (FREQ - 30e9) / 1e9)
    gain = np.where(FREQ > 35e9, -10.0, gain)
    write_pair(tmp_path, hi=dict(s21=10 ** (gain / 20) + 0j))
    assert sparam.measure(str(tmp_path))["flat_hi_db"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("upper_range", ["hi", "lo"])
def test_vce_split_takes_the_worst_cell_of_either_range(tmp_path, upper_range):
    # one range holds the largest upper Vce (cell 3), the other the smallest lower Vce (cell 5)
    high_upper = cell_nodes(m3=0.7)
    low_lower = cell_nodes(e5=0.6)
    write_pair(tmp_path, op_hi=high_upper if upper_range == "hi" else low_lower,
               op_lo=low_lower if upper_range == "hi" else high_upper)
    result = sparam.measure(str(tmp_path))
    assert result["vce_upper_max_v"] == pytest.approx(1.3)
    assert result["vce_lower_min_v"] == pytest.approx(0.4)


def test_vce_split_keeps_its_sign(tmp_path):
    # collector under the middle node gives a negative upper Vce, never its magnitude
    write_pair(tmp_path, op_hi=cell_nodes(collector=0.9), op_lo=cell_nodes(collector=0.8))
    result = sparam.measure(str(tmp_path))
    assert result["vce_upper_max_v"] == pytest.approx(-0.1)


def test_worst_match_at_either_end(tmp_path):
    # hi is worst at 35 GHz, lo at 2 GHz, and both are worse still outside 2 to 35 GHz
    write_pair(tmp_path)
    result = sparam.measure(str(tmp_path))
    assert result["s11_hi_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert result["s11_lo_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert result["s22_hi_db"] == pytest.approx(20 * math.log10(0.15), abs=1e-6)
    assert result["s22_lo_db"] == pytest.approx(20 * math.log10(0.15), abs=1e-6)

    # unequal ends: only the 2 GHz end of hi rises
    hi_s11 = np.where(FREQ >= 2e9, 0.1 + 0.3 * (2e9 / FREQ) ** 4, 0.9)
    write_pair(tmp_path, hi=dict(s11=hi_s11))
    assert sparam.measure(str(tmp_path))["s11_hi_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)


@pytest.mark.parametrize("low_range", ["hi", "lo"])
def test_stability_takes_the_lower_range(tmp_path, low_range):
    strong, weak = dict(s12=0.01), dict(s12=0.15)
    hi, lo = write_pair(tmp_path, hi=weak if low_range == "hi" else strong, lo=weak if low_range == "lo" else strong)
    worst = hi if low_range == "hi" else lo
    other = lo if low_range == "hi" else hi
    k_worst, mu_worst = reference_stability(FREQ, *(np.broadcast_to(np.asarray(worst[key], dtype=complex), FREQ.shape)
                                                   for key in ("s11", "s21", "s12", "s22")))
    k_other, _ = reference_stability(FREQ, *(np.broadcast_to(np.asarray(other[key], dtype=complex), FREQ.shape)
                                             for key in ("s11", "s21", "s12", "s22")))
    assert k_worst < k_other
    result = sparam.measure(str(tmp_path))
    assert result["k_min"] == pytest.approx(k_worst, rel=1e-6)
    assert result["mu_min"] == pytest.approx(mu_worst, rel=1e-6)


def test_stability_ignores_points_above_100_ghz(tmp_path):
    freq = np.arange(1e9, 110e9 + 1, 0.25e9)
    s12 = np.where(freq > 100e9, 0.9, 0.02)
    write_pair(tmp_path, hi=dict(s12=s12), freq=freq)
    result = sparam.measure(str(tmp_path))
    assert result["k_min"] > 1


def test_flat_gain_gives_the_top_of_the_sweep(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, lo=dict(s21=np.full(FREQ.shape, 1.5 + 0j)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sparam.main()
    captured = capsys.readouterr()
    assert figures(captured.out)["bw_lo_ghz"] == pytest.approx(100.0)
    assert "bw_lo_ghz is the top of the sweep" in captured.err


def test_short_sweep_fails(tmp_path):
    write_pair(tmp_path, freq=np.arange(1e9, 50e9 + 1, 0.25e9))
    with pytest.raises(sparam.rf.MeasureError, match="does not cover 1 to 100 GHz"):
        sparam.measure(str(tmp_path))


def fails(tmp_path, monkeypatch, capsys, message):
    fails_with(sparam.main, tmp_path, monkeypatch, capsys, message)


def test_missing_file(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    (tmp_path / "sp_lo.txt").unlink()
    fails(tmp_path, monkeypatch, capsys, "sp_lo.txt: no such data file")


@pytest.mark.parametrize("text, message", [("1.0e9x", "not a number"), ("nan", "NaN")])
def test_garbled_field(tmp_path, monkeypatch, capsys, text, message):
    write_pair(tmp_path)
    replace_field(tmp_path / "sp_hi.txt", 40, 3, text)
    fails(tmp_path, monkeypatch, capsys, message)


def test_missing_low_band(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    (tmp_path / "sp_lf_hi.txt").unlink()
    fails(tmp_path, monkeypatch, capsys, "sp_lf_hi.txt: no such data file")


def test_missing_operating_point(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    (tmp_path / "op_lo.txt").unlink()
    fails(tmp_path, monkeypatch, capsys, "op_lo.txt: no such data file")


def test_missing_cell_node(tmp_path, monkeypatch, capsys):
    voltages = cell_nodes()
    del voltages["m4"]
    write_pair(tmp_path, op_hi=voltages)
    fails(tmp_path, monkeypatch, capsys, "no column v(xdut.m4)")


def test_garbled_operating_point(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    replace_field(tmp_path / "op_hi.txt", 0, 5, "0.7.1")
    fails(tmp_path, monkeypatch, capsys, "not a number")


def test_operating_point_from_an_ac_plot(tmp_path, monkeypatch, capsys):
    # a failed op leaves the sp plot current, whose node vectors are complex sweeps
    write_pair(tmp_path)
    write_wrdata(tmp_path / "op_lo.txt", "frequency", [1e9, 2e9],
                 [(f"v(xdut.{node})", np.array([1 + 1j, 1 - 1j])) for node in cell_nodes()])
    fails(tmp_path, monkeypatch, capsys, "is not one operating-point value")


def test_wrong_columns(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    write_wrdata(tmp_path / "sp_hi.txt", "frequency", FREQ,
                 [("s_1_1", rising(FREQ) + 0j), ("s_1_2", np.full(FREQ.shape, 0.02j)), ("s_2_2", rising(FREQ) + 0j)])
    fails(tmp_path, monkeypatch, capsys, "missing s_2_1")


def test_script_from_the_project_root(tmp_path):
    write_pair(tmp_path)
    done = run_script("sparam", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["s21_hi_db"] == pytest.approx(10 - 10 * math.log10(1 + (10 / 40) ** 4), abs=1e-5)

    (tmp_path / "sp_hi.txt").unlink()
    done = run_script("sparam", tmp_path)
    assert done.returncode == 1 and "sp_hi.txt: no such data file" in done.stderr and done.stdout == ""
