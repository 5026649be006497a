"""Facts about the kit that the noise figures rely on."""

import math

from talmox import spice


def test_rppd_makes_thermal_noise(tmp_path):
    deck = (spice.ROOT / "tests" / "cases" / "rppd_noise.sp").read_text()
    deck = deck.replace("__MODELS__", str(spice.models_dir() / "models"))
    run = spice.run(deck, tmp_path)
    values = spice.figures((run / "run.log").read_text(), ["density", "resistance"])
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * values["resistance"])
    assert 10e3 < values["resistance"] < 16e3
    assert abs(values["density"] / expected - 1) < 0.1
