import math

import numpy as np
import pytest

import dcblock
from helpers import fails_with, figures, replace_field, run_script, write_wrdata

EN, FALL, RISE, END = 20e-9, 6.02e-6, 12.02e-6, 18.02e-6
ARGUMENTS = ["--events", "20e-9", "6.02e-6", "12.02e-6", "--end", "18.02e-6"]
TAU = 400e-9


def time_grid():
    return np.unique(np.round(np.concatenate([np.arange(0, END, 5e-9), [END]]), 15))


def first_order(time, start, before, after, tau=TAU):
    return np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))


def supply_current(time, hi=21e-3, lo=20e-3, fall_kick=0.0, rise_kick=0.0):
    """Start-up to hi, then lo after the falling edge and hi after the rising edge, each first order.

    A kick adds a decaying excursion of that fraction of the final current right after the edge.
    """
    current = first_order(time, EN, 0.0, hi)
    current = np.where(time < FALL, current, first_order(time, FALL, hi, lo))
    current = np.where(time < RISE, current, first_order(time, RISE, lo, hi))
    after_fall = (time >= FALL) & (time < RISE)
    current = current + np.where(after_fall, fall_kick * lo * np.exp(-(time - FALL) / 100e-9), 0.0)
    current = current + np.where(time >= RISE, rise_kick * hi * np.exp(-(time - RISE) / 100e-9), 0.0)
    return current


def write_run(folder, current=None, names=("i(vcc)", "v(rfin)", "v(xdut.vbb)")):
    time = time_grid()
    icc = supply_current(time) if current is None else current(time)
    write_wrdata(folder / "dcblock.txt", "time", time,
                 [(names[0], -icc), (names[1], np.full_like(time, 0.9)), (names[2], np.full_like(time, 0.9))])


def measure(folder, *extra):
    return dcblock.measure(str(folder), dcblock.parse(ARGUMENTS + list(extra)))


def settle_of(before, after, tau=TAU):
    # time for a first-order step to come within 2% of its final value
    return tau * math.log(abs(after - before) / (0.02 * after))


