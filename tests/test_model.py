import math
import types
import pathlib

import numpy as np
import pytest

from talmox import model, spice, stage1

FREQUENCIES = np.geomspace(100.0, 4e6, 900)


def ideal_path(f0=model.CHOP, q=3.0, g1=30.0, feedthrough=0.0, step=0.0, top="talmox"):
    """An ideal band-pass whose centre moves by step (relative) a code, no later-stage loss.
    talmox_mfb's stage 1 inverts."""
    phase = math.pi if top == "talmox_mfb" else 0.0
    bands = {code: model.BandPass(f0 * (1 + step * (code - 8)), q, g1, phase)(FREQUENCIES) for code in range(16)}
    ones = np.ones_like(FREQUENCIES, dtype=complex)
    return model.Path(frequencies=FREQUENCIES, stage1=bands,
                      feedthrough={code: feedthrough * ones for code in range(16)},
                      stage2=ones, inverter=-ones, lowpass=ones / (1 + 1j * FREQUENCIES / 10e3), top=top)


def write_path(folder, path):
    folder.mkdir(parents=True)
    for code in range(16):
        s1 = path.stage1[code] + path.feedthrough[code]
        s2 = s1 * path.stage2
        s2b = s2 * path.inverter
        vectors = [s1, path.feedthrough[code], s2, s2b, s2, s2b, s2 * path.lowpass, s2b * path.lowpass]
        lines = []
        for i, f in enumerate(path.frequencies):
            lines.append(" ".join(f"{f:.9e} {v[i].real:.9e} {v[i].imag:.9e}" for v in vectors))
        (folder / f"code{code:02d}.dat").write_text("\n".join(lines) + "\n")


def test_fundamental_through_ideal_band_pass_gives_8_over_pi_squared():
    band = model.BandPass(model.CHOP, 3.0, 30.0)
    fundamental = model.demodulated(band, harmonics=1)
    assert fundamental.real == pytest.approx(8 / math.pi ** 2 * 30.0, rel=1e-9)
    # the third harmonic lies far down the skirt and adds little
    assert model.demodulated(band).real == pytest.approx(fundamental.real, rel=0.01)


def test_a_tone_gives_its_sidebands_as_one_real_gain():
    flat = model.demodulated(lambda f: np.full(np.shape(f), 2.0 + 0j), 1e3)
    assert flat.real == pytest.approx(2.0 * sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2)), rel=1e-9)
    assert abs(flat.imag) < 1e-12


def test_folding_white_noise_from_the_fundamental_gives_pi_squared_over_8():
    density = 10e-9 ** 2
    gain = 30.0
    signal = model.demodulated(lambda f: gain + 0j, harmonics=1).real
    folded = model.fold(lambda f: density * gain ** 2, signal, np.linspace(100, 5e3, 5), harmonics=1)
    assert folded ** 2 == pytest.approx(math.pi ** 2 / 8 * density, rel=1e-9)


def test_folding_from_every_harmonic_of_a_flat_response():
    density = 10e-9 ** 2
    signal = model.demodulated(lambda f: 1.0 + 0j).real
    folded = model.fold(lambda f: density, signal, np.linspace(100, 5e3, 5))
    share = sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2))
    assert folded ** 2 == pytest.approx(density / share, rel=1e-9)


def test_detuned_centre_lowers_the_gain_by_the_band_pass_formula():
    tuned = model.chain_gain(ideal_path(), 8)
    detuned = model.chain_gain(ideal_path(f0=1.06 * model.CHOP), 8)
    expected = model.detuning(model.CHOP, 1.06 * model.CHOP, 3.0)
    assert expected == pytest.approx(1 / math.sqrt(1 + (3.0 * (1 / 1.06 - 1.06)) ** 2), rel=1e-12)
    # the demodulator reads the in-phase part, which falls as the square
    assert abs(detuned) / abs(tuned) == pytest.approx(model.in_phase(model.CHOP, 1.06 * model.CHOP, 3.0),
                                                      rel=0.01)
    assert model.in_phase(model.CHOP, 1.06 * model.CHOP, 3.0) == pytest.approx(expected ** 2)
    assert expected < 0.95


