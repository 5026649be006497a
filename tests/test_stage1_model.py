import dataclasses
import math

import numpy as np
import pytest

from talmox import stage1

# An ngspice run of the same network with ideal elements and an amplifier of gain 1e5
# gave a peak of 23.12 at 233.9 kHz, with -3 dB points at 182.0 and 300.7 kHz.
IDEAL = stage1.Network(r1=12.2e3, r2=109e3, r3=64.6e3, c1=6.9e-12, c2=16.9e-12, k=5.0, cf=4.25e-12,
                       rd=3e6, rd_parasitic=0.0, leg=5e3, switch=250.0, gbw=1e12, a0=1e5, trim=1.28)


def test_band_matches_ngspice():
    centre, peak, q = stage1.band(IDEAL, points=4000)
    assert centre == pytest.approx(233.9e3, rel=0.01)
    assert peak == pytest.approx(23.12, rel=0.01)
    assert q == pytest.approx(233.9 / (300.7 - 182.0), rel=0.02)


def test_trim_finds_the_peak_at_the_chop_frequency():
    trimmed = stage1.trimmed(IDEAL)
    best = abs(trimmed.response(stage1.CHOP)[0][0])
    for factor in (0.97, 1.03):
        other = dataclasses.replace(trimmed, trim=trimmed.trim * factor)
        assert abs(other.response(stage1.CHOP)[0][0]) < best


def test_ota_noise_share_follows_its_density():
    low = stage1.input_noise(dataclasses.replace(IDEAL, en=5e-9))[1]["ota1"]
    high = stage1.input_noise(dataclasses.replace(IDEAL, en=10e-9))[1]["ota1"]
    assert high == pytest.approx(2 * low, rel=1e-9)


def test_resistor_noise_grows_with_temperature():
    cold = stage1.input_noise(dataclasses.replace(IDEAL, temp=-40.0))[1]["R2"]
    hot = stage1.input_noise(dataclasses.replace(IDEAL, temp=125.0))[1]["R2"]
    ratio = ((125 + 273.15) / (-40 + 273.15) / ((1 + 170e-6 * 98) / (1 + 170e-6 * -67))) ** 0.5
    assert hot / cold == pytest.approx(ratio, rel=1e-6)


# multiple feedback as built in stage1_mfb

R1, R3, RO, C1, C2 = 6e3, 425e3, 12e3, 10.11e-12, 5.54e-12
R1T = R1 + 5e3 + 250.0
MULTIPLE_FEEDBACK = stage1.MultipleFeedback(r1=R1, r3=R3, c1=C1, c2=C2, leg=5e3, switch=250.0, gbw=1e15, a0=1e12)


def textbook(frequency, c1=C1, c2=C2):
    s = 2j * math.pi * frequency
    return -s * R3 * c1 / R1T / (s * s * R3 * c1 * c2 + s * (c1 + c2) + 1 / R1T)


def test_multiple_feedback_with_ideal_elements_is_the_textbook_one():
    f0 = 1 / (2 * math.pi * math.sqrt(R1T * R3 * C1 * C2))
    h0 = -R3 * C1 / (R1T * (C1 + C2))
    q = math.sqrt(R3 / R1T) * math.sqrt(C1 * C2) / (C1 + C2)
    centre, peak, width = stage1.band(MULTIPLE_FEEDBACK, points=6000)
    assert centre == pytest.approx(f0, rel=0.002)
    assert peak == pytest.approx(abs(h0), rel=0.002)
    assert width == pytest.approx(q, rel=0.005)
    assert MULTIPLE_FEEDBACK.response(f0)[0][0] == pytest.approx(h0, rel=1e-6)
    # MN sits at minus half the input, and S1 is taken against it
    assert MULTIPLE_FEEDBACK.response(f0)[1][0] == pytest.approx(h0 - 0.5, rel=1e-6)


class AtAmplifier(stage1.MultipleFeedback):
    """The same network read at ota1's own output in place of S1."""

    def output_node(self):
        return stage1.OUT


def test_output_resistor_sits_inside_the_loop():
    network = dataclasses.replace(MULTIPLE_FEEDBACK, ro=RO)
    inside = AtAmplifier(**{field.name: getattr(network, field.name) for field in dataclasses.fields(network)})
    for frequency in (150e3, 210e3, 400e3):
        s = 2j * math.pi * frequency
        # S1 follows the textbook, and ota1's output adds RO times the current into C2 and R3
        assert network.response(frequency)[0][0] == pytest.approx(textbook(frequency), rel=1e-6)
        expected = textbook(frequency) * (1 + RO / R3 * (1 + C2 / C1) + s * RO * C2)
        assert inside.response(frequency)[0][0] == pytest.approx(expected, rel=1e-6)


def test_output_resistor_noise_stays_at_the_amplifier():
    network = dataclasses.replace(MULTIPLE_FEEDBACK, ro=RO)
    inside = AtAmplifier(**{field.name: getattr(network, field.name) for field in dataclasses.fields(network)})
    whole = math.sqrt(4 * stage1.BOLTZMANN * 300.15 * RO)
    for frequency in (100e3, 210e3, 630e3):
        # an ideal ota1 takes the whole of it at its output and leaves S1 quiet
        assert inside.noise(frequency)["RO"] == pytest.approx(whole, rel=1e-6)
        assert network.noise(frequency)["RO"] < 1e-6 * whole
    assert "RO" not in MULTIPLE_FEEDBACK.noise()


def test_trim_units_add_to_both_capacitors():
    network = dataclasses.replace(MULTIPLE_FEEDBACK, c1_unit=0.96e-12, c2_unit=0.53e-12, code=7)
    c1, c2 = C1 + 7 * 0.96e-12, C2 + 7 * 0.53e-12
    for frequency in (150e3, 210e3):
        assert network.response(frequency)[0][0] == pytest.approx(textbook(frequency, c1, c2), rel=1e-6)


def test_built_multiple_feedback_values():
    built = stage1.BUILT_MULTIPLE_FEEDBACK
    assert (built.r1, built.r3, built.ro, built.c1, built.c2) == (R1, R3, RO, C1, C2)
    assert (built.c1_unit, built.c2_unit, built.k, built.r2) == (0.634e-12, 0.349e-12, math.inf, math.inf)
    assert stage1.stable(built)


@pytest.mark.parametrize("values", [{"ro": -1.0}, {"ro": math.nan}, {"code": 16}, {"code": -1}, {"code": 2.5}])
def test_garbled_multiple_feedback_fails(values):
    with pytest.raises(ValueError):
        dataclasses.replace(stage1.BUILT_MULTIPLE_FEEDBACK, **values)