def test_known_run(tmp_path):
    write_run(tmp_path)
    result = measure(tmp_path)
    assert result["startup_settle_us"] == pytest.approx(TAU * math.log(50) * 1e6, abs=0.01)
    assert result["fall_settle_us"] == pytest.approx(settle_of(21e-3, 20e-3) * 1e6, abs=0.01)
    assert result["rise_settle_us"] == pytest.approx(settle_of(20e-3, 21e-3) * 1e6, abs=0.01)
    assert result["startup_overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["i_vcc_startup_ma"] == pytest.approx(21.0, rel=1e-4)
    assert result["i_vcc_fall_ma"] == pytest.approx(20.0, rel=1e-4)


def test_range_steps_larger_than_the_band(tmp_path):
    write_run(tmp_path, current=lambda time: supply_current(time, hi=22e-3, lo=18e-3))
    result = measure(tmp_path)
    assert result["fall_settle_us"] == pytest.approx(settle_of(22e-3, 18e-3) * 1e6, abs=0.01)
    assert result["rise_settle_us"] == pytest.approx(settle_of(18e-3, 22e-3) * 1e6, abs=0.01)
    # the falling edge's excursion is a dip of (22 - 18) / 18
    assert result["fall_overshoot_pct"] == pytest.approx(400 / 18, rel=1e-3)
    assert result["rise_overshoot_pct"] == pytest.approx(400 / 22, rel=1e-3)


@pytest.mark.parametrize("fall_kick, rise_kick", [(0.3, 0.1), (0.1, 0.3)])
def test_edges_are_not_swapped(tmp_path, fall_kick, rise_kick):
    write_run(tmp_path, current=lambda time: supply_current(time, hi=20e-3, lo=20e-3,
                                                           fall_kick=fall_kick, rise_kick=rise_kick))
    result = measure(tmp_path)
    assert result["fall_overshoot_pct"] == pytest.approx(fall_kick * 100, rel=0.02)
    assert result["rise_overshoot_pct"] == pytest.approx(rise_kick * 100, rel=0.02)
    assert result["fall_settle_us"] == pytest.approx(0.1 * math.log(fall_kick / 0.02), abs=0.01)
    assert result["rise_settle_us"] == pytest.approx(0.1 * math.log(rise_kick / 0.02), abs=0.01)


def test_startup_overshoot(tmp_path):
    # a ramp to 1.3 times the final value at 100 ns after EN, then a fall back with 100 ns
    def current(time):
        final = 21e-3
        since = time - EN
        ramp = 1.3 * final * since / 100e-9
        decay = final * (1 + 0.3 * np.exp(-(since - 100e-9) / 100e-9))
        start = np.where(time < EN, 0.0, np.where(since < 100e-9, ramp, decay))
        return np.where(time < FALL, start, supply_current(time))
    write_run(tmp_path, current=current)
    result = measure(tmp_path)
    assert result["startup_overshoot_pct"] == pytest.approx(30.0, rel=1e-3)
    assert result["startup_settle_us"] == pytest.approx((100e-9 + 100e-9 * math.log(15)) * 1e6, abs=0.002)


def test_unsettled_span_reads_as_its_length(tmp_path, capsys):
    # still ringing at the end of the span after the falling edge
    def current(time):
        base = supply_current(time)
        ring = np.where((time >= FALL) & (time < RISE), 0.1 * 20e-3 * np.sin(2 * math.pi * time / 1.4e-6), 0.0)
        return base + ring
    write_run(tmp_path, current=current)
    result = measure(tmp_path)
    assert result["fall_settle_us"] == pytest.approx((RISE - FALL) * 1e6)
    assert "has not settled" in capsys.readouterr().err


def fails(tmp_path, monkeypatch, capsys, message, extra=()):
    fails_with(lambda: dcblock.main(ARGUMENTS + list(extra)), tmp_path, monkeypatch, capsys, message)


def test_never_started(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, current=lambda time: np.full_like(time, 3e-6))
    fails(tmp_path, monkeypatch, capsys, "at the end of the startup span")


def test_supply_sign(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, current=lambda time: -supply_current(time))
    fails(tmp_path, monkeypatch, capsys, "VCC delivers no current")


def test_events_out_of_order(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "events must rise",
          extra=["--events", "20e-9", "12.02e-6", "6.02e-6"])


def test_end_past_the_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    fails(tmp_path, monkeypatch, capsys, "inside the run", extra=["--end", "20e-6"])


def test_missing_file(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "dcblock.txt: no such data file")


def test_missing_column(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, names=("i(vdd)", "v(rfin)", "v(xdut.vbb)"))
    fails(tmp_path, monkeypatch, capsys, "no column i(vcc)")


@pytest.mark.parametrize("text, message", [("2,1e-2", "not a number"), ("nan", "NaN or infinity")])
def test_garbled_field(tmp_path, monkeypatch, capsys, text, message):
    write_run(tmp_path)
    replace_field(tmp_path / "dcblock.txt", 700, 1, text)
    fails(tmp_path, monkeypatch, capsys, message)


def test_time_must_rise(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    replace_field(tmp_path / "dcblock.txt", 10, 0, "0")
    fails(tmp_path, monkeypatch, capsys, "time does not rise")


def test_script_from_the_project_root(tmp_path):
    write_run(tmp_path)
    done = run_script("dcblock", tmp_path, ARGUMENTS)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["i_vcc_rise_ma"] == pytest.approx(21.0, rel=1e-4)


def test_low_current_after_an_edge_is_measured(tmp_path, capsys):
    # the current has not come back after the rising edge: its figures say so, the run does not stop
    def current(time):
        base = supply_current(time)
        return np.where(time >= RISE, 12e-3 * (1 + 0.5 * np.sin(2 * math.pi * time / 1.4e-6)), base)
    write_run(tmp_path, current=current)
    result = measure(tmp_path)
    assert result["rise_settle_us"] == pytest.approx((END - RISE) * 1e6)
    assert result["rise_overshoot_pct"] > 40
    assert result["startup_settle_us"] == pytest.approx(TAU * math.log(50) * 1e6, abs=0.01)
