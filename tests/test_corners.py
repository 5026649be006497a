import pytest

from talmox import spice


def test_crossing_corner_is_named_locally():
    corner = spice.corners()["fast_hot_high_rc"]
    assert (corner["process"], corner["res"], corner["cap"], corner["temp"], corner["vdd"]) == \
        ("ff", "wcs", "wcs", 125, 2.7)
    assert "tt" in spice.corners() and "slow_cold" in spice.corners()


def test_variant_crossing_corner_is_named_locally():
    corner = spice.corners()["slow_hot_low_rc"]
    assert (corner["process"], corner["res"], corner["cap"], corner["temp"], corner["vdd"]) == \
        ("ss", "bcs", "bcs", 125, 2.7)


def write_corners(root, limits, crossings, variant):
    (root / "signoff").mkdir()
    for name, text in (("talmox.limits.toml", limits), ("crossings.toml", crossings),
                       ("crossings_mfb.toml", variant)):
        (root / "signoff" / name).write_text(text)
    return root / "signoff" / "talmox.limits.toml"


TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
HOT = '[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 2.7\ntemp = 125\n'


def test_corner_named_twice_with_other_entries_fails(tmp_path, monkeypatch):
    limits = write_corners(tmp_path, TT, HOT, HOT.replace("2.7", "3.6"))
    monkeypatch.setattr(spice, "LIMITS", limits)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.corners()


def test_corner_named_twice_alike_is_one_corner(tmp_path, monkeypatch):
    limits = write_corners(tmp_path, TT, HOT, HOT)
    monkeypatch.setattr(spice, "LIMITS", limits)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert sorted(spice.corners()) == ["hot", "tt"]
