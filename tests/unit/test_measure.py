"""Signs, brackets and the tau band"""

import math

import numpy as np
import pytest

from foldscan.measure import (MeasureError, crossings, derivative, fit_tau, halves_agree, nearest_pair, release,
                              rising_pairs, root_in_pair, tau_band)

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


# crossings of a level, the level itself counting as above it
def test_crossings_by_hand():
    # 0.9 lies 0.9 / 1.8 of the way from 1 to 2 and 0.6 / 1.2 of the way from 3 to 4
    times, rising = crossings(np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array([0.0, 0.0, 1.8, 1.5, 0.3]), 0.9)
    assert times == pytest.approx([1.5, 3.5], rel=1e-12)
    assert rising.tolist() == [True, False]


def test_a_trace_that_reaches_the_level_and_stays_crosses_on_arrival():
    times, rising = crossings(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.5, 0.5, 1.0]), 0.5)
    assert times.tolist() == [1.0] and rising.tolist() == [True]


def test_a_touch_of_the_level_from_below_crosses_twice():
    times, rising = crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.5, 0.0]), 0.5)
    assert times.tolist() == [1.0, 1.0] and rising.tolist() == [True, False]


def test_a_touch_of_the_level_from_above_does_not_cross():
    times, _ = crossings(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.5, 1.0]), 0.5)
    assert len(times) == 0


# tau_band: 0.5 to 5 mV, capped at 5 % of the distance to the nearer other root
LO, HI, SHARE = 0.5e-3, 5e-3, 0.05


@pytest.mark.parametrize("roots", [[0.84, 0.98], [0.98, 0.84], [0.82, 0.96], [0.96, 0.82]])
def test_band_capped_by_the_nearer_root_in_either_order(roots):
    # V_M 0.9: the nearer root is 60 mV away in each pair (the other 80 mV); 5 % of 60 mV is 3 mV
    assert tau_band(0.9, roots, LO, HI, SHARE) == pytest.approx((LO, 3e-3), rel=1e-9)


def test_band_uncapped_far_from_both_roots():
    # 5 % of 0.85 V is 42.5 mV, above the 5 mV top
    assert tau_band(0.9, [0.05, 1.75], LO, HI, SHARE) == (LO, HI)


def test_band_cap_just_above_its_bottom_fits():
    # 5 % of 10.0001 mV is 0.500005 mV
    assert tau_band(0.0, [0.0100001, -1.0], LO, HI, SHARE) == pytest.approx((LO, 0.500005e-3), rel=1e-9)


@pytest.mark.parametrize("nearest", [0.01, 0.0099999])
def test_band_cap_at_or_below_its_bottom_fails(nearest):
    # 5 % of 10 mV is exactly 0.5 mV in floating point: the band is empty
    with pytest.raises(MeasureError, match="does not fit"):
        tau_band(0.0, [nearest, -1.0], LO, HI, SHARE)


# release: sized by count from the model's tau, stopped on the band's top
TAU_SETTINGS = {"band": [0.5e-3, 5e-3], "steps_per_tau": 200, "limit_tau": 40, "drop_tau": 0.5}


@pytest.mark.parametrize("direction, stop", [("up", 0.9 + 4e-3), ("down", 0.9 - 4e-3)])
def test_release_by_hand(direction, stop):
    # tau 0.2 ns: step 0.2 ns / 200 = 1 ps, limit 40 tau = 8 ns, drop 0.1 ns; band top 4 mV
    run = release(0.2e-9, 0.9, (0.5e-3, 4e-3), direction, TAU_SETTINGS)
    assert run["tstep"] == run["tmax"] == pytest.approx(1e-12, rel=1e-12)
    assert run["tstop"] == pytest.approx(8e-9, rel=1e-12)
    assert run["after"] == pytest.approx(0.1e-9, rel=1e-12)
    assert run["stop"] == pytest.approx(stop, abs=1e-15)


# fit_tau on v = VM + d exp(t / TAU): ln|V'out| = ln|d / TAU| + t / TAU, whatever the sign of d
TAU, VM = 0.2e-9, 0.9
TAU_BAND = (0.5e-3, 5e-3)


def exponential(d, span=6.0, points=601, rate=1 / TAU):
    t = np.linspace(0, span * TAU, points)
    return t, VM + d * np.exp(t * rate)


