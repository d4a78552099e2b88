"""Noise figure of the high range from the input-referred noise of .noise.

The figure follows the standard definition, with the source's noise taken at 290 K. ngspice
gives the source resistor the simulation temperature, so its own noise at that temperature is
taken out of the input-referred total first, and what remains is the amplifier's added noise.
"""

import math
import os
import sys

import numpy as np

import rf

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0


def temperature_kelvin():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise rf.MeasureError("SIGNOFF_TEMP is not set, the noise figure needs the simulation temperature")
    try:
        celsius = float(value)
    except ValueError:
        raise rf.MeasureError(f"SIGNOFF_TEMP is not a number: {value!r}")
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise rf.MeasureError(f"SIGNOFF_TEMP is not a temperature: {value!r}")
    return celsius + 273.15


def noise_figure_db(freq, density, frequency, kelvin):
    if not freq[0] <= frequency <= freq[-1]:
        raise rf.MeasureError(f"{frequency / 1e9:g} GHz lies outside the noise sweep")
    power = np.interp(frequency, freq, density ** 2)
    # input-referred total = source at the simulation temperature + the amplifier's added noise
    added = power - 4 * BOLTZMANN * kelvin * SOURCE_OHM
    if added <= 0:
        raise rf.MeasureError(f"the input noise at {frequency / 1e9:g} GHz is no more than the source's own")
    # F = 1 + added noise over the noise of the source at 290 K
    return 10 * math.log10(1 + added / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM))


def measure(folder):
    kelvin = temperature_kelvin()
    path = os.path.join(folder, "noise.txt")
    freq, vectors = rf.read_wrdata(path)
    if "inoise_spectrum" not in vectors:
        raise rf.MeasureError(f"{path}: no column inoise_spectrum")
    density = vectors["inoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise rf.MeasureError(f"{path}: inoise_spectrum must be a positive real density")
    if np.any(np.diff(freq) <= 0):
        raise rf.MeasureError(f"{path}: frequencies do not rise")

    print(f"note: noise figure referred to a source at {REFERENCE_KELVIN:g} K, the source resistor's own noise "
          f"at {kelvin:.2f} K taken out", file=sys.stderr)
    return {
        "nf_hi_db": noise_figure_db(freq, density, 10e9, kelvin),
        "nf_hi_2g_db": noise_figure_db(freq, density, 2e9, kelvin),
        "nf_hi_35g_db": noise_figure_db(freq, density, 35e9, kelvin),
    }


def main():
    rf.main(lambda: measure(rf.run_folder()))


if __name__ == "__main__":
    main()
