"""Step 5 without ngspice: the DR7 seed chord (hyst.Hysteresis.seed), the continuation plan and the
fall-off rule (newton.fall_off) on synthetic branches, map windows and tables."""

import numpy as np
import pytest

from foldscan.hyst import Hysteresis
from foldscan.map import MapTable
from foldscan.measure import MeasureError
from foldscan.newton import continuation, fall_off

VDD, V_L, V_H = 1.8, 0.7, 1.1
OFFSET, FALLOFF = 0.03, 0.02


def hysteresis(end_l, end_h, inverting):
    """Flat branches: the down sweep ends at (V_L, end_l), the up sweep at (V_H, end_h)."""
    up = (np.array([0.0, V_H]), np.array([end_h, end_h]))
    down = (np.array([VDD, V_L]), np.array([end_l, end_l]))
    return Hysteresis(V_L, V_H, up, down, inverting)


# Inverting: the branch ending at V_L is low, the one ending at V_H high; non-inverting the reverse.
# Unequal ends (0.07 against 1.75 from the rails' 0 and 1.8), offset 0.03 toward the far branch.
SEEDS = [
    # (0.7, 0.07 + 0.03 = 0.10) to (1.1, 1.75 - 0.03 = 1.72); at 0.8: 0.10 + 1.62 * 0.25 = 0.505
    (0.07, 1.75, True, [(V_L, 0.10), (0.8, 0.505), (V_H, 1.72)]),
    # (0.7, 1.72 - 0.03 = 1.69) to (1.1, 0.05 + 0.03 = 0.08); at 1.0: 1.69 - 1.61 * 0.75 = 0.4825
    (1.72, 0.05, False, [(V_L, 1.69), (1.0, 0.4825), (V_H, 0.08)]),
]


@pytest.mark.parametrize("end_l, end_h, inverting, hand", SEEDS)
def test_seed_by_hand(end_l, end_h, inverting, hand):
    h = hysteresis(end_l, end_h, inverting)
    for vin, seed in hand:
        assert h.seed(vin, OFFSET) == pytest.approx(seed, abs=1e-12)


@pytest.mark.parametrize("end_l, end_h, inverting, hand", SEEDS)
def test_seed_moves_toward_the_far_branch_at_each_fold(end_l, end_h, inverting, hand):
    h = hysteresis(end_l, end_h, inverting)
    far_at_l = h.branch_level(h.up, V_L)  # at V_L the up sweep's branch is the far one
    far_at_h = h.branch_level(h.down, V_H)
    at_l, at_h = h.seed(V_L, OFFSET), h.seed(V_H, OFFSET)
    assert abs(at_l - end_l) == pytest.approx(OFFSET, abs=1e-12)
    assert abs(at_h - end_h) == pytest.approx(OFFSET, abs=1e-12)
    assert abs(at_l - far_at_l) < abs(end_l - far_at_l)
    assert abs(at_h - far_at_h) < abs(end_h - far_at_h)


@pytest.mark.parametrize("end_l, end_h", [(0.9, 0.9), (0.07, 0.07)])
def test_seed_with_level_ends_fails(end_l, end_h):
    with pytest.raises(MeasureError, match="level"):
        hysteresis(end_l, end_h, True).seed(0.9, OFFSET)


@pytest.mark.parametrize("end_h, toward", [(0.9 + 1e-9, 1), (0.9 - 1e-9, -1)])
def test_seed_just_off_level_takes_the_chords_direction(end_h, toward):
    assert np.sign(hysteresis(0.9, end_h, True).seed(V_L, OFFSET) - 0.9) == toward


def test_continuation_seeds_the_first_point_only():
    points = continuation([0.8, 0.81, 0.83, 0.86], 0.5)
    assert [p["seed"] for p in points] == [0.5, None, None, None]
    assert [p["raw"] for p in points] == ["p0.raw", "p1.raw", "p2.raw", "p3.raw"]


def test_continuation_ratio_by_hand():
    # steps 10, 20 and 30 mV: (0.83 - 0.81) / (0.81 - 0.80) = 2, (0.86 - 0.83) / (0.83 - 0.81) = 1.5
    ratios = [p["ratio"] for p in continuation([0.8, 0.81, 0.83, 0.86], 0.5)]
    assert ratios[:2] == [None, None]
    assert ratios[2:] == pytest.approx([2.0, 1.5], rel=1e-9)


