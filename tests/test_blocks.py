import math

import numpy as np
import pytest

from talmox import blocks, measure, spice

LIBRARY = """\
* corners
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_wcs
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
.ENDL res_wcs
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs
.LIB res_bad
  .param rsh_rppd = 2x6
.ENDL res_bad
"""


def test_library_parameter_reads_its_own_section():
    assert blocks.library_parameter(LIBRARY, "res_wcs", "rsh_rppd") == 286.0
    assert blocks.library_parameter(LIBRARY, "res_typ", "rsh_rppd") == 260.0
    assert blocks.library_parameter(LIBRARY, "cap_bcs", "cap_carea") == pytest.approx(1.35e-15)


@pytest.mark.parametrize("section, name", [("res_bcs", "rsh_rppd"), ("res_typ", "cap_carea"), ("res_bad", "rsh_rppd")])
def test_library_parameter_missing_or_garbled_fails(section, name):
    with pytest.raises(spice.SimulationError):
        blocks.library_parameter(LIBRARY, section, name)


def test_passive_scales_of_the_kit():
    assert blocks.passive_scales("wcs", "bcs") == pytest.approx((286 / 260, 0.9))
    assert blocks.passive_scales("bcs", "wcs") == pytest.approx((234 / 260, 1.1))
    assert blocks.passive_scales("typ", "typ") == pytest.approx((1.0, 1.0))


FREQUENCIES = np.geomspace(1, 1e9, 361)


def test_gain_bandwidth_of_a_single_pole():
    gain = 1e5 / (1 + 1j * FREQUENCIES / 400.0)
    assert blocks.gain_bandwidth(FREQUENCIES, gain) == pytest.approx(4e7, rel=1e-3)


def test_gain_bandwidth_of_bad_data_fails():
    gain = 1e5 / (1 + 1j * FREQUENCIES / 400.0)
    gain[100] = math.nan
    with pytest.raises(measure.MeasurementError):
        blocks.gain_bandwidth(FREQUENCIES, gain)
    with pytest.raises(measure.MeasurementError):
        blocks.gain_bandwidth(FREQUENCIES[:10], gain[:10])


def test_noise_corner_of_flicker_and_white():
    density = 10e-9 * np.sqrt(1 + 8e3 / FREQUENCIES)
    white, corner = blocks.noise_corner(FREQUENCIES, density)
    assert white == pytest.approx(10e-9 * math.sqrt(1 + 8e3 / 210e3), rel=1e-3)
    # twice the level at 210 kHz, which already holds a little flicker
    assert corner == pytest.approx(8e3 / (1 + 2 * 8e3 / 210e3), rel=2e-2)


def test_noise_corner_needs_the_corner_in_the_sweep():
    with pytest.raises(measure.MeasurementError):
        blocks.noise_corner(FREQUENCIES, np.full_like(FREQUENCIES, 10e-9))
    density = 10e-9 * np.sqrt(1 + 8e3 / FREQUENCIES)
    density[5] = -1.0
    with pytest.raises(measure.MeasurementError):
        blocks.noise_corner(FREQUENCIES, density)


def phases(first_gap, second_gap, vdd=3.3):
    """P1 falls at 20 ns and P2 rises first_gap later; P2 falls at 220 ns and P1 rises
    second_gap later. 1 ns edges."""
    times = np.linspace(0, 300e-9, 30001)

    def ramp(start, rising):
        level = np.clip((times - start) / 1e-9, 0, 1)
        return level if rising else 1 - level

    p1 = vdd * np.minimum(ramp(19.5e-9, False) + ramp(219.5e-9 + second_gap, True), 1)
    p2 = vdd * ramp(19.5e-9 + first_gap, True) * ramp(219.5e-9, False)
    return times, p1, p2


