"""Input and output 1-dB compression at 10 GHz from a stepped single-tone transient."""

import argparse
import os
import sys

import numpy as np

import rf


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, required=True, help="start of the first window (s)")
    parser.add_argument("--window", type=float, required=True, help="length of one level (s)")
    parser.add_argument("--settle", type=float, default=0.0, help="time skipped at the start of each window (s)")
    parser.add_argument("--short-levels", type=int, default=0,
                        help="levels at the start of the sweep that take --short-window each in place of --window")
    parser.add_argument("--short-window", type=float, default=0.0, help="length of one short level (s)")
    parser.add_argument("--short-settle", type=float, default=0.0, help="time skipped at the start of a short level (s)")
    parser.add_argument("--frequency", type=float, default=10e9)
    parser.add_argument("--source-ohm", type=float, default=50.0)
    parser.add_argument("--load-ohm", type=float, default=50.0)
    parser.add_argument("--bound", action="store_true",
                        help="print the top level as a lower bound where the gain never compresses")
    return parser.parse_args(argv)


def level_sweep(path, options):
    time, vectors = rf.read_wrdata(path)
    emf = rf.real_column(vectors, path, "v(emf)", "emf")
    out = rf.real_column(vectors, path, "v(out)", "out")
    if np.any(np.diff(time) <= 0):
        raise rf.MeasureError(f"{path}: time does not rise")
    windows = level_windows(options, time[-1], path)

    source, output = [], []
    for first, last in windows:
        source.append(rf.source_dbm(rf.tone_amplitude(time, emf, options.frequency, first, last), options.source_ohm))
        output.append(rf.dbm(rf.tone_amplitude(time, out, options.frequency, first, last), options.load_ohm))
    return np.array(source), np.array(output)


def level_windows(options, end, path):
    """The measured part (first, last) of every level that ends by the end of the data."""
    if options.window <= 0 or not 0 <= options.settle < options.window:
        raise rf.MeasureError("the settle time must lie inside a positive window")
    if options.short_levels < 0:
        raise rf.MeasureError("the count of short levels can't be negative")
    if options.short_levels and (options.short_window <= 0 or not 0 <= options.short_settle < options.short_window):
        raise rf.MeasureError("the short settle time must lie inside a positive short window")

    windows = []
    begin = options.start
    for _ in range(options.short_levels):
        windows.append((begin + options.short_settle, begin + options.short_window))
        begin += options.short_window
    if windows and windows[-1][1] > end:
        raise rf.MeasureError(f"{path}: the data ends inside the short levels")

    # whole windows only, the last one may be cut short by the stop time
    count = int(np.floor((end - begin) / options.window + 1e-6))
    for index in range(max(count, 0)):
        windows.append((begin + index * options.window + options.settle, begin + (index + 1) * options.window))
    if len(windows) < 5:
        raise rf.MeasureError(f"{path}: {len(windows)} whole windows, at least five are needed")
    return windows


def compression(path, options, name):
    source, output = level_sweep(path, options)
    try:
        return rf.compression_point(source, output)
    except rf.MeasureError:
        gain = output - source
        order = np.argsort(source)
        small_signal = float(np.mean(gain[order][:3]))
        if not options.bound or np.min(gain[order][3:]) < small_signal - 1.0:
            raise
        top = order[-1]
        print(f"note: {name} never compressed 1 dB, the top level is printed as a lower bound", file=sys.stderr)
        return float(source[top]), float(output[top]), small_signal


def measure(folder, options):
    figures = {}
    ip1db, op1db, gain = compression(os.path.join(folder, "comp_hi.txt"), options, "the high range")
    figures["op1db_hi_dbm"] = op1db
    figures["ip1db_hi_dbm"] = ip1db
    figures["gain_ss_hi_db"] = gain

    ip1db, op1db, gain = compression(os.path.join(folder, "comp_lo.txt"), options, "the low range")
    figures["ip1db_lo_dbm"] = ip1db
    figures["op1db_lo_dbm"] = op1db
    figures["gain_ss_lo_db"] = gain
    return figures


def main(argv=None):
    options = parse(argv)
    rf.main(lambda: measure(rf.run_folder(), options))


if __name__ == "__main__":
    main()
