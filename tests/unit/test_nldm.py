"""Delay and transition tables"""

import math

import numpy as np
import pytest

from foldscan.cells import Cell
from foldscan.liberty import arcs, nldm
from foldscan.liberty.arcs import Event
from foldscan.measure import MeasureError

VDD = 1.8
NS = 1e-9
# the kit's driver waveform, a straight ramp whose 20 to 80 % time is the slew
RAMP = {"name": "ramp", "slews": [0.01, 0.5, 1.5], "voltages": [0.0, 0.5, 1.0],
        "times": [[0.0, 0.0083333333, 0.016666667], [0.0, 0.41666667, 0.83333333], [0.0, 1.25, 2.5]]}
THRESHOLDS = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
SCHMITT = Cell("schmitt_a", "schmitt", "x.spice", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), "A", "Y", "inverting")
LATCH = Cell("latch_a", "latch", "x.spice", ("D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"), "D", "Q",
             "non-inverting", clock="GATE", closing="fall")


def test_ramp_time_of_the_kit_waveform():
    assert arcs.ramp_time(0.2 * NS, RAMP) == pytest.approx(0.2 * NS / 0.6, rel=1e-6)


@pytest.mark.parametrize("change", ["bent", "voltages", "share"])
def test_a_waveform_other_than_one_ramp_fails(change):
    waveform = {**RAMP, "times": [list(row) for row in RAMP["times"]], "voltages": list(RAMP["voltages"])}
    if change == "bent":
        waveform["times"][1][1] = 0.3
    elif change == "voltages":
        waveform["voltages"] = [0.0, 0.4, 1.0]
    else:
        waveform["times"][2] = [0.0, 1.3, 2.6]
    with pytest.raises(MeasureError):
        arcs.ramp_time(0.2 * NS, waveform)


def test_arcs_of_a_schmitt_trigger_and_a_latch():
    assert arcs.arcs(SCHMITT) == [arcs.Arc("Y", "A", "combinational", "negative_unate")]
    assert arcs.arcs(LATCH) == [arcs.Arc("Q", "D", "combinational", "positive_unate"),
                                arcs.Arc("Q", "GATE", "rising_edge", "non_unate")]


def test_combinational_stimulus_by_hand():
    pins, events, end = arcs.stimulus(SCHMITT, arcs.arcs(SCHMITT)[0], 0.6 * NS, 0.006 * NS, 2 * NS, VDD, RAMP)
    # full ramps of 1 ns and 0.01 ns; the first edge waits for the fast ramp and the settle time
    assert [e.start for e in events] == pytest.approx([2.01 * NS, 5.01 * NS])
    assert [(e.rising, e.out_rising) for e in events] == [(True, False), (False, True)]
    assert end == pytest.approx(8.01 * NS)
    times = [t for t, _ in pins["A"]]
    assert times == sorted(times) and pins["A"][2] == pytest.approx((3.01 * NS, VDD))


def test_opening_stimulus_of_a_latch():
    pins, events, end = arcs.stimulus(LATCH, arcs.arcs(LATCH)[1], 0.6 * NS, 0.006 * NS, 1 * NS, VDD, RAMP)
    assert [(e.rising, e.out_rising) for e in events] == [(True, True), (True, False)]
    for pin in ("D", "GATE"):
        times = [t for t, _ in pins[pin]]
        assert times == sorted(times), pin

    # D is at its next level before GATE opens, and GATE is high after each measured edge
    for event, level in zip(events, (VDD, 0.0)):
        assert np.interp(event.start, *zip(*pins["D"])) == pytest.approx(level)
        assert np.interp(event.start + 1 * NS, *zip(*pins["GATE"])) == pytest.approx(VDD)


def edge(t, start, full, rising):
    share = np.clip((t - start) / full, 0, 1)
    return VDD * share if rising else VDD * (1 - share)


def falling_output(t, at, tau):
    return np.where(t < at, VDD, VDD * np.exp(-(t - at) / tau))


