import math

import numpy as np
import pytest
import skrf

import rf
from helpers import replace_field, write_two_port, write_wrdata


def network(freq, s11, s21, s12, s22):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


# wrdata files

def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "data.txt"
    write_wrdata(path, "frequency", [1e9, 2e9], [("a", np.array([1 + 2j, 3 - 4j])), ("b", [5.0, 6.0])])
    scale, vectors = rf.read_wrdata(str(path))
    assert list(scale) == [1e9, 2e9]
    assert vectors["a"] == pytest.approx([1 + 2j, 3 - 4j])
    assert vectors["b"] == pytest.approx([5.0, 6.0])


def test_two_port_keeps_port_order(tmp_path):
    path = tmp_path / "sp.txt"
    freq = np.array([1e9, 2e9, 3e9])
    write_two_port(path, freq, 0.1, 2.0, 0.01j, -0.2)
    result = rf.read_two_port(str(path))
    assert result.s[:, 1, 0] == pytest.approx([2.0] * 3)
    assert result.s[:, 0, 1] == pytest.approx([0.01j] * 3)
    assert result.s[:, 1, 1] == pytest.approx([-0.2] * 3)


def test_missing_file(tmp_path):
    with pytest.raises(rf.MeasureError, match="no such data file"):
        rf.read_wrdata(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text, message", [("oops", "not a number"), ("nan", "NaN"), ("inf", "NaN or infinity")])
def test_garbled_field(tmp_path, text, message):
    path = tmp_path / "data.txt"
    write_wrdata(path, "time", [0.0, 1.0, 2.0], [("v(out)", [1.0, 2.0, 3.0])])
    replace_field(path, 1, 1, text)
    with pytest.raises(rf.MeasureError, match=message):
        rf.read_wrdata(str(path))


def test_rows_against_header(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(out)\n0 1 2\n1 2 3\n")
    with pytest.raises(rf.MeasureError, match="do not match the header"):
        rf.read_wrdata(str(path))
    path.write_text("time v(out)\n0 1\n1 2 3\n")
    with pytest.raises(rf.MeasureError, match="do not match the header"):
        rf.read_wrdata(str(path))


def test_empty_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(out)\n")
    with pytest.raises(rf.MeasureError, match="no header or no data"):
        rf.read_wrdata(str(path))


def test_two_port_needs_all_four(tmp_path):
    path = tmp_path / "sp.txt"
    write_wrdata(path, "frequency", [1e9, 2e9], [("s_1_1", np.array([0.1j, 0.1j])), ("s_2_1", np.array([1j, 1j]))])
    with pytest.raises(rf.MeasureError, match="missing s_1_2, s_2_2"):
        rf.read_two_port(str(path))


def test_two_port_needs_rising_frequency(tmp_path):
    path = tmp_path / "sp.txt"
    write_two_port(path, np.array([2e9, 1e9]), 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(rf.MeasureError, match="do not rise"):
        rf.read_two_port(str(path))


# two-port figures

def test_stability_of_a_known_two_port():
    # S11 = S22 = 0, S21 = 2, S12 = 0.1: K = 1.04/0.4, mu = 1/0.2
    k, mu = rf.stability(network(np.array([1e9, 2e9]), 0, 2, 0.1, 0))
    assert k == pytest.approx([2.6, 2.6])
    assert mu == pytest.approx([5.0, 5.0])


def test_stability_flags_a_potentially_unstable_two_port():
    k, mu = rf.stability(network(np.array([1e9, 2e9]), 0.5, 3, 0.3, 0.5))
    assert np.all(k < 1) and np.all(mu < 1)


def test_upper_edge_and_lower_bound():
    freq = np.linspace(1e9, 50e9, 50)
    falling = network(freq, 0, 10 ** (-freq / 10e9 / 20), 0, 0)
    edge, reached = rf.upper_edge(falling, 2e9)
    assert reached and edge == pytest.approx(32e9, rel=1e-9)

    flat = network(freq, 0, 2.0, 0, 0)
    edge, reached = rf.upper_edge(flat, 2e9)
    assert not reached and edge == freq[-1]


def test_flatness_includes_both_band_ends():
    freq = np.array([1e9, 2e9, 5e9, 20e9, 30e9, 40e9])
    gain_db = np.array([-9.0, 0.0, 0.5, 1.2, 0.0, -8.0])
    two_port = network(freq, 0.1, 10 ** (gain_db / 20), 0.01, 0.1)
    # 35 GHz interpolates to -4 dB between 30 and 40 GHz, so the band spans 1.2 to -4 dB
    assert rf.flatness_db(two_port, 2e9, 35e9) == pytest.approx(5.2)
    assert rf.flatness_db(two_port, 5e9, 25e9) == pytest.approx(1.2 - 0.5)
    with pytest.raises(rf.MeasureError, match="not inside the sweep"):
        rf.flatness_db(two_port, 2e9, 45e9)


def test_worst_s11_stays_in_band():
    freq = np.linspace(1e9, 50e9, 50)
    s11 = np.where(freq < 2e9, 0.9, np.where(freq > 35e9, 0.8, 0.1))
    s11[freq == 20e9] = 0.25
    assert rf.worst_s11_db(network(freq, s11, 1, 0, 0), 2e9, 35e9) == pytest.approx(20 * math.log10(0.25))
    with pytest.raises(rf.MeasureError, match="not inside the sweep"):
        rf.worst_s11_db(network(freq, s11, 1, 0, 0), 2e9, 60e9)


def test_at_frequency_outside_sweep():
    two_port = network(np.array([1e9, 2e9]), 0, 1, 0, 0)
    with pytest.raises(rf.MeasureError, match="outside the sweep"):
        rf.s21_db(two_port, 10e9)


# tones and powers

def test_power_conversions():
    assert rf.dbm(1.0) == pytest.approx(10.0)
    assert rf.source_dbm(2.0) == pytest.approx(10.0)
    assert rf.dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5.0))


def test_tone_amplitude_on_uneven_samples():
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(0, 1e-9, 3000))
    signal = 0.3 * np.sin(2 * math.pi * 10e9 * time + 0.7) + 0.1
    assert rf.tone_amplitude(time, signal, 10e9, 0.1e-9, 0.9e-9) == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitude_needs_two_periods():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(rf.MeasureError, match="fewer than two periods"):
        rf.tone_amplitude(time, np.sin(2 * math.pi * 10e9 * time), 10e9, 0, 0.15e-9)


