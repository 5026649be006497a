import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import results_table  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "results"


def rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in text.splitlines()[2:]}


def test_figures_go_to_their_corners():
    table = rows(results_table.table(CASES, pending=CASES / "pending"))
    assert table["gain_1k"][3:6] == ["39.98", "39.35", "39.48"]
    assert table["supply_current"][3:6] == ["65.89", "", ""]
    assert table["noise"][6].startswith("missed on the schematic; pending: missed at fast_hot")
    assert table["offset"][3] == "-0.1061 to 0.1065 (3sigma of 30 samples)"
    assert table["model_gain"][3] == "not measured"


def test_samples_show_their_range(tmp_path):
    (tmp_path / "table.md").write_text((CASES / "table.md").read_text())
    lines = [line for line in (CASES / "values.csv").read_text().splitlines() if not line.startswith("offset,")]
    lines += ["offset,tt sample 1,12.5,uV,schematic", "offset,tt sample 2,-3.0,uV,schematic"]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    table = rows(results_table.table(tmp_path, pending=CASES / "pending"))
    assert table["offset"][3] == "-3 to 12.5 (2 samples)"


def test_statistic_keeps_its_label(tmp_path):
    (tmp_path / "table.md").write_text((CASES / "table.md").read_text())
    lines = [line for line in (CASES / "values.csv").read_text().splitlines() if not line.startswith("offset,")]
    lines += ['offset,"tt, 3sigma of 30 samples",0.1065,uV,schematic',
              'offset,"tt, 3sigma of 30 samples",-0.1061,uV,schematic']
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    table = rows(results_table.table(tmp_path, pending=CASES / "pending"))
    assert table["offset"][3] == "-0.1061 to 0.1065 (3sigma of 30 samples)"


@pytest.mark.parametrize("name, content", [
    ("values.csv", "row,where,value\ngain_1k,tt,forty\n"),
    ("values.csv", "nothing here\n"),
    ("table.md", "| Row | Limit |\n"),
])
def test_garbled_input_fails(tmp_path, name, content):
    for other in ("values.csv", "table.md"):
        (tmp_path / other).write_text((CASES / other).read_text())
    (tmp_path / name).write_text(content)
    with pytest.raises((results_table.TableError, KeyError)):
        results_table.table(tmp_path, pending=CASES / "pending")


def test_missing_row_fails(tmp_path):
    (tmp_path / "values.csv").write_text((CASES / "values.csv").read_text())
    text = "\n".join(line for line in (CASES / "table.md").read_text().splitlines()
                     if "phase margin of the unity-gain" not in line)
    (tmp_path / "table.md").write_text(text + "\n")
    with pytest.raises(results_table.TableError, match="pm_inverter"):
        results_table.table(tmp_path, pending=CASES / "pending")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        results_table.table(tmp_path / "absent", pending=CASES / "pending")


def test_rows_and_corners_come_from_included_files_too(tmp_path):
    config = tmp_path / "own.toml"
    config.write_text('include = ["signoff/talmox.limits.toml"]\n[[corner]]\nname = "own"\n'
                      '[[spec]]\nname = "own_row"\nfigure = "chain.x"\nmax = 1.0\n')
    corners, specs = results_table.definition(config)
    assert [corner["name"] for corner in corners] == ["own", "tt", "slow_cold", "fast_hot"]
    assert specs[0]["name"] == "own_row" and "gain_1k" in [spec["name"] for spec in specs]
