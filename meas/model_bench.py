"""Model bench: the model's parameters from block runs, the model in Icarus, and its 10 GHz gain against the transistors."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RANGES = ("hi", "lo")
CELLS = 6
FREQUENCY = 10e9
LINE_OHM = 50.0
TONE_LEVELS = 10
# The enable delay is an estimate, not a block run. The whole circuit's start-up settles 747 to
# 847 ns after EN over the corners in the function bench, and a block run of the start-up path
# would hold most of the amplifier, so we take the upper end rounded up.
ENABLE_DELAY_NS = 850.0
STEP_PS = 2.0
SPICE_TIMEOUT = 300
ICARUS_TIMEOUT = 120

# The range step falls at 20 ns and rises at 1020 ns (benches/model_range.sp).
RANGE_FALL = 20e-9
RANGE_RISE = 1020e-9
RANGE_END = 2020e-9


# Block results

def tone_transconductance(time, current, base, start=0.3e-9, stop=0.6e-9):
    """Collector current over base voltage, both at the fundamental of the 10 GHz tone."""
    voltage = rf.tone_amplitude(time, base, FREQUENCY, start, stop)
    if voltage < 1e-6:
        raise rf.MeasureError("no tone at the base")
    return rf.tone_amplitude(time, current, FREQUENCY, start, stop) / voltage


def compression_amplitude(amplitudes, transconductances, drop_db=1.0):
    """Base amplitude at which the large-signal transconductance has fallen drop_db."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    transconductances = np.asarray(transconductances, dtype=float)
    if np.any(amplitudes <= 0) or np.any(transconductances <= 0):
        raise rf.MeasureError("tone amplitudes and transconductances must be positive")
    level_db = 20 * np.log10(amplitudes)
    output_db = level_db + 20 * np.log10(transconductances)
    point_db, _, _ = rf.compression_point(level_db, output_db, drop_db)
    return 10 ** (point_db / 20)


def step_time_constant(time, voltage, edge, end):
    """Time from the edge to 63.2% of the step, the level before the edge against the level at the end."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time[0] > edge or time[-1] < end * (1 - 1e-6):
        raise rf.MeasureError("the step response does not cover the edge and its end")
    end = min(end, time[-1])
    start = float(np.interp(edge, time, voltage))
    final = float(np.interp(end, time, voltage))
    if abs(final - start) < 0.1:
        raise rf.MeasureError(f"the step moved only {abs(final - start):.3f} V")
    target = start + (1 - math.exp(-1)) * (final - start)
    window = (time >= edge) & (time <= end)
    t = time[window]
    progress = (voltage[window] - target) * math.copysign(1.0, final - start)
    crossed = np.nonzero(progress >= 0)[0]
    if len(crossed) == 0 or crossed[0] == 0:
        raise rf.MeasureError("the step response never crossed 63% of its step")
    index = crossed[0]
    t0, t1 = t[index - 1], t[index]
    p0, p1 = progress[index - 1], progress[index]
    return float(t0 + (0 - p0) * (t1 - t0) / (p1 - p0) - edge), start, final


def amplifier_gain(y21, base_taps, collector_taps):
    """Node-transfer form of the traveling-wave gain: S21 = -Y21 sum_k Vb_k Zt_k.

    Vb_k is the base-line voltage at tap k per volt of incident wave, and Zt_k the output
    voltage per ampere put into collector-line tap k, both with every tap loaded by the cell.
    """
    base_taps = np.asarray(base_taps, dtype=complex)
    collector_taps = np.asarray(collector_taps, dtype=complex)
    if base_taps.shape != (CELLS,) or collector_taps.shape != (CELLS,):
        raise rf.MeasureError(f"the gain needs {CELLS} base and {CELLS} collector taps")
    return complex(-y21 * np.sum(base_taps * collector_taps))


def section_propagation(taps):
    """Mean loss (dB) and phase (rad) per section over the inner taps of a line, first tap to last."""
    taps = np.asarray(taps, dtype=complex)
    ratios = taps[1:-2] / taps[2:-1]
    gamma = np.mean(np.log(ratios))
    return float(20 * gamma.real / math.log(10)), float(gamma.imag)


def bragg_frequency(phase, frequency=FREQUENCY):
    """Cutoff of a lumped LC line from its phase per section: beta = 2 asin(f / f_c)."""
    if not 0 < abs(phase) < math.pi:
        raise rf.MeasureError(f"phase per section {phase:.3f} rad is outside a lumped line's pass band")
    return frequency / math.sin(abs(phase) / 2)


# Model

def filter_response(poles, frequency=FREQUENCY, step=STEP_PS * 1e-12):
    """Magnitude of the model's cascade of one-pole sections y += a (x - y), a = 1 - exp(-2 pi f_p dt)."""
    z = cmath.exp(-2j * math.pi * frequency * step)
    response = 1.0 + 0j
    for pole in poles:
        alpha = 1 - math.exp(-2 * math.pi * pole * step)
        response *= alpha / (1 - (1 - alpha) * z)
    return abs(response)


