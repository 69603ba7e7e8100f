"""Latch MTBF"""

import json
import math

import numpy as np
import pytest

from foldscan.admittance import Rational
from foldscan.latch import fits, mtbf, window
from foldscan.measure import MeasureError

NS, F = 1e-9, 1e-15
CELL = "foldscan_dlatch"
# T0 and tau of the paper's worked example, clocked at 200 MHz with data at a sixteenth of it
T0, TAU = 3.9576 * NS, 0.18392 * NS
FCLK, FDATA, TSETUP = 200e6, 200e6 / 16, 0.5 * NS
# tr = 2.5 ns - 0.5 ns = 2 ns
EXPECTED = math.exp(2 / 0.18392) / (12.5e6 * 200e6 * 3.9576e-9)


def test_paper_example_by_hand():
    found = mtbf.latch([[(T0, TAU)]], FCLK, FDATA, TSETUP)
    assert found == pytest.approx(5.3e-3, rel=0.01)
    assert found == pytest.approx(EXPECTED, rel=1e-9)


def test_resolving_time():
    assert mtbf.resolving_time(FCLK, TSETUP) == pytest.approx(2 * NS, rel=1e-12)


@pytest.mark.parametrize("scale", [(1, 2), (2, 1)])
def test_directions_are_averaged(scale):
    # windows of 1 and 2 times the example's average to 1.5 times it
    directions = [[(T0 * scale[0], TAU)], [(T0 * scale[1], TAU)]]
    assert mtbf.latch(directions, FCLK, FDATA, TSETUP) == pytest.approx(EXPECTED / 1.5, rel=1e-9)


def test_sides_add():
    found = mtbf.latch([[(T0, TAU), (T0, TAU)]], FCLK, FDATA, TSETUP)
    assert found == pytest.approx(EXPECTED / 2, rel=1e-9)


@pytest.mark.parametrize("sides", [[(T0, TAU), (0.0, None)], [(0.0, None), (T0, TAU)]])
def test_windowless_side_adds_nothing(sides):
    assert mtbf.latch([sides], FCLK, FDATA, TSETUP) == pytest.approx(EXPECTED, rel=1e-9)


@pytest.mark.parametrize("fclk, fdata, tsetup, match", [
    (FCLK, FDATA, 2.5 * NS, "no time to resolve"),
    (FCLK, FDATA, 3 * NS, "no time to resolve"),
    (FCLK, FDATA, -0.1 * NS, "no resolving time"),
    (0.0, FDATA, TSETUP, "no resolving time"),
    (FCLK, 0.0, TSETUP, "no failures to count"),
])
def test_no_time_or_no_data_fails(fclk, fdata, tsetup, match):
    with pytest.raises(MeasureError, match=match):
        mtbf.latch([[(T0, TAU)]], fclk, fdata, tsetup)


@pytest.mark.parametrize("directions", [[], [[]], [[(0.0, None), (0.0, None)]]])
def test_no_window_fails(directions):
    with pytest.raises(MeasureError, match="no window|empty"):
        mtbf.latch(directions, FCLK, FDATA, TSETUP)


# study files
def direction(t0, tau):
    return {"sides": {"right": {"tau": tau, "t0": t0, "visible_from": 0.0},
                      "left": {"tau": None, "t0": 0.0, "visible_from": math.inf}}, "tau": tau, "t0": t0}


def entry(load, t0, tau):
    return {"load": load, "directions": {"rise": direction(t0, tau), "fall": direction(t0, tau)}, "tau": tau, "t0": t0}


def far_anchor(tau):
    """An anchor whose deepest run lies past every settling time asked here, so the fits stand."""
    return {"t_d": 1.0, "w_d": 1e-300, "s_d": tau, "tau": tau, "tau_s": 1e-9}


def anchors(tau):
    return {direction: {"right": far_anchor(tau), "left": {"window": "none"}} for direction in ("rise", "fall")}


def study_file(folder, names=("1f", "4f"), cell=CELL):
    per_load = {"1f": entry(1 * F, T0, TAU), "4f": entry(4 * F, 5 * NS, 0.2 * NS)}
    summary = {"cell": cell, "corner": "tt", "loads": list(names), "unseen_load": None,
               "figures": {"per_load": {name: per_load[name] for name in names},
                           "windows": {"1f": anchors(TAU), "4f": anchors(0.2 * NS)}},
               "hold_models": {"1f": {"loop": {"tau": TAU, "tau_s": 1 * NS}},
                               "4f": {"loop": {"tau": 0.2 * NS, "tau_s": 1 * NS}}}}
    path = folder / f"{cell}.json"
    path.write_text(json.dumps(summary))
    return path


