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
