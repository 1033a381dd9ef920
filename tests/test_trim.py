"""Where 4.00 MHz falls in the trim range."""
import math

import pytest

from sylrosc import trim


def test_target_between_codes_both_sides():
    # ln f steps of ln 1.02 a code: 4.00 MHz a quarter step above code 10
    f = {9: 4.0 / 1.02 ** 1.25, 10: 4.0 / 1.02 ** 0.25, 11: 4.0 * 1.02 ** 0.75}
    assert trim.target_position(f, 10) == pytest.approx(10.25)
    # best code above the target: the neighbour across it is the one below
    g = {k: v * 1.02 ** 0.5 for k, v in f.items()}
    assert trim.target_position(g, 10) == pytest.approx(9.75)


def test_target_past_the_range_end():
    # code 63 is still below 4.00 MHz by two steps: the point lies past 63
    f = {62: 4.0 / 1.02 ** 3, 63: 4.0 / 1.02 ** 2}
    assert trim.target_position(f, 63) == pytest.approx(65.0)
    assert min(trim.target_position(f, 63), 63 - trim.target_position(f, 63)) < 0


def test_target_needs_a_neighbour():
    with pytest.raises(KeyError):
        trim.target_position({10: 3.9}, 10)
