import math

import numpy as np
import pytest

import bias
import rf
from helpers import fails_with, figures, replace_field, run_script, write_wrdata

FREQ = 10 ** np.arange(1, 11.0001, 0.05)


def two_pole(gain, first, second, freq=FREQ):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def reference(gain, first, second):
    """Unity-gain frequency and phase margin of two_pole, solved by bisection on a log scale."""
    low, high = first, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return middle, 180 - math.degrees(math.atan(middle / first) + math.atan(middle / second))


CASES = {"replica_hi": (1e4, 1e4, 1e8), "replica_lo": (3e3, 1e4, 3e8),
         "vcas_hi": (4e3, 2e4, 4e8), "vcas_lo": (6e3, 2e4, 6e8),
         "supply_hi": (2e3, 1e5, 2e8), "supply_lo": (5e3, 1e5, 5e8)}


def write_loops(folder, cases=None):
    cases = dict(CASES, **(cases or {}))
    for key, case in cases.items():
        gain = two_pole(*case) if isinstance(case, tuple) else case
        write_wrdata(folder / f"loop_{key}.txt", "frequency", FREQ, [("gain", gain)])
    return cases


def test_known_loops(tmp_path):
    cases = write_loops(tmp_path)
    result = bias.measure(str(tmp_path))
    assert list(result) == ["pm_deg", "pm_replica_hi_deg", "ugf_replica_hi_mhz", "pm_replica_lo_deg",
                            "ugf_replica_lo_mhz", "pm_vcas_hi_deg", "ugf_vcas_hi_mhz",
                            "pm_vcas_lo_deg", "ugf_vcas_lo_mhz", "pm_supply_hi_deg", "ugf_supply_hi_mhz",
                            "pm_supply_lo_deg", "ugf_supply_lo_mhz"]
    margins = []
    for key, case in cases.items():
        unity, margin = reference(*case)
        margins.append(margin)
        assert result[f"pm_{key}_deg"] == pytest.approx(margin, abs=0.3)
        assert result[f"ugf_{key}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(min(margins), abs=0.3)


@pytest.mark.parametrize("worst", ["replica_lo", "vcas_hi", "supply_hi"])
def test_lowest_margin_wins(tmp_path, worst):
    # push one loop's second pole down so its margin is near 40 degrees
    first, second = 1e4, 1e8
    gain = 1.2 * second / first
    write_loops(tmp_path, {worst: (gain, first, second)})
    result = bias.measure(str(tmp_path))
    unity, margin = reference(gain, first, second)
    assert margin < 50
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result[f"pm_{worst}_deg"] == result["pm_deg"]


def test_margin_past_180_degrees_of_phase(tmp_path):
    # three poles take the phase past -180 before the crossing, which gives a negative margin
    s = 1j * FREQ
    gain = 1e3 / ((1 + s / 1e5) * (1 + s / 1e6) * (1 + s / 2e6))
    write_loops(tmp_path, {"supply_lo": gain})
    result = bias.measure(str(tmp_path))
    index = np.argmin(np.abs(np.abs(gain) - 1))
    expected = 180 + math.degrees(-math.atan(FREQ[index] / 1e5) - math.atan(FREQ[index] / 1e6)
                                  - math.atan(FREQ[index] / 2e6))
    assert result["pm_supply_lo_deg"] < 0
    assert result["pm_supply_lo_deg"] == pytest.approx(expected, abs=3)


def test_margin_after_a_turn_of_unwrapped_phase(tmp_path):
    # two points of a sharp notch below the crossing turn the unwrapped phase by 360 degrees
    gain, first, second = CASES["replica_hi"]
    loop = two_pole(gain, first, second)
    notch = np.nonzero(FREQ > 1e5)[0][:2]
    loop[notch[0]] *= np.exp(2j * math.pi / 3)
    loop[notch[1]] *= np.exp(4j * math.pi / 3)
    unwrapped = np.degrees(np.unwrap(np.angle(loop)))
    assert unwrapped[-1] - np.degrees(np.angle(loop[-1])) > 300
    write_loops(tmp_path, {"replica_hi": loop})
    unity, margin = reference(gain, first, second)
    result = bias.measure(str(tmp_path))
    assert result["pm_replica_hi_deg"] == pytest.approx(margin, abs=1)
    assert result["ugf_replica_hi_mhz"] == pytest.approx(unity / 1e6, rel=0.02)


def fails(tmp_path, monkeypatch, capsys, message):
    fails_with(bias.main, tmp_path, monkeypatch, capsys, message)


def test_positive_feedback(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path, {"replica_hi": -two_pole(*CASES["replica_hi"])})
    fails(tmp_path, monkeypatch, capsys, "replica loop, hi range: the loop gain's phase is")


def test_no_crossing(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path, {"supply_hi": two_pole(1e4, 1e9, 1e12)})
    fails(tmp_path, monkeypatch, capsys, "supply loop, hi range: the loop gain never falls to 1")


def test_gain_below_one(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path, {"supply_lo": two_pole(0.5, 1e4, 1e8)})
    fails(tmp_path, monkeypatch, capsys, "not above 1")


def test_two_crossings(tmp_path, monkeypatch, capsys):
    # a resonance at 300 MHz lifts the loop gain back above 1
    s = 1j * FREQ
    peak = 1 / (1 + 0.2 * s / 3e8 + (s / 3e8) ** 2)
    write_loops(tmp_path, {"replica_lo": two_pole(1e4, 1e4, 1e12) * peak})
    fails(tmp_path, monkeypatch, capsys, "crosses 1 3 times")


def test_missing_file(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path)
    (tmp_path / "loop_supply_lo.txt").unlink()
    fails(tmp_path, monkeypatch, capsys, "loop_supply_lo.txt: no such data file")


def test_real_column(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path, {"replica_hi": np.abs(two_pole(*CASES["replica_hi"]))})
    fails(tmp_path, monkeypatch, capsys, "gain must be complex")


def test_wrong_column(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path)
    write_wrdata(tmp_path / "loop_replica_lo.txt", "frequency", FREQ, [("loop", two_pole(*CASES["replica_lo"]))])
    fails(tmp_path, monkeypatch, capsys, "no column gain")


@pytest.mark.parametrize("text, message", [("1e", "not a number"), ("nan", "NaN or infinity")])
def test_garbled_field(tmp_path, monkeypatch, capsys, text, message):
    write_loops(tmp_path)
    replace_field(tmp_path / "loop_supply_hi.txt", 40, 1, text)
    fails(tmp_path, monkeypatch, capsys, message)


def test_falling_frequencies(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path)
    replace_field(tmp_path / "loop_replica_hi.txt", 5, 0, "1e9")
    fails(tmp_path, monkeypatch, capsys, "frequencies must be positive and rise")


def test_script_from_the_project_root(tmp_path):
    cases = write_loops(tmp_path)
    done = run_script("bias", tmp_path)
    assert done.returncode == 0, done.stderr
    margin = min(reference(*case)[1] for case in cases.values())
    assert figures(done.stdout)["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_further_loops_count(tmp_path):
    # a further loop, found by its file name, sets the lowest margin
    first, second = 1e4, 1e8
    gain = 1.2 * second / first
    write_loops(tmp_path, {"drive_hi_10n": (gain, first, second)})
    result = bias.measure(str(tmp_path))
    unity, margin = reference(gain, first, second)
    assert result["pm_drive_hi_10n_deg"] == pytest.approx(margin, abs=0.3)
    assert result["pm_deg"] == result["pm_drive_hi_10n_deg"]
    assert list(result)[-2:] == ["pm_drive_hi_10n_deg", "ugf_drive_hi_10n_mhz"]
