import math

import pytest

from talmox import trim


def unimodal(peak, left_higher):
    def gain(code):
        distance = abs(code - peak)
        value = 40.0 - 3.0 * distance
        if code == peak - 1:
            value += 1.0 if left_higher else 0.0
        if code == peak + 1:
            value += 0.0 if left_higher else 1.0
        return value
    return gain


@pytest.mark.parametrize("peak", range(16))
@pytest.mark.parametrize("left_higher", [True, False])
def test_every_peak_within_budget(peak, left_higher):
    calls = []

    def evaluate(code):
        calls.append(code)
        return unimodal(peak, left_higher)(code)

    code, values = trim.fibonacci_search(evaluate)
    assert code == peak
    assert len(calls) <= 8
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("values", [
    [1, 2, 3, 5, 9, 8.9, 4, 2, 1, 0, 0, 0, 0, 0, 0, 0],
    [1, 2, 3, 5, 8.9, 9, 4, 2, 1, 0, 0, 0, 0, 0, 0, 0],
])
def test_close_neighbours_in_both_orders(values):
    code, _ = trim.fibonacci_search(lambda c: values[c])
    assert code == values.index(max(values))


def test_failed_evaluation_fails_the_search():
    with pytest.raises(trim.TrimError):
        trim.fibonacci_search(lambda c: math.nan)
    with pytest.raises(trim.TrimError):
        trim.fibonacci_search(lambda c: None)


def test_budget_is_enforced():
    with pytest.raises(trim.TrimError):
        trim.fibonacci_search(lambda c: -abs(c - 5), budget=3)


def test_tester_deck_states_its_conditions(tmp_path):
    deck = trim.tester_deck(11, "tt", tmp_path)
    assert ".temp 27.0" in deck
    assert ".param vdd=3.3" in deck
    assert " code=11 " in deck
    assert " vdc=0.001 " in deck
    assert " leg=5000.0 " in deck
