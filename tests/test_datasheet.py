import math
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
import results_table  # noqa: E402
from talmox import bench, measure, spice  # noqa: E402

CHOP = datasheet.CHOP


def chain_output(dc, tones, stop=1.3e-3, points=200001):
    times = np.linspace(0, stop, points)
    # chop ripple that whole periods must cancel
    values = dc + 0.02 * np.where(np.sin(2 * math.pi * CHOP * times) >= 0, 1.0, -1.0)
    for frequency, amplitude in tones.items():
        values = values + amplitude * np.sin(2 * math.pi * frequency * times + 0.3)
    return times, values


# ---- tone gains

def test_tone_gains_known_answer():
    times, output = chain_output(0.1, {1e3: 0.05, 2e3: 0.04})
    gains = datasheet.tone_gains(times, output, 1e-3, {1e3: 0.5e-3, 2e3: 0.5e-3}, 200e-6, 1e-3)
    assert gains[0.0] == pytest.approx(100.0, rel=2e-3)
    assert gains[1e3] == pytest.approx(100.0, rel=2e-3)
    assert gains[2e3] == pytest.approx(80.0, rel=2e-3)


def test_tone_gains_short_window_reads_one_cycle():
    times, output = chain_output(0.1, {5e3: 0.03, 10e3: 0.06}, stop=0.5e-3)
    gains = datasheet.tone_gains(times, output, 1e-3, {5e3: 0.5e-3, 10e3: 0.5e-3}, 200e-6, 0.2e-3)
    assert gains[5e3] == pytest.approx(60.0, rel=5e-3)
    assert gains[10e3] == pytest.approx(120.0, rel=5e-3)


def test_tone_gains_negative_dc_fails():
    times, output = chain_output(-0.1, {1e3: 0.05})
    with pytest.raises(measure.MeasurementError, match="not positive"):
        datasheet.tone_gains(times, output, 1e-3, {1e3: 0.5e-3}, 200e-6, 1e-3)


def test_tone_gains_garbled_waveform_fails():
    times, output = chain_output(0.1, {1e3: 0.05})
    output[5000] = math.nan
    with pytest.raises(measure.MeasurementError):
        datasheet.tone_gains(times, output, 1e-3, {1e3: 0.5e-3}, 200e-6, 1e-3)


def test_tone_gains_window_past_the_run_fails():
    times, output = chain_output(0.1, {1e3: 0.05}, stop=0.8e-3)
    with pytest.raises(measure.MeasurementError):
        datasheet.tone_gains(times, output, 1e-3, {1e3: 0.5e-3}, 200e-6, 1e-3)


# ---- noise

def flat_spectrum(density):
    frequencies = np.geomspace(100.0, 4e6, 800)
    return frequencies, np.full_like(frequencies, density)


def test_input_noise_known_answer():
    frequencies, density = flat_spectrum(4e-6)
    folded, fundamental, mean, fundamental_mean = datasheet.input_noise(frequencies, density, 100.0)
    weights = sum(2 * (2 / (k * math.pi)) ** 2 for k in range(1, 16, 2))
    assert mean == pytest.approx(4e-8 * math.sqrt(weights), rel=1e-3)
    assert fundamental_mean == pytest.approx(4e-8 * math.sqrt(8 / math.pi ** 2), rel=1e-3)
    assert np.allclose(folded, 4e-8 * math.sqrt(weights), rtol=1e-3)
    assert np.allclose(fundamental, 4e-8 * math.sqrt(8 / math.pi ** 2), rtol=1e-3)


@pytest.mark.parametrize("gain", [0.0, -100.0, math.nan])
def test_input_noise_bad_gain_fails(gain):
    frequencies, density = flat_spectrum(4e-6)
    with pytest.raises(measure.MeasurementError):
        datasheet.input_noise(frequencies, density, gain)


def test_input_noise_short_spectrum_fails():
    frequencies = np.geomspace(100.0, 1e6, 400)
    with pytest.raises(measure.MeasurementError):
        datasheet.input_noise(frequencies, np.full_like(frequencies, 4e-6), 100.0)