def test_delay_and_transition_by_hand():
    t = np.linspace(0, 10 * NS, 200001)
    v_in = edge(t, 1 * NS, 1 * NS, True)
    v_out = falling_output(t, 1.6 * NS, 0.2 * NS)
    event = Event(1 * NS, True, False, 9 * NS)
    delay, transition = nldm.measure(t, v_in, v_out, event, VDD, THRESHOLDS, 0.01)

    # input at 50 % at 1.5 ns; output at 50 % at 1.6 ns + 0.2 ns ln 2, 80 % to 20 % in 0.2 ns ln 4
    assert delay == pytest.approx(0.1 * NS + 0.2 * NS * math.log(2), rel=1e-4)
    assert transition == pytest.approx(0.2 * NS * math.log(4), rel=1e-4)


def test_the_last_crossing_counts():
    t = np.linspace(0, 10 * NS, 200001)
    v_in = edge(t, 1 * NS, 1 * NS, True)
    glitch = np.where((t > 1.2 * NS) & (t < 1.3 * NS), 0.5, 1.0)
    v_out = falling_output(t, 1.6 * NS, 0.2 * NS) * glitch
    delay, _ = nldm.measure(t, v_in, v_out, Event(1 * NS, True, False, 9 * NS), VDD, THRESHOLDS, 0.01)
    assert delay == pytest.approx(0.1 * NS + 0.2 * NS * math.log(2), rel=1e-4)


def test_derate_scales_the_transition():
    t = np.linspace(0, 10 * NS, 200001)
    derated = nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    _, transition = nldm.measure(t, edge(t, 1 * NS, 1 * NS, True), falling_output(t, 1.6 * NS, 0.2 * NS),
                                 Event(1 * NS, True, False, 9 * NS), VDD, derated, 0.01)
    assert transition == pytest.approx(0.1 * NS * math.log(4), rel=1e-4)


@pytest.mark.parametrize("tau, end, match", [
    (0.2 * NS, 2.5 * NS, "does not let it settle"),  # 0.9 ns after the output starts: 1.11 % of VDD left
    (0.2 * NS, 2.53 * NS, None),  # 0.93 ns: 0.96 %
])
def test_an_output_that_has_not_settled_fails(tau, end, match):
    t = np.linspace(0, 10 * NS, 200001)
    args = (t, edge(t, 1 * NS, 1 * NS, True), falling_output(t, 1.6 * NS, tau), Event(1 * NS, True, False, end), VDD,
            THRESHOLDS, 0.01)
    if match:
        with pytest.raises(MeasureError, match=match):
            nldm.measure(*args)
    else:
        nldm.measure(*args)


def test_an_output_away_from_its_old_rail_fails():
    t = np.linspace(0, 10 * NS, 200001)
    with pytest.raises(MeasureError, match="not at its old rail"):
        nldm.measure(t, edge(t, 1 * NS, 1 * NS, True), 0.9 * falling_output(t, 1.6 * NS, 0.2 * NS),
                     Event(1 * NS, True, False, 9 * NS), VDD, THRESHOLDS, 0.01)


def test_an_output_that_never_moves_fails():
    t = np.linspace(0, 10 * NS, 2001)
    with pytest.raises(MeasureError):
        nldm.measure(t, edge(t, 1 * NS, 1 * NS, True), np.full_like(t, VDD), Event(1 * NS, True, False, 9 * NS),
                     VDD, THRESHOLDS, 0.01)


# interpolation and added points

SLEWS = [0.01 * NS, 0.1 * NS, 1.0 * NS]
LOADS = [1e-15, 10e-15, 100e-15]
# every entry differs
VALUES = [[1.0, 2.0, 4.0], [1.5, 3.0, 7.0], [2.5, 5.0, 11.0]]


def test_bilinear_off_the_grid_in_the_last_interval():
    # slew 0.55 ns is halfway along the last slew interval, 55 fF halfway along the last load interval
    found = nldm.bilinear(SLEWS, LOADS, VALUES, 0.55 * NS, 55e-15)
    assert found == pytest.approx((3.0 + 7.0 + 5.0 + 11.0) / 4, rel=1e-12)
    # a quarter along the first slew interval, three quarters along the first load interval
    found = nldm.bilinear(SLEWS, LOADS, VALUES, 0.0325 * NS, 7.75e-15)
    expected = 0.75 * (0.25 * 1.0 + 0.75 * 2.0) + 0.25 * (0.25 * 1.5 + 0.75 * 3.0)
    assert found == pytest.approx(expected, rel=1e-12)


