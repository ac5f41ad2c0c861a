import cmath
import math

import pytest

from benches.analysis import AnalysisError, phase_margin, read_columns, settle_time


def step(excursion, at=50e-9, stop=400e-9):
    """A waveform that settles at 1.0 and strays by excursion at one time."""
    times = [n * 1e-9 for n in range(int(stop * 1e9) + 1)]
    values = [1.0 + (excursion if abs(t - at) < 0.5e-9 else 0.0) for t in times]
    return times, values


def test_excursion_just_past_the_band_counts():
    times, values = step(0.051)
    assert settle_time(times, values, 10e-9, 0.05) == pytest.approx(40e-9, abs=1e-9)


def test_excursion_just_inside_the_band_does_not():
    times, values = step(0.049)
    assert settle_time(times, values, 10e-9, 0.05) == 0.0


def test_the_last_excursion_is_the_one_reported_in_either_order():
    times = [n * 1e-9 for n in range(401)]
    early_big = [1.0 + (0.5 if n == 20 else 0.1 if n == 60 else 0.0) for n in range(401)]
    early_small = [1.0 + (0.1 if n == 20 else 0.5 if n == 60 else 0.0) for n in range(401)]
    assert settle_time(times, early_big, 0.0, 0.05) == pytest.approx(settle_time(times, early_small, 0.0, 0.05), abs=1e-9)
    assert settle_time(times, early_big, 0.0, 0.05) > 60e-9


def test_a_waveform_that_never_settles_fails():
    times, values = step(0.2, at=395e-9)
    with pytest.raises(AnalysisError, match="not settled"):
        settle_time(times, values, 10e-9, 0.05)


def single_pole(dc_gain, pole, frequencies):
    return [dc_gain / (1 + 1j * f / pole) for f in frequencies]


FREQUENCIES = [10 ** (3 + k / 40) for k in range(7 * 40)]


def test_single_pole_has_ninety_degrees():
    assert phase_margin(FREQUENCIES, single_pole(100, 1e6, FREQUENCIES)) == pytest.approx(90.6, abs=0.5)


def test_two_poles_lose_margin():
    gains = [g / (1 + 1j * f / 1e8) for g, f in zip(single_pole(100, 1e6, FREQUENCIES), FREQUENCIES)]
    assert phase_margin(FREQUENCIES, gains) == pytest.approx(180 - 90 - math.degrees(math.atan(0.786)), abs=2)


def test_least_margin_of_two_crossings_in_either_order():
    # A gain that falls through unity, rises above it and falls again: two crossings with unequal margins
    def shaped(first_worse):
        gains = []
        for f in FREQUENCIES:
            magnitude = 10 if f < 1e5 else 0.5 if f < 1e6 else 2 if f < 1e7 else 0.1
            phase = (-150 if f < 1e6 else -100) if first_worse else (-100 if f < 1e6 else -150)
            gains.append(magnitude * cmath.exp(1j * math.radians(phase if f > 1e4 else 0)))
        return gains
    assert phase_margin(FREQUENCIES, shaped(True)) == pytest.approx(30, abs=1)
    assert phase_margin(FREQUENCIES, shaped(False)) == pytest.approx(30, abs=1)


def test_no_unity_crossing_fails():
    with pytest.raises(AnalysisError, match="never falls"):
        phase_margin(FREQUENCIES, single_pole(1e6, 1e12, FREQUENCIES))


def test_gain_below_unity_from_the_start_fails():
    with pytest.raises(AnalysisError, match="never crosses unity"):
        phase_margin(FREQUENCIES, single_pole(0.5, 1e6, FREQUENCIES))


def test_data_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e3 2.0 1e3 -1.0\n 1e4 1.0 1e4 -0.5\n")
    assert read_columns(good, 2) == [(1e3, 2.0, -1.0), (1e4, 1.0, -0.5)]
    with pytest.raises(AnalysisError, match="no such"):
        read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e3 2.0\n 1e4 nan?\n")
    with pytest.raises(AnalysisError, match="not a row"):
        read_columns(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text(" 1e3 2.0 1e3\n 1e4 1.0 1e4\n")
    with pytest.raises(AnalysisError, match="numbers where"):
        read_columns(short, 2)


def curve(knee_at, drop_below=1.0, slope=20e-6, steps=241):
    """A stack that is flat above knee_at with the given output slope and falls linearly below it."""
    voltages = [n * 1.2 / (steps - 1) for n in range(steps)]
    currents = [(200e-6 + slope * (v - 0.6)) * (min(1.0, v / knee_at) if v < knee_at else 1.0) * drop_below for v in voltages]
    return voltages, currents


def test_knee_of_a_clean_curve():
    from benches.analysis import knee
    found, slope = knee(*curve(0.2))
    # At the knee the current is 95% of the line, which on the linear fall is at 0.95 of knee_at
    assert found == pytest.approx(0.19, abs=0.002) and slope == pytest.approx(20e-6, rel=1e-6)


def test_knee_just_past_five_percent():
    from benches.analysis import knee
    voltages = [n * 0.005 for n in range(241)]
    line = [200e-6 for _ in voltages]
    near = [value * (0.951 if abs(v - 0.3) < 1e-9 else 1.0) for v, value in zip(voltages, line)]
    near[0] = 0.0
    past = [value * (0.949 if abs(v - 0.3) < 1e-9 else 1.0) for v, value in zip(voltages, line)]
    past[0] = 0.0
    assert knee(voltages, near)[0] < 0.01
    assert knee(voltages, past)[0] == pytest.approx(0.3, abs=0.005)


def test_knee_is_the_highest_of_two_dips_in_either_order():
    from benches.analysis import knee
    voltages = [n * 0.005 for n in range(241)]
    def dips(first, second):
        values = [0.0 if v == 0 else 200e-6 for v in voltages]
        for at in (first, second):
            values[round(at / 0.005)] = 150e-6
        return values
    assert knee(voltages, dips(0.1, 0.3))[0] == pytest.approx(0.3, abs=0.005)
    assert knee(voltages, dips(0.3, 0.1))[0] == pytest.approx(0.3, abs=0.005)


def test_knee_needs_points_in_the_window_and_a_fall():
    from benches.analysis import knee
    with pytest.raises(AnalysisError, match="fewer than three"):
        knee([0.0, 0.1, 0.55, 0.9], [0, 1e-4, 2e-4, 2e-4])
    voltages = [n * 0.005 for n in range(241)]
    with pytest.raises(AnalysisError, match="no knee"):
        knee(voltages, [200e-6 for _ in voltages])
