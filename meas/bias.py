"""Phase margin and unity-gain frequency of every bias loop: replica (also behind a 10 nF block), VCAS and collector supply."""

import glob
import math
import os

import numpy as np

import rf

LOOPS = ("replica", "vcas", "supply")
RANGES = ("hi", "lo")


def read_loop(path):
    freq, vectors = rf.read_wrdata(path)
    if "gain" not in vectors:
        raise rf.MeasureError(f"{path}: no column gain")
    gain = vectors["gain"]
    if not np.iscomplexobj(gain):
        raise rf.MeasureError(f"{path}: gain must be complex, from an AC run")
    if len(freq) < 3 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise rf.MeasureError(f"{path}: frequencies must be positive and rise")
    if np.any(gain == 0):
        raise rf.MeasureError(f"{path}: the loop gain is zero at some frequency")
    return freq, gain


def crossing(freq, gain):
    """Unity-gain frequency and phase margin in degrees of one loop gain T.

    T is positive at the lowest frequency for negative feedback, and its magnitude
    must fall through 1 exactly once in the sweep.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise rf.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz, not above 1")
    if abs(phase[0]) > 45:
        raise rf.MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, "
                              "so the loop is not negative feedback there")

    above = magnitude >= 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if len(edges) == 0:
        raise rf.MeasureError("the loop gain never falls to 1 in the sweep")
    if len(edges) > 1:
        places = ", ".join(f"{freq[index] / 1e6:.4g}" for index in edges)
        raise rf.MeasureError(f"the loop gain crosses 1 {len(edges)} times (near {places} MHz)")

    # interpolate log magnitude against log frequency
    index = edges[0]
    m0, m1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    f0, f1 = math.log(freq[index]), math.log(freq[index + 1])
    unity = math.exp(f0 + share * (f1 - f0))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])

    # A steep notch below the crossing can make unwrap land a whole turn off, so fold into (-180, 180].
    margin = -((-margin + 180) % 360 - 180)
    return unity, float(margin)


def loop_files(folder):
    """The six loops every run must have, then any further loop_*.txt (another loop, another DC block)."""
    keys = [f"{loop}_{name}" for loop in LOOPS for name in RANGES]
    found = sorted(os.path.basename(path)[5:-4] for path in glob.glob(os.path.join(folder, "loop_*.txt")))
    return keys + [key for key in found if key not in keys]


def describe(key):
    loop, name, *block = key.split("_")
    return f"{loop} loop, {name} range" + "".join(f", {part} block" for part in block)


def measure(folder):
    margins, unities = {}, {}
    for key in loop_files(folder):
        path = os.path.join(folder, f"loop_{key}.txt")
        try:
            unity, margin = crossing(*read_loop(path))
        except rf.MeasureError as error:
            raise rf.MeasureError(f"{describe(key)}: {error}")
        margins[key] = margin
        unities[key] = unity

    figures = {"pm_deg": min(margins.values())}
    for key in margins:
        figures[f"pm_{key}_deg"] = margins[key]
        figures[f"ugf_{key}_mhz"] = unities[key] / 1e6
    return figures


def main():
    rf.main(lambda: measure(rf.run_folder()))


if __name__ == "__main__":
    main()
