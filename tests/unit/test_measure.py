"""foldscan.measure: rising sign-change pairs, the pair nearest a seed, the root in a pair."""

import numpy as np
import pytest

from foldscan.measure import MeasureError, derivative, nearest_pair, rising_pairs, root_in_pair

VOUT = np.linspace(0, 1, 11)
# rising at pairs 2 (0.2-0.3) and 7 (0.7-0.8), falling at pair 5 between them
TWO_ROOTS = np.array([-3, -2, -1, 1, 2, 1, -1, -2, 2, 3, 4], dtype=float)


def test_root_on_grid_point_counts_once():
    assert rising_pairs([-1.0, 0.0, 1.0]).tolist() == [0]
    assert rising_pairs([-2.0, -1.0, 0.0, 0.0, 1.0]).tolist() == [1]


def test_last_pair_negative_to_zero_counts():
    assert rising_pairs([1.0, -1.0, -1e-12, 0.0]).tolist() == [2]


def test_last_pair_zero_to_positive_does_not_count():
    # the half-open rule: a rising pair must begin below zero; 0.0 -> +1e-12 begins at zero
    assert rising_pairs([1.0, 0.5, 0.0, 1e-12]).tolist() == []


def test_two_rising_pairs():
    assert rising_pairs(TWO_ROOTS).tolist() == [2, 7]


@pytest.mark.parametrize("seed, pair", [(0.3, 2), (0.45, 2), (0.55, 7), (0.7, 7)])
def test_nearest_pair_takes_the_nearer(seed, pair):
    # midpoints 0.25 and 0.75: 0.45 is 0.2 from the first and 0.3 from the second; 0.55 the reverse
    assert nearest_pair(VOUT, TWO_ROOTS, seed) == pair


def test_only_falling_fails():
    with pytest.raises(MeasureError, match="no rising"):
        nearest_pair(VOUT, np.linspace(1, -1, 11), 0.5)


@pytest.mark.parametrize("row", [
    [-1.0, np.nan, 1.0],
    [-1.0, np.inf, 1.0],
    [1.0],
    [[-1.0, 1.0], [-1.0, 1.0]],
])
def test_garbled_row_fails(row):
    with pytest.raises(MeasureError):
        rising_pairs(row)


def test_nan_row_fails_in_nearest_pair():
    with pytest.raises(MeasureError):
        nearest_pair([0.0, 0.5, 1.0], [-1.0, np.nan, 1.0], 0.5)


def test_root_in_pair_by_hand():
    # the line through (0.1, -2e-6) and (0.2, 6e-6) is zero at 0.1 + 0.1 * 2 / 8 = 0.125
    vout, current = np.array([0.0, 0.1, 0.2]), np.array([-5e-6, -2e-6, 6e-6])
    assert root_in_pair(vout, current, 1) == pytest.approx(0.125, rel=1e-12)


def test_derivative_of_a_square_on_uneven_steps():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    # np.gradient's second-order formula is exact for a quadratic inside the span
    assert derivative(t, t**2)[1:-1] == pytest.approx(2 * t[1:-1], rel=1e-12)


@pytest.mark.parametrize("t", [[0.0, 1.0], [0.0, 1.0, 1.0], [0.0, 2.0, 1.0]])
def test_derivative_of_too_short_or_unordered_time_fails(t):
    with pytest.raises(MeasureError):
        derivative(t, np.zeros(len(t)))
