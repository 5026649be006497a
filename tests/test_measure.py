import math

import numpy as np
import pytest

from talmox import measure, spice

ROOT = spice.ROOT


def test_tone_amplitude_and_sign():
    times = np.linspace(0, 2e-3, 20001)
    values = 0.3 + 1e-3 * np.sin(2 * math.pi * 1e3 * times) - 2e-3 * np.sin(2 * math.pi * 5e3 * times)
    amplitude, phase = measure.tone(times, values, 1e3, 0.5e-3, 1)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert phase == pytest.approx(0.0, abs=1e-3)
    amplitude, phase = measure.tone(times, values, 5e3, 0.5e-3, 5)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert abs(phase) == pytest.approx(math.pi, abs=1e-3)


def test_average_over_whole_periods_on_uneven_points():
    chop = 210e3
    times = np.sort(np.concatenate((np.linspace(0, 200e-6, 3001), np.random.default_rng(1).uniform(0, 200e-6, 500))))
    square = np.where(np.sin(2 * math.pi * chop * times) >= 0, 1.0, -1.0)
    values = -0.1 + 0.5 * square
    assert measure.average(times, values, 20e-6, 1 / chop, 20) == pytest.approx(-0.1, abs=2e-3)


def test_window_outside_run_fails():
    times = np.linspace(0, 1e-4, 101)
    with pytest.raises(measure.MeasurementError):
        measure.average(times, np.zeros(101), 5e-5, 1e-5, 10)


def test_waveform_with_nan_fails():
    times = np.linspace(0, 1e-4, 101)
    values = np.zeros(101)
    values[50] = math.nan
    with pytest.raises(measure.MeasurementError):
        measure.average(times, values, 0, 1e-5, 5)


def band_pass(frequencies, centre, gain, q):
    s = 1j * frequencies / centre
    return np.abs(gain * (s / q) / (s * s + s / q + 1))


def test_band_peak_known_filter():
    frequencies = np.geomspace(50e3, 800e3, 400)
    centre, peak, q = measure.band_peak(frequencies, band_pass(frequencies, 210e3, 33.0, 2.6))
    assert centre == pytest.approx(210e3, rel=2e-3)
    assert peak == pytest.approx(33.0, rel=2e-3)
    assert q == pytest.approx(2.6, rel=1e-2)


def test_band_peak_at_edge_fails():
    frequencies = np.geomspace(50e3, 800e3, 400)
    with pytest.raises(measure.MeasurementError):
        measure.band_peak(frequencies, band_pass(frequencies, 900e3, 33.0, 2.6))


def test_fold_white_noise():
    # white noise before a +-1 square-wave demodulator keeps its density (sum of (2/k pi)^2 over
    # odd k, twice, tends to 1)
    frequencies = np.geomspace(10, 1e8, 400)
    density = np.full_like(frequencies, 4e-16)
    folded = measure.fold(frequencies, density, 210e3, [1e3], harmonics=401)
    assert folded[0] == pytest.approx(4e-16, rel=2e-3)
    first = measure.fold(frequencies, density, 210e3, [1e3], harmonics=1)
    assert first[0] == pytest.approx(4e-16 * 8 / math.pi ** 2, rel=1e-6)


def test_band_mean_density():
    frequencies = np.linspace(0, 10e3, 101)
    density = np.where(frequencies < 2550, 9e-16, 1e-16)
    # 100 Hz to 5 kHz: a quarter-ish at 9e-16 and the rest at 1e-16
    value = measure.band_mean_density(frequencies, density, 100, 5000)
    expected = math.sqrt((9e-16 * 2450 + 1e-16 * 2450) / 4900)
    assert value == pytest.approx(expected, rel=2e-2)


def single_pole_pair_loop(frequencies, gain, pole1, pole2):
    s = 1j * frequencies
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_known_loop():
    frequencies = np.geomspace(1, 1e9, 2000)
    loop = single_pole_pair_loop(frequencies, 1e4, 100.0, 1e6)
    margin, crossing = measure.phase_margin(frequencies, loop)
    # crossing where |T| = 1; analytic margin there
    expected_frequency = crossing
    expected = 180 - math.degrees(math.atan(expected_frequency / 100) + math.atan(expected_frequency / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 60


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequencies = np.geomspace(1, 1e9, 4000)
    good = single_pole_pair_loop(frequencies, 1e4, 100.0, 1e8)
    bad = single_pole_pair_loop(frequencies, 1e4, 100.0, 1e5)
    margin_good, _ = measure.phase_margin(frequencies, good)
    margin_bad, _ = measure.phase_margin(frequencies, bad)
    assert margin_good > 80 and margin_bad < 20


def test_phase_margin_of_positive_feedback_fails():
    frequencies = np.geomspace(1, 1e9, 400)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequencies, -single_pole_pair_loop(frequencies, 1e4, 100.0, 1e6))


def known_loop(frequencies):
    s = 2j * np.pi * frequencies
    capacitor = 1 / (s * 1e-9)
    load = 10e3 * (10e3 + capacitor) / (20e3 + capacitor)
    return 100 * load / (1e3 + load) / (1 + s * 10e3 * 1e-9)


def test_loop_gain_of_a_loaded_loop_in_ngspice(tmp_path):
    # an inverting gain of 100 with 1 kohm output resistance, driving a 10 kohm load and an
    # RC network back to its input: loading on both sides of the break
    deck = (ROOT / "tests" / "cases" / "loop_known.sp").read_text()
    run = spice.run(deck, tmp_path)
    first = spice.read_wrdata(run / "voltage.dat", 3, complex_values=True)
    second = spice.read_wrdata(run / "current.dat", 2, complex_values=True)
    frequencies = np.array([row[0] for row in first])
    v_output = np.array([row[1] for row in first])
    v_feedback = np.array([row[2] for row in first])
    i_return = np.array([row[1] for row in second])
    result = measure.loop_gain((v_output, v_feedback), i_return)
    assert np.max(np.abs(result / known_loop(frequencies) - 1)) < 1e-4
    margin, crossing = measure.phase_margin(frequencies, result)
    assert 90 < margin < 180
    assert 1e6 < crossing < 3e6


def test_least_margin_known_answer():
    assert measure.least_margin({0: 64.2, 7: 66.3, 15: 70.1}) == (0, 64.2)


@pytest.mark.parametrize("margins", [{0: 48.0, 7: 66.3, 15: 70.1}, {0: 70.1, 7: 66.3, 15: 48.0}])
def test_least_margin_in_both_orders(margins):
    code, margin = measure.least_margin(margins)
    assert margin == 48.0
    assert margins[code] == 48.0


@pytest.mark.parametrize("margins", [{}, {0: 60.0, 7: math.nan}, {0: 60.0, 15: "66.3"}, {7: None}])
def test_least_margin_garbled_fails(margins):
    with pytest.raises(measure.MeasurementError):
        measure.least_margin(margins)
