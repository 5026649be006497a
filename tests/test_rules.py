import math
import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import rules  # noqa: E402

METAL1 = rules.METALS["Metal1"]
METAL2 = rules.METALS["Metal2"]
TOPMETAL2 = rules.METALS["TopMetal2"]


def write(tmp_path, shapes, name="case"):
    """shapes: (layer, x0, y0, x1, y1) rectangles in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (layer, datatype), *box in shapes:
        x0, y0, x1, y1 = box
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def two_lines(layer, wide, narrow, space, run, y=0.0):
    return [(layer, 0, y, run, y + wide), (layer, 0, y + wide + space, run, y + wide + space + narrow)]


def result(tmp_path, shapes, rule):
    return rules.margins(write(tmp_path, shapes))[1][rule]


# wide-metal spacing

def test_metal1_just_passing_and_just_failing(tmp_path):
    assert result(tmp_path, two_lines(METAL1, 0.5, 0.2, 0.22, 2.0), "M1.e") == pytest.approx(0.0, abs=1e-6)
    assert result(tmp_path, two_lines(METAL1, 0.5, 0.2, 0.21, 2.0), "M1.e") == pytest.approx(-0.01, abs=1e-6)


def test_metal1_rule_needs_a_wide_line_and_a_long_run(tmp_path):
    assert result(tmp_path, two_lines(METAL1, 0.3, 0.2, 0.2, 2.0), "M1.e") is None
    assert result(tmp_path, two_lines(METAL1, 0.5, 0.2, 0.2, 0.9), "M1.e") is None


def test_upper_metal_just_passing_and_just_failing(tmp_path):
    assert result(tmp_path, two_lines(METAL2, 0.4, 0.2, 0.24, 2.0), "Mn.e") == pytest.approx(0.0, abs=1e-6)
    assert result(tmp_path, two_lines(METAL2, 0.4, 0.2, 0.23, 2.0), "Mn.e") == pytest.approx(-0.01, abs=1e-6)
    assert result(tmp_path, two_lines(METAL2, 0.39, 0.2, 0.2, 2.0), "Mn.e") is None


def test_very_wide_lines_need_0u6(tmp_path):
    shapes = two_lines(METAL1, 11.0, 0.5, 0.59, 11.0)
    assert result(tmp_path, shapes, "M1.f") == pytest.approx(-0.01, abs=1e-6)
    assert result(tmp_path, shapes, "M1.e") == pytest.approx(0.37, abs=1e-6)
    assert result(tmp_path, two_lines(METAL1, 11.0, 0.5, 0.6, 11.0), "M1.f") == pytest.approx(0.0, abs=1e-6)


def test_topmetal2(tmp_path):
    assert result(tmp_path, two_lines(TOPMETAL2, 6.0, 2.0, 5.0, 60.0), "TM2.bR") == pytest.approx(0.0, abs=1e-6)
    assert result(tmp_path, two_lines(TOPMETAL2, 6.0, 2.0, 4.9, 60.0), "TM2.bR") == pytest.approx(-0.1, abs=1e-6)
    assert result(tmp_path, two_lines(TOPMETAL2, 6.0, 2.0, 4.0, 40.0), "TM2.bR") is None


@pytest.mark.parametrize("spaces", [(0.25, 0.23), (0.23, 0.25)])
def test_worse_of_two_pairs_in_either_order(tmp_path, spaces):
    shapes = two_lines(METAL1, 0.5, 0.2, spaces[0], 2.0) + two_lines(METAL1, 0.5, 0.2, spaces[1], 2.0, y=10.0)
    assert result(tmp_path, shapes, "M1.e") == pytest.approx(0.01, abs=1e-6)


# LU.b

def strip(length, ties, y=0.0):
    """An N+ strip 1 um wide from x = 1 to 1 + length, with 1 um substrate ties at the given ends."""
    shapes = [(rules.ACTIV, 1, y, 1 + length, y + 1)]
    if "left" in ties:
        shapes += [(rules.ACTIV, 0, y, 1, y + 1), (rules.PSD, 0, y, 1, y + 1)]
    if "right" in ties:
        shapes += [(rules.ACTIV, 1 + length, y, 2 + length, y + 1), (rules.PSD, 1 + length, y, 2 + length, y + 1)]
    return shapes


def test_strip_tied_at_one_end_fails_at_its_far_end(tmp_path):
    assert result(tmp_path, strip(30, ["left"]), "lu_b") == pytest.approx(-10.0, abs=0.02)


def test_strip_tied_at_both_ends_passes(tmp_path):
    assert result(tmp_path, strip(30, ["left", "right"]), "lu_b") == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("lengths", [(10, 30), (30, 10)])
def test_worse_of_two_strips_in_either_order(tmp_path, lengths):
    shapes = strip(lengths[0], ["left"]) + strip(lengths[1], ["left"], y=100.0)
    assert result(tmp_path, shapes, "lu_b") == pytest.approx(-10.0, abs=0.02)


def test_n_plus_inside_an_n_well_is_not_counted(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 30, 1), (rules.NWELL, -1, -1, 31, 2)]
    assert result(tmp_path, shapes, "lu_b") is None


def test_n_plus_without_any_tie_fails(tmp_path):
    path = write(tmp_path, strip(5, []))
    assert rules.margins(path)[1]["lu_b"] == -math.inf
    assert rules.main([str(path)]) == 1


# inputs

def test_main_passes_a_clean_case_and_fails_a_short_space(tmp_path, capsys):
    clean = write(tmp_path, strip(30, ["left", "right"]) + two_lines(METAL1, 0.5, 0.2, 0.3, 2.0, y=10), "clean")
    short = write(tmp_path, two_lines(METAL1, 0.5, 0.2, 0.2, 2.0) + strip(5, ["left"], y=10), "short")
    assert rules.main([str(clean)]) == 0
    assert "clean.m1_e_margin_um = 0.080" in capsys.readouterr().out
    assert rules.main([str(short)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.margins(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 10)
    with pytest.raises(rules.RuleError):
        rules.margins(path)
    assert rules.main([str(path)]) == 1