def tanh_fundamental(drive, points=4096):
    """Fundamental amplitude of tanh(drive sin(theta))."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    return float(2 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta)))


def tanh_compression(drop_db=1.0):
    """Drive u at which tanh(u sin) has lost drop_db of its fundamental, by 60 bisections."""
    low, high = 1e-3, 10.0
    target = 10 ** (-drop_db / 20)
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_fundamental(middle) / middle > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_parameters(blocks):
    """Module parameters of model/pocketwave.sv from the block figures of one corner."""
    poles = (blocks["f_bragg_base_hz"], blocks["f_bragg_coll_hz"])
    response = filter_response(poles)
    drive = tanh_compression()
    parameters = {
        "POLE_BASE_GHZ": poles[0] / 1e9,
        "POLE_COLL_GHZ": poles[1] / 1e9,
        "TAU_DOWN_NS": blocks["tau_down_s"] * 1e9,
        "TAU_UP_NS": blocks["tau_up_s"] * 1e9,
        "ENABLE_DELAY_NS": ENABLE_DELAY_NS,
        "STEP_PS": STEP_PS,
    }
    for name in RANGES:
        gain = abs(blocks[f"s21_{name}"])
        # the passband gain puts the 10 GHz gain after the filter at the blocks' S21
        parameters[f"GAIN_{name.upper()}_DB"] = 20 * math.log10(gain / response)
        # the tanh limit puts the amplifier's input 1-dB point where the cells' bases compress
        input_point = blocks[f"vb1db_{name}_v"] / blocks[f"base_tap_mean_{name}"]
        parameters[f"LIMIT_{name.upper()}_V"] = gain * input_point / drive
        parameters[f"S21_{name.upper()}_DB"] = 20 * math.log10(gain)
    return parameters


# Runs

def echo_figures(text):
    """Figures printed by a deck as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_spice(deck, folder):
    """Run one deck of benches/ in the run folder, and fail on any error it reports."""
    shutil.copy(os.path.join(ROOT, "benches", deck), os.path.join(folder, deck))
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise rf.MeasureError(f"{deck}: ngspice did not finish ({error})")
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise rf.MeasureError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for pattern in ("simulation(s) aborted", "Error", "Timestep too small", "no simulations run"):
        if pattern.lower() in text.lower():
            raise rf.MeasureError(f"{deck}: '{pattern}' in {log}")
    return echo_figures(text)


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise rf.MeasureError(f"{deck} printed no {name}")
    return figures[name]


def complex_value(vectors, name, path):
    lowered = {key.lower(): value for key, value in vectors.items()}
    if name not in lowered or len(lowered[name]) != 1:
        raise rf.MeasureError(f"{path}: no single value of {name}")
    return complex(lowered[name][0])


def write_inputs(folder, values):
    with open(os.path.join(folder, "model_in.spice"), "w") as handle:
        handle.write("* model bench inputs, written by meas/model_bench.py\n")
        for name, value in values.items():
            handle.write(f".param {name} = {value:.9g}\n")


