import math

import numpy as np
import pytest

import compression
import rf
from helpers import fails_with, figures, replace_field, run_script, write_wrdata

FREQUENCY = 10e9
START, WINDOW, SETTLE, STEP = 1e-9, 2e-9, 0.5e-9, 4e-12
ARGUMENTS = ["--start", "1e-9", "--window", "2e-9", "--settle", "0.5e-9", "--frequency", "10e9"]


def cubic(a1, a3):
    return lambda v: a1 * v - a3 * v ** 3


def cubic_point(a1, a3):
    # fundamental a1*A - 0.75*a3*A^3 is 1 dB below a1*A where 0.75*a3/a1*A^2 = 1 - 10^-0.05
    amplitude = math.sqrt((1 - 10 ** -0.05) / (0.75 * a3 / a1))
    return rf.dbm(amplitude), rf.dbm(amplitude) + 20 * math.log10(a1) - 1


def tanh_stage(gain, saturation):
    return lambda v: saturation * np.tanh(gain * v / saturation)


def fundamental(stage, amplitude):
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    return 2 * np.mean(stage(amplitude * np.sin(phase)) * np.sin(phase))


def tanh_point(gain, saturation):
    low, high = 1e-6 * saturation, 10 * saturation / gain
    for _ in range(80):
        middle = math.sqrt(low * high)
        if fundamental(tanh_stage(gain, saturation), middle) / (gain * middle) > 10 ** -0.05:
            low = middle
        else:
            high = middle
    return rf.dbm(middle), rf.dbm(middle) + 20 * math.log10(gain) - 1


def write_sweep(path, stage, input_dbm, columns=("v(emf)", "v(out)"), lengths=None):
    """A 10 GHz EMF stepping through levels, into a matched stage whose input sees half the EMF."""
    emf_amplitudes = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(input_dbm) / 10))
    lengths = np.full(len(emf_amplitudes), WINDOW) if lengths is None else np.asarray(lengths)
    edges = START + np.concatenate([[0.0], np.cumsum(lengths)])
    time = np.arange(0, edges[-1] + STEP / 2, STEP)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, -1, len(emf_amplitudes) - 1)
    amplitude = np.where(index < 0, 0.0, emf_amplitudes[np.maximum(index, 0)])
    emf = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    write_wrdata(path, "time", time, [(columns[0], emf), (columns[1], stage(emf / 2) + 1.2)])


def options(*extra):
    return compression.parse(ARGUMENTS + list(extra))


def write_both(folder, hi_levels=None, lo_levels=None):
    hi_point, lo_point = cubic_point(3.0, 40.0), tanh_point(1.6, 0.6)
    hi_levels = np.arange(hi_point[0] - 25, hi_point[0] + 3, 0.5) if hi_levels is None else hi_levels
    lo_levels = np.arange(lo_point[0] - 25, lo_point[0] + 3, 0.5) if lo_levels is None else lo_levels
    write_sweep(folder / "comp_hi.txt", cubic(3.0, 40.0), hi_levels)
    write_sweep(folder / "comp_lo.txt", tanh_stage(1.6, 0.6), lo_levels)
    return hi_point, lo_point


def test_known_compressors(tmp_path):
    hi_point, lo_point = write_both(tmp_path)
    result = compression.measure(str(tmp_path), options())
    assert list(result) == ["op1db_hi_dbm", "ip1db_hi_dbm", "gain_ss_hi_db",
                            "ip1db_lo_dbm", "op1db_lo_dbm", "gain_ss_lo_db"]
    assert result["ip1db_hi_dbm"] == pytest.approx(hi_point[0], abs=0.05)
    assert result["op1db_hi_dbm"] == pytest.approx(hi_point[1], abs=0.05)
    assert result["gain_ss_hi_db"] == pytest.approx(20 * math.log10(3.0), abs=0.02)
    assert result["ip1db_lo_dbm"] == pytest.approx(lo_point[0], abs=0.05)
    assert result["op1db_lo_dbm"] == pytest.approx(lo_point[1], abs=0.05)
    assert result["gain_ss_lo_db"] == pytest.approx(20 * math.log10(1.6), abs=0.02)


def test_falling_levels_give_the_same_point(tmp_path):
    hi_point, _ = cubic_point(3.0, 40.0), None
    write_both(tmp_path, hi_levels=np.arange(hi_point[0] + 3, hi_point[0] - 25, -0.5))
    result = compression.measure(str(tmp_path), options())
    assert result["ip1db_hi_dbm"] == pytest.approx(hi_point[0], abs=0.05)


