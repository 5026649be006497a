import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import folding_check  # noqa: E402
from talmox import measure, spice, stage1  # noqa: E402

IDEAL = stage1.Network(r1=12.2e3, r2=109e3, r3=64.6e3, c1=6.9e-12, c2=16.9e-12, k=5.0, cf=4.25e-12,
                       rd=3e6, rd_parasitic=0.0, leg=5e3, switch=250.0, gbw=1e12, a0=1e5, trim=1.28)
DECK = """title
VDD VDD 0 {vdd}
VAC AC 0 dc 0 ac 1
XTEST VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN AC tester code=14
XDUT VDD 0 INP INN CLK IREF TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN talmox
.end
"""


# folding check: source and spectra

def test_injection_is_seeded_and_sized():
    times, first = folding_check.injection(3, density=2e-6, step=50e-9, stop=2e-3)
    _, again = folding_check.injection(3, density=2e-6, step=50e-9, stop=2e-3)
    _, other = folding_check.injection(4, density=2e-6, step=50e-9, stop=2e-3)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert times[1] - times[0] == pytest.approx(50e-9)
    assert np.std(first) == pytest.approx(2e-6 / math.sqrt(2 * 50e-9), rel=0.02)


def test_injection_density_is_the_asked_one():
    _, values = folding_check.injection(5, density=1e-6, step=50e-9, stop=20e-3)
    frequencies, density, _ = folding_check.welch(values, 1 / 50e-9, 4096)
    assert folding_check.band_power(frequencies, density, 100e3, 300e3) == pytest.approx(1e-12, rel=0.05)
    assert folding_check.source_density(0.0, 1e-6, 50e-9) == pytest.approx(1e-12)
    assert folding_check.source_density(10e6, 1e-6, 50e-9) == pytest.approx(1e-12 * (2 / math.pi) ** 4)


def test_injection_refuses_a_bad_size():
    with pytest.raises(measure.MeasurementError):
        folding_check.injection(1, density=0.0)
    with pytest.raises(measure.MeasurementError):
        folding_check.injection(1, step=-1e-9)


def test_bin_average_of_a_ramp():
    times = np.array([0.0, 0.3, 1.1, 1.7, 2.0, 3.9, 4.0])
    means = folding_check.bin_average(times, 2 * times, 0.5, 1.0, 3)
    assert means == pytest.approx([2.0, 4.0, 6.0])


def test_bin_average_of_a_sine_over_whole_periods():
    times = np.linspace(0.0, 1e-3, 10001)
    values = 1.0 + np.sin(2 * np.pi * 10e3 * times)
    assert folding_check.bin_average(times, values, 0.0, 1e-4, 10) == pytest.approx(np.ones(10), abs=1e-6)


@pytest.mark.parametrize("times, values, start", [
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.0),
    ([0.0, 1.0, 2.0, 3.0], [0.0, math.nan, 2.0, 3.0], 0.0),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 2.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0),
])
def test_bin_average_refuses_garbled_input(times, values, start):
    with pytest.raises(measure.MeasurementError):
        folding_check.bin_average(times, values, start, 1.0, 1)


def test_welch_reads_white_noise_and_a_tone():
    rate = 1e6
    noise = np.random.default_rng(11).normal(0.0, 0.1, 200000)
    frequencies, density, segments = folding_check.welch(noise, rate, 2000)
    assert segments.shape == (199, 1001)
    assert folding_check.band_power(frequencies, density, 10e3, 400e3) == pytest.approx(
        2 * 0.1 ** 2 / rate, rel=0.02)

    # a tone's power is the sum over its bins
    times = np.arange(200000) / rate
    tone = 0.5 * np.sin(2 * np.pi * 50e3 * times) + 0.2
    frequencies, density, _ = folding_check.welch(tone, rate, 2000)
    assert np.sum(density) * (frequencies[1] - frequencies[0]) == pytest.approx(0.5 ** 2 / 2, rel=1e-3)
    assert density[0] == pytest.approx(0.0, abs=1e-12)


def test_welch_refuses_garbled_input():
    with pytest.raises(measure.MeasurementError):
        folding_check.welch(np.ones(100), 1e6, 200)
    with pytest.raises(measure.MeasurementError):
        folding_check.welch(np.array([1.0, math.inf] * 100), 1e6, 50)