def block_runs(folder):
    blocks = {}
    omega = 2 * math.pi * FREQUENCY

    # range-switch gate: level and step response
    run_spice("model_range.sp", folder)
    time, vectors = rf.read_wrdata(os.path.join(folder, "range_step.txt"))
    gate = rf.real_column(vectors, "range_step.txt", "v(rngs)")
    blocks["tau_down_s"], blocks["gate_hi_v"], blocks["gate_lo_v"] = step_time_constant(
        time, gate, RANGE_FALL, RANGE_RISE)
    blocks["tau_up_s"], _, _ = step_time_constant(time, gate, RANGE_RISE, RANGE_END)

    # cell Y-parameters at the gate level, and its compression at that bias
    inputs = {"gate_hi": blocks["gate_hi_v"], "load_ohm": CELLS * LINE_OHM / 2}
    write_inputs(folder, inputs)
    printed = run_spice("model_cell.sp", folder)
    for name in RANGES:
        inputs[f"vbb_{name}"] = figure(printed, f"cell_vbb_{name}_v", "model_cell.sp")
        inputs[f"vcas_{name}"] = figure(printed, f"cell_vcas_{name}_v", "model_cell.sp")
        path = os.path.join(folder, f"cell_y_{name}.txt")
        _, vectors = rf.read_wrdata(path)
        y11 = complex_value(vectors, "y11", path)
        y21 = complex_value(vectors, "y21", path)
        y22 = complex_value(vectors, "y22", path)
        blocks[f"y21_{name}"] = y21
        inputs[f"gin_{name}"] = y11.real
        inputs[f"cin_{name}"] = y11.imag / omega
        inputs[f"gout_{name}"] = y22.real
        inputs[f"cout_{name}"] = y22.imag / omega
        if min(y11.real, y22.real) <= 0:
            raise rf.MeasureError(f"cell input or output conductance not positive, {name} range")
    write_inputs(folder, inputs)
    blocks["inputs"] = inputs

    run_spice("model_tone.sp", folder)
    amplitudes = []
    for name in RANGES:
        levels, transconductances = [], []
        for step in range(TONE_LEVELS):
            path = os.path.join(folder, f"tone_{name}_{step}.txt")
            time, vectors = rf.read_wrdata(path)
            if time[-1] < 0.6e-9 * (1 - 1e-6):
                raise rf.MeasureError(f"{path}: the transient stopped at {time[-1]:g} s")
            current = rf.real_column(vectors, path, "i(vsense)")
            base = rf.real_column(vectors, path, "v(b)")
            levels.append(rf.tone_amplitude(time, base, FREQUENCY, 0.3e-9, 0.6e-9))
            transconductances.append(tone_transconductance(time, current, base))
        blocks[f"vb1db_{name}_v"] = compression_amplitude(levels, transconductances)
        amplitudes.append(levels)

    # lines loaded by the cells
    run_spice("model_lines.sp", folder)
    for name in RANGES:
        path = os.path.join(folder, f"lines_{name}.txt")
        _, vectors = rf.read_wrdata(path)
        base = np.array([complex_value(vectors, f"v(b{name}{tap})", path) for tap in range(1, CELLS + 1)])
        collector = np.array([complex_value(vectors, f"v(c{name}{tap})", path) for tap in range(1, CELLS + 1)])
        line_input = complex_value(vectors, f"v(in{name})", path)
        output_node = complex_value(vectors, f"v(c{name}7)", path)
        blocks[f"s21_{name}"] = amplifier_gain(blocks[f"y21_{name}"], base, collector)
        blocks[f"base_tap_mean_{name}"] = float(np.mean(np.abs(base)))
        blocks[f"zb_{name}_ohm"] = abs(LINE_OHM * line_input / (2 - line_input))
        blocks[f"zc_{name}_ohm"] = abs(1 / (1 / output_node - 1 / LINE_OHM))
        blocks[f"loss_base_{name}_db"], phase_base = section_propagation(base)
        # the collector transfer grows toward the output, so it is read from the output end
        blocks[f"loss_coll_{name}_db"], phase_coll = section_propagation(collector[::-1])
        if name == "hi":
            blocks["f_bragg_base_hz"] = bragg_frequency(phase_base)
            blocks["f_bragg_coll_hz"] = bragg_frequency(phase_coll)
    return blocks