# fall_off: branches at 0.05 V and 1.75 V between V_L and V_H; vin 0.9.
VIN, LOW, HIGH = 0.9, 0.05, 1.75
# Coarse tables on a 0.1 V grid. RISING: I_out = Vout - 0.9, slope 1 everywhere. TABLE:
# I_out = (Vout - 0.5)(Vout - 1.3), slope 2 Vout - 1.8, falling below 0.9 V and rising above.
GRID = np.round(np.arange(19) * 0.1, 10)
RISING = MapTable(np.array([0.8, 1.0]), GRID, np.tile(GRID - 0.9, (2, 1)))
TABLE = MapTable(np.array([0.8, 1.0]), GRID, np.tile((GRID - 0.5) * (GRID - 1.3), (2, 1)))


def window(slope):
    """A refined window from 0.85 to 0.95 V at 10 mV, I_out straight with this slope through 0.9 V."""
    vout = np.round(0.85 + np.arange(11) * 0.01, 10)
    return {"window": {"vout": vout.tolist(), "i_out": (slope * (vout - 0.9)).tolist()}}


BRANCHES = {"inverting": hysteresis(LOW, HIGH, True), "non-inverting": hysteresis(HIGH, LOW, False)}


@pytest.mark.parametrize("sense", BRANCHES)
@pytest.mark.parametrize("v, falls", [
    (LOW + FALLOFF - 1e-6, True), (LOW + FALLOFF + 1e-6, False),
    (HIGH - FALLOFF + 1e-6, True), (HIGH - FALLOFF - 1e-6, False),
])
def test_falloff_distance_from_either_branch(sense, v, falls):
    # off the window, the coarse table reads a rising I_out at both 0.07 and 1.73 V
    why = fall_off(BRANCHES[sense], RISING, window(1e-3), VIN, v, FALLOFF)
    assert ("from a stable branch" in why) == falls
    assert (why == "") != falls


@pytest.mark.parametrize("sense", BRANCHES)
@pytest.mark.parametrize("v, hand", [(0.06, "10.0 mV"), (1.735, "15.0 mV")])
def test_falloff_names_the_nearer_branch(sense, v, hand):
    assert fall_off(BRANCHES[sense], RISING, window(1e-3), VIN, v, FALLOFF) == f"{hand} from a stable branch"


@pytest.mark.parametrize("slope, falls", [(-1e-3, True), (0.0, True), (1e-9, False), (1e-3, False)])
def test_falloff_where_the_window_does_not_rise(slope, falls):
    why = fall_off(BRANCHES["inverting"], TABLE, window(slope), VIN, 0.9, FALLOFF)
    assert ("not a metastable root" in why) == falls
    assert (why == "") != falls


@pytest.mark.parametrize("v, hand", [
    # beyond the window the table's slope one step wide: at 0.5 V
    # (I(0.55) - I(0.45)) / 0.1 = (-0.035 - 0.045) / 0.1 = -0.8 = 2 * 0.5 - 1.8
    (0.5, "dI_out/dVout = -0.8 A/V: not a metastable root"),
    (1.2, ""),  # (I(1.25) - I(1.15)) / 0.1 = (-0.035 + 0.095) / 0.1 = 0.6
])
def test_falloff_beyond_the_window_reads_the_table(v, hand):
    assert fall_off(BRANCHES["inverting"], TABLE, window(1e-3), VIN, v, FALLOFF) == hand


@pytest.mark.parametrize("sense", BRANCHES)
def test_a_solution_on_the_line_is_no_falloff(sense):
    assert fall_off(BRANCHES[sense], TABLE, window(1e-3), VIN, 0.9003, FALLOFF) == ""


def test_falloff_at_a_vin_beyond_the_branches_fails():
    with pytest.raises(MeasureError, match="beyond the branch"):
        fall_off(BRANCHES["inverting"], TABLE, window(1e-3), V_H + 0.01, 0.9, FALLOFF)


def test_falloff_off_window_and_table_fails():
    with pytest.raises(MeasureError, match="off its table"):
        fall_off(BRANCHES["inverting"], TABLE, window(1e-3), 1.05, 0.5, FALLOFF)


def test_a_nan_solution_fails():
    # NaN passes MapTable.at's own off-table test (its comparisons are false); scipy's bounds check
    # of a table of two rows or more raises ValueError, run on this table
    with pytest.raises((MeasureError, ValueError)):
        fall_off(BRANCHES["inverting"], TABLE, window(1e-3), VIN, np.nan, FALLOFF)
