"""Synthetic ngspice data for the measurement tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_wrdata(path, scale_name, scale, columns):
    """Write columns the way wrdata does with wr_vecnames and wr_singlescale."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>20}" for name in names) + "\n")
        for row in np.column_stack(data):
            handle.write(" ".join(f"{value:20.12e}" for value in row) + "\n")


def write_two_port(path, freq, s11, s21, s12, s22):
    size = len(freq)
    full = [np.broadcast_to(np.asarray(value, dtype=complex), (size,)) for value in (s11, s21, s12, s22)]
    write_wrdata(path, "frequency", freq,
                 [("s_1_1", full[0]), ("s_2_1", full[1]), ("s_1_2", full[2]), ("s_2_2", full[3])])


def replace_field(path, row, column, text):
    """Put text in place of one number of a data row (row 0 is the first after the header)."""
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[row + 1].split()
    fields[column] = text
    lines[row + 1] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


def run_script(name, folder, arguments=(), temperature=None):
    """Run a measurement script from the project root as signoff does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = str(temperature)
    return subprocess.run([sys.executable, f"meas/{name}.py", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def fails_with(main, folder, monkeypatch, capsys, message):
    """Run a script's main on folder and expect exit 1 with message on standard error."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        main()
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "measurement failed" in error and message in error
