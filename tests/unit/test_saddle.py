"""Growth at a latch's saddle, without ngspice"""

import math

import numpy as np
import pytest

from foldscan import cells
from foldscan.latch import saddle
from foldscan.measure import MeasureError

VDD, VM, DELTA, TAU = 1.8, 0.88, 1e-7, 53.56e-12


def runs(tau=TAU, odd=0.0, shared=0.0, tstop=1.2e-9, points=6001):
    """Two runs from VM +- DELTA: the unstable mode, an odd stable part that dies at 38 ps, and an
    offset both share that grows with the unstable mode."""
    t = np.linspace(0, tstop, points)
    grow, die = np.exp(t / tau), np.exp(-t / 38e-12)
    plus = VM + (DELTA + shared) * grow + odd * die
    minus = VM + (-DELTA + shared) * grow - odd * die
    return t, np.clip(plus, 0, VDD), np.clip(minus, 0, VDD)


def test_tau_of_a_pure_mode_by_hand():
    found = saddle.fit(*runs(), DELTA, VDD, 300, 1e-3)
    assert found["tau"] == pytest.approx(TAU, rel=1e-6)
    # half the difference is DELTA exp(t / tau): from 300 DELTA to 1e-3 VDD
    assert found["from"] == pytest.approx(TAU * math.log(300), abs=0.2e-12)
    assert found["to"] == pytest.approx(TAU * math.log(1.8e-3 / DELTA), abs=0.2e-12)


def test_an_odd_stable_part_dies_before_the_fit_starts():
    found = saddle.fit(*runs(odd=5e-6), DELTA, VDD, 300, 1e-3)
    assert found["tau"] == pytest.approx(TAU, rel=1e-4)


def test_an_offset_both_runs_share_cancels():
    found = saddle.fit(*runs(shared=2e-8), DELTA, VDD, 300, 1e-3)
    assert found["tau"] == pytest.approx(TAU, rel=1e-6)


@pytest.mark.parametrize("tau", [40e-12, 80e-12])
def test_unequal_taus_each_recovered(tau):
    assert saddle.fit(*runs(tau=tau), DELTA, VDD, 300, 1e-3)["tau"] == pytest.approx(tau, rel=1e-6)


def test_runs_that_stop_short_of_the_upper_end_fail():
    # 1e-3 VDD is reached 9.8 tau in, about 525 ps; the runs stop at 500 ps
    with pytest.raises(MeasureError, match="stop short"):
        saddle.fit(*runs(tstop=500e-12, points=2501), DELTA, VDD, 300, 1e-3)


def test_runs_that_reach_just_past_the_upper_end_pass():
    assert saddle.fit(*runs(tstop=560e-12, points=2801), DELTA, VDD, 300, 1e-3)["tau"] == pytest.approx(TAU, rel=1e-6)


def test_runs_that_never_part_fail():
    t, plus, _ = runs()
    with pytest.raises(MeasureError, match="never lies"):
        saddle.fit(t, plus, plus, DELTA, VDD, 300, 1e-3)


def test_runs_of_unequal_length_fail():
    t, plus, minus = runs()
    with pytest.raises(MeasureError, match="points"):
        saddle.fit(t, plus, minus[:-1], DELTA, VDD, 300, 1e-3)


def test_a_run_with_a_value_that_is_not_a_number_fails():
    t, plus, minus = runs()
    plus[100] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        saddle.fit(t, plus, minus, DELTA, VDD, 300, 1e-3)


@pytest.mark.parametrize("up, down", [(30.67e-12, 31.17e-12), (31.17e-12, 30.67e-12)])
def test_each_run_keeps_its_own_tau(up, down):
    t = np.linspace(0, 1.2e-9, 6001)
    plus = np.clip(VM + DELTA * np.exp(t / up), 0, VDD)
    minus = np.clip(VM - DELTA * np.exp(t / down), 0, VDD)
    rising, falling = saddle.each_run(t, plus, minus, VM, DELTA, VDD, 300, 1e-3)
    assert (rising, falling) == (pytest.approx(up, rel=1e-6), pytest.approx(down, rel=1e-6))
    # half the difference mixes the two
    assert min(up, down) < saddle.fit(t, plus, minus, DELTA, VDD, 300, 1e-3)["tau"] < max(up, down)


def test_a_run_that_stays_at_the_saddle_fails():
    t, plus, _ = runs()
    with pytest.raises(MeasureError, match="the falling run never lies"):
        saddle.each_run(t, plus, np.full_like(t, VM), VM, DELTA, VDD, 300, 1e-3)


# the node the runs start from


CONFIG = {"storage": {"cell": "foldscan_dlatch", "pins": {"GATE": "0"}}}


def test_a_kit_latch_starts_from_its_first_hold_node():
    node, pins = saddle.storage(cells.cell("sky130_fd_sc_hd__dlxtp_1"), CONFIG)
    assert (node, pins) == ("xdut.a_560_47#", {"GATE": "0"})


def test_a_flop_starts_from_its_masters_node_with_the_clock_high():
    node, pins = saddle.storage(cells.cell("sky130_fd_sc_hd__dfrtp_1"), CONFIG)
    assert (node, pins) == ("xdut.a_543_47#", {"CLK": "vdd"})


def test_the_own_static_latch_starts_from_its_output():
    assert saddle.storage(cells.cell("foldscan_dlatch"), CONFIG) == ("out", {"GATE": "0"})


def test_a_latch_without_a_hold_loop_fails():
    with pytest.raises(MeasureError, match="names no hold loop"):
        saddle.storage(cells.cell("foldscan_dlatchdyn"), CONFIG)


# the study's loop table


def test_the_loop_table_carries_the_saddle_tau_and_its_difference_by_hand():
    from foldscan.latch import study

    summary = {"hold_models": {"0.5f": {"loop": {"tau": 44.70e-12, "tau_s": 128e-12}},
                               "23.4143f": {"loop": {"tau": 40.79e-12, "tau_s": 2775e-12}}},
               "saddle": {"0.5f": {"tau": 44.65e-12, "tau_rising": 44.6e-12, "tau_falling": 44.7e-12},
                          "23.4143f": {"error": "MeasureError: the runs stop short"}}}
    table = study.loop_table(summary)
    # 44.65 / 44.70 - 1 = -0.1119 %
    assert table["0.5f"]["tau_tran"] == 44.65e-12
    assert table["0.5f"]["tran_pct"] == pytest.approx(-0.111857, rel=1e-4)
    assert (table["0.5f"]["tau_rising"], table["0.5f"]["tau_falling"]) == (44.6e-12, 44.7e-12)
    assert "tau_tran" not in table["23.4143f"] and "tau_rising" not in table["23.4143f"]
    # the study's own entries are left as they were
    assert "tau_tran" not in summary["hold_models"]["0.5f"]["loop"]
