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
