"""Settling and overshoot of the VCC current after EN and after each RANGE edge, behind a large DC block."""

import argparse
import os
import sys

import numpy as np

import rf

EVENTS = ("startup", "fall", "rise")


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--events", type=float, nargs=3, required=True, metavar=("EN", "FALL", "RISE"),
                        help="EN rising, RANGE falling and RANGE rising (s)")
    parser.add_argument("--end", type=float, required=True, help="end of the last span (s)")
    parser.add_argument("--final-window", type=float, default=300e-9,
                        help="the end of each span whose mean is the settled current (s)")
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--enabled-current", type=float, default=15e-3,
                        help="least settled VCC current (A) of an amplifier that has started")
    return parser.parse_args(argv)


def span_figures(time, current, start, stop, final_window, tolerance, rising_start):
    """Settling time and overshoot of one span, against the mean of its last final_window.

    The start-up's overshoot counts only currents above the final value, because the current
    rises from zero there. After a RANGE edge the final current is close to the one before, so
    its overshoot is the largest excursion either way.
    """
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise rf.MeasureError(f"fewer than 8 samples between {start:g} and {stop:g} s")
    t, i = time[inside], current[inside]
    tail = t >= stop - final_window
    if np.count_nonzero(tail) < 2 or final_window >= stop - start:
        raise rf.MeasureError(f"the final window of the span from {start:g} s holds too few samples")
    final = float(np.trapezoid(i[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    if final <= 0:
        raise rf.MeasureError(f"VCC delivers no current at the end of the span from {start:g} s")

    excursion = i - final if rising_start else np.abs(i - final)
    overshoot = max(float(np.max(excursion)), 0.0) / final * 100

    outside = np.nonzero(np.abs(i - final) > tolerance * final)[0]
    if len(outside) == 0:
        settle = 0.0
    elif t[outside[-1]] >= stop - final_window:
        # still outside the band in the final window: the span's length is a lower bound
        print(f"note: the span from {start:g} s has not settled within {tolerance:.0%}, "
              "so its settling time is the whole span", file=sys.stderr)
        settle = stop - start
    else:
        last = outside[-1]
        edge = final + np.sign(i[last] - final) * tolerance * final
        t0, t1, i0, i1 = t[last], t[last + 1], i[last], i[last + 1]
        settle = float(t0 + (edge - i0) * (t1 - t0) / (i1 - i0) - start)
    return final, settle, overshoot


def measure(folder, options):
    path = os.path.join(folder, "dcblock.txt")
    time, vectors = rf.read_wrdata(path)
    if np.any(np.diff(time) <= 0):
        raise rf.MeasureError(f"{path}: time does not rise")
    current = -rf.real_column(vectors, path, "i(vcc)", "vcc#branch")

    starts = list(options.events)
    stops = starts[1:] + [options.end]
    if any(b <= a for a, b in zip(starts, stops)) or not time[0] <= starts[0] or time[-1] < options.end * (1 - 1e-9):
        raise rf.MeasureError("the events must rise and lie inside the run")

    figures = {}
    stops[-1] = min(options.end, time[-1]) * (1 + 1e-12)
    for name, start, stop in zip(EVENTS, starts, stops):
        final, settle, overshoot = span_figures(time, current, start, stop, options.final_window,
                                                options.tolerance, rising_start=(name == "startup"))
        # An amplifier that never started has no settling to measure. After a RANGE edge a low
        # current at the span's end is a loop that has not recovered, which its figures show.
        if name == "startup" and final < options.enabled_current:
            raise rf.MeasureError(f"the amplifier carries {final * 1e3:.4g} mA at the end of the {name} span")
        figures[f"{name}_settle_us"] = settle * 1e6
        figures[f"{name}_overshoot_pct"] = overshoot
        figures[f"i_vcc_{name}_ma"] = final * 1e3
    return figures


def main(argv=None):
    options = parse(argv)
    rf.main(lambda: measure(rf.run_folder(), options))


if __name__ == "__main__":
    main()
