"""foldscan.map: bilinear I_map on its table, rows at grid Vin, coarse brackets on and off the grid,
and the map_repel rule (apart)."""

import numpy as np
import pytest

from foldscan.map import MapTable, apart, coarse_brackets
from foldscan.measure import MeasureError

VIN = np.array([0.0, 0.5, 1.2])
VOUT = np.array([0.0, 0.4, 0.9, 1.8])


def current(vin, vout):
    """Not bilinear in itself, so an interpolation shows; corners 0, -1.8, 3.6, 5.688."""
    return vin * vout**2 + 3 * vin - vout


@pytest.fixture
def table():
    return MapTable(VIN, VOUT, current(VIN[:, None], VOUT[None, :]))


@pytest.mark.parametrize("vin, vout, hand", [
    # in [0, 0.5] x [0.4, 0.9], t = 0.5, u = 0.4, corners -0.4, -0.9, 1.18, 1.005:
    # 0.3 (-0.4) + 0.2 (-0.9) + 0.3 (1.18) + 0.2 (1.005) = 0.255 (the function gives 0.24)
    (0.25, 0.6, 0.255),
    # last interval of both axes, [0.5, 1.2] x [0.9, 1.8], t = 5/7, u = 2/3, corners 1.005, 1.32, 3.672, 5.688:
    # (2 * 1.005 + 4 * 1.32 + 5 * 3.672 + 10 * 5.688) / 21 = 3.93 (the function gives 3.75)
    (1.0, 1.5, 3.93),
    (1.2, 1.8, 5.688),  # the far corner
])
def test_at_is_bilinear_by_hand(table, vin, vout, hand):
    assert table.at(vin, vout) == pytest.approx(hand, rel=1e-12)


def test_at_takes_arrays(table):
    assert table.at(1.0, [0.6, 1.5]).shape == (2,)


@pytest.mark.parametrize("vin, vout", [(-1e-9, 1.0), (1.2 + 1e-9, 1.0), (0.6, -1e-9), (0.6, 1.8 + 1e-9)])
def test_at_off_the_table_fails(table, vin, vout):
    with pytest.raises(MeasureError, match="off its table"):
        table.at(vin, vout)


def test_row_at_grid_vin(table):
    assert table.row(0.5 + 0.5e-9).tolist() == current(0.5, VOUT).tolist()


@pytest.mark.parametrize("vin", [0.25, 0.5 + 2e-9, 1.3])
def test_row_off_the_grid_fails(table, vin):
    with pytest.raises(MeasureError, match="not a row"):
        table.row(vin)


@pytest.mark.parametrize("shape", [(4, 3), (3, 3), (12,)])
def test_wrong_shape_fails(shape):
    with pytest.raises(MeasureError):
        MapTable(VIN, VOUT, np.zeros(shape))


# coarse_brackets on I = vout - m(vin), m(vin) = 0.02 + 0.96 vin: linear in both, so the interpolated
# row is exact; Vin rows every 0.1 V, Vout every 50 mV
LINE_VIN, LINE_VOUT = np.linspace(0, 1, 11), np.linspace(0, 1, 21)
STEP = 0.05


class Chord:
    """The one part of Hysteresis that coarse_brackets reads."""

    def chord(self, vin):
        return 0.5


@pytest.fixture
def line():
    return MapTable(LINE_VIN, LINE_VOUT, LINE_VOUT[None, :] - (0.02 + 0.96 * LINE_VIN[:, None]))


@pytest.mark.parametrize("vin", [0.4, 0.4 + 0.5e-9])
def test_bracket_on_a_grid_row_is_its_pair(line, vin):
    # m(0.4) = 0.404, in [0.40, 0.45]
    assert coarse_brackets(line, Chord(), [vin])[vin] == pytest.approx((0.40, 0.45), abs=1e-12)


@pytest.mark.parametrize("vin, bracket", [
    (0.4 + 2e-9, (0.35, 0.50)),  # just off the row: widened by a step on each side
    (0.45, (0.40, 0.55)),  # m = 0.452, in [0.45, 0.50]
    (0.01, (0.00, 0.10)),  # m = 0.0296, in the first pair: the bottom stays on the table
    (0.99, (0.90, 1.00)),  # m = 0.9704, in the last pair: the top stays on the table
])
def test_bracket_off_the_grid_widened_by_a_step(line, vin, bracket):
    assert coarse_brackets(line, Chord(), [vin])[vin] == pytest.approx(bracket, abs=1e-12)


def test_bracket_off_the_grid_holds_a_root_one_step_off_the_interpolated_pair():
    # m(vin) = 0.1 + 0.8 vin^2 on rows 0, 0.5 and 1 V (m = 0.1, 0.3, 0.9): at 0.3 V the interpolated
    # row's root is 0.4 * 0.1 + 0.6 * 0.3 = 0.22, in [0.20, 0.25]; the true root 0.172 is a step below
    vin = np.array([0.0, 0.5, 1.0])
    table = MapTable(vin, LINE_VOUT, LINE_VOUT[None, :] - (0.1 + 0.8 * vin[:, None] ** 2))
    lo, hi = coarse_brackets(table, Chord(), [0.3])[0.3]
    assert (lo, hi) == pytest.approx((0.15, 0.30), abs=1e-12)
    assert lo < 0.1 + 0.8 * 0.3**2 < hi


def test_brackets_for_several_vin(line):
    assert list(coarse_brackets(line, Chord(), [0.45, 0.4, 0.01])) == [0.45, 0.4, 0.01]


def test_bracket_off_the_table_fails(line):
    with pytest.raises(MeasureError, match="off its table"):
        coarse_brackets(line, Chord(), [1.0 + 1e-6])


def test_bracket_without_a_rising_pair_fails(line):
    falling = MapTable(LINE_VIN, LINE_VOUT, -line.current)
    with pytest.raises(MeasureError, match="no rising"):
        coarse_brackets(falling, Chord(), [0.45])


# apart: dyadic levels, so that the gap is exactly growth x start in floating point
H = 2.0**-10  # half the start separation


def test_apart_exactly_growth_times():
    assert apart([0.5 + H, 0.5 + 10 * H], [0.5 - H, 0.5 - 10 * H], growth=10)


def test_apart_just_under_growth_fails():
    assert not apart([0.5 + H, 0.5 + 10 * H - 2.0**-30], [0.5 - H, 0.5 - 10 * H], growth=10)


@pytest.mark.parametrize("above, below", [
    ([0.5 + H, 0.5 + H / 2], [0.5 - H, 0.0]),  # above falls back, though the gap grows
    ([0.5 + H, 1.8], [0.5 - H, 0.5 - H / 2]),  # below rises back, though the gap grows
])
def test_apart_one_side_wrong_way_fails(above, below):
    assert not apart(above, below, growth=10)