def test_feedthrough_of_minus_half_lowers_the_gain():
    plain = model.chain_gain(ideal_path(), 8).real
    with_feedthrough = model.chain_gain(ideal_path(feedthrough=-0.5), 8).real
    # -0.5 against the band-pass's 30, through every harmonic's weight (which sum to one)
    assert plain - with_feedthrough == pytest.approx(2 * 0.5 * sum(8 / (math.pi * k) ** 2
                                                                  for k in range(1, 16, 2)), rel=0.02)


@pytest.mark.parametrize("step", [0.03, -0.03])
def test_trim_finds_the_code_centred_on_the_chop_frequency(step):
    path = ideal_path(f0=model.CHOP * (1 - 2 * step), step=step)
    code, values = model.trimmed(path)
    assert code == 10
    assert len(values) <= 8


def test_centre_follows_rppd_temperature_coefficient():
    assert model.centre_at(210e3, 125.0) == pytest.approx(210e3 / (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2))
    assert model.centre_at(210e3, -40.0) > 210e3


def test_charge_offset_known_answer():
    assert model.charge_offset(1e-15, mismatch=0.01) == pytest.approx(2 * 210e3 * 10e3 * 1e-17)
    assert model.charge_offset(-1e-15, mismatch=0.01) == model.charge_offset(1e-15, mismatch=0.01)


@pytest.mark.parametrize("charges", [{-40.0: 1e-15, 27.0: 1.5e-15, 125.0: 2e-15},
                                     {-40.0: 2e-15, 27.0: 1.5e-15, 125.0: 1e-15}])
def test_drift_is_the_offset_change_over_the_range(charges):
    expected = 3 * model.charge_offset(1e-15) / 165
    assert model.drift(charges) == pytest.approx(expected)


def test_band_limited_record_keeps_the_band():
    times = np.arange(6000) / 100.0
    inside = np.sin(2 * math.pi * 1.0 * times)
    outside = np.sin(2 * math.pi * 30.0 * times)
    _, pp, rms = model.band_limited(times, inside + outside)
    assert pp == pytest.approx(2.0, rel=0.01)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_band_limited_record_refuses_uneven_samples():
    times = np.arange(100) / 100.0
    times[50] += 0.003
    with pytest.raises(model.ModelError):
        model.band_limited(times, np.zeros(100))


def test_path_reads_back(tmp_path):
    write_path(tmp_path / "corner", ideal_path(feedthrough=-0.5))
    path = model.read_path(tmp_path / "corner")
    assert model.fit(path, 8).f0 == pytest.approx(model.CHOP, rel=0.002)
    assert model.fit(path, 8).g1 == pytest.approx(30.0, rel=0.002)
    assert np.allclose(path.inverter, -1)
    assert model.lowpass_fit(path)[1] == pytest.approx(10e3, rel=0.01)


def test_missing_code_file_fails(tmp_path):
    write_path(tmp_path / "corner", ideal_path())
    (tmp_path / "corner" / "code05.dat").unlink()
    with pytest.raises(spice.SimulationError):
        model.read_path(tmp_path / "corner")


def test_garbled_code_file_fails(tmp_path):
    write_path(tmp_path / "corner", ideal_path())
    target = tmp_path / "corner" / "code03.dat"
    lines = target.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        model.read_path(tmp_path / "corner")


def test_short_sweep_fails(tmp_path):
    path = ideal_path()
    keep = FREQUENCIES < 1e6
    short = model.Path(frequencies=FREQUENCIES[keep], stage1={c: v[keep] for c, v in path.stage1.items()},
                       feedthrough={c: v[keep] for c, v in path.feedthrough.items()},
                       stage2=path.stage2[keep], inverter=path.inverter[keep], lowpass=path.lowpass[keep])
    write_path(tmp_path / "corner", short)
    with pytest.raises(model.ModelError):
        model.read_path(tmp_path / "corner")


def test_blocks_summary_missing_or_short_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path)
    (tmp_path / "blocks.txt").write_text("temp = 27\nvdd = 3.3\n")
    with pytest.raises(spice.SimulationError):
        model.read_blocks(tmp_path)


def yield_grid(tmp_path, centre, top="talmox"):
    grid = {}
    for r in (0.9, 1.0, 1.1):
        for c in (0.9, 1.0, 1.1):
            folder = tmp_path / f"{r}_{c}"
            # the part's passives move the untrimmed centre; the trim steps 3% a code
            shift = centre / (r * c)
            # peak gain 62 with stage 2 and the inverter ideal makes the chain 40 dB
            for name in ("tester", "corner"):
                write_path(folder / name, ideal_path(f0=model.CHOP * shift, q=3.0, g1=62.0, step=-0.03, top=top))
            grid[(r, c)] = folder
    return grid