def test_short_levels_first(tmp_path):
    hi_point, lo_point = cubic_point(3.0, 40.0), tanh_point(1.6, 0.6)
    hi_levels = np.arange(hi_point[0] - 25, hi_point[0] + 3, 0.5)
    lo_levels = np.arange(lo_point[0] - 25, lo_point[0] + 3, 0.5)
    lengths = np.where(np.arange(len(hi_levels)) < 20, 1e-9, WINDOW)
    write_sweep(tmp_path / "comp_hi.txt", cubic(3.0, 40.0), hi_levels, lengths=lengths)
    write_sweep(tmp_path / "comp_lo.txt", tanh_stage(1.6, 0.6), lo_levels, lengths=lengths)
    short = ["--short-levels", "20", "--short-window", "1e-9", "--short-settle", "0.3e-9"]
    result = compression.measure(str(tmp_path), options(*short))
    assert result["ip1db_hi_dbm"] == pytest.approx(hi_point[0], abs=0.05)
    assert result["op1db_hi_dbm"] == pytest.approx(hi_point[1], abs=0.05)
    assert result["ip1db_lo_dbm"] == pytest.approx(lo_point[0], abs=0.05)

    # every level is read once, at its own power
    source, _ = compression.level_sweep(str(tmp_path / "comp_hi.txt"), options(*short))
    assert source == pytest.approx(hi_levels, abs=0.01)


def test_no_compression_fails_without_bound(tmp_path):
    write_both(tmp_path)
    write_sweep(tmp_path / "comp_lo.txt", lambda v: 1.6 * v, np.arange(-30, -10, 1.0))
    with pytest.raises(rf.MeasureError, match="never fell 1 dB"):
        compression.measure(str(tmp_path), options())


def test_no_compression_with_bound(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    write_sweep(tmp_path / "comp_lo.txt", lambda v: 1.6 * v, np.arange(-30, -10, 1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    compression.main(ARGUMENTS + ["--bound"])
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert result["ip1db_lo_dbm"] == pytest.approx(-11.0, abs=0.01)
    assert result["op1db_lo_dbm"] == pytest.approx(-11.0 + 20 * math.log10(1.6), abs=0.01)
    assert "the low range never compressed 1 dB" in captured.err


def fails(tmp_path, monkeypatch, capsys, message, extra=()):
    fails_with(lambda: compression.main(ARGUMENTS + list(extra)), tmp_path, monkeypatch, capsys, message)


def test_missing_file(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    (tmp_path / "comp_lo.txt").unlink()
    fails(tmp_path, monkeypatch, capsys, "comp_lo.txt: no such data file")


@pytest.mark.parametrize("text, message", [("1,5e-3", "not a number"), ("NaN", "NaN")])
def test_garbled_field(tmp_path, monkeypatch, capsys, text, message):
    write_both(tmp_path)
    replace_field(tmp_path / "comp_hi.txt", 900, 2, text)
    fails(tmp_path, monkeypatch, capsys, message)


def test_wrong_columns(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    write_sweep(tmp_path / "comp_hi.txt", cubic(3.0, 40.0), np.arange(-40, -10, 1.0), columns=("v(emf)", "v(in)"))
    fails(tmp_path, monkeypatch, capsys, "no column v(out)")


def test_too_few_windows(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, lo_levels=np.array([-30.0, -20.0, -10.0]))
    fails(tmp_path, monkeypatch, capsys, "3 whole windows")


def test_settle_outside_window(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "settle time", extra=["--settle", "3e-9"])


def test_short_settle_outside_window(tmp_path, monkeypatch, capsys):
    write_both(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "short settle time",
          extra=["--short-levels", "2", "--short-window", "1e-9", "--short-settle", "1e-9"])


def test_data_ends_inside_short_levels(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, lo_levels=np.array([-30.0, -20.0, -10.0]))
    fails(tmp_path, monkeypatch, capsys, "ends inside the short levels",
          extra=["--short-levels", "4", "--short-window", "2e-9", "--short-settle", "0.5e-9"])


def test_script_from_the_project_root(tmp_path):
    hi_point, _ = write_both(tmp_path)
    done = run_script("compression", tmp_path, ARGUMENTS)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["op1db_hi_dbm"] == pytest.approx(hi_point[1], abs=0.05)
