"""Figures from ngspice data: S-parameters, stability, band edge, compression, tones, and Touchstone output."""

import math
import os
import sys

import numpy as np
import skrf


class MeasureError(Exception):
    pass


# ngspice wrdata files

def read_wrdata(path):
    """Read a file written by wrdata with wr_vecnames and wr_singlescale.

    Returns (scale, {name: values}); complex vectors come as two columns of the
    same name (real, imaginary) and are returned as one complex array.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    data = np.array(rows) if len({len(row) for row in rows}) == 1 else None
    if data is None or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds NaN or infinity")

    scale = data[:, 0]
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return scale, vectors


def real_column(vectors, path, *names):
    """The first of names that the file holds, matched without case, as a real transient vector."""
    lowered = {name.lower(): values for name, values in vectors.items()}
    for name in names:
        if name.lower() in lowered:
            values = lowered[name.lower()]
            if np.iscomplexobj(values):
                raise MeasureError(f"{path}: {name} is complex, a transient was expected")
            return values
    raise MeasureError(f"{path}: no column {' or '.join(names)}")


def read_two_port(path):
    """A two-port skrf.Network from wrdata columns s_1_1, s_2_1, s_1_2, s_2_2."""
    freq, vectors = read_wrdata(path)
    names = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = vectors["s_1_1"]
    s[:, 0, 1] = vectors["s_1_2"]
    s[:, 1, 0] = vectors["s_2_1"]
    s[:, 1, 1] = vectors["s_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


# Two-port figures

def db(value):
    return 20 * np.log10(np.abs(value))


def at_frequency(network, values, frequency):
    """Linear interpolation of a real figure at one frequency inside the sweep."""
    freq = network.f
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(frequency, freq, values))


def s21_db(network, frequency):
    return at_frequency(network, db(network.s[:, 1, 0]), frequency)


def worst_s11_db(network, start, stop):
    freq = network.f
    band = (freq >= start) & (freq <= stop)
    if start < freq[0] or stop > freq[-1] or np.count_nonzero(band) < 2:
        raise MeasureError(f"{start / 1e9:g} to {stop / 1e9:g} GHz is not inside the sweep")
    return float(np.max(db(network.s[band, 0, 0])))


def flatness_db(network, start, stop):
    """Largest minus smallest S21 in dB from start to stop, both ends included."""
    freq = network.f
    band = (freq > start) & (freq < stop)
    if start < freq[0] or stop > freq[-1]:
        raise MeasureError(f"{start / 1e9:g} to {stop / 1e9:g} GHz is not inside the sweep")
    gain = np.concatenate([db(network.s[band, 1, 0]), [s21_db(network, start), s21_db(network, stop)]])
    return float(np.max(gain) - np.min(gain))


def upper_edge(network, reference, drop_db=3.0):
    """First frequency above the reference where S21 falls drop_db below its value there.

    Returns (frequency, reached); where the gain never falls that far, the top of
    the sweep is returned with reached False, so the figure is a lower bound.
    """
    freq = network.f
    gain = db(network.s[:, 1, 0])
    threshold = at_frequency(network, gain, reference) - drop_db
    above = np.nonzero(freq > reference)[0]
    for index in above:
        if gain[index] < threshold:
            f0, f1 = freq[index - 1], freq[index]
            g0, g1 = gain[index - 1], gain[index]
            return float(f0 + (threshold - g0) * (f1 - f0) / (g1 - g0)), True
    return float(freq[-1]), False


def lower_edge(network, reference, drop_db=3.0):
    """First frequency below the reference, going down, where S21 falls drop_db below its value there.

    Returns (frequency, reached); where the gain never falls that far, the bottom of
    the sweep is returned with reached False, so the figure is an upper bound.
    """
    freq = network.f
    gain = db(network.s[:, 1, 0])
    threshold = at_frequency(network, gain, reference) - drop_db
    below = np.nonzero(freq < reference)[0][::-1]
    for index in below:
        if gain[index] < threshold:
            f0, f1 = freq[index], freq[index + 1]
            g0, g1 = gain[index], gain[index + 1]
            return float(f0 + (threshold - g0) * (f1 - f0) / (g1 - g0)), True
    return float(freq[0]), False


def peaking_db(network, start, reference):
    """Largest S21 from start to the reference, less S21 at the reference, in dB (never below zero)."""
    freq = network.f
    if start < freq[0] * (1 - 1e-6) or reference > freq[-1] * (1 + 1e-6) or start >= reference:
        raise MeasureError(f"{start / 1e9:g} to {reference / 1e9:g} GHz is not inside the sweep")
    gain = db(network.s[:, 1, 0])
    band = (freq >= start) & (freq <= reference)
    level = at_frequency(network, gain, reference)
    highest = max(np.max(gain[band]) if np.any(band) else level, at_frequency(network, gain, start))
    return float(max(highest - level, 0.0))


def stability(network):
    """Rollett's K and Edwards-Sinsky mu at every frequency."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    return k, mu


# Tones and compression

def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone, by a least-squares fit of sine, cosine and offset."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasureError(f"fewer than 8 samples between {start:g} and {stop:g} s")
    t = time[window]
    if (t[-1] - t[0]) * frequency < 2:
        raise MeasureError("the window holds fewer than two periods")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t)])
    # samples are unevenly spaced, so weight each by its share of the window
    weights = np.gradient(t)
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], signal[window] * weights, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of this peak amplitude across the resistance."""
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def source_dbm(emf_amplitude, resistance=50.0):
    """Available power of a source of this open-circuit peak amplitude."""
    return 10 * math.log10(emf_amplitude ** 2 / (8 * resistance) / 1e-3)


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Input and output power where the gain has fallen drop_db below its small-signal value.

    The small-signal gain is the mean over the three lowest input levels.
    """
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if pin.shape != pout.shape or len(pin) < 5:
        raise MeasureError("a compression sweep needs at least five levels")
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels repeat")
    gain = pout - pin
    small_signal = float(np.mean(gain[:3]))
    target = small_signal - drop_db
    for index in range(3, len(pin)):
        if gain[index] < target:
            p0, p1 = pin[index - 1], pin[index]
            g0, g1 = gain[index - 1], gain[index]
            input_point = p0 + (target - g0) * (p1 - p0) / (g1 - g0)
            return float(input_point), float(input_point + target), small_signal
    raise MeasureError(f"the gain never fell {drop_db:g} dB below {small_signal:.2f} dB in the sweep")


# Output

def write_touchstone(network, folder, stem, comments=()):
    """Write the network as folder/stem.s2p, real and imaginary parts against frequency in Hz."""
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no folder for {stem}.s2p")
    copy = network.copy()
    copy.comments = "\n".join(comments)
    copy.write_touchstone(filename=stem, dir=folder, form="ri")
    path = os.path.join(folder, f"{stem}.s2p")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: scikit-rf wrote no file")
    return path


def print_figures(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    return folder


def main(measure):
    """Run a measurement, printing its figures, and exit 1 with a message on any error."""
    try:
        print_figures(measure())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