def transistor_s21(folder):
    shutil.copy(os.path.join(ROOT, "netlist", "pocketwave.spice"), os.path.join(folder, "pocketwave.spice"))
    run_spice("model_amp.sp", folder)
    gains = {}
    for name in RANGES:
        path = os.path.join(folder, f"amp_{name}.txt")
        _, vectors = rf.read_wrdata(path)
        gains[name] = 20 * math.log10(abs(complex_value(vectors, "s_2_1", path)))
    return gains


def run_model(folder, parameters):
    """Compile and run the model's testbench with these parameters; return its figures."""
    sources = [os.path.join(ROOT, "model", "tb_pocketwave.sv"), os.path.join(ROOT, "model", "pocketwave.sv")]
    binary = os.path.join(folder, "tb_pocketwave.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-Ptb_pocketwave.{name}={value:.9g}" for name, value in parameters.items()]
    try:
        compiled = subprocess.run(command + sources, capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
        if compiled.returncode != 0:
            raise rf.MeasureError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
        result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True,
                                timeout=ICARUS_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise rf.MeasureError(f"Icarus did not finish ({error})")
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse_testbench(result.stdout, result.returncode)


def parse_testbench(text, returncode):
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    if failed or returncode != 0:
        raise rf.MeasureError("model testbench failed: " + ("; ".join(failed) or f"exit {returncode}"))
    figures = echo_figures(text)
    for name in ("model_s21_hi_db", "model_s21_lo_db", "oip3_hi_dbm", "settle_ns"):
        figure(figures, name, "tb_pocketwave")
    return figures


def measure():
    folder = rf.run_folder()
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not os.path.isfile(source):
            raise rf.MeasureError(f"{variable} names no file")
        target = os.path.join(folder, name)
        if not os.path.exists(target) or not os.path.samefile(source, target):
            shutil.copy(source, target)

    blocks = block_runs(folder)
    parameters = model_parameters(blocks)
    model = run_model(folder, parameters)
    transistors = transistor_s21(folder)

    figures = {}
    for name in RANGES:
        figures[f"s21_{name}_err_db"] = abs(model[f"model_s21_{name}_db"] - transistors[name])
    for name in RANGES:
        figures[f"model_s21_{name}_db"] = model[f"model_s21_{name}_db"]
        figures[f"amp_s21_{name}_db"] = transistors[name]
        figures[f"block_s21_{name}_db"] = parameters[f"S21_{name.upper()}_DB"]
    figures["oip3_hi_dbm"] = model["oip3_hi_dbm"]
    figures["settle_ns"] = model["settle_ns"]
    for name in RANGES:
        figures[f"gm_{name}_ms"] = abs(blocks[f"y21_{name}"]) * 1e3
        figures[f"cin_{name}_ff"] = blocks["inputs"][f"cin_{name}"] * 1e15
        figures[f"cout_{name}_ff"] = blocks["inputs"][f"cout_{name}"] * 1e15
        figures[f"zb_{name}_ohm"] = blocks[f"zb_{name}_ohm"]
        figures[f"zc_{name}_ohm"] = blocks[f"zc_{name}_ohm"]
        figures[f"loss_base_{name}_db"] = blocks[f"loss_base_{name}_db"]
        figures[f"loss_coll_{name}_db"] = blocks[f"loss_coll_{name}_db"]
        figures[f"vb1db_{name}_mv"] = blocks[f"vb1db_{name}_v"] * 1e3
        figures[f"passband_{name}_db"] = parameters[f"GAIN_{name.upper()}_DB"]
        figures[f"limit_{name}_v"] = parameters[f"LIMIT_{name.upper()}_V"]
        figures[f"op1db_{name}_dbm"] = rf.dbm(parameters[f"LIMIT_{name.upper()}_V"] * tanh_fundamental(tanh_compression()))
    figures["pole_base_ghz"] = parameters["POLE_BASE_GHZ"]
    figures["pole_coll_ghz"] = parameters["POLE_COLL_GHZ"]
    figures["gate_hi_v"] = blocks["gate_hi_v"]
    figures["tau_down_ns"] = parameters["TAU_DOWN_NS"]
    figures["tau_up_ns"] = parameters["TAU_UP_NS"]
    figures["settle_down_ns"] = model["settle_down_ns"]
    figures["settle_up_ns"] = model["settle_up_ns"]
    return figures


if __name__ == "__main__":
    rf.main(measure)