def test_band_power_takes_the_bins_inside():
    frequencies = np.array([0.0, 500.0, 1000.0, 1500.0, 2000.0])
    density = np.array([9.0, 1.0, 3.0, 5.0, 9.0])
    assert folding_check.band_power(frequencies, density, 400.0, 1600.0) == pytest.approx(3.0)
    with pytest.raises(measure.MeasurementError):
        folding_check.band_power(frequencies, density, 600.0, 900.0)
    with pytest.raises(measure.MeasurementError):
        folding_check.band_power(frequencies, np.array([1.0, math.nan, 1.0, 1.0, 1.0]), 400.0, 1600.0)


def test_estimator_spread_falls_with_the_record():
    short = folding_check.estimator_spread(4000, 1e6, 400, 10e3, 100e3, trials=300)
    long = folding_check.estimator_spread(16000, 1e6, 400, 10e3, 100e3, trials=300)
    assert long / short == pytest.approx(0.5, rel=0.2)
    assert 0.02 < long < 0.1


def test_folded_estimate_of_a_flat_transfer():
    frequencies = np.geomspace(100.0, 4e6, 500)
    transfer = np.full(frequencies.shape, 30.0 + 40.0j)
    fundamental = folding_check.folded_estimate(frequencies, transfer, 100.0, harmonics=1)
    weight = folding_check.source_density(210e3) / folding_check.DENSITY ** 2
    assert fundamental == pytest.approx(folding_check.DENSITY * 0.5 * math.sqrt(8 * weight) / math.pi, rel=1e-3)
    assert folding_check.folded_estimate(frequencies, transfer, 100.0) > fundamental


# folding check: deck edits

def test_source_goes_between_the_leg_and_the_pin():
    deck = folding_check.with_source(DECK, ["VINJ INPLEG INP dc 0 ac 1"], quiet_bridge=True)
    lines = deck.splitlines()
    assert lines[3].startswith("XTEST VDD 0 INPLEG INN CLK ")
    assert lines[4] == "VINJ INPLEG INP dc 0 ac 1"
    assert lines[5].startswith("XDUT VDD 0 INP INN ")
    assert "VAC AC 0 dc 0" in lines and "VAC AC 0 dc 0 ac 1" not in lines


def test_deck_without_its_tester_or_source_fails():
    with pytest.raises(spice.SimulationError):
        folding_check.with_source(DECK.replace("XTEST VDD 0 INP", "XTEST VDD 0 INQ"), ["V1 A B 0"])
    with pytest.raises(spice.SimulationError):
        folding_check.with_source(DECK.replace("ac 1", "ac 2"), ["V1 A B 0"], quiet_bridge=True)


# stage 1 model: load, poles, pull

def test_load_at_low_frequency_is_the_resistive_path():
    network = stage1.Network(cin=1e-12)
    load = stage1.load_impedance(network, 1e-3)[0]
    assert load.real == pytest.approx(80e3 + 10e3 + 5e3 + 240.0, rel=1e-3)
    assert abs(load.imag) < 1.0


def test_natural_frequency_matches_ngspice():
    frequency, q = stage1.natural(IDEAL)
    assert frequency == pytest.approx(233.9e3, rel=0.01)
    assert q == pytest.approx(233.9 / (300.7 - 182.0), rel=0.03)


def test_too_much_positive_feedback_is_unstable():
    network = stage1.trimmed(stage1.Network(cin=1e-12))
    assert stage1.stable(network)
    assert not stage1.stable(dataclasses.replace(network, r3=60e3))
    assert stage1.stable(dataclasses.replace(network, r3=100e3))


def test_needed_bandwidth_follows_the_divider():
    network = dataclasses.replace(stage1.trimmed(stage1.Network(cin=1e-12)), a0=1e12)
    formula = 7 * stage1.CHOP / (1.41 * 0.025)
    assert stage1.needed_gbw(network) == pytest.approx(formula, rel=0.03)
    assert stage1.needed_gbw(dataclasses.replace(network, k=5.0)) < stage1.needed_gbw(network)


