"""Gain per range, quiescent power and start-up time from the whole-circuit transient."""

import argparse
import math
import os
import sys

import numpy as np

import rf


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcc", type=float, required=True, help="VCC (V)")
    parser.add_argument("--vddl", type=float, required=True, help="VDDL (V)")
    parser.add_argument("--enable-time", type=float, required=True, help="EN rising edge (s)")
    parser.add_argument("--quiet", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="settled window with no tone, high range (s)")
    parser.add_argument("--tone-hi", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    parser.add_argument("--tone-lo", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    parser.add_argument("--frequency", type=float, default=10e9)
    parser.add_argument("--enabled-current", type=float, default=15e-3,
                        help="least VCC current (A) in the quiet window of an amplifier that has started")
    return parser.parse_args(argv)


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise rf.MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    t = time[inside]
    return float(np.trapezoid(values[inside], t) / (t[-1] - t[0]))


def settling_time(time, current, final, enable, stop, tolerance=0.02):
    """Time from enable until the current stays within tolerance of final, up to stop."""
    after = (time >= enable) & (time <= stop)
    t, i = time[after], current[after]
    if len(t) < 2:
        raise rf.MeasureError("no samples between the EN edge and the end of the quiet window")
    outside = np.nonzero(np.abs(i - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise rf.MeasureError("the VCC current has not settled by the end of the quiet window")

    # interpolate the last crossing into the band
    edge = final + np.sign(i[last] - final) * tolerance * abs(final)
    t0, t1, i0, i1 = t[last], t[last + 1], i[last], i[last + 1]
    return float(t0 + (edge - i0) * (t1 - t0) / (i1 - i0) - enable)


def gain_db(time, emf, out, frequency, window):
    source = rf.tone_amplitude(time, emf, frequency, *window)
    if source <= 0:
        raise rf.MeasureError("no tone at the source")
    # transducer gain between 50 ohm ends: the available voltage is half the EMF
    return 20 * math.log10(2 * rf.tone_amplitude(time, out, frequency, *window) / source)


def measure(folder, options):
    path = os.path.join(folder, "func.txt")
    time, vectors = rf.read_wrdata(path)
    if np.any(np.diff(time) <= 0):
        raise rf.MeasureError(f"{path}: time does not rise")
    emf = rf.real_column(vectors, path, "v(emf)", "emf")
    out = rf.real_column(vectors, path, "v(out)", "out")
    i_vcc = rf.real_column(vectors, path, "i(vcc)", "vcc#branch")
    i_vddl = rf.real_column(vectors, path, "i(vddl)", "vddl#branch")

    quiet_start, quiet_stop = options.quiet
    for name, (start, stop) in (("quiet", options.quiet), ("tone-hi", options.tone_hi), ("tone-lo", options.tone_lo)):
        if not time[0] <= start < stop <= time[-1]:
            raise rf.MeasureError(f"the {name} window {start:g} to {stop:g} s is not inside the run")
    if not time[0] <= options.enable_time < quiet_start:
        raise rf.MeasureError("the EN edge must come before the quiet window")

    # ngspice gives a source's branch current as negative while it delivers
    vcc_delivered = -i_vcc
    vddl_delivered = -i_vddl
    vcc_mean = window_mean(time, vcc_delivered, quiet_start, quiet_stop)
    if vcc_mean <= 0:
        raise rf.MeasureError(f"VCC delivers no current in the quiet window ({vcc_mean * 1e3:.4g} mA)")
    vddl_mean = window_mean(time, vddl_delivered, quiet_start, quiet_stop)

    figures = {
        "gain_hi_db": gain_db(time, emf, out, options.frequency, options.tone_hi),
        "gain_lo_db": gain_db(time, emf, out, options.frequency, options.tone_lo),
        "power_hi_mw": (vcc_mean * options.vcc + vddl_mean * options.vddl) * 1e3,
        "i_vcc_hi_ma": vcc_mean * 1e3,
    }

    # An amplifier that stays off also settles, so it gets no start-up figure and its row reads unmeasured.
    if vcc_mean < options.enabled_current:
        print(f"no start-up: the amplifier has not started, VCC carries {vcc_mean * 1e3:.4g} mA in the quiet window",
              file=sys.stderr)
    else:
        figures["startup_ns"] = settling_time(time, vcc_delivered, vcc_mean, options.enable_time, quiet_stop) * 1e9
    return figures


def main(argv=None):
    options = parse(argv)
    rf.main(lambda: measure(rf.run_folder(), options))


if __name__ == "__main__":
    main()