def test_bilinear_on_the_grid_returns_the_entry():
    assert nldm.bilinear(SLEWS, LOADS, VALUES, SLEWS[2], LOADS[1]) == pytest.approx(5.0)


def fake_simulate(function):
    def simulate(setup, arc, pairs, settings, waveform, thresholds, folder):
        return {(s, c): {name: function(s, c) for name in nldm.TABLES} for s, c in pairs}
    return simulate


SETTINGS = {"passes": 3, "between": 0.5, "arc_share": 0.05, "arc_least": 2e-12}


def test_a_plane_needs_no_added_points(monkeypatch, tmp_path):
    monkeypatch.setattr(nldm, "simulate", fake_simulate(lambda s, c: 1e-10 + 0.5 * s + 1e3 * c))
    found = nldm.tables(None, None, SLEWS, LOADS, SETTINGS, RAMP, THRESHOLDS, tmp_path)
    assert found["slews"] == SLEWS and found["loads"] == LOADS
    assert max(max(max(row) for row in rows) for rows in found["between"].values()) < 1e-9


@pytest.mark.parametrize("bend, added", [(0.49, False), (0.51, True)])
def test_a_load_interval_gains_its_midpoint_just_past_the_limit(monkeypatch, tmp_path, bend, added):
    # 20 ps everywhere but the last load interval's midpoint, which lies bend of the 2 ps
    # allowance off; 5 % of 20 ps is under 2 ps
    def delay(s, c):
        return 20e-12 + (bend * 2e-12 if abs(c - 55e-15) < 1e-24 else 0.0)

    monkeypatch.setattr(nldm, "simulate", fake_simulate(delay))
    found = nldm.tables(None, None, SLEWS, LOADS, {**SETTINGS, "passes": 2}, RAMP, THRESHOLDS, tmp_path)
    # a cell that misses adds the midpoints of both its intervals
    def holds(values, wanted):
        return any(abs(value - wanted) <= 1e-9 * wanted for value in values)

    assert holds(found["loads"], 55e-15) == added
    assert holds(found["slews"], 0.55 * NS) == added and holds(found["slews"], 0.055 * NS) == added


@pytest.mark.parametrize("bend, fails", [(0.99, False), (1.01, True)])
def test_a_midpoint_off_by_the_allowance_after_the_last_pass_fails(monkeypatch, tmp_path, bend, fails):
    # one pass, so nothing is added: the last load interval's midpoint stays bend of the allowance off
    def delay(s, c):
        return 20e-12 + (bend * 2e-12 if abs(c - 55e-15) < 1e-24 else 0.0)

    monkeypatch.setattr(nldm, "simulate", fake_simulate(delay))
    if fails:
        with pytest.raises(MeasureError, match="load 0.055 pF by 1.01 of the allowance"):
            nldm.tables(None, None, SLEWS, LOADS, {**SETTINGS, "passes": 1}, RAMP, THRESHOLDS, tmp_path)
    else:
        found = nldm.tables(None, None, SLEWS, LOADS, {**SETTINGS, "passes": 1}, RAMP, THRESHOLDS, tmp_path)
        assert found["loads"] == LOADS


def test_a_midpoint_off_by_exactly_the_allowance_passes(monkeypatch, tmp_path):
    # powers of two keep the midpoints, the interpolation and the error exact: the last load
    # interval's midpoint lies 2^-39 s off a flat 2^-36 s table, and the allowance is 2^-39 s
    slews, loads = [2.0 ** -33, 2.0 ** -32, 2.0 ** -31], [2.0 ** -50, 2.0 ** -49, 2.0 ** -48]
    middle = (loads[1] + loads[2]) / 2

    def delay(s, c):
        return 2.0 ** -36 + (2.0 ** -39 if c == middle else 0.0)

    monkeypatch.setattr(nldm, "simulate", fake_simulate(delay))
    settings = {**SETTINGS, "passes": 1, "arc_least": 2.0 ** -39}
    found = nldm.tables(None, None, slews, loads, settings, RAMP, THRESHOLDS, tmp_path)
    assert max(max(max(row) for row in rows) for rows in found["between"].values()) == 1.0
    assert found["slews"] == slews and found["loads"] == loads

