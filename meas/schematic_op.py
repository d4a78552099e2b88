"""VCC current of the schematic view's DC solution in a plain deck, each range from a fresh start."""

import os
import re
import shutil
import subprocess

import rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = "schematic_op.sp"
SPICE_TIMEOUT = 300

# The array's schematic and the levels above the leaves, as a user's deck would include them.
LEVELS = {
    "pw_cell.spice": "build/xschem/pw_cell.spice",
    "pw_array.spice": "netlist/pw_array.spice",
    "pocketwave.spice": "netlist/pocketwave.spice",
}

# A solve that needed a stepping fallback converged; one that fell through to the transient
# operating point, or stopped, did not.
FAILURES = ("timestep too small", "transient operating point", "transient op", "singular matrix",
            "simulation(s) aborted", "no simulations run", "error")


def check_log(text, where):
    lowered = text.lower()
    for pattern in FAILURES:
        if pattern in lowered:
            raise rf.MeasureError(f"{where}: '{pattern}' in the ngspice log")


def read_current(text, where):
    matches = re.findall(r"^\s*i_vcc_ma\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise rf.MeasureError(f"{where}: the deck printed {len(matches)} values of i_vcc_ma, not one")
    try:
        return float(matches[0])
    except ValueError:
        raise rf.MeasureError(f"{where}: i_vcc_ma is not a number ({matches[0]!r})")


def solve(folder, name, range_level):
    """One range in a run folder of its own, from a fresh ngspice."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    for variable, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not os.path.isfile(source):
            raise rf.MeasureError(f"{variable} names no file")
        shutil.copy(source, os.path.join(run, target))
    for target, source in LEVELS.items():
        path = os.path.join(ROOT, source)
        if not os.path.isfile(path):
            raise rf.MeasureError(f"{source}: no such netlist (run make netlist)")
        shutil.copy(path, os.path.join(run, target))
    shutil.copy(os.path.join(ROOT, "benches", DECK), os.path.join(run, DECK))
    with open(os.path.join(run, "range.spice"), "w") as handle:
        handle.write(f"* RANGE drive, written by meas/schematic_op.py\n.param range_level = {range_level}\n")

    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=run, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise rf.MeasureError(f"{name}: ngspice did not finish ({error})")
    text = result.stdout + result.stderr
    with open(os.path.join(run, "run.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise rf.MeasureError(f"{name}: ngspice exited {result.returncode}, see {name}/run.log")
    check_log(text, name)
    return read_current(text, name)


def measure():
    folder = rf.run_folder()
    vddl = os.environ.get("SIGNOFF_VDDL")
    if vddl is None:
        raise rf.MeasureError("SIGNOFF_VDDL is not set")
    return {
        "i_vcc_hi_ma": solve(folder, "hi", float(vddl)),
        "i_vcc_lo_ma": solve(folder, "lo", 0.0),
    }


if __name__ == "__main__":
    rf.main(measure)
