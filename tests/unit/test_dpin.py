"""A kit driver on a latch's D: the measures and the Liberty's D capacitance"""

import numpy as np
import pytest

from foldscan.liberty import dpin
from foldscan.measure import MeasureError

PS, FF, VDD = 1e-12, 1e-15, 1.8


def edge(t, start, ramp, rising):
    """A straight edge of ramp from start."""
    share = np.clip((t - start) / ramp, 0, 1)
    return VDD * share if rising else VDD * (1 - share)


T = np.linspace(0, 1e-9, 100001)


@pytest.mark.parametrize("d_rises", [True, False])
def test_delay_from_the_input_to_d_by_hand(d_rises):
    a = edge(T, 100 * PS, 100 * PS, not d_rises)
    d = edge(T, 160 * PS, 40 * PS, d_rises)
    # 50 % points at 150 ps and 180 ps
    assert dpin.delay(T, a, d, VDD, d_rises) == pytest.approx(30 * PS, abs=0.02 * PS)


def test_a_d_that_moves_the_wrong_way_fails():
    a = edge(T, 100 * PS, 100 * PS, False)
    with pytest.raises(MeasureError, match="does not cross"):
        dpin.delay(T, a, edge(T, 160 * PS, 40 * PS, False), VDD, True)


@pytest.mark.parametrize("d_rises", [True, False])
def test_slew_is_twenty_to_eighty_percent(d_rises):
    d = edge(T, 200 * PS, 100 * PS, d_rises)
    assert dpin.slew(T, d, VDD, d_rises) == pytest.approx(60 * PS, abs=0.02 * PS)


def test_a_d_that_stops_short_has_no_slew():
    d = np.clip(edge(T, 200 * PS, 100 * PS, True), 0, 0.7 * VDD)
    with pytest.raises(MeasureError, match="20 and 80"):
        dpin.slew(T, d, VDD, True)


def liberty(pin_lines):
    return ("library (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n"
            "  cell (foldscan_dlatch) {\n    pin (D) {\n" + pin_lines + "    }\n  }\n}\n")


def test_one_capacitance_serves_both_states():
    found = dpin.d_capacitance(liberty("rise_capacitance : 0.002;\nfall_capacitance : 0.0021;\n"), "foldscan_dlatch")
    assert found[("rise", "high")] == found[("rise", "low")] == pytest.approx(2 * FF)
    assert found[("fall", "high")] == pytest.approx(2.1 * FF)


def test_a_range_gives_max_analysis_its_greatest_and_min_its_least():
    text = liberty("rise_capacitance : 0.001;\nfall_capacitance : 0.001;\nrise_capacitance_range (0.0003, 0.0033);\n"
                   "fall_capacitance_range (0.0002, 0.003);\n")
    found = dpin.d_capacitance(text, "foldscan_dlatch")
    assert found[("rise", "high")] == pytest.approx(3.3 * FF) and found[("rise", "low")] == pytest.approx(0.3 * FF)
    assert found[("fall", "high")] == pytest.approx(3 * FF) and found[("fall", "low")] == pytest.approx(0.2 * FF)


@pytest.mark.parametrize("lines, match", [("fall_capacitance : 0.001;\n", "no rise_capacitance"),
                                          ("rise_capacitance : 0.001;\nfall_capacitance : 0.001;\n"
                                           "rise_capacitance_range (0.003, 0.0003);\n", "is not one")])
def test_a_missing_or_garbled_capacitance_fails(lines, match):
    with pytest.raises(MeasureError, match=match):
        dpin.d_capacitance(liberty(lines), "foldscan_dlatch")


@pytest.mark.parametrize("first, second", [(-12.0, 3.0), (3.0, -12.0)])
def test_the_worst_takes_the_greatest_size_in_either_order(first, second):
    rows = [{"what": "path", "pct": first}, {"what": "path", "pct": second}, {"what": "delay", "pct": 40.0}]
    assert dpin.worst(rows, "path") == 12.0


def test_no_row_of_a_kind_fails():
    with pytest.raises(MeasureError, match="no path"):
        dpin.worst([{"what": "delay", "pct": 1.0}], "path")


def test_the_drivers_share_their_input(tt):
    include, lines = dpin.driver_lines(tt, "sky130_fd_sc_hd__inv_1", ("in", "dc"))
    assert include.startswith(".include") and lines.splitlines() == [
        "xdrive0 a 0 0 vdd vdd in sky130_fd_sc_hd__inv_1", "xdrive1 a 0 0 vdd vdd dc sky130_fd_sc_hd__inv_1"]
