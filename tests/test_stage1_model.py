import dataclasses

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