def test_shares_add_as_powers_in_their_groups():
    group_of = datasheet.noise_groups()
    shares = {"n.xdut.xcore.xstage1.xota.xm1a.nsg13_hv_pmos": 3e-9,
              "n.xdut.xcore.xstage1.xota.xm1b.nsg13_hv_pmos": 4e-9,
              "r.xtest.rlegp": 2e-9}
    grouped = datasheet.grouped_shares(shares, group_of)
    assert grouped["ota1"] == pytest.approx(5e-9)
    assert grouped["bridge"] == pytest.approx(2e-9)


@pytest.mark.parametrize("shares", [{}, {"r.xtest.rlegp": math.nan}, {"r.xtest.rlegp": -1e-9}])
def test_bad_shares_fail(shares):
    with pytest.raises(measure.MeasurementError):
        datasheet.grouped_shares(shares, datasheet.noise_groups())


# ---- supply rejection

def test_rejection_known_answer():
    # 10 mV of ripple giving 1 uV at the output with a gain of 100: 0.01 uV at the input
    assert datasheet.rejection(10e-3, 1e-6, 100.0) == pytest.approx(120.0)
    assert datasheet.rejection(10e-3, 2e-6, 100.0) == pytest.approx(120.0 - 6.0206, abs=1e-3)


@pytest.mark.parametrize("change, output, gain", [(10e-3, 1e-6, 0.0), (10e-3, 0.0, 100.0),
                                                  (-10e-3, 1e-6, 100.0), (10e-3, math.nan, 100.0)])
def test_rejection_bad_input_fails(change, output, gain):
    with pytest.raises(measure.MeasurementError):
        datasheet.rejection(change, output, gain)


def test_ripple_goes_in_series_with_the_supply():
    deck = "title\nVDD VDD 0 {vdd}\nXDUT VDD 0 talmox\n.end\n"
    lines = datasheet.with_ripple(deck, 0.01, [212e3, 4e3]).splitlines()
    assert "VDD VDDS0 0 {vdd}" in lines
    assert "VRIPPLE1 VDDS1 VDDS0 sin(0 0.01 212000.0)" in lines
    assert "VRIPPLE2 VDD VDDS1 sin(0 0.01 4000.0)" in lines
    assert "VDD VDD 0 {vdd}" not in lines


@pytest.mark.parametrize("deck", ["title\nXDUT VDD 0 talmox\n.end\n",
                                  "title\nVDD VDD 0 {vdd}\nVDD VDD 0 {vdd}\n.end\n"])
def test_ripple_needs_one_supply_source(deck):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.with_ripple(deck, 0.01, [212e3])


# ---- offset samples

def test_offset_statistics_known_answer():
    mean, sigma = datasheet.offset_statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("samples", [[1.0], [1.0, math.nan], []])
def test_offset_statistics_bad_input_fails(samples):
    with pytest.raises(measure.MeasurementError):
        datasheet.offset_statistics(samples)


def write_samples(folder, values):
    for number, value in values.items():
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"offset_code = 7\noffset_gain = 100.1\noffset_uv = {value}\n")


def test_offsets_read_in_sample_order(tmp_path):
    write_samples(tmp_path, {2: "-0.2", 10: "0.5", 1: "0.1"})
    assert datasheet.read_offsets(tmp_path) == [0.1, -0.2, 0.5]


@pytest.mark.parametrize("value", ["", "abc", "nan"])
def test_garbled_offset_fails(tmp_path, value):
    write_samples(tmp_path, {1: "0.1", 2: value})
    with pytest.raises(spice.SimulationError):
        datasheet.read_offsets(tmp_path)


def test_sample_without_its_log_fails(tmp_path):
    write_samples(tmp_path, {1: "0.1"})
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(OSError):
        datasheet.read_offsets(tmp_path)


def test_no_offset_samples_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_offsets(tmp_path)


# ---- table of characteristics