def test_yield_of_a_trim_that_reaches_every_part(tmp_path):
    result = model.trim_yield(yield_grid(tmp_path, 1.0), parts=200, seed=3)
    assert result["trim_yield_pct"] == 100.0
    assert abs(result["worst_f0_khz"] - 210.0) < 0.08 * 210


def test_yield_of_a_trim_that_cannot_reach_the_low_parts(tmp_path):
    # untrimmed centres 60% high: even the last code leaves most parts above 226.8 kHz
    result = model.trim_yield(yield_grid(tmp_path, 1.6), parts=200, seed=3)
    assert result["trim_yield_pct"] < 50.0
    assert result["worst_f0_khz"] > 226.8


def quiet_part(charges):
    return types.SimpleNamespace(temp=27.0, charge=charges)


def test_record_noise_has_the_folded_density():
    part = quiet_part({-40.0: 0.0, 27.0: 0.0, 125.0: 0.0})
    times, values = model.record(part, seconds=600.0, rate=100.0, seed=5, density=100e-9)
    assert len(times) == 60000
    assert np.std(values) == pytest.approx(0.1 * math.sqrt(50), rel=0.03)
    again = model.record(part, seconds=600.0, rate=100.0, seed=5, density=100e-9)[1]
    other = model.record(part, seconds=600.0, rate=100.0, seed=6, density=100e-9)[1]
    assert np.array_equal(values, again)
    assert not np.array_equal(values, other)


def test_record_offset_follows_the_charge_over_a_ramp():
    part = quiet_part({-40.0: 1e-15, 27.0: 1e-15, 125.0: 2e-15})
    _, values = model.record(part, seconds=60.0, rate=10.0, seed=2, density=1e-15, ramp=98.0)
    assert values[0] != 0
    # the last sample lies at 59.9 s, where the die has risen by 98 x 59.9 / 60
    assert values[-1] / values[0] == pytest.approx(1 + 59.9 / 60, rel=1e-3)


# talmox_mfb: inverting stage 1, demodulator inputs crossed

WEIGHTS = sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2))


def test_inverting_stage_1_fits_with_half_a_turn():
    band = model.fit(ideal_path(top="talmox_mfb"), 8)
    assert abs(band.phase) == pytest.approx(math.pi, abs=0.01)
    assert band.f0 == pytest.approx(model.CHOP, rel=0.002)
    assert band.g1 == pytest.approx(30.0, rel=0.002)
    assert band(model.CHOP).real == pytest.approx(-30.0, rel=0.002)


def test_variant_reads_the_pair_the_other_way_round():
    path = ideal_path(top="talmox_mfb")
    band = model.fit(path, 8)
    # S1 = -30 at the centre, S2 - S2B = 2 S1, and the demodulator reads S2B - S2
    assert model.transfer(path, band, 8, model.CHOP) == pytest.approx(60.0, rel=0.002)
    sallen_key = ideal_path()
    assert model.transfer(sallen_key, model.fit(sallen_key, 8), 8, model.CHOP) == pytest.approx(60.0, rel=0.002)


def test_variant_demodulated_gain_is_the_sallen_key_one():
    inverted = model.chain_gain(ideal_path(top="talmox_mfb"), 8)
    straight = model.chain_gain(ideal_path(), 8)
    expected = 2 * model.demodulated(model.BandPass(model.CHOP, 3.0, 30.0)).real
    assert inverted.real > 0
    assert inverted.real == pytest.approx(expected, rel=0.002)
    assert inverted == pytest.approx(straight, rel=1e-6)
    assert model.chain_gain(ideal_path(top="talmox_mfb"), 8, 1e3).real > 0


def test_feedthrough_of_minus_half_raises_the_variant_gain():
    plain = model.chain_gain(ideal_path(top="talmox_mfb"), 8).real
    with_feedthrough = model.chain_gain(ideal_path(feedthrough=-0.5, top="talmox_mfb"), 8).real
    # MN's -0.5 adds to the inverted band-pass's -30
    assert with_feedthrough - plain == pytest.approx(2 * 0.5 * WEIGHTS, rel=0.02)