def test_compression_point_of_a_cubic_in_either_order():
    # fundamental of a1*x - a3*x^3 is a1*A - 0.75*a3*A^3, so P1dB falls where 0.75*a3/a1*A^2 = 1 - 10^-0.05
    a1, a3 = 3.0, 0.5
    amplitude_1db = math.sqrt((1 - 10 ** -0.05) / (0.75 * a3 / a1))
    amplitudes = amplitude_1db * 10 ** (np.arange(-30, 3, 0.25) / 20)
    pin = np.array([rf.dbm(a) for a in amplitudes])
    pout = np.array([rf.dbm(a1 * a - 0.75 * a3 * a ** 3) for a in amplitudes])
    expected_in = rf.dbm(amplitude_1db)
    for order in (slice(None), slice(None, None, -1)):
        input_point, output_point, gain = rf.compression_point(pin[order], pout[order])
        assert input_point == pytest.approx(expected_in, abs=0.02)
        assert output_point == pytest.approx(expected_in + 20 * math.log10(a1) - 1, abs=0.02)
        assert gain == pytest.approx(20 * math.log10(a1), abs=0.01)


def test_compression_point_never_compressed():
    pin = np.arange(-30.0, -20.0)
    with pytest.raises(rf.MeasureError, match="never fell"):
        rf.compression_point(pin, pin + 10)


def test_compression_point_needs_five_levels():
    with pytest.raises(rf.MeasureError, match="at least five"):
        rf.compression_point([1, 2, 3], [1, 2, 3])


# output

def test_print_figures_rejects_nan(capsys):
    with pytest.raises(rf.MeasureError, match="no finite value"):
        rf.print_figures({"gain_db": float("nan")})
    rf.print_figures({"gain_db": 9.5})
    assert capsys.readouterr().out == "gain_db = 9.5\n"


def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    with pytest.raises(rf.MeasureError, match="no run folder"):
        rf.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rf.run_folder() == str(tmp_path)


def test_main_exits_1_with_message(capsys):
    def failing():
        raise rf.MeasureError("no tone")

    with pytest.raises(SystemExit) as stop:
        rf.main(failing)
    assert stop.value.code == 1
    assert "measurement failed: no tone" in capsys.readouterr().err


def test_real_column_by_name_and_case():
    vectors = {"V(OUT)": np.array([1.0, 2.0]), "s_2_1": np.array([1j, 2j])}
    assert list(rf.real_column(vectors, "run.txt", "v(in)", "v(out)")) == [1.0, 2.0]
    with pytest.raises(rf.MeasureError, match="s_2_1 is complex"):
        rf.real_column(vectors, "run.txt", "s_2_1")
    with pytest.raises(rf.MeasureError, match="no column v\\(in\\) or i\\(vcc\\)"):
        rf.real_column(vectors, "run.txt", "v(in)", "i(vcc)")
