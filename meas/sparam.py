"""S-parameter figures of both gain ranges from sp_hi.txt and sp_lo.txt, the cells' Vce split from op_hi.txt and op_lo.txt, and a Touchstone file of each range."""

import os
import sys

import numpy as np

import rf

RANGES = ("hi", "lo")
TOUCHSTONE_RANGES = {"hi": "high-gain range", "lo": "low-gain range"}
CELLS = range(1, 7)
REFERENCE = 2e9
LOW_START = 10e6


def in_band(freq, start, stop):
    # ngspice rounds the end points of a decade sweep, so allow a few ppm
    if freq[0] > start * (1 + 1e-6) or freq[-1] < stop * (1 - 1e-6):
        raise rf.MeasureError(f"the sweep does not cover {start / 1e9:g} to {stop / 1e9:g} GHz")
    return (freq >= start * (1 - 1e-6)) & (freq <= stop * (1 + 1e-6))


def cell_voltages(path):
    """Collector, middle and emitter voltage of every cell, from one operating point."""
    _, vectors = rf.read_wrdata(path)
    lowered = {name.lower(): values for name, values in vectors.items()}
    voltages = {}
    for cell in CELLS:
        for node in ("c", "m", "e"):
            name = f"v(xdut.{node}{cell})"
            if name not in lowered:
                raise rf.MeasureError(f"{path}: no column {name}")
            values = lowered[name]
            if np.iscomplexobj(values) or len(values) != 1:
                raise rf.MeasureError(f"{path}: {name} is not one operating-point value")
            voltages[node, cell] = float(values[0])
    return voltages


def vce_split(operating_points):
    """Largest upper-HBT Vce and smallest lower-HBT Vce over every cell and operating point."""
    upper, lower = [], []
    for voltages in operating_points:
        for cell in CELLS:
            upper.append(voltages["c", cell] - voltages["m", cell])
            lower.append(voltages["m", cell] - voltages["e", cell])
    return max(upper), min(lower)


def measure(folder):
    networks = {name: rf.read_two_port(os.path.join(folder, f"sp_{name}.txt")) for name in RANGES}
    figures = {}

    for name, network in networks.items():
        figures[f"s21_{name}_db"] = rf.s21_db(network, 10e9)

    for name, network in networks.items():
        edge, reached = rf.upper_edge(network, 2e9)
        if not reached:
            print(f"note: bw_{name}_ghz is the top of the sweep, the gain never fell 3 dB", file=sys.stderr)
        figures[f"bw_{name}_ghz"] = edge / 1e9

    for name, network in networks.items():
        figures[f"s11_{name}_db"] = rf.worst_s11_db(network, 2e9, 35e9)

    # stability over both ranges
    k_lowest, mu_lowest = [], []
    for network in networks.values():
        band = in_band(network.f, 1e9, 100e9)
        k, mu = rf.stability(network)
        k_lowest.append(np.min(k[band]))
        mu_lowest.append(np.min(mu[band]))
    figures["k_min"] = float(min(k_lowest))
    figures["mu_min"] = float(min(mu_lowest))

    for name, network in networks.items():
        figures[f"s21_{name}_2g_db"] = rf.s21_db(network, 2e9)
        figures[f"s21_{name}_35g_db"] = rf.s21_db(network, 35e9)

    # largest minus smallest gain over the band
    for name, network in networks.items():
        figures[f"flat_{name}_db"] = rf.flatness_db(network, 2e9, 35e9)

    # Vce split of the cells at both operating points
    operating_points = [cell_voltages(os.path.join(folder, f"op_{name}.txt")) for name in RANGES]
    figures["vce_upper_max_v"], figures["vce_lower_min_v"] = vce_split(operating_points)

    # port 2 seen as port 1
    for name, network in networks.items():
        figures[f"s22_{name}_db"] = rf.worst_s11_db(network.flipped(), 2e9, 35e9)

    # low band, swept with the large bench block
    low_band = {name: rf.read_two_port(os.path.join(folder, f"sp_lf_{name}.txt")) for name in RANGES}
    for name, network in low_band.items():
        in_band(network.f, LOW_START, REFERENCE)
        edge, reached = rf.lower_edge(network, REFERENCE)
        if not reached:
            print(f"note: lowedge_{name}_mhz is the bottom of the sweep, the gain never fell 3 dB", file=sys.stderr)
        figures[f"lowedge_{name}_mhz"] = edge / 1e6
        figures[f"peak_{name}_db"] = rf.peaking_db(network, edge, REFERENCE)
    for name, network in low_band.items():
        figures[f"s11_lf_{name}_db"] = rf.worst_s11_db(network, 100e6, REFERENCE)
        figures[f"s22_lf_{name}_db"] = rf.worst_s11_db(network.flipped(), 100e6, REFERENCE)

    write_touchstone(folder, networks)
    return figures


def write_touchstone(folder, networks):
    """pocketwave_hi.s2p and pocketwave_lo.s2p beside the run's data, for a system simulation."""
    corner = os.environ.get("SIGNOFF_CORNER")
    for name, network in networks.items():
        comments = [f"pocketwave, {TOUCHSTONE_RANGES[name]}, 50 ohm ports (1 RFIN, 2 RFOUT)"]
        if corner:
            comments.append(f"corner {corner}")
        rf.write_touchstone(network, folder, f"pocketwave_{name}", comments)


def main():
    rf.main(lambda: measure(rf.run_folder()))


if __name__ == "__main__":
    main()