@pytest.mark.parametrize("load, expected", [(1 * F, EXPECTED), (4 * F, math.exp(10) / (12.5e6 * 200e6 * 5e-9))])
def test_from_study_at_a_characterised_load(tmp_path, load, expected):
    found = mtbf.from_study(study_file(tmp_path), CELL, "latch", load, FCLK, FDATA, TSETUP)
    assert found == pytest.approx(expected, rel=1e-9)


def test_from_study_between_loads_by_hand(tmp_path):
    # 2 fF lies halfway between 1 and 4 fF in ln load, and each load's model tau is its fit's: the
    # level is ln sqrt(T0(1 fF) T0(4 fF)) and tau sqrt(TAU 0.2 ns), both geometric means
    found = mtbf.from_study(study_file(tmp_path), CELL, "latch", 2 * F, FCLK, FDATA, TSETUP)
    width = math.sqrt(T0 * 5 * NS) * math.exp(-2 * NS / math.sqrt(TAU * 0.2 * NS))
    assert found == pytest.approx(1 / (FDATA * FCLK * width), rel=1e-9)
    assert EXPECTED > found > math.exp(10) / (12.5e6 * 200e6 * 5e-9)


@pytest.mark.parametrize("load", [1 * F - 1e-21, 4 * F + 1e-21])
def test_from_study_outside_the_loads_fails(tmp_path, load):
    with pytest.raises(MeasureError, match="outside the characterised"):
        mtbf.from_study(study_file(tmp_path), CELL, "latch", load, FCLK, FDATA, TSETUP)


def test_from_study_of_a_flop_fails(tmp_path):
    # a static latch's file asked for as a flop
    with pytest.raises(MeasureError, match="is a flop, and its study file is of a static cell"):
        mtbf.from_study(study_file(tmp_path), CELL, "flop", 2 * F, FCLK, FDATA, TSETUP)


