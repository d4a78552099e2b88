import math
import os
import subprocess
import sys

import numpy as np
import pytest

import model_bench
import rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = 10e9


def tone(amplitude, time, phase=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * math.pi * FREQUENCY * time + phase)


# cell tone

def test_transconductance_known_answer():
    time = np.arange(0, 0.6e-9, 0.5e-12)
    base = tone(0.05, time, offset=0.9)
    current = tone(0.05 * 30e-3, time, phase=-0.3, offset=3e-3)
    assert model_bench.tone_transconductance(time, current, base) == pytest.approx(30e-3, rel=1e-3)


def test_transconductance_needs_a_tone():
    time = np.arange(0, 0.6e-9, 0.5e-12)
    with pytest.raises(rf.MeasureError):
        model_bench.tone_transconductance(time, tone(1e-3, time), np.full_like(time, 0.9))


def limiter_transconductance(amplitude, gm, current):
    # a tanh limiter i = I tanh(gm v / I), its fundamental over the drive
    return current * model_bench.tanh_fundamental(gm * amplitude / current) / amplitude


def test_compression_known_answer():
    gm, current = 30e-3, 4e-3
    amplitudes = np.geomspace(0.005, 1.0, 30)
    transconductances = [limiter_transconductance(a, gm, current) for a in amplitudes]
    expected = model_bench.tanh_compression() * current / gm
    assert model_bench.compression_amplitude(amplitudes, transconductances) == pytest.approx(expected, rel=0.02)


def test_compression_scales_with_the_limit():
    amplitudes = np.geomspace(0.005, 1.0, 30)
    low = model_bench.compression_amplitude(amplitudes, [limiter_transconductance(a, 30e-3, 2e-3) for a in amplitudes])
    high = model_bench.compression_amplitude(amplitudes, [limiter_transconductance(a, 30e-3, 4e-3) for a in amplitudes])
    assert high / low == pytest.approx(2.0, rel=0.03)


def test_compression_rejects_bad_sweeps():
    with pytest.raises(rf.MeasureError):
        model_bench.compression_amplitude([0.01, 0.02, 0.04], [30e-3, 29e-3, 20e-3])
    with pytest.raises(rf.MeasureError):
        model_bench.compression_amplitude([0.01, 0.02, 0.04, 0.08, -0.1], [30e-3] * 5)
    with pytest.raises(rf.MeasureError):
        model_bench.compression_amplitude(np.geomspace(0.01, 0.1, 6), [30e-3] * 6)


# range step

def step_wave(tau_down, tau_up, high=1.15, low=0.0):
    time = np.arange(0, 2020.1e-9, 0.2e-9)
    voltage = np.full_like(time, high)
    falling = (time >= 20e-9) & (time < 1020e-9)
    voltage[falling] = low + (high - low) * np.exp(-(time[falling] - 20e-9) / tau_down)
    rising = time >= 1020e-9
    at_edge = low + (high - low) * math.exp(-1000e-9 / tau_down)
    voltage[rising] = high + (at_edge - high) * np.exp(-(time[rising] - 1020e-9) / tau_up)
    return time, voltage


def test_step_time_constants_known_answer():
    time, voltage = step_wave(150e-9, 100e-9)
    tau_down, start, final = model_bench.step_time_constant(time, voltage, 20e-9, 1020e-9)
    tau_up, _, _ = model_bench.step_time_constant(time, voltage, 1020e-9, 2020e-9)
    assert tau_down == pytest.approx(150e-9, rel=0.01)
    assert tau_up == pytest.approx(100e-9, rel=0.01)
    assert start == pytest.approx(1.15) and final == pytest.approx(0.0, abs=2e-3)


def test_step_time_constants_in_both_orders():
    time, voltage = step_wave(80e-9, 160e-9)
    tau_down, _, _ = model_bench.step_time_constant(time, voltage, 20e-9, 1020e-9)
    tau_up, _, _ = model_bench.step_time_constant(time, voltage, 1020e-9, 2020e-9)
    assert tau_down == pytest.approx(80e-9, rel=0.01)
    assert tau_up == pytest.approx(160e-9, rel=0.01)


def test_step_without_a_step_fails():
    time = np.arange(0, 2020e-9, 1e-9)
    with pytest.raises(rf.MeasureError):
        model_bench.step_time_constant(time, np.full_like(time, 1.15), 20e-9, 1020e-9)
    with pytest.raises(rf.MeasureError):
        model_bench.step_time_constant(time[:500], np.full(500, 1.15), 20e-9, 1020e-9)


# traveling-wave gain and lines

def test_gain_sum_known_answer_and_sign():
    gain = model_bench.amplifier_gain(0.03, np.ones(6), np.full(6, 25.0))
    assert gain == pytest.approx(-4.5)
    assert model_bench.amplifier_gain(-0.03, np.ones(6), np.full(6, 25.0)) == pytest.approx(4.5)