@pytest.mark.parametrize("first, second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_phase_gaps_in_both_orders(first, second):
    times, p1, p2 = phases(first, second)
    gaps = blocks.phase_gaps(times, p1, p2, 1.65, 10e-9)
    assert gaps == pytest.approx((first, second), abs=1e-12)


def test_phase_gaps_without_the_second_edge_fail():
    times, p1, p2 = phases(3e-9, 5e-9)
    with pytest.raises(measure.MeasurementError):
        blocks.phase_gaps(times[times < 200e-9], p1[times < 200e-9], p2[times < 200e-9], 1.65, 10e-9)


def test_pushed_charge_sign_and_leakage():
    times = np.linspace(0, 100e-9, 100001)
    leakage = 2e-9
    # 1.5 fC leaves the macro through each leg within 2 ns of 30 ns
    pulse = np.where((times > 30e-9) & (times < 32e-9), -1.5e-15 / 2e-9, 0.0)
    legs = [pulse + leakage, pulse + leakage]
    held = [np.full_like(times, leakage)] * 2
    charge = blocks.pushed_charge(times, legs, held, 25e-9, 40e-9)
    assert charge == pytest.approx(1.5e-15, rel=1e-3)
    assert blocks.pushed_charge(times, [-pulse, -pulse], [0 * pulse] * 2, 25e-9, 40e-9) == pytest.approx(-1.5e-15, rel=1e-3)


def test_pushed_charge_window_outside_the_run_fails():
    times = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        blocks.pushed_charge(times, [times * 0], [times * 0], 90e-9, 120e-9)


def held_response(points=921, mn=-0.5):
    frequencies = np.geomspace(blocks.SWEEP_START, blocks.SWEEP_STOP, points)
    vectors = np.ones((len(blocks.RESPONSE_NODES), points), dtype=complex)
    vectors[blocks.RESPONSE_NODES.index("xdut.xcore.mn")] = mn
    vectors[blocks.RESPONSE_NODES.index("xdut.s2b")] = -1
    return frequencies, vectors


def test_response_in_phase_one_passes():
    blocks.check_response(*held_response())


@pytest.mark.parametrize("points, mn", [(921, 0.5), (400, -0.5), (921, math.nan)])
def test_response_off_phase_short_or_not_finite_fails(points, mn):
    with pytest.raises(spice.SimulationError):
        blocks.check_response(*held_response(points, mn))


def test_response_file_garbled_fails(tmp_path):
    frequencies, vectors = held_response()
    lines = []
    for i, frequency in enumerate(frequencies):
        lines.append(" ".join(f"{frequency:.10e} {v.real:.10e} {v.imag:.10e}" for v in vectors[:, i]))
    path = tmp_path / "code00.dat"
    path.write_text("\n".join(lines) + "\n")
    assert len(blocks.read_response(path)[0]) == len(frequencies)
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_response(path)
    with pytest.raises(spice.SimulationError):
        blocks.read_response(tmp_path / "code01.dat")


def test_response_deck_loops_over_every_code(tmp_path):
    body = blocks.response_body(tmp_path)
    assert body.count("alterparam code=") == blocks.CODES
    assert body.count("reset") == blocks.CODES
    assert f"{tmp_path.resolve() / 'code15.dat'} v(xdut.s1)" in body
    assert "ac dec 200 100 4e+06" in body


def test_macro_deck_takes_our_own_header_for_other_passives(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = blocks.macro_deck("t", "tt", ".control\n.endc", {"res": "wcs", "cap": "bcs", "temp": 27.0,
                                                           "vdd": 3.3}, workdir=tmp_path)
    assert "cornerRES.lib res_wcs" in deck and "cornerCAP.lib cap_bcs" in deck
    assert "res_typ" not in deck


def figures():
    return {key: 1.0 + index for index, key in enumerate(blocks.KEYS)}


def test_block_figures_written_and_read(tmp_path):
    blocks.write_figures(tmp_path / "blocks.txt", figures())
    read = spice.figures((tmp_path / "blocks.txt").read_text(), blocks.KEYS)
    assert read == figures()


@pytest.mark.parametrize("key, value", [("charge_fc_125", None), ("dead_time_ns", math.nan)])
def test_block_figures_missing_or_not_finite_fail(tmp_path, key, value):
    values = figures()
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(spice.SimulationError):
        blocks.write_figures(tmp_path / "blocks.txt", values)


def test_temperature_labels():
    assert [blocks.temperature_label(t) for t in blocks.CHARGE_TEMPS] == ["m40", "27", "125"]


VOLTAGES = """\
ac = 0.0000000000e+00
b.xtest.bsig#branch = 0.0000000000e+00
clk = 2.6999999919e+00
n.xdut.xcore.xbias.xmn0.nsg13_hv_nmos#bi = 4.8987070120e-13
xdut.xcore.xmodin.latch1 = 2.6999999137e+00
xdut.xcore.mn = 1.3496e+00
"""


def test_node_voltages_leave_out_branches_and_internal_nodes():
    assert blocks.node_voltages(VOLTAGES) == {"ac": 0.0, "clk": 2.6999999919, "xdut.xcore.xmodin.latch1": 2.6999999137,
                                              "xdut.xcore.mn": 1.3496}
    lines = blocks.nodesets(blocks.node_voltages(VOLTAGES)).splitlines()
    assert lines == [".nodeset v(ac)=0 v(clk)=2.69999999 v(xdut.xcore.xmodin.latch1)=2.69999991 v(xdut.xcore.mn)=1.3496"]


@pytest.mark.parametrize("text", ["", "clk = 2.7x\n", "clk = nan\n", "v#branch = 1\n"])
def test_node_voltages_garbled_or_empty_fail(text):
    with pytest.raises(spice.SimulationError):
        blocks.node_voltages(text)


def test_transient_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nWarning: source stepping failed\n"
                                      "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(spice.SimulationError):
        blocks.check_operating_point(tmp_path)
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    blocks.check_operating_point(tmp_path)


def test_dead_second_stage_fails():
    frequencies, vectors = held_response()
    vectors[blocks.RESPONSE_NODES.index("xdut.s1")] = -0.5
    vectors[blocks.RESPONSE_NODES.index("xdut.s2")] = -0.5
    vectors[blocks.RESPONSE_NODES.index("xdut.s2b")] = 0.5
    blocks.check_response(frequencies, vectors)
    vectors[blocks.RESPONSE_NODES.index("xdut.s2")] = 0.0
    with pytest.raises(spice.SimulationError):
        blocks.check_response(frequencies, vectors)


def test_responses_left_missing_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    def run(deck, workdir):
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
        (workdir / "voltages.txt").write_text(VOLTAGES)
        return workdir

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        blocks.responses("tt", tmp_path / "corner", "corner", {})