@pytest.mark.parametrize("data, told", [("talmox", "talmox_mfb"), ("talmox_mfb", "talmox")])
def test_reading_of_the_other_variant_fails(tmp_path, data, told):
    write_path(tmp_path / "corner", ideal_path(top=data))
    path = model.read_path(tmp_path / "corner", told)
    assert path.top == told
    with pytest.raises(model.ModelError):
        model.fit(path, 8)
    with pytest.raises(model.ModelError):
        model.trimmed(path)


def test_variant_path_reads_back(tmp_path):
    write_path(tmp_path / "corner", ideal_path(feedthrough=-0.5, top="talmox_mfb"))
    path = model.read_path(tmp_path / "corner", "talmox_mfb")
    band = model.fit(path, 8)
    assert abs(band.phase) == pytest.approx(math.pi, abs=0.01)
    assert band.g1 == pytest.approx(30.0, rel=0.002)
    assert model.chain_gain(path, 8).real > 0


def test_unknown_top_level_fails(tmp_path):
    write_path(tmp_path / "corner", ideal_path())
    for call in (lambda: model.read_path(tmp_path / "corner", "talmox_sk"),
                 lambda: model.read_blocks(tmp_path, "talmox_sk"),
                 lambda: model.polarity(""),
                 lambda: model.trim_yield(yield_grid(tmp_path / "grid", 1.0), parts=10, top="mfb")):
        with pytest.raises(model.ModelError):
            call()


def test_f0_mismatch_of_each_variant():
    # R1 (23.08 um2) against 1.2%, R3 (415 um2), C1 two 58.0 um squares and C2 one of 60.7 um
    assert model.F0_MISMATCH["talmox_mfb"] == pytest.approx(0.001292, rel=0.002)
    assert model.F0_MISMATCH["talmox"] == pytest.approx(1.084e-3, rel=0.002)


def test_variant_yield_is_the_sallen_key_one(tmp_path):
    result = model.trim_yield(yield_grid(tmp_path / "mfb", 1.0, "talmox_mfb"), parts=200, seed=3,
                              top="talmox_mfb")
    straight = model.trim_yield(yield_grid(tmp_path / "sk", 1.0), parts=200, seed=3)
    assert result["trim_yield_pct"] == 100.0
    assert abs(result["worst_f0_khz"] - 210.0) < 0.08 * 210
    # only the matching spread differs
    assert result["worst_gain_1k_db"] == pytest.approx(straight["worst_gain_1k_db"], abs=0.01)
    assert (result["least_code"], result["greatest_code"]) == (straight["least_code"], straight["greatest_code"])


def test_variant_grid_read_as_sallen_key_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.trim_yield(yield_grid(tmp_path, 1.0, "talmox_mfb"), parts=10, seed=3)


def ideal_blocks(top, g1=30.0):
    path = ideal_path(g1=g1, feedthrough=-0.5, top=top)
    return model.Blocks(corner=path, tester=path, temp=27.0, vdd=3.3, rscale=1.0, cscale=1.0,
                        ota1_white=9e-9, ota1_corner=0.0, ota1_gbw=1e15, ota1_gain=1e12, switch=250.0,
                        charge={-40.0: 0.0, 27.0: 0.0, 125.0: 0.0}, dead_time=0.0)


def test_variant_network_is_the_built_multiple_feedback():
    net = model.network(ideal_blocks("talmox_mfb"), 5)
    assert isinstance(net, stage1.MultipleFeedback)
    assert (net.r1, net.r3, net.ro, net.code) == (6e3, 425e3, 12e3, 5)
    assert (net.c1, net.c2, net.c1_unit, net.c2_unit) == (10.11e-12, 5.54e-12, 0.634e-12, 0.349e-12)
    assert net.switch == 250.0
    assert stage1.band(net)[0] == pytest.approx(model.CHOP, rel=0.002)
    assert not isinstance(model.network(ideal_blocks("talmox"), 5), stage1.MultipleFeedback)


def test_variant_folded_noise_is_the_network_input_noise_folded():
    blocks = ideal_blocks("talmox_mfb")
    net = model.network(blocks, 8)
    folded, fundamental = model.folded_noise(blocks, 8, harmonics=1)
    # at the tuned centre the in-phase gain is the whole gain, so the fundamental folds pi^2/8
    expected = stage1.input_noise(net, later=0.0)[0]
    assert folded == pytest.approx(expected, rel=0.02)
    assert fundamental == folded
    everything = model.folded_noise(blocks, 8)[0]
    assert expected * 0.9 < everything < expected