def test_gain_sum_adds_phases():
    # in step, each tap's delay on the base line is made up on the collector line
    base = np.exp(-0.5j * np.arange(6))
    aligned = model_bench.amplifier_gain(0.03, base, 25 * np.exp(0.5j * np.arange(6)))
    skewed = model_bench.amplifier_gain(0.03, base, 25 * np.exp(-0.5j * np.arange(6)))
    assert abs(aligned) == pytest.approx(4.5)
    assert abs(skewed) < 0.5 * abs(aligned)


def test_gain_sum_needs_six_taps():
    with pytest.raises(rf.MeasureError):
        model_bench.amplifier_gain(0.03, np.ones(5), np.ones(6))


def test_section_propagation_known_answer():
    taps = np.exp(-(0.02 + 0.5j) * np.arange(6))
    loss, phase = model_bench.section_propagation(taps)
    assert loss == pytest.approx(20 * 0.02 / math.log(10), rel=1e-6)
    assert phase == pytest.approx(0.5, rel=1e-6)


def test_bragg_frequency_known_answer():
    phase = 2 * math.asin(10e9 / 60e9)
    assert model_bench.bragg_frequency(phase) == pytest.approx(60e9, rel=1e-9)
    with pytest.raises(rf.MeasureError):
        model_bench.bragg_frequency(3.5)


# model parameters

def test_filter_response_tends_to_the_analog_poles():
    response = model_bench.filter_response((70e9, 60e9), step=1e-15)
    analog = 1 / math.sqrt((1 + (10 / 70) ** 2) * (1 + (10 / 60) ** 2))
    assert response == pytest.approx(analog, rel=1e-4)


def test_tanh_compression_point():
    drive = model_bench.tanh_compression()
    assert model_bench.tanh_fundamental(drive) / drive == pytest.approx(10 ** (-1 / 20), rel=1e-6)
    # the cubic term alone gives 0.66, and tanh's higher terms lift it a little
    assert 0.66 < drive < 0.75
    assert model_bench.tanh_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-5)


def test_model_parameters_known_answer():
    blocks = {
        "f_bragg_base_hz": 70e9, "f_bragg_coll_hz": 60e9, "tau_down_s": 150e-9, "tau_up_s": 100e-9,
        "s21_hi": -4.0 + 0j, "s21_lo": 1.5j, "vb1db_hi_v": 0.15, "vb1db_lo_v": 0.3,
        "base_tap_mean_hi": 1.0, "base_tap_mean_lo": 0.5,
    }
    parameters = model_bench.model_parameters(blocks)
    response = model_bench.filter_response((70e9, 60e9))
    assert parameters["GAIN_HI_DB"] == pytest.approx(20 * math.log10(4.0 / response))
    assert parameters["GAIN_LO_DB"] == pytest.approx(20 * math.log10(1.5 / response))
    assert parameters["S21_HI_DB"] == pytest.approx(20 * math.log10(4.0))
    drive = model_bench.tanh_compression()
    assert parameters["LIMIT_HI_V"] == pytest.approx(4.0 * 0.15 / drive)
    assert parameters["LIMIT_LO_V"] == pytest.approx(1.5 * 0.6 / drive)
    assert parameters["TAU_DOWN_NS"] == pytest.approx(150) and parameters["TAU_UP_NS"] == pytest.approx(100)


# testbench output

GOOD = """PASS gain_hi: fine
model_s21_hi_db = 12.000000
model_s21_lo_db = 4.300000
oip3_hi_dbm = 14.7
settle_ns = 743.00
"""


def test_testbench_figures():
    figures = model_bench.parse_testbench(GOOD, 0)
    assert figures["model_s21_hi_db"] == 12.0 and figures["settle_ns"] == 743.0


def test_testbench_failures_fail():
    with pytest.raises(rf.MeasureError, match="gain_lo"):
        model_bench.parse_testbench(GOOD + "FAIL gain_lo: 3 dB\n", 0)
    with pytest.raises(rf.MeasureError):
        model_bench.parse_testbench(GOOD, 1)
    with pytest.raises(rf.MeasureError, match="settle_ns"):
        model_bench.parse_testbench(GOOD.replace("settle_ns = 743.00", "settle_ns = garbled"), 0)


def test_script_without_the_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_HEADER", None)
    environment.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run([sys.executable, "meas/model_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def fake_tool(folder, name, text, code=0):
    path = folder / name
    path.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    path.chmod(0o755)


def test_aborted_simulation_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "ngspice", "tran simulation(s) aborted")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(rf.MeasureError, match="aborted"):
        model_bench.run_spice("model_cell.sp", str(tmp_path))


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "ngspice", "cell run failed", code=1)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(rf.MeasureError, match="exited 1"):
        model_bench.run_spice("model_cell.sp", str(tmp_path))


def test_failed_compile_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", "syntax error", code=1)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(rf.MeasureError, match="iverilog failed"):
        model_bench.run_model(str(tmp_path), {"GAIN_HI_DB": 12.0})
