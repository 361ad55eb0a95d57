import math

import pytest

from rodmin.picker import least, winner


@pytest.mark.parametrize("currents, expected", [
    ([1e-6, 1.1e-6], [0]),
    ([1.1e-6, 1e-6], [1]),
    ([20e-6, 18e-6, 19.8e-6], [1]),
])
def test_unequal_inputs_in_both_orders(currents, expected):
    assert least(currents) == expected
    assert winner(currents) == expected[0]


@pytest.mark.parametrize("currents", [[1e-6, 1.001e-6], [1.001e-6, 1e-6]])
def test_split_of_a_tenth_of_a_percent_ties(currents):
    assert least(currents) == [0, 1]
    with pytest.raises(ValueError, match="tie"):
        winner(currents)


def test_split_just_past_the_tie_picks_one():
    assert least([1e-6, 1.0011e-6]) == [0]
    assert least([1.0011e-6, 1e-6]) == [1]


def test_exact_tie_names_both():
    assert least([5e-6, 2e-6, 2e-6, 7e-6]) == [1, 2]


@pytest.mark.parametrize("currents", [[], [1e-6, None], [1e-6, "1u"], [1e-6, math.nan], [1e-6, -2e-6], [0.0, 1e-6],
                                      [1e-6, math.inf], [True, 1e-6]])
def test_missing_or_garbled_input_fails(currents):
    with pytest.raises(ValueError):
        least(currents)