def test_tester_trim_peaks_the_in_phase_output():
    network = stage1.Network(cin=1e-12)
    straight = stage1.tester_trimmed(network)
    shifted = stage1.tester_trimmed(network, phase=math.radians(20))
    assert stage1.demodulated(straight) > stage1.demodulated(dataclasses.replace(straight, trim=straight.trim * 1.02))
    assert stage1.demodulated(straight) > stage1.demodulated(dataclasses.replace(straight, trim=straight.trim * 0.98))
    assert shifted.trim != pytest.approx(straight.trim, rel=1e-3)


# stage 1 model: multiple feedback

def multiple_feedback():
    return stage1.MultipleFeedback(r1=1e3, r3=400e3, c1=10e-12, c2=10e-12, leg=5e3, switch=250.0,
                                   gbw=1e15, a0=1e12, rd_parasitic=0.0)


def test_multiple_feedback_band_is_the_textbook_one():
    network = multiple_feedback()
    total = 1e3 + 5e3 + 250.0
    centre, peak, q = stage1.band(network, points=6000)
    assert centre == pytest.approx(1 / (2 * math.pi * 10e-12 * math.sqrt(total * 400e3)), rel=0.005)
    assert peak == pytest.approx(400e3 / (2 * total), rel=0.005)
    assert q == pytest.approx(0.5 * math.sqrt(400e3 / total), rel=0.01)


def test_multiple_feedback_r3_noise_is_the_input_resistance():
    network = multiple_feedback()
    total = 1e3 + 5e3 + 250.0
    centre = stage1.natural(network)[0]
    omega = 2 * math.pi * centre
    current = math.sqrt(4 * stage1.BOLTZMANN * 300.15 / 400e3)
    expected = current * abs(1 + 1j * omega * total * 20e-12) / (omega * 10e-12)
    output = network.noise(centre)["R3"]
    assert output / abs(network.response(centre)[0][0]) == pytest.approx(expected, rel=0.01)


# folding check: the bench's model on one path

def test_flat_transfer_undoes_the_chopping():
    times, values = folding_check.injection(9, stop=0.2e-3)
    frequencies = np.geomspace(100.0, 4e9, 50)
    grid, output = folding_check.chopped_prediction(times, values, frequencies, np.full(50, 3.0 + 0j),
                                                    step=10e-9, stop=0.2e-3)
    assert output[:-2] == pytest.approx(3 * np.interp(grid[:-2], times, values), abs=1e-9)


def test_a_transfer_at_the_chop_frequency_lands_in_baseband():
    times = np.arange(0.0, 2e-3, 1e-7)
    values = 1e-3 * np.sin(2 * np.pi * 2e3 * times)
    frequencies = np.array([100.0, 150e3, 200e3, 220e3, 270e3, 4e6])
    transfer = np.array([0.0, 0.0, 10.0, 10.0, 0.0, 0.0], dtype=complex)
    grid, output = folding_check.chopped_prediction(times, values, frequencies, transfer, stop=2e-3)
    amplitude, _ = measure.tone(grid, output, 2e3, 0.5e-3, 2)
    assert amplitude == pytest.approx(1e-3 * 10 * 8 / math.pi ** 2, rel=0.01)


def test_transfer_on_refuses_garbled_sweeps():
    with pytest.raises(measure.MeasurementError):
        folding_check.transfer_on(np.array([1.0]), np.array([2.0, 1.0]), np.array([1.0, 1.0]))
    with pytest.raises(measure.MeasurementError):
        folding_check.transfer_on(np.array([1.0]), np.array([1.0, 2.0]), np.array([1.0, math.nan]))


# levers: ota1 fitted to its gain in place

@pytest.mark.parametrize("gain, phase", [(158.5, -88.17), (131.4, -89.48), (193.8, -90.41)])
def test_amplifier_gives_back_its_gain_in_place(gain, phase):
    import noise_levers
    gbw, a0 = noise_levers.amplifier(noise_levers.Condition(gain, phase, 0.0, 1e-8, 250.0))
    value = a0 / (1 + 1j * stage1.CHOP * a0 / gbw)
    assert abs(value) == pytest.approx(gain, rel=1e-3)
    if phase > -90:
        assert math.degrees(np.angle(value)) == pytest.approx(phase, abs=0.01)
