import pytest

from talmox import spice


def test_crossing_corner_is_named_locally():
    corner = spice.corners()["fast_hot_high_rc"]
    assert (corner["process"], corner["res"], corner["cap"], corner["temp"], corner["vdd"]) == \
        ("ff", "wcs", "wcs", 125, 2.7)
    assert "tt" in spice.corners() and "slow_cold" in spice.corners()


def test_corner_named_twice_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    limits = tmp_path / "signoff" / "talmox.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    (tmp_path / "signoff" / "crossings.toml").write_text(limits.read_text())
    monkeypatch.setattr(spice, "LIMITS", limits)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.corners()