def test_from_study_of_another_cell_fails(tmp_path):
    path = study_file(tmp_path, cell="sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(MeasureError, match="not foldscan_dlatch"):
        mtbf.from_study(path, CELL, "latch", 2 * F, FCLK, FDATA, TSETUP)


def test_from_study_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no skew study"):
        mtbf.from_study(tmp_path / "none.json", CELL, "latch", 2 * F, FCLK, FDATA, TSETUP)


def test_from_study_with_one_characterised_load_fails(tmp_path):
    with pytest.raises(MeasureError, match="1 characterised loads of 1"):
        mtbf.from_study(study_file(tmp_path, names=("1f",)), CELL, "latch", 1 * F, FCLK, FDATA, TSETUP)


def test_from_study_with_a_failed_load_fails(tmp_path):
    path = study_file(tmp_path)
    summary = json.loads(path.read_text())
    del summary["figures"]["per_load"]["4f"]
    path.write_text(json.dumps(summary))
    with pytest.raises(MeasureError, match="1 characterised loads of 2"):
        mtbf.from_study(path, CELL, "latch", 1 * F, FCLK, FDATA, TSETUP)


@pytest.mark.parametrize("tr", [0.5e-9 * (1 - 1e-9), 0.2e-9])
def test_a_resolving_time_under_a_sides_shortest_tr_is_refused(tr):
    # shown from tr 0.5 ns on: a shorter tr is refused, never taken at 0.5 ns
    with pytest.raises(MeasureError, match="shorter than a side's shortest swept tr"):
        mtbf.window([(60e-12, 0.5e-9, 0.5e-9)], tr)
    assert mtbf.window([(60e-12, 0.5e-9, 0.5e-9)], 0.5e-9) == pytest.approx(60e-12 * math.exp(-1.0), rel=1e-12)


def test_at_a_characterised_load_its_own_fits_with_visible_from():
    # a side shown only from 0.3 ns on keeps that at its own load, where no interpolation is needed
    summary = visible_study()
    ln_width, carried = mtbf.at_load(summary, 4e-15, 0.4e-9)
    assert ln_width == pytest.approx(math.log(50e-12) - 0.4e-9 / 40e-12, rel=1e-12)
    assert carried == []
    with pytest.raises(MeasureError, match="foldscan_dlatch at 4f, D rise, right side: a settling time of .* is shorter"):
        mtbf.at_load(summary, 4e-15, 0.3e-9 * (1 - 1e-9))


def visible_study():
    side = {"tau": 40e-12, "t0": 50e-12, "visible_from": 0.3e-9}
    windowless = {"tau": None, "t0": 0.0, "visible_from": math.inf}
    far = {"right": far_anchor(40e-12), "left": far_anchor(40e-12)}
    return {"cell": "foldscan_dlatch", "loads": ["1f", "4f"], "figures": {"per_load": {
        "1f": {"load": 1e-15, "directions": {"rise": {"sides": {"right": side, "left": side}}}},
        "4f": {"load": 4e-15, "directions": {"rise": {"sides": {"right": side, "left": windowless}}}}},
        "windows": {"1f": {"rise": far}, "4f": {"rise": {"right": far_anchor(40e-12), "left": {"window": "none"}}}}},
        "hold_models": {"1f": {"loop": {"tau": 40e-12, "tau_s": 1e-9}}, "4f": {"loop": {"tau": 40e-12, "tau_s": 1e-9}}}}


def test_a_side_with_a_window_at_one_load_only_is_interpolated():
    # 2 fF: half way in ln load between two sides of 50 ps at 1 fF and one at 4 fF, same tau
    ln_width, _ = mtbf.at_load(visible_study(), 2e-15, 0.4e-9)
    assert ln_width == pytest.approx(math.log(50e-12) + 0.5 * math.log(2) - 0.4e-9 / 40e-12, rel=1e-12)


# flop
PS = 1e-12
FLOP = "sky130_fd_sc_hd__dfrtp_1"
# the same example over the whole period: 2.5 ns of master, 2.5 ns less 0.5 ns of slave
FLOP_EXPECTED = math.exp(2.5 / 0.18392 + 2.0 / 0.18392) / (3.9576e-9 * 200e6 * 12.5e6)


def test_flop_by_hand():
    found = mtbf.flop(T0, TAU, TAU, FCLK, FDATA, TSETUP)
    assert found == pytest.approx(4.3e3, rel=0.01)
    assert found == pytest.approx(FLOP_EXPECTED, rel=1e-9)


def test_flop_and_latch_formulas_are_decades_apart():
    # the master's high phase adds a factor of exp(2.5 / 0.18392), about 8e5
    ratio = mtbf.flop(T0, TAU, TAU, FCLK, FDATA, TSETUP) / mtbf.latch([[(T0, TAU)]], FCLK, FDATA, TSETUP)
    assert ratio > 1e5
    assert ratio == pytest.approx(math.exp(2.5 / 0.18392), rel=1e-9)


@pytest.mark.parametrize("tau_master, tau_slave, exponent", [
    (40 * PS, 60 * PS, 2.5 / 0.04 + 2.0 / 0.06),
    (60 * PS, 40 * PS, 2.5 / 0.06 + 2.0 / 0.04),
])
def test_flop_with_unequal_taus_by_hand(tau_master, tau_slave, exponent):
    found = mtbf.flop(T0, tau_master, tau_slave, FCLK, FDATA, TSETUP)
    assert found == pytest.approx(math.exp(exponent) / (3.9576e-9 * 200e6 * 12.5e6), rel=1e-9)


def test_flop_master_and_slave_taus_are_not_interchangeable():
    # exponents 95.83 and 91.67
    one = mtbf.flop(T0, 40 * PS, 60 * PS, FCLK, FDATA, TSETUP)
    other = mtbf.flop(T0, 60 * PS, 40 * PS, FCLK, FDATA, TSETUP)
    assert one / other == pytest.approx(math.exp(25 / 6), rel=1e-9)


def test_flop_duty_by_hand():
    # a duty of 0.3 gives 1.5 ns high and 3.5 ns low, and exp(1.5 / 0.04 + 3.0 / 0.06) = exp(87.5)
    found = mtbf.flop(T0, 40 * PS, 60 * PS, FCLK, FDATA, TSETUP, duty=0.3)
    assert found == pytest.approx(math.exp(87.5) / (3.9576e-9 * 200e6 * 12.5e6), rel=1e-9)

    # with equal taus only the period less setup counts
    assert mtbf.flop(T0, TAU, TAU, FCLK, FDATA, TSETUP, duty=0.3) == pytest.approx(FLOP_EXPECTED, rel=1e-9)


@pytest.mark.parametrize("tsetup, duty", [(2.5 * NS, 0.5), (3 * NS, 0.5), (1.5 * NS, 0.7), (-0.1 * NS, 0.5)])
def test_flop_setup_as_long_as_the_low_phase_fails(tsetup, duty):
    with pytest.raises(MeasureError, match="leaves no time to resolve"):
        mtbf.flop(T0, TAU, TAU, FCLK, FDATA, tsetup, duty)


@pytest.mark.parametrize("t0, tau_master, tau_slave, fclk, fdata, duty", [
    (0.0, TAU, TAU, FCLK, FDATA, 0.5),
    (T0, 0.0, TAU, FCLK, FDATA, 0.5),
    (T0, TAU, 0.0, FCLK, FDATA, 0.5),
    (T0, TAU, TAU, 0.0, FDATA, 0.5),
    (T0, TAU, TAU, FCLK, 0.0, 0.5),
    (T0, TAU, TAU, FCLK, FDATA, 0.0),
    (T0, TAU, TAU, FCLK, FDATA, 1.0),
])
def test_flop_without_rates_or_taus_fails(t0, tau_master, tau_slave, fclk, fdata, duty):
    with pytest.raises(MeasureError, match="flop formula needs"):
        mtbf.flop(t0, tau_master, tau_slave, fclk, fdata, TSETUP, duty)


# dynamic latch at 20 MHz with data at a sixteenth of it
DT1 = 0.05933 * NS
SLOW = (20e6, 20e6 / 16, 0.5 * NS)


def test_dynamic_by_hand():
    found = mtbf.dynamic([(DT1, 0.0, 80 * PS)], *SLOW)
    assert found == pytest.approx(0.67e-3, rel=0.01)
    assert found == pytest.approx(1 / (1.25e6 * 20e6 * 0.05933e-9), rel=1e-9)


def test_dynamic_with_a_tail_by_hand():
    # at 20 MHz the tail is exp(-24.5 ns / 80 ps) = exp(-306) of A and Delta T_1 alone counts
    assert mtbf.dynamic([(DT1, 20 * PS, 80 * PS)], *SLOW) == pytest.approx(1 / (1.25e6 * 20e6 * DT1), rel=1e-9)

    # at 1 GHz with a 0.2 ns setup tr is 0.3 ns, and 20 ps exp(-3.75) adds 0.470355 ps to 59.33 ps
    found = mtbf.dynamic([(DT1, 20 * PS, 80 * PS)], 1e9, 1e9 / 16, 0.2 * NS)
    assert found == pytest.approx(1 / (62.5e6 * 1e9 * 59.800355e-12), rel=1e-6)
    assert found == pytest.approx(1 / (62.5e6 * 1e9 * (DT1 + 20 * PS * math.exp(-3.75))), rel=1e-9)


def test_dynamic_directions_are_averaged():
    # Delta T_1 of 1 and 2 times the example's average to 1.5 times it
    found = mtbf.dynamic([(DT1, 0.0, 80 * PS), (2 * DT1, 0.0, 80 * PS)], *SLOW)
    assert found == pytest.approx(1 / (1.25e6 * 20e6 * 1.5 * DT1), rel=1e-9)


@pytest.mark.parametrize("directions, rates, match", [
    ([], SLOW, "no window"),
    ([(0.0, 0.0, 80 * PS)], SLOW, "window is empty"),
    ([(DT1, 0.0, 80 * PS)], (20e6, 0.0, 0.5 * NS), "no failures to count"),
    ([(DT1, 0.0, 80 * PS)], (20e6, 1.25e6, 25 * NS), "no time to resolve"),
])
def test_dynamic_without_a_window_or_time_fails(directions, rates, match):
    with pytest.raises(MeasureError, match=match):
        mtbf.dynamic(directions, *rates)


# flop and dynamic study files
LOAD = 3.42157e-15
TAU_SLAVE = 0.2 * NS


def slave_model(tau, conductance=1e-4, scale=1e10):
    """A single node H = g - sC: its one positive root g / C is 1 / tau at no load."""
    rational = Rational(np.array([conductance, -conductance * tau * scale]), np.array([1.0]), scale)
    return {"fit": rational.as_dict(), "vm": 0.9, "band": [0.01 / tau, 100 / tau]}


def flop_file(folder, models=True, load=LOAD):
    name = fits.load_name(load)
    summary = {"cell": FLOP, "corner": "tt", "mode": "flop", "loads": [name],
               "figures": {"per_load": {name: {"load": load, "t0": T0, "tau": TAU}}}}
    if models:
        summary["slave_models"] = {name: slave_model(TAU_SLAVE)}
    path = folder / f"{FLOP}.json"
    path.write_text(json.dumps(summary))
    return path


DYNAMIC = "foldscan_dlatchdyn"
DYNAMIC_DIRECTIONS = {"rise": {"dt1": DT1, "a": 20 * PS, "tau": 80 * PS},
                      "fall": {"dt1": 2 * DT1, "a": 30 * PS, "tau": 90 * PS}}


def dynamic_file(folder, load=LOAD):
    name = fits.load_name(load)
    summary = {"cell": DYNAMIC, "corner": "tt", "mode": "dynamic", "loads": [name],
               "figures": {"per_load": {name: {"load": load, "directions": DYNAMIC_DIRECTIONS}}}}
    path = folder / f"{DYNAMIC}.json"
    path.write_text(json.dumps(summary))
    return path


def test_from_study_of_a_flop_by_hand(tmp_path):
    found = mtbf.from_study(flop_file(tmp_path), FLOP, "flop", LOAD, FCLK, FDATA, TSETUP)
    assert found == pytest.approx(mtbf.flop(T0, TAU, TAU_SLAVE, FCLK, FDATA, TSETUP), rel=1e-9)
    assert found == pytest.approx(math.exp(2.5 / 0.18392 + 2.0 / 0.2) / (3.9576e-9 * 200e6 * 12.5e6), rel=1e-9)


def test_from_study_refuses_the_latch_formula_for_a_flop(tmp_path):
    with pytest.raises(MeasureError, match="is a latch, and its study file is of a flop cell"):
        mtbf.from_study(flop_file(tmp_path), FLOP, "latch", LOAD, FCLK, FDATA, TSETUP)


def test_from_study_of_a_flop_with_a_latch_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="is a flop, and its study file is of a static cell"):
        mtbf.from_study(study_file(tmp_path), CELL, "flop", 1 * F, FCLK, FDATA, TSETUP)