@pytest.mark.parametrize("d", [1e-4, -1e-4])
def test_fit_tau_of_an_exponential(d):
    t, v = exponential(d)
    tau, used, halves = fit_tau(t, v, VM, TAU_BAND)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert halves == pytest.approx((TAU, TAU), rel=1e-3)
    # the band is t = ln 5 to ln 50 tau: 1.609 to 3.912 tau, 231 samples at 0.01 tau
    assert used.sum() == 231


def test_fit_tau_after_drops_the_early_samples():
    # a faster start (tau / 2) up to 0.7 mV, then the exponential of TAU: the samples before
    # `after` would pull the fit away
    t, _ = exponential(1e-4)
    t1 = 0.5 * TAU * math.log(7)
    v = np.where(t < t1, VM + 1e-4 * np.exp(2 * t / TAU), VM + 0.7e-3 * np.exp((t - t1) / TAU))
    after = t1 + 0.03 * TAU
    tau, used, _ = fit_tau(t, v, VM, TAU_BAND, after=after)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert not used[t < after].any() and used[t >= after].sum() > 100
    assert fit_tau(t, v, VM, TAU_BAND)[0] != pytest.approx(TAU, rel=1e-2)


def test_fit_tau_of_a_trace_that_never_enters_the_band_fails():
    t, v = exponential(1e-4, span=1.5)  # 0.448 mV at its end
    with pytest.raises(MeasureError, match="0 samples"):
        fit_tau(t, v, VM, TAU_BAND)


@pytest.mark.parametrize("d", [6e-3, -6e-3])
def test_fit_tau_of_a_trace_moving_toward_vm_fails(d):
    t, v = exponential(d, rate=-1 / TAU)  # from 6 mV down to 15 uV, through the whole band
    with pytest.raises(MeasureError, match="0 samples"):
        fit_tau(t, v, VM, TAU_BAND)


def test_fit_tau_of_a_trace_leaving_vm_ever_slower_fails():
    t = np.linspace(0, 6 * TAU, 601)
    v = VM + 6e-3 * (1 - np.exp(-t / TAU))  # leaves V_M, but V'out decays: ln|V'out| falls
    with pytest.raises(MeasureError, match="does not grow"):
        fit_tau(t, v, VM, TAU_BAND)


def in_band(lower, upper):
    """An exponential sampled at 0.2 and 0.3 mV, lower levels from 0.6 to 1.4 mV and upper ones from
    1.8 to 4.5 mV (the band's geometric middle is 1.58 mV), then 6 and 8 mV."""
    levels = np.concatenate([[0.2e-3, 0.3e-3], np.geomspace(0.6e-3, 1.4e-3, lower), np.geomspace(1.8e-3, 4.5e-3, upper),
                             [6e-3, 8e-3]])
    return TAU * np.log(levels / 1e-4), VM + levels


@pytest.mark.parametrize("lower, upper, passes", [(5, 5, True), (4, 5, False), (5, 4, False)])
def test_fit_tau_needs_five_samples_in_each_half(lower, upper, passes):
    t, v = in_band(lower, upper)
    if passes:
        assert fit_tau(t, v, VM, TAU_BAND)[1].sum() == 10
    else:
        with pytest.raises(MeasureError, match="4 samples"):
            fit_tau(t, v, VM, TAU_BAND)


def test_fit_tau_halves_see_a_second_mode():
    # a stable mode of 0.8 tau decaying beside the unstable one: the lower half reads it
    t = np.linspace(0, 6 * TAU, 6001)
    v = VM + 1e-4 * np.exp(t / TAU) + 2e-4 * np.exp(-t / (0.8 * TAU))
    _, _, (lower, upper) = fit_tau(t, v, VM, TAU_BAND)
    assert halves_agree((lower, upper), 0.01)
    assert upper == pytest.approx(TAU, rel=0.01)


@pytest.mark.parametrize("halves, agree", [((1.0, 1.0099), True), ((1.0099, 1.0), True),
                                           ((1.0, 1.0102), False), ((1.0102, 1.0), False)])
def test_halves_just_inside_and_past_one_percent(halves, agree):
    assert (halves_agree(halves, 0.01) == "") is agree
