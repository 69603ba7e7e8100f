"""foldscan.hyst: folds and branches from synthetic up and down sweeps, and the seed chord."""

import numpy as np
import pytest

from foldscan.hyst import Hysteresis, analyse, branch_end
from foldscan.measure import MeasureError

VDD = 1.8
UP = np.round(np.arange(181) * 0.01, 10)  # 0 to 1.8 V in 10 mV steps
DOWN = UP[::-1]
V_L, V_H = 0.69, 1.08


def inverting_sweeps():
    """Up: high, falling slowly, until V_H, then low. Down: low until V_L, then high."""
    up = np.where(UP <= V_H, 1.78 - 0.05 * UP, 0.03)
    down = np.where(DOWN >= V_L, 0.02 + 0.01 * (VDD - DOWN), 1.79)
    return UP, up, DOWN, down


def non_inverting_sweeps():
    """Up: low until V_H, then high. Down: high until V_L, then low."""
    up = np.where(UP <= V_H, 0.02 + 0.05 * UP, 1.77)
    down = np.where(DOWN >= V_L, 1.79 - 0.01 * (VDD - DOWN), 0.03)
    return UP, up, DOWN, down


def test_inverting_folds_and_branches():
    h = analyse(*inverting_sweeps(), inverting=True, vdd=VDD)
    assert (h.v_l, h.v_h) == (V_L, V_H)
    assert h.gamma_high[1].min() > 1.7 and h.gamma_low[1].max() < 0.1
    assert h.gamma_high[0][-1] == V_H and h.gamma_low[0][-1] == V_L


def test_non_inverting_folds_and_branches():
    h = analyse(*non_inverting_sweeps(), inverting=False, vdd=VDD)
    assert (h.v_l, h.v_h) == (V_L, V_H)
    assert h.gamma_high[1].min() > 1.7 and h.gamma_low[1].max() < 0.1
    assert h.gamma_high[0][-1] == V_L and h.gamma_low[0][-1] == V_H


@pytest.mark.parametrize("sweeps, inverting", [(inverting_sweeps, False), (non_inverting_sweeps, True)])
def test_wrong_sense_fails(sweeps, inverting):
    with pytest.raises(MeasureError, match="does not fit sense"):
        analyse(*sweeps(), inverting=inverting, vdd=VDD)


def test_sweeps_with_no_fold_fail():
    # a plain inverter: the same smooth curve up and down, largest step some 0.15 V
    curve = lambda vin: VDD / (1 + np.exp((vin - 0.9) / 0.03))
    with pytest.raises(MeasureError, match="no fold"):
        analyse(UP, curve(UP), DOWN, curve(DOWN), inverting=True, vdd=VDD)


@pytest.mark.parametrize("jump, passes", [(0.5, True), (0.5 - 2.0**-20, False)])
def test_fold_needs_a_quarter_of_vdd(jump, passes):
    # vdd 2 V so that vdd / 4 = 0.5 V and the levels are exact in floating point
    vin = np.arange(5) * 0.5
    up, down = np.array([1.5, 1.5, 1.5, 1.5, 1.5 - jump]), np.array([0.5, 0.5, 0.5, 0.5 + jump, 0.5 + jump])
    if passes:
        h = analyse(vin, up, vin[::-1], down, inverting=True, vdd=2.0)
        assert (h.v_l, h.v_h) == (1.0, 1.5)
    else:
        with pytest.raises(MeasureError, match="no fold"):
            analyse(vin, up, vin[::-1], down, inverting=True, vdd=2.0)


@pytest.mark.parametrize("vout, end", [
    ([1.8, 1.8, 1.2, 1.2, 0.0, 0.0], 3),  # a 0.6 V step, then the 1.2 V fold
    ([1.8, 1.8, 0.6, 0.6, 0.0, 0.0], 1),  # the 1.2 V fold, then a 0.6 V step
])
def test_branch_ends_at_the_largest_step(vout, end):
    assert branch_end(np.array(vout), VDD) == end


def test_folds_in_the_wrong_order_fail():
    vin = np.arange(5) * 0.5
    up, down = np.array([1.8, 1.8, 0.0, 0.0, 0.0]), np.array([0.0, 0.0, 1.8, 1.8, 1.8])  # V_H 0.5, V_L 1.0
    with pytest.raises(MeasureError, match="no hysteresis"):
        analyse(vin, up, vin[::-1], down, inverting=True, vdd=VDD)


def branches(v_l, v_h, end_l, end_h):
    """Branches ending at (V_L, end_l) (the down sweep) and (V_H, end_h) (the up sweep)."""
    up = (np.array([0.0, v_h]), np.array([end_h, end_h]))
    down = (np.array([VDD, v_l]), np.array([end_l, end_l]))
    return up, down


@pytest.mark.parametrize("inverting, end_l, end_h, vin, hand", [
    # inverting: from (0.7, 0.07) up to (1.1, 1.75); at 0.8: 0.07 + 1.68 * 0.25 = 0.49
    (True, 0.07, 1.75, 0.8, 0.49),
    # non-inverting: from (0.7, 1.72) down to (1.1, 0.05); at 1.0: 1.72 - 1.67 * 0.75 = 0.4675
    (False, 1.72, 0.05, 1.0, 0.4675),
])
def test_chord_by_hand(inverting, end_l, end_h, vin, hand):
    h = Hysteresis(0.7, 1.1, *branches(0.7, 1.1, end_l, end_h), inverting)
    assert float(h.chord(vin)) == pytest.approx(hand, rel=1e-12)
    assert float(h.chord(0.7)) == pytest.approx(end_l, rel=1e-12)
    assert float(h.chord(1.1)) == pytest.approx(end_h, rel=1e-12)


def test_branch_level_beyond_the_branch_fails():
    h = analyse(*inverting_sweeps(), inverting=True, vdd=VDD)
    assert h.branch_level(h.gamma_high, 0.5) == pytest.approx(1.78 - 0.025, rel=1e-12)
    with pytest.raises(MeasureError, match="beyond"):
        h.branch_level(h.gamma_high, V_H + 0.01)