def test_from_study_of_a_flop_at_another_load_fails(tmp_path):
    with pytest.raises(MeasureError, match="characterised at 3.42157f only, not at 4 fF"):
        mtbf.from_study(flop_file(tmp_path), FLOP, "flop", 4 * F, FCLK, FDATA, TSETUP)


def test_from_study_of_a_flop_without_its_slave_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="no slave model"):
        mtbf.from_study(flop_file(tmp_path, models=False), FLOP, "flop", LOAD, FCLK, FDATA, TSETUP)


def test_from_study_of_the_dynamic_latch_by_hand(tmp_path):
    found = mtbf.from_study(dynamic_file(tmp_path), DYNAMIC, "latch", LOAD, *SLOW)
    expected = mtbf.dynamic([(DT1, 20 * PS, 80 * PS), (2 * DT1, 30 * PS, 90 * PS)], *SLOW)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(1 / (1.25e6 * 20e6 * 1.5 * DT1), rel=1e-9)


@pytest.mark.parametrize("load", [1 * F, LOAD * (1 + 1e-4)])
def test_from_study_of_the_dynamic_latch_at_another_load_fails(tmp_path, load):
    with pytest.raises(MeasureError, match="characterised at 3.42157f only"):
        mtbf.from_study(dynamic_file(tmp_path), DYNAMIC, "latch", load, *SLOW)


