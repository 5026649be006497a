import pytest

from talmox import spice


def included(text):
    return [line.split("/")[-1] for line in text.splitlines()]


def test_schematics_of_every_block_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert included(spice.netlist()) == [f"{name}.spice" for name in spice.LEAVES + spice.PARENTS]


def test_schematics_only_for_leaves_that_signoff_leaves_out(monkeypatch, tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text("* extracted\n.SUBCKT modin INP INN\n.ends\n  .subckt ota1 PLUS MINUS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    files = included(spice.netlist())
    assert files[0] == "cells.spice"
    assert "modin.spice" not in files and "ota1.spice" not in files
    assert files[1:] == [f"{name}.spice" for name in spice.LEAVES[2:] + spice.PARENTS]


def test_missing_signoff_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(spice.SimulationError):
        spice.netlist()


def test_definition_from_the_netlist_that_signoff_gives(monkeypatch, tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text("* extracted\n.subckt ota1 PLUS MINUS\nX0 a b c d sg13_hv_pmos\n.ends\n"
                     ".SUBCKT stage1_mfb_network MP MN\n* note\nX0 MP X VSS rppd\n+ w=1u l=2u\nC0 X VSS 1f\n"
                     ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert spice.definition("stage1_mfb_network") == ["X0 MP X VSS rppd  w=1u l=2u", "C0 X VSS 1f"]


def test_definition_falls_back_to_the_schematic(monkeypatch, tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt ota1 PLUS MINUS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    lines = spice.definition("bias")
    assert [line.split()[:3] for line in lines if line.startswith("XCV")] == [["XCV1", "VCM", "VSS"],
                                                                             ["XCV2", "VCM", "VDD"]]


def test_definition_of_no_such_cell_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.definition("nosuchcell")
