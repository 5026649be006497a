import pytest

from talmox import supply


def test_shift_known_answer():
    # +70 uV at 2.7 V and -50 uV at 3.6 V, input-referred, gain 100 at both
    assert supply.shift((7e-3, 100.0), (-5e-3, 100.0)) == pytest.approx(120e-6)


def test_shift_is_a_magnitude_in_both_orders():
    assert supply.shift((-5e-3, 100.0), (7e-3, 100.0)) == pytest.approx(120e-6)
    assert supply.shift((7e-3, 100.0), (-5e-3, 100.0)) == pytest.approx(120e-6)


def test_each_supply_uses_its_own_gain():
    assert supply.shift((1e-3, 50.0), (1e-3, 100.0)) == pytest.approx(10e-6)


@pytest.mark.parametrize("gain", [0.0, -100.0, float("nan")])
def test_bad_gain_fails(gain):
    with pytest.raises(ValueError):
        supply.shift((1e-3, gain), (1e-3, 100.0))