def test_from_study_of_the_dynamic_latch_at_the_load_to_six_figures(tmp_path):
    found = mtbf.from_study(dynamic_file(tmp_path), DYNAMIC, "latch", LOAD * (1 + 1e-7), *SLOW)
    assert found == pytest.approx(1 / (1.25e6 * 20e6 * 1.5 * DT1), rel=1e-9)


def test_from_study_of_the_dynamic_latch_as_a_flop_fails(tmp_path):
    with pytest.raises(MeasureError, match="is a flop, and its study file is of a dynamic cell"):
        mtbf.from_study(dynamic_file(tmp_path), DYNAMIC, "flop", LOAD, *SLOW)


def test_from_study_of_a_schmitt_trigger_fails(tmp_path):
    with pytest.raises(MeasureError, match="no MTBF formula applies"):
        mtbf.from_study(study_file(tmp_path), CELL, "schmitt", 1 * F, FCLK, FDATA, TSETUP)


@pytest.mark.parametrize("kind", ["flop", "dynamic"])
def test_from_study_at_a_load_of_seven_figures(tmp_path, kind):
    load = 8.950621e-15
    if kind == "flop":
        found = mtbf.from_study(flop_file(tmp_path, load=load), FLOP, "flop", load, FCLK, FDATA, TSETUP)
        assert found == pytest.approx(mtbf.flop(T0, TAU, TAU_SLAVE, FCLK, FDATA, TSETUP), rel=1e-9)
    else:
        found = mtbf.from_study(dynamic_file(tmp_path, load=load), DYNAMIC, "latch", load, *SLOW)
        assert found == pytest.approx(1 / (1.25e6 * 20e6 * 1.5 * DT1), rel=1e-9)