TALMOX = {
    "gain_1k": {"tt": 40.2, "slow_cold": 39.6, "fast_hot": 40.7},
    "noise": {"tt": 39.35, "slow_cold": 34.88, "fast_hot": 46.85},
    "supply_current": {"tt": 66.1},
}
CROSSINGS = {"gain_1k": {"fast_hot_high_rc": 38.6, "slow_cold_low_rc": 41.5}}


def write_run(folder, rows, extracted=("modin", "ota1"), extra="", left_out=()):
    lines = ["row,where,value,unit,netlist"]
    for row, values in rows.items():
        lines += [f"{row},{corner},{value},x,schematic" for corner, value in values.items()]
    (folder / "values.csv").parent.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("\n".join(lines) + "\n" + extra)
    _, specs = results_table.definition(datasheet.ROOT / "signoff" / f"{folder.name}.toml")
    status = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    status += [f"| {spec['about']} | x | 1 | x | tt | 1 | 1 | met |" for spec in specs if spec["name"] not in left_out]
    (folder / "table.md").write_text("\n".join(status) + "\n")
    for bench in ("chain", "noise", "idd", "offset", "loops", "supply", "model"):
        run = folder / bench / "tt"
        run.mkdir(parents=True, exist_ok=True)
        text = f"* The cells of bench {bench}\n"
        text += "".join(f"* {block}, extracted by the project\n* {block}\n" for block in extracted)
        (run / "cells.spice").write_text(text + "* bias\n")


def table(tmp_path, talmox=TALMOX, crossings=CROSSINGS, **options):
    write_run(tmp_path / "talmox", talmox, **options)
    write_run(tmp_path / "crossings", crossings)
    rows = datasheet.characteristics({"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"})
    return {row.name: row for row in rows}


def test_least_and_greatest_over_every_configuration(tmp_path):
    rows = table(tmp_path)
    gain = rows["gain_1k"]
    assert (gain.least, gain.typical, gain.greatest) == ("38.6 (fast_hot_high_rc)", "40.2",
                                                         "41.5 (slow_cold_low_rc)")
    assert (rows["noise"].least, rows["noise"].greatest) == ("34.88 (slow_cold)", "46.85 (fast_hot)")
    assert rows["noise"].view == "modin and ota1 extracted, estimate from .noise with folding"
    assert rows["gain_1k"].limit == "at least 38, at most 42"


def test_worst_follows_the_values_in_both_orders(tmp_path):
    swapped = {"gain_1k": {"fast_hot_high_rc": 41.5, "slow_cold_low_rc": 38.6}}
    gain = table(tmp_path, crossings=swapped)["gain_1k"]
    assert (gain.least, gain.greatest) == ("38.6 (slow_cold_low_rc)", "41.5 (fast_hot_high_rc)")


def test_single_corner_row_has_typical_only(tmp_path):
    current = table(tmp_path)["supply_current"]
    assert (current.least, current.typical, current.greatest) == ("", "66.1", "")


def test_three_sigma_row_gives_bounds_and_mean(tmp_path):
    extra = 'offset,"tt, 3sigma of 30 samples",0.19,uV,schematic\noffset,"tt, 3sigma of 30 samples",-0.31,uV,schematic\n'
    offset = table(tmp_path, extra=extra)["offset"]
    assert (offset.least, offset.typical, offset.greatest) == ("-0.31", "-0.06", "0.19")


def test_rows_without_figures_say_so(tmp_path):
    rows = table(tmp_path)
    assert rows["model_gain"].view == "model, not measured"
    assert rows["pm_stage2"].view == "not measured"
    assert rows["model_gain"].typical == ""


def test_model_figure_says_model(tmp_path):
    rows = table(tmp_path, talmox=dict(TALMOX, model_gain={"tt": 0.2, "slow_cold": 0.3, "fast_hot": 0.1}))
    assert rows["model_gain"].view == "model, from block runs with modin and ota1 extracted"
    assert (rows["model_gain"].least, rows["model_gain"].greatest) == ("0.1 (fast_hot)", "0.3 (slow_cold)")


