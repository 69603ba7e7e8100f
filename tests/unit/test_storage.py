"""Hold loop without ngspice"""

import numpy as np
import pytest

from foldscan.map import MapTable
from foldscan.measure import MeasureError
from foldscan.storage import VIN, HoldLevels, stable_roots

VOUT = np.round(np.arange(7) * 0.3, 10)  # 0 to 1.8 V


def test_stable_roots_by_hand():
    # falling from 2 to -1 across 0 to 0.3 V: 0 + 2 * 0.3 / 3 = 0.2 V; rising across 0.6 to 0.9 V (the
    # metastable root, not counted); falling from 4 to -2 across 1.2 to 1.5 V: 1.2 + 4 * 0.3 / 6 = 1.4 V
    current = np.array([2, -1, -3, 1, 4, -2, -5]) * 1e-6
    assert stable_roots(VOUT, current) == pytest.approx([0.2, 1.4], abs=1e-12)


def test_a_root_on_a_grid_point_counts_once():
    current = np.array([1, 0, -1, 1, 2, 0, -3]) * 1e-6
    assert stable_roots(VOUT, current) == pytest.approx([0.3, 1.5], abs=1e-12)


@pytest.mark.parametrize("current, count", [
    ([2, -1, -3, 1, 4, 5, 6], 1),
    ([2, -1, 1, -1, 4, -2, -5], 3),
    ([-1, -1, -1, -1, -1, -1, -1], 0),
])
def test_stable_roots_other_than_two_fail(current, count):
    with pytest.raises(MeasureError, match=f"has {count} stable roots"):
        stable_roots(VOUT, np.array(current) * 1e-6)


@pytest.mark.parametrize("low, high", [(0.9, 0.9), (1.7, 0.05), (0.9, 0.9 - 1e-12)])
def test_hold_levels_not_two_fail(low, high):
    with pytest.raises(MeasureError, match="are not two"):
        HoldLevels(low, high)


def test_hold_levels_just_apart():
    assert HoldLevels(0.9, 0.9 + 1e-12).seed(VIN, 0.03) == pytest.approx(0.9, abs=1e-12)


def test_hold_levels_seed_is_the_midpoint():
    # (0.05 + 1.73) / 2 = 0.89, whatever the offset
    levels = HoldLevels(0.05, 1.73)
    assert levels.seed(VIN, 0.03) == pytest.approx(0.89, abs=1e-12)
    assert levels.seed(VIN, -0.5) == levels.chord(VIN)


def test_hold_levels_branches():
    levels = HoldLevels(0.05, 1.73)
    assert levels.branch_level(levels.gamma_low, VIN) == 0.05
    assert levels.branch_level(levels.gamma_high, VIN) == 1.73


@pytest.fixture
def one_row():
    """I_out at Vin 0 on Vout 0, 0.4, 0.9, 1.8: 1, -2, 3, -0.6 (uA)."""
    return MapTable(np.array([VIN]), np.array([0.0, 0.4, 0.9, 1.8]), np.array([[1.0, -2.0, 3.0, -0.6]]) * 1e-6)


@pytest.mark.parametrize("vout, hand", [
    (0.1, 0.25e-6),  # 1 - 3 * 0.25 = 0.25
    (0.6, 0.0),  # -2 + 5 * 0.4 = 0
    (1.5, 0.6e-6),  # 3 - 3.6 * 6 / 9 = 0.6
    (1.8, -0.6e-6),
])
def test_one_row_reads_along_vout_by_hand(one_row, vout, hand):
    assert float(one_row.at(VIN, vout)) == pytest.approx(hand, abs=1e-18)


@pytest.mark.parametrize("vin, vout", [(VIN - 1e-9, 0.6), (VIN + 1e-9, 0.6), (VIN, -1e-9), (VIN, 1.8 + 1e-9)])
def test_one_row_off_the_table_fails(one_row, vin, vout):
    with pytest.raises(MeasureError, match="off its table"):
        one_row.at(vin, vout)


def test_one_row_at_a_nan_vout_fails(one_row):
    with pytest.raises(MeasureError):
        one_row.at(VIN, np.nan)