def test_from_study_of_the_dynamic_latch_with_one_direction_fails(tmp_path):
    path = dynamic_file(tmp_path)
    summary = json.loads(path.read_text())
    summary["figures"]["per_load"]["3.42157f"]["directions"].pop("fall")
    path.write_text(json.dumps(summary))
    with pytest.raises(MeasureError, match="no fit of both D directions"):
        mtbf.from_study(path, DYNAMIC, "latch", LOAD, *SLOW)


def test_a_flop_beyond_the_largest_float_is_infinite():
    # 25 ns / 44 ps alone is exp(568)
    assert mtbf.flop(T0, 44e-12, 52e-12, 20e6, 1.25e6, TSETUP) == math.inf
    assert math.isfinite(mtbf.flop(T0, 44e-12, 52e-12, 200e6, 12.5e6, TSETUP))


def test_a_latch_window_below_the_smallest_float_is_infinite():
    # 24.5 ns / 30 ps is exp(-817), under the smallest float
    assert mtbf.latch([[(T0, 30e-12)]], 20e6, 1.25e6, TSETUP) == math.inf
    with pytest.raises(MeasureError, match="window is empty"):
        mtbf.latch([[(0.0, 30e-12)]], 20e6, 1.25e6, TSETUP)


# past the deepest run
def test_past_its_anchor_a_side_is_carried_toward_the_loop_tau():
    # a side fitted at 40 ps whose deepest run (1 ns, 1e-20 s) still slopes at 37.8 ps
    found = window.Anchor(1e-9, 1e-20, 37.8e-12, 40.78e-12, 2.86e-9)
    side = (60e-12, 40e-12, 0.0, found)
    assert mtbf.window([side], 0.9e-9) == pytest.approx(60e-12 * math.exp(-0.9e-9 / 40e-12), rel=1e-12)
    assert mtbf.window([side], 2.5e-9) == pytest.approx(math.exp(found.ln_width(2.5e-9)), rel=1e-12)


@pytest.mark.parametrize("entry", [None, {"error": "the right side has 1 metastable runs above the fit limit"}])
def test_a_side_with_a_window_but_no_anchor_fails(tmp_path, entry):
    path = study_file(tmp_path)
    summary = json.loads(path.read_text())
    if entry is None:
        del summary["figures"]["windows"]["1f"]["rise"]["right"]
    else:
        summary["figures"]["windows"]["1f"]["rise"]["right"] = entry
    path.write_text(json.dumps(summary))
    with pytest.raises(MeasureError, match="rise right side has no anchor"):
        mtbf.from_study(path, CELL, "latch", 1 * F, FCLK, FDATA, TSETUP)