def test_rows_the_run_did_not_have_stay_out(tmp_path):
    rows = table(tmp_path, left_out=("offset_drift",))
    assert "offset_drift" not in rows and "model_gain" in rows


def test_run_without_its_table_fails(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    (tmp_path / "crossings" / "table.md").unlink()
    with pytest.raises(OSError):
        datasheet.characteristics({"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"})


def test_schematic_run_is_named_schematic(tmp_path):
    assert table(tmp_path, extracted=())["noise"].view.startswith("schematic, estimate")


def test_runs_of_two_views_name_both(tmp_path):
    assert table(tmp_path, extracted=())["gain_1k"].view == "schematic, modin and ota1 extracted"


def test_missing_netlist_of_a_run_fails(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    (tmp_path / "talmox" / "noise" / "tt" / "cells.spice").unlink()
    with pytest.raises(results_table.TableError, match="noise"):
        datasheet.characteristics({"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"})


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        table(tmp_path, extra="gain_1k,tt,forty,dB,schematic\n")


def test_two_values_at_one_corner_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="several values"):
        table(tmp_path, extra="gain_1k,tt,40.9,dB,schematic\n")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.characteristics({"talmox": tmp_path / "absent", "crossings": tmp_path / "absent"})


def test_table_replaces_only_its_section(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    document = tmp_path / "sheet.rst"
    document.write_text(f"Head\n\n{datasheet.START}\nstale figures\n{datasheet.END}\n\nTail\n")
    folders = {"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"}
    datasheet.write_table(" in a test run", folders, document)
    text = document.read_text()
    assert text.startswith("Head\n\n") and text.endswith("\n\nTail\n")
    assert "stale figures" not in text and "in a test run" in " ".join(text.split())
    assert "   * - Gain at 1 kHz\n     - after trim\n     - 38.6 (fast_hot_high_rc)\n     - 40.2\n" in text


def test_table_without_its_section_fails(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    document = tmp_path / "sheet.rst"
    document.write_text("Head\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_table("", {"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"},
                              document)


# ---- the multiple-feedback variant

MFB = {
    "gain_1k": {"tt": 40.5, "slow_cold": 39.9, "fast_hot": 40.1},
    "noise": {"tt": 25.9, "slow_cold": 23.4, "fast_hot": 30.8},
}
MFB_CROSSINGS = {
    "gain_1k": {"slow_hot_low_rc": 38.9, "fast_cold_high_rc": 41.2},
    "noise": {"fast_hot_low_rc": 31.6, "slow_cold_low_rc": 22.7},
}


def variant_folders(tmp_path, own=MFB, crossings=MFB_CROSSINGS, extra=""):
    write_run(tmp_path / "talmox_mfb", own)
    write_run(tmp_path / "crossings_mfb", crossings, extra=extra)
    return {"talmox_mfb": tmp_path / "talmox_mfb", "crossings_mfb": tmp_path / "crossings_mfb"}


def variant_table(tmp_path, **options):
    rows = datasheet.characteristics(variant_folders(tmp_path, **options), "talmox_mfb")
    return {row.name: row for row in rows}


def untrimmed_codes():
    # read from the offset bench itself, which the table must follow
    return datasheet.bench_module("offset").TYPICAL_CODE


def test_variant_least_and_greatest_over_its_crossings(tmp_path):
    rows = variant_table(tmp_path)
    gain, noise = rows["gain_1k"], rows["noise"]
    assert (gain.least, gain.typical, gain.greatest) == ("38.9 (slow_hot_low_rc)", "40.5",
                                                         "41.2 (fast_cold_high_rc)")
    assert (noise.least, noise.typical, noise.greatest) == ("22.7 (slow_cold_low_rc)", "25.9",
                                                            "31.6 (fast_hot_low_rc)")
    assert noise.limit == "at most 40"


def test_variant_worst_follows_the_values_in_both_orders(tmp_path):
    swapped = {"gain_1k": {"slow_hot_low_rc": 41.2, "fast_cold_high_rc": 38.9},
               "noise": {"fast_hot_low_rc": 22.7, "slow_cold_low_rc": 31.6}}
    rows = variant_table(tmp_path, crossings=swapped)
    assert (rows["gain_1k"].least, rows["gain_1k"].greatest) == ("38.9 (fast_cold_high_rc)",
                                                                 "41.2 (slow_hot_low_rc)")
    assert (rows["noise"].least, rows["noise"].greatest) == ("22.7 (fast_hot_low_rc)",
                                                             "31.6 (slow_cold_low_rc)")


def test_sign_off_corner_can_hold_the_worst(tmp_path):
    own = dict(MFB, noise={"tt": 25.9, "slow_cold": 21.0, "fast_hot": 33.0})
    noise = variant_table(tmp_path, own=own)["noise"]
    assert (noise.least, noise.greatest) == ("21 (slow_cold)", "33 (fast_hot)")


def test_offset_conditions_name_the_untrimmed_code(tmp_path):
    codes = untrimmed_codes()
    offset = variant_table(tmp_path)["offset"]
    assert offset.conditions.startswith(f"untrimmed (code {codes['talmox_mfb']}),")
    offset = table(tmp_path / "talmox_run")["offset"]
    assert offset.conditions.startswith(f"untrimmed (code {codes['talmox']}),")


def test_variant_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        variant_table(tmp_path, extra="noise,slow_hot_low_rc,thirty,nV/rtHz,schematic\n")


def test_variant_without_its_crossings_run_fails(tmp_path):
    folders = variant_folders(tmp_path)
    for path in (folders["crossings_mfb"] / "values.csv", folders["crossings_mfb"] / "table.md"):
        path.unlink()
    with pytest.raises(OSError):
        datasheet.characteristics(folders, "talmox_mfb")


def test_variant_without_any_run_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(datasheet.DATASHEET.read_text())
    folders = {"talmox_mfb": tmp_path / "absent", "crossings_mfb": tmp_path / "absent"}
    with pytest.raises(OSError):
        datasheet.write_table("", folders, document, top="talmox_mfb")
    assert document.read_text() == datasheet.DATASHEET.read_text()


def test_variant_refuses_the_sallen_key_runs(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    document = tmp_path / "datasheet.rst"
    document.write_text(datasheet.DATASHEET.read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_table("", {"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"},
                              document, top="talmox_mfb")


def between(text, start, end):
    """The lines from the start marker to the end marker, both included."""
    lines = text.split("\n")
    first, last = lines.index(start), lines.index(end)
    assert first < last
    return "\n".join(lines[first:last + 1])


def test_variant_block_leaves_the_sallen_key_block_alone(tmp_path):
    document = tmp_path / "datasheet.rst"
    original = datasheet.DATASHEET.read_text()
    document.write_text(original)
    datasheet.write_table(" in a test run", variant_folders(tmp_path), document, top="talmox_mfb")
    text = document.read_text()
    own = datasheet.MARKERS["talmox"]
    assert between(text, *own) == between(original, *own)
    variant = between(text, *datasheet.MARKERS["talmox_mfb"])
    stale = between(original, *datasheet.MARKERS["talmox_mfb"])
    assert text.replace(variant, "") == original.replace(stale, "")
    flat = " ".join(variant.split())
    assert "on the talmox_mfb and crossings_mfb configurations in a test run" in flat
    assert "over its six crossings" in flat
    assert "   * - slow_hot_low_rc\n" in variant and "   * - fast_hot_low_rc\n" in variant
    assert "     - 38.9 (slow_hot_low_rc)\n" in variant


def test_sallen_key_block_leaves_the_variant_block_alone(tmp_path):
    write_run(tmp_path / "talmox", TALMOX)
    write_run(tmp_path / "crossings", CROSSINGS)
    document = tmp_path / "datasheet.rst"
    original = datasheet.DATASHEET.read_text()
    document.write_text(original)
    datasheet.write_table("", {"talmox": tmp_path / "talmox", "crossings": tmp_path / "crossings"}, document)
    text = document.read_text()
    variant = datasheet.MARKERS["talmox_mfb"]
    assert between(text, *variant) == between(original, *variant)
    assert "over its four crossings" in " ".join(between(text, *datasheet.MARKERS["talmox"]).split())


@pytest.mark.parametrize("top", ["talmox", "talmox_mfb"])
def test_blocks_in_either_order_are_found(tmp_path, top):
    # the Sallen-Key's end marker is the start of the variant's
    blocks = {name: f"{start}\nstale {name}\n{end}" for name, (start, end) in datasheet.MARKERS.items()}
    content = f"Head\n\n{blocks['talmox_mfb']}\n\nMiddle\n\n{blocks['talmox']}\n\nTail\n"
    replaced = datasheet.replace_block(content, *datasheet.MARKERS[top], "new figures")
    other = "talmox" if top == "talmox_mfb" else "talmox_mfb"
    assert blocks[other] in replaced and f"stale {top}\n" not in replaced
    assert f"{datasheet.MARKERS[top][0]}\n\nnew figures\n\n{datasheet.MARKERS[top][1]}" in replaced


def test_doubled_variant_block_fails():
    start, end = datasheet.MARKERS["talmox_mfb"]
    content = f"{start}\na\n{end}\n{start}\nb\n{end}\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(content, start, end, "new figures")


def test_variant_makes_its_four_plots_only():
    assert datasheet.chosen_parts("talmox_mfb") == ["frequency", "code", "noise", "source", "table"]
    assert datasheet.chosen_parts("talmox") == datasheet.PLOTS + ["table"]
    assert datasheet.chosen_parts("talmox_mfb", ["noise"]) == ["noise"]
    for plot in ("offset", "supply", "record"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.chosen_parts("talmox_mfb", ["code", plot])


def test_variant_pictures_have_their_own_names():
    assert datasheet.picture("noise", "talmox_mfb") == datasheet.DOC / "datasheet_mfb_noise.png"
    assert datasheet.picture("noise", "talmox") == datasheet.DOC / "datasheet_noise.png"


def test_a_worker_selects_its_top_level(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    try:
        bench.select("talmox")
        with pytest.raises(datasheet.DatasheetError, match="unknown task"):
            datasheet.simulate("talmox_mfb", "none", "tt", None, {})
        assert bench.top == "talmox_mfb"
        assert os.environ["SIGNOFF_DIR"] == str(datasheet.BUILD / "talmox_mfb" / "tt")
    finally:
        bench.select("talmox")


def test_view_names_two_cells_and_counts_more():
    assert datasheet.view_text([]) == "schematic"
    assert datasheet.view_text(["modin", "ota1"]) == "modin and ota1 extracted"
    assert datasheet.view_text(["bias", "demod", "lpf", "modin"]) == "4 drawn cells extracted"


def test_drawn_cells_count_only_those_of_the_top_level(tmp_path):
    netlist = tmp_path / "drawn.spice"
    netlist.write_text(".subckt stage1_mfb_network A B\n.ends\n.subckt modin A B\n.ends\n"
                       ".SUBCKT ota1 A B\n.ends\n")
    assert datasheet.drawn_cells(netlist, "talmox") == ["modin", "ota1"]
    assert datasheet.drawn_cells(netlist, "talmox_mfb") == ["modin", "ota1", "stage1_mfb_network"]
    assert datasheet.drawn_cells(None, "talmox") == []
    with pytest.raises(KeyError):
        datasheet.drawn_cells(netlist, "no_such_top")


def test_cells_extracted_by_signoff_and_by_the_project_both_count(tmp_path):
    run = tmp_path / "chain" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench chain\n* modin, extracted by the project\n"
                                     "* lpf, extracted by Magic\n* ota2\n")
    assert datasheet.blocks_extracted(tmp_path, "chain") == ["lpf", "modin"]
