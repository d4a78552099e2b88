import subprocess
import sys

import pytest

import feed_cap
from helpers import ROOT

NETLIST = """* extracted
.subckt pw_cell B C M E VCAS RNG GND
Cw9 B GND 100f
.ends pw_cell
.subckt pw_array B1 B2 C1 C2 M1 M2 E1 E2 VCAS RNG
+ GND
Cw0 B1 GND 3.0f
Cw1 E1 B1 5e-16
Cw2 B2 GND {b2}
Cw3 C1 GND 4f
Cw4 GND C2 {c2}
Cw5 M1 GND 9f
x1 B1 C1 M1 E1 VCAS RNG GND pw_cell
.ends pw_array
"""


def run(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    result = subprocess.run([sys.executable, f"{ROOT}/meas/feed_cap.py", str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(number) for name, number in figures.items()}, result.stderr


def test_sums_every_capacitor_on_a_landing():
    totals = feed_cap.landing_caps(NETLIST.format(b2="2f", c2="0.006p"))
    assert totals["B1"] == pytest.approx(3.5e-15)
    assert totals["B2"] == pytest.approx(2e-15)
    assert totals["C2"] == pytest.approx(6e-15)
    assert "M1" not in totals


def test_worst_tap_in_both_orders(tmp_path):
    code, figures, _ = run(tmp_path, NETLIST.format(b2="2f", c2="7f"))
    assert code == 0
    assert figures["feed_base_max_ff"] == pytest.approx(3.5)
    assert figures["feed_base_min_ff"] == pytest.approx(2.0)
    assert figures["feed_base_mean_ff"] == pytest.approx(2.75)
    assert figures["feed_collector_max_ff"] == pytest.approx(7.0)

    code, figures, _ = run(tmp_path, NETLIST.format(b2="8f", c2="1f"))
    assert code == 0
    assert figures["feed_base_max_ff"] == pytest.approx(8.0)
    assert figures["feed_base_min_ff"] == pytest.approx(3.5)
    assert figures["feed_collector_max_ff"] == pytest.approx(4.0)
    assert figures["feed_collector_min_ff"] == pytest.approx(1.0)


def test_landing_without_capacitance_fails(tmp_path):
    code, _, error = run(tmp_path, NETLIST.replace("Cw2 B2 GND {b2}\n", "").format(c2="1f"))
    assert code != 0
    assert "no extracted capacitance" in error


def test_missing_cell_fails(tmp_path):
    code, _, error = run(tmp_path, NETLIST.replace("pw_array", "nokit_array").format(b2="2f", c2="1f"))
    assert code != 0
    assert "no subcircuit pw_array" in error


def test_garbled_value_fails(tmp_path):
    code, _, error = run(tmp_path, NETLIST.format(b2="two", c2="1f"))
    assert code != 0
    assert "not a capacitance" in error


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, f"{ROOT}/meas/feed_cap.py", str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
