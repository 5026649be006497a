import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import fingers  # noqa: E402

EXTRACTED = """\
* cell, extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=9u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 A B G VSS rppd l=10u w=1u b=0
C0 A B 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_become_one_device_with_summed_sizes():
    text, before, after = fingers.merge(EXTRACTED)
    assert (before, after) == (3, 2)
    merged = devices(text)["X0"]
    assert merged[1:6] == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    sizes = dict(item.split("=") for item in merged[6:])
    assert float(sizes["w"]) == pytest.approx(4e-6)
    assert sizes["ng"] == "2"
    # X1 runs the other way round, so its source junction joins X0's drain side
    assert float(sizes["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(sizes["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(sizes["pd"]) == pytest.approx(4e-6 + 9e-6)


def test_other_lengths_and_other_lines_pass_through():
    text, _, _ = fingers.merge(EXTRACTED)
    found = devices(text)
    assert "X1" not in found
    assert found["X2"][-2] == "l=1u" or "l=1u" in found["X2"]
    assert "X3 A B G VSS rppd l=10u w=1u b=0" in text
    assert "C0 A B 1e-15" in text


def test_garbled_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(EXTRACTED.replace("w=2u l=0.5u pre_layout=0\nX1", "w=2x l=0.5u pre_layout=0\nX1"))
    with pytest.raises(fingers.NetlistError):
        fingers.merge(EXTRACTED.replace("ad=1p pd=4u as=2p ps=6u w=2u l=1u", "ad=1p pd=4u as=2p w=2u l=1u"))


def test_missing_or_empty_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\n.ends cell\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
