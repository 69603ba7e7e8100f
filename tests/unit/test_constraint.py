"""Setup, hold and pulse width without ngspice"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from foldscan import kit, ngspice
from foldscan.cells import Cell
from foldscan.liberty import constraint
from foldscan.measure import MeasureError

VDD = 1.8
PS, NS = 1e-12, 1e-9
RAMP = {"name": "ramp", "slews": [0.01, 0.5, 1.5], "voltages": [0.0, 0.5, 1.0],
        "times": [[0.0, 0.0083333333, 0.016666667], [0.0, 0.41666667, 0.83333333], [0.0, 1.25, 2.5]]}
SETTINGS = {"load": 0.5e-15, "lead": 0.1 * NS, "fast_slew": 10 * PS, "prepare": 0.5 * NS, "settle": 1.5 * NS,
            "tmax": 2 * PS, "reltol": 1e-6, "steps": 16, "resolution": 0.25 * PS, "settled": 0.1, "pushout": 0.1,
            "glitch": 0.1, "window": [-1 * NS, 1 * NS], "pulse_window": [0.0, 1 * NS], "far_skew": 2 * NS,
            "coarse_steps": 11, "coarse_tmax": 10 * PS, "coarse_moves": 3}
LATCH = Cell("latch_a", "latch", "x.spice", ("D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"), "D", "Q",
             "non-inverting", clock="GATE", closing="fall")
INVERTING = Cell("latch_b", "latch", "x.spice", ("D", "GATE", "Q_N", "VPWR", "VGND", "VPB", "VNB"), "D", "Q_N",
                 "inverting", clock="GATE", closing="fall")
WINDOW = [-1.5e-9, 1.5e-9]


def printed_log(name="s0_0", **change):
    numbers = {"far": 2.1e-10, "farok": 1, "oklo": 0, "endlo": 1, "okhi": 1, "endhi": 2.1e-10, "lo": 1.4224e-10,
               "hi": 1.4226e-10, "narrowed": 1, **change}
    lines = ["Circuit: foldscan constraint", *(f"{name}_{key} = {value:.12e}" for key, value in numbers.items())]
    return "\n".join(lines) + "\n"


def test_a_search_read_from_its_printed_lines():
    found = constraint.printed(printed_log(), "s0_0")
    assert constraint.bracket(found, WINDOW, 0.25 * PS, "case") == pytest.approx(142.26 * PS)


@pytest.mark.parametrize("oklo, okhi", [(1, 1), (0, 0), (1, 0)])
def test_a_window_that_does_not_straddle_fails(oklo, okhi):
    print(f"low end ok {oklo}, high end ok {okhi}")
    found = constraint.printed(printed_log(oklo=oklo, okhi=okhi), "s0_0")
    with pytest.raises(MeasureError, match="does not straddle"):
        constraint.bracket(found, WINDOW, 0.25 * PS, "case")


def test_a_far_run_that_does_not_work_fails():
    found = constraint.printed(printed_log(farok=0), "s0_0")
    with pytest.raises(MeasureError, match="far run"):
        constraint.bracket(found, WINDOW, 0.25 * PS, "case")


def test_a_bisection_left_wider_than_the_resolution_fails():
    # 0.3 ps between the last two runs against a 0.25 ps resolution
    found = constraint.printed(printed_log(lo=142.0 * PS, hi=142.3 * PS), "s0_0")
    with pytest.raises(MeasureError, match="over the resolution"):
        constraint.bracket(found, WINDOW, 0.25 * PS, "case")
    assert constraint.bracket(found, WINDOW, 0.35 * PS, "case") == pytest.approx(142.3 * PS)


def test_a_bisection_outside_its_window_fails():
    found = constraint.printed(printed_log(lo=1.6e-9, hi=1.6001e-9), "s0_0")
    with pytest.raises(MeasureError, match="outside its window"):
        constraint.bracket(found, WINDOW, 0.25 * PS, "case")


@pytest.mark.parametrize("log, match", [
    (printed_log().replace("s0_0_hi = ", "s0_0_high = "), "s0_0_hi 0 times"),
    (printed_log() + "s0_0_lo = 1.0e-10\n", "s0_0_lo 2 times"),
    (printed_log().replace("s0_0_okhi = 1.000000000000e+00", "s0_0_okhi = 1.0.0"), "as '1.0.0'"),
    (printed_log().replace("s0_0_far = 2.100000000000e-10", "s0_0_far = nan"), "as 'nan'"),
    ("", "0 times"),
])
def test_a_missing_or_garbled_line_fails(log, match):
    with pytest.raises(MeasureError, match=match):
        constraint.printed(log, "s0_0")


def test_another_search_is_not_read():
    with pytest.raises(MeasureError, match="s1_0_far 0 times"):
        constraint.printed(printed_log("s0_0"), "s1_0")


# pushout: an output that rises as a ramp 20 ps long centred at the delay, D at 0
def rising_output(delay, end=2 * NS, level=VDD):
    t = np.linspace(0, end, 20001)
    return t, np.clip((t - delay) / (20 * PS) + 0.5, 0, 1) * level


@pytest.mark.parametrize("delay, works", [(219.9 * PS, True), (220.1 * PS, False), (200 * PS, True)])
def test_pushout_judge_at_its_limit(delay, works):
    # base 200 ps, limit 10 %: 220 ps
    t, v = rising_output(delay)
    ok, found = constraint.judge_pushout(t, v, VDD, True, 0.0, 200 * PS, 0.1, 0.1)
    assert found == pytest.approx(delay, abs=1e-15)
    assert ok is works


def test_pushout_judge_on_a_falling_output():
    t, v = rising_output(219.9 * PS)
    assert constraint.judge_pushout(t, VDD - v, VDD, False, 0.0, 200 * PS, 0.1, 0.1)[0]
    t, v = rising_output(220.1 * PS)
    assert not constraint.judge_pushout(t, VDD - v, VDD, False, 0.0, 200 * PS, 0.1, 0.1)[0]


def test_pushout_judge_fails_an_output_that_does_not_settle():
    # in time, but it ends 0.89 of the way up with settled 0.1
    t, v = rising_output(210 * PS, level=0.89 * VDD)
    ok, found = constraint.judge_pushout(t, v, VDD, True, 0.0, 200 * PS, 0.1, 0.1)
    assert math.isfinite(found) and not ok
    t, v = rising_output(210 * PS, level=0.91 * VDD)
    assert constraint.judge_pushout(t, v, VDD, True, 0.0, 200 * PS, 0.1, 0.1)[0]


def test_pushout_takes_the_last_crossing():
    # up at 100 ps, back down at 150 ps, up again at 230 ps: 230 ps against the 220 ps limit
    t = np.linspace(0, 2 * NS, 20001)
    v = VDD * np.interp(t, [0, 90 * PS, 110 * PS, 140 * PS, 160 * PS, 220 * PS, 240 * PS, 2 * NS],
                        [0, 0, 1, 1, 0, 0, 1, 1])
    ok, found = constraint.judge_pushout(t, v, VDD, True, 0.0, 200 * PS, 0.1, 0.1)
    assert found == pytest.approx(230 * PS, abs=1e-15) and not ok


def test_pushout_of_an_output_that_never_moves():
    t = np.linspace(0, 2 * NS, 2001)
    ok, found = constraint.judge_pushout(t, np.zeros_like(t), VDD, True, 0.0, 200 * PS, 0.1, 0.1)
    assert found == math.inf and not ok


# glitch: an output held low that bumps toward VDD and comes back
def bump(height):
    t = np.linspace(0, 2 * NS, 20001)
    return t, VDD * height * np.exp(-(((t - 1 * NS) / (30 * PS)) ** 2))


@pytest.mark.parametrize("height, works", [(0.149, True), (0.151, False)])
def test_glitch_judge_at_its_limit(height, works):
    # the far run's glitch 0.05 of VDD, limit 0.1: 0.15
    t, v = bump(height)
    ok, found = constraint.judge_glitch(v, VDD, True, 0.05, 0.1, 0.1)
    assert found == pytest.approx(height, abs=1e-4)
    assert ok is works


@pytest.mark.parametrize("height, works", [(0.149, True), (0.151, False)])
def test_glitch_judge_of_an_output_held_high(height, works):
    t, v = bump(height)
    ok, found = constraint.judge_glitch(VDD - v, VDD, False, 0.05, 0.1, 0.1)
    assert found == pytest.approx(height, abs=1e-4) and ok is works


def test_glitch_judge_fails_an_output_that_flips():
    t, v = rising_output(1 * NS)
    ok, found = constraint.judge_glitch(v, VDD, True, 0.05, 0.1, 0.1)
    assert found == pytest.approx(1.0) and not ok


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_the_pulse_takes_the_greater_direction_at_each_slew(first, second):
    widths = {"rise": [120 * PS, 300 * PS, 900 * PS], "fall": [50 * PS, 450 * PS, 800 * PS]}
    found = constraint.greatest({first: widths[first], second: widths[second]})
    assert found == pytest.approx([120 * PS, 450 * PS, 900 * PS])


def test_a_pulse_with_one_direction_fails():
    with pytest.raises(MeasureError, match="both D directions"):
        constraint.greatest({"rise": [1e-10]})


def test_windows_grow_by_the_half_ramps():
    # ramps of 10 ps and 0.5 ns slews: 16.67 ps and 833.3 ps, half their sum 425 ps
    far, window = constraint.span("setup", 10 * PS, 0.5 * NS, SETTINGS, RAMP)
    assert window == pytest.approx([-1.425 * NS, 1.425 * NS], rel=1e-6)
    assert far == pytest.approx(2.425 * NS, rel=1e-6)
    far, window = constraint.span("pulse", 0.5 * NS, 0.5 * NS, SETTINGS, RAMP)
    assert window == pytest.approx([0.0, 1.8333 * NS], rel=1e-4)
    assert far == pytest.approx(2.8333 * NS, rel=1e-4)


def test_an_unknown_kind_fails():
    with pytest.raises(MeasureError, match="recovery"):
        constraint.span("recovery", 10 * PS, 10 * PS, SETTINGS, RAMP)


def test_the_output_moves_against_d_in_an_inverting_latch():
    assert constraint.search("s", "setup", LATCH, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)["out_rises"]
    entry = constraint.search("s", "hold", INVERTING, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
    assert not entry["out_rises"] and (entry["dfrom"], entry["dto"]) == (0.0, VDD)


def fake_setup(cell=LATCH):
    return ngspice.Setup(cell, kit.Corner("tt", "tt", VDD, 25.0, ""), Path("header.spice"), Path("cell.spice"),
                         Path("runs"))


def control(text):
    return text[text.index(".control"):text.index(".endc")]


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_the_deck_bisects_each_search_and_prints_its_numbers(kind):
    searches = [constraint.search(name, kind, LATCH, direction, 10 * PS, 0.5 * NS, SETTINGS, RAMP, VDD)
                for name, direction in (("s0_0", "rise"), ("s0_1", "fall"))]
    text = constraint.render(fake_setup(), kind, SETTINGS, RAMP, searches)
    # 11 coarse halvings, then 5 from the coarse bracket or all 16 from the whole window
    assert text.count("repeat 11") == 2 and text.count("let left = 5") == 2 and text.count("let left = 16") == 2
    assert text.count("tran 1e-11 ") > 0 and text.count("while left gt 0") == 4 and text.count("while rounds") == 2
    for name in ("s0_0", "s0_1"):
        assert f"print {' '.join(f'{name}_{key}' for key in constraint.KEYS)}" in text
    assert "xdut in clk out vdd 0 vdd 0 latch_a" in text


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_a_deck_without_coarse_runs_bisects_the_whole_window(kind):
    entry = constraint.search("s0_0", kind, LATCH, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
    text = constraint.render(fake_setup(), kind, {**SETTINGS, "coarse_steps": 0}, RAMP, [entry])
    assert "repeat" not in control(text) and "tran 1e-11 " not in text and text.count("let left = 16") == 1


@pytest.mark.parametrize("change", [{"coarse_steps": 16}, {"coarse_steps": -1}, {"coarse_moves": -1}])
def test_coarse_settings_outside_their_range_fail(change):
    entry = constraint.search("s0_0", "setup", LATCH, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
    with pytest.raises(MeasureError, match="coarse"):
        constraint.render(fake_setup(), "setup", {**SETTINGS, **change}, RAMP, [entry])


def test_setup_searches_of_one_d_slew_share_their_far_runs():
    searches = [constraint.search(f"s{i}_{j}", "setup", LATCH, "rise", gate, d, SETTINGS, RAMP, VDD)
                for i, gate in enumerate((10 * PS, 0.5 * NS)) for j, d in enumerate((10 * PS, 0.5 * NS))]
    constraint.share_far_runs(searches)
    assert [entry["far_from"] for entry in searches] == [None, None, "s0_0", "s0_1"]
    text = constraint.render(fake_setup(), "setup", SETTINGS, RAMP, searches)
    assert "let s1_0_far = s0_0_far" in text and "let s1_1_farok = s0_1_farok" in text
    assert "let s0_1_far = metric" in text and "let s1_1_far = metric" not in text


def test_searches_of_other_d_levels_keep_their_own_far_runs():
    searches = [constraint.search(f"s{k}", "setup", LATCH, direction, 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
                for k, direction in enumerate(("rise", "fall"))]
    assert [entry["far_from"] for entry in constraint.share_far_runs(searches)] == [None, None]


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_no_let_in_the_deck_holds_a_redirection(kind):
    # ngspice reads < and > outside an if as redirection of the command's input or output
    entry = constraint.search("s0_0", kind, LATCH, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
    text = constraint.render(fake_setup(), kind, SETTINGS, RAMP, [entry], [{**entry, "value": 1e-10, "raw": "a.raw"}])
    bad = [line for line in control(text).splitlines() if not line.startswith(("if", "*")) and re.search("[<>]", line)]
    assert not bad


@pytest.mark.parametrize("far, fails", [(346 * PS, False), (350 * PS, True)])
def test_a_far_delay_too_long_for_the_runs_fails(far, fails):
    # fast ramps of 16.7 ps and settle 0.75 ns: 383 ps of room, 348 ps of far delay at 10 %
    entry = constraint.search("s0_0", "setup", LATCH, "rise", 10 * PS, 10 * PS, SETTINGS, RAMP, VDD)
    settings = {**SETTINGS, "settle": 0.75 * NS}
    if fails:
        with pytest.raises(MeasureError, match="lengthen settle"):
            constraint.fits(far, entry, "setup", settings, "case")
    else:
        constraint.fits(far, entry, "setup", settings, "case")


def test_the_grid_is_read_from_the_kit_latch(tt):
    header = kit.liberty_header(tt)
    grid = constraint.kit_grid(kit.kit_cell(tt, "sky130_fd_sc_hd__dlxtp_1"), header)
    assert grid["gate_slews"] == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])
    assert grid["d_slews"] == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])
    assert grid["pulse_slews"] == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])
    assert grid["loads"][0] == pytest.approx(0.5e-15) and grid["loads"][-1] == pytest.approx(160.227e-15)
    assert len(grid["loads"]) == 7 and grid["degrade"] == pytest.approx(0.1)
