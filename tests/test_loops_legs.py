import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import loops_legs  # noqa: E402


def margins(stage1, stage2=70.0, inverter=75.0):
    return {"stage1": stage1, "stage2": stage2, "inverter": inverter}


def test_range_ends_at_the_first_leg_that_misses():
    table = {("tt", 5e3): margins(64.0), ("hot", 5e3): margins(58.0),
             ("tt", 10e3): margins(60.0), ("hot", 10e3): margins(51.0),
             ("tt", 20e3): margins(55.0), ("hot", 20e3): margins(49.9),
             ("tt", 25e3): margins(53.0), ("hot", 25e3): margins(50.5)}
    assert loops_legs.holding_range(table) == 10e3


def test_any_loop_can_be_the_one_that_misses():
    table = {("tt", 5e3): margins(64.0), ("tt", 10e3): margins(60.0, inverter=48.0)}
    assert loops_legs.holding_range(table) == 5e3
    table = {("tt", 5e3): margins(64.0, stage2=48.0), ("tt", 10e3): margins(60.0)}
    assert loops_legs.holding_range(table) is None


@pytest.mark.parametrize("first, second", [(52.0, 47.0), (47.0, 52.0)])
def test_worst_corner_decides_in_either_order(first, second):
    table = {("a", 5e3): margins(first), ("b", 5e3): margins(second)}
    assert loops_legs.holding_range(table) is None
    assert loops_legs.least(margins(first, stage2=second)) == ("stage1" if first < second else "stage2",
                                                                min(first, second))


def test_leg_missing_at_a_corner_fails():
    table = {("tt", 5e3): margins(64.0), ("hot", 5e3): margins(58.0), ("tt", 10e3): margins(60.0)}
    with pytest.raises(loops_legs.SweepError):
        loops_legs.holding_range(table)


def test_empty_sweep_fails():
    with pytest.raises(loops_legs.SweepError):
        loops_legs.holding_range({})
    with pytest.raises(loops_legs.SweepError):
        loops_legs.least({})
