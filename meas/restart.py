"""10 GHz gain and range reference after a cold start, after EN low and after a VDDL dip.

Each --tone names a burst of the restart bench and the window in which its gain is read.
The gain is the transducer gain between the 50 ohm ends, as in the function bench. The
range reference's VREF is the mean over the same window, to tell a reference that has not
restarted from a gain fault elsewhere.
"""

import argparse
import os

import numpy as np

import rf
from function import gain_db, window_mean


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", nargs=3, action="append", required=True, metavar=("NAME", "T0", "T1"),
                        help="burst name and its measurement window (s); repeat for each burst")
    parser.add_argument("--frequency", type=float, default=10e9)
    options = parser.parse_args(argv)
    tones = []
    for name, start, stop in options.tone:
        try:
            tones.append((name, float(start), float(stop)))
        except ValueError:
            parser.error(f"the window of tone {name} is not two numbers")
    names = [name for name, _, _ in tones]
    if len(set(names)) != len(names):
        parser.error("two tones share a name")
    options.tone = tones
    return options


def measure(folder, options):
    path = os.path.join(folder, "restart.txt")
    time, vectors = rf.read_wrdata(path)
    if np.any(np.diff(time) <= 0):
        raise rf.MeasureError(f"{path}: time does not rise")
    emf = rf.real_column(vectors, path, "v(emf)", "emf")
    out = rf.real_column(vectors, path, "v(out)", "out")
    vref = rf.real_column(vectors, path, "v(xdut.xrngs.vref)", "xdut.xrngs.vref")

    figures = {}
    for name, start, stop in options.tone:
        if not time[0] <= start < stop <= time[-1]:
            raise rf.MeasureError(f"the {name} window {start:g} to {stop:g} s is not inside the run")
        figures[f"gain_{name}_db"] = gain_db(time, emf, out, options.frequency, (start, stop))
        figures[f"vref_{name}_v"] = window_mean(time, vref, start, stop)
    return figures


def main(argv=None):
    options = parse(argv)
    rf.main(lambda: measure(rf.run_folder(), options))


if __name__ == "__main__":
    main()