# between loads, at common settling times
def three_loads():
    """Three loads whose sides, fits and models all differ: (T0 right, T0 left, fitted tau, model tau)."""
    table = {"1f": (1e-15, 40e-12, 10e-12, 30e-12, 31e-12), "4f": (4e-15, 60e-12, 25e-12, 40e-12, 41e-12),
             "16f": (16e-15, 90e-12, 70e-12, 55e-12, 54e-12)}
    per_load, windows, models = {}, {}, {}
    for name, (load, right, left, tau, model) in table.items():
        sides = {"right": {"tau": tau, "t0": right, "visible_from": 0.1e-9},
                 "left": {"tau": tau * 1.01, "t0": left, "visible_from": 0.1e-9}}
        per_load[name] = {"load": load, "directions": {"rise": {"sides": sides}}}
        windows[name] = {"rise": {"right": far_anchor(tau), "left": far_anchor(tau)}}
        models[name] = {"loop": {"tau": model, "tau_s": 1e-9}}
    return {"cell": CELL, "loads": list(table), "figures": {"per_load": per_load, "windows": windows},
            "hold_models": models}, table


def test_the_last_interval_off_the_grid_by_hand():
    summary, table = three_loads()
    tr, load = 0.77e-9, 8e-15

    def level(name):
        _, right, left, tau, model = table[name]
        return math.log(right * math.exp(-tr / tau) + left * math.exp(-tr / (tau * 1.01))) + tr / model

    # 8 fF lies half way between 4 and 16 fF in ln load; its model tau is the geometric mean of 41 and 54 ps
    tau = math.sqrt(41e-12 * 54e-12)
    expected = 0.5 * (level("4f") + level("16f")) - tr / tau
    ln_width, carried = mtbf.at_load(summary, load, tr)
    assert ln_width == pytest.approx(expected, rel=1e-12)
    assert carried == []
    assert mtbf.model_tau(summary, load) == pytest.approx(tau, rel=1e-12)

    # off the middle of the interval too: a quarter of the way in ln load
    load = 4e-15 * 4 ** 0.25
    tau = math.exp(math.log(41e-12) + 0.25 * math.log(54 / 41))
    expected = level("4f") + 0.25 * (level("16f") - level("4f")) - tr / tau
    assert mtbf.at_load(summary, load, tr)[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("load", [1e-15 * (1 - 1e-6), 16e-15 * (1 + 1e-6)])
def test_a_load_just_outside_the_range_is_refused(load):
    with pytest.raises(MeasureError, match="outside the characterised loads"):
        mtbf.at_load(three_loads()[0], load, 0.5e-9)


def test_a_settling_time_just_under_the_shortest_swept_tr_is_refused():
    summary, _ = three_loads()
    with pytest.raises(MeasureError, match=r"foldscan_dlatch at 4f, D rise, right side"):
        mtbf.at_load(summary, 8e-15, 0.1e-9 * (1 - 1e-9))
    assert math.isfinite(mtbf.at_load(summary, 8e-15, 0.1e-9)[0])


@pytest.mark.parametrize("right, left", [(60e-12, 25e-12), (25e-12, 60e-12)])
def test_sides_with_unequal_windows_add_in_either_order(right, left):
    summary, _ = three_loads()
    sides = summary["figures"]["per_load"]["4f"]["directions"]["rise"]["sides"]
    sides["right"]["t0"], sides["left"]["t0"] = right, left
    sides["left"]["tau"] = sides["right"]["tau"] = 40e-12
    ln_width, _ = mtbf.load_window(summary, "4f", 0.5e-9)
    assert ln_width == pytest.approx(math.log(85e-12) - 0.5e-9 / 40e-12, rel=1e-12)


def test_a_kit_latch_between_its_two_loads_is_answered():
    # as dlxtp_1: one side has no window at the larger load, which no longer refuses 5 fF
    summary = visible_study()
    assert mtbf.latch_at(summary, 2e-15, 1e9, 1e8, 0.0) > 0


def test_a_load_past_the_models_is_refused():
    summary, _ = three_loads()
    del summary["hold_models"]["16f"]
    with pytest.raises(MeasureError, match="hold loop models from 1 to 4 fF only"):
        mtbf.model_tau(summary, 8e-15)
    del summary["hold_models"]
    with pytest.raises(MeasureError, match="no hold loop model"):
        mtbf.model_tau(summary, 2e-15)


def test_a_side_carried_past_its_deepest_run_is_named():
    summary, _ = three_loads()
    summary["figures"]["windows"]["16f"]["rise"]["left"] = {"t_d": 0.6e-9, "w_d": 1e-18, "s_d": 55e-12,
                                                             "tau": 54e-12, "tau_s": 0.1e-9}
    _, carried = mtbf.at_load(summary, 8e-15, 0.77e-9)
    assert carried == ["16f D rise left"]
    assert "carried past the deepest run on 1 side(s): 16f D rise left" in mtbf.source(summary, 8e-15, 0.77e-9)
    assert mtbf.source(summary, 8e-15, 0.5e-9).startswith("measured")


# the unseen load's own sweeps
def unseen_sweeps(t0=50e-12, tau=47e-12):
    runs = [{"side": "right", "kind": "sweep", "region": "metastable", "delta": d, "tr": tr}
            for d, tr in ((1e-15, 0.2e-9), (1e-18, 0.5e-9), (1e-20, 0.8e-9))]
    runs += [{"side": "left", "kind": "sweep", "region": "metastable", "delta": d, "tr": tr}
             for d, tr in ((1e-15, 0.25e-9), (1e-20, 0.7e-9), (1e-22, 0.95e-9))]
    fits_ = {"right": {"tau": tau, "t0": t0, "visible_from": 0.2e-9},
             "left": {"tau": tau, "t0": t0 / 2, "visible_from": 0.25e-9}}
    return {"rise": {"runs": runs, "fit_limit": 1e-20, "fits": fits_}}


def test_the_swept_span_is_common_to_the_sides():
    # right 0.2 to 0.8 ns, left 0.25 ns to 0.7 ns (its 0.95 ns run lies under the fit limit)
    assert mtbf.swept_span(unseen_sweeps()) == (0.25e-9, 0.7e-9)


def test_window_unseen_by_hand():
    summary, table = three_loads()
    load = 8e-15
    found = mtbf.window_unseen(summary, load, unseen_sweeps())
    assert [row["t"] for row in found["at"]] == [pytest.approx(0.4e-9, rel=1e-12), pytest.approx(0.55e-9, rel=1e-12)]
    for row in found["at"]:
        own = 75e-12 * math.exp(-row["t"] / 47e-12)
        interpolated = math.exp(mtbf.at_load(summary, load, row["t"])[0])
        assert row["pct"] == pytest.approx(100 * (interpolated / own - 1), rel=1e-9)
    assert found["worst"] == max(abs(row["pct"]) for row in found["at"])


def test_an_unseen_side_with_a_window_and_no_runs_fails():
    sweeps = unseen_sweeps()
    sweeps["rise"]["runs"] = [run for run in sweeps["rise"]["runs"] if run["side"] == "right"]
    with pytest.raises(MeasureError, match="left side has a window and no metastable run"):
        mtbf.swept_span(sweeps)


def test_unseen_sides_that_share_no_settling_time_fail():
    sweeps = unseen_sweeps()
    sweeps["rise"]["fits"]["left"]["visible_from"] = 0.8e-9
    with pytest.raises(MeasureError, match="share no settling time"):
        mtbf.swept_span(sweeps)


def test_the_command_names_whether_the_window_is_measured_or_carried(tmp_path, capsys):
    from foldscan import cli

    summary, _ = three_loads()
    summary["figures"]["windows"]["16f"]["rise"]["left"] = {"t_d": 0.6e-9, "w_d": 1e-18, "s_d": 55e-12,
                                                             "tau": 54e-12, "tau_s": 0.1e-9}
    folder = tmp_path / "study" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{CELL}_skew.json").write_text(json.dumps(summary))
    common = ["mtbf", "--cell", CELL, "--fdata", "1e7", "--tsetup", "0", "--load", "8e-15", "--build", str(tmp_path)]
    assert cli.main(common + ["--fclk", "1e9"]) == 0
    out = capsys.readouterr().out
    assert "MTBF = " in out and "window measured" in out
    # tr 0.77 ns: the left side at 16 fF is carried past its deepest run
    assert cli.main(common + ["--fclk", repr(1 / (2 * 0.77e-9))]) == 0
    assert "window carried past the deepest run on 1 side(s): 16f D rise left" in capsys.readouterr().out
    # tr 50 ps lies under every side's shortest swept tr
    assert cli.main(common + ["--fclk", "1e10"]) == 2
    assert "foldscan_dlatch at 4f, D rise, right side" in capsys.readouterr().err
