"""Latch MTBF"""

import json
import math

import pytest

from foldscan.latch import mtbf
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


def study_file(folder, names=("1f", "4f"), cell=CELL):
    per_load = {"1f": entry(1 * F, T0, TAU), "4f": entry(4 * F, 5 * NS, 0.2 * NS)}
    summary = {"cell": cell, "corner": "tt", "loads": list(names), "unseen_load": None,
               "figures": {"per_load": {name: per_load[name] for name in names}}}
    path = folder / f"{cell}.json"
    path.write_text(json.dumps(summary))
    return path


@pytest.mark.parametrize("load, expected", [(1 * F, EXPECTED), (4 * F, math.exp(10) / (12.5e6 * 200e6 * 5e-9))])
def test_from_study_at_a_characterised_load(tmp_path, load, expected):
    found = mtbf.from_study(study_file(tmp_path), CELL, "latch", load, FCLK, FDATA, TSETUP)
    assert found == pytest.approx(expected, rel=1e-9)


def test_from_study_between_loads(tmp_path):
    found = mtbf.from_study(study_file(tmp_path), CELL, "latch", 2 * F, FCLK, FDATA, TSETUP)
    assert EXPECTED > found > math.exp(10) / (12.5e6 * 200e6 * 5e-9)


@pytest.mark.parametrize("load", [1 * F - 1e-21, 4 * F + 1e-21])
def test_from_study_outside_the_loads_fails(tmp_path, load):
    with pytest.raises(MeasureError, match="outside the characterised"):
        mtbf.from_study(study_file(tmp_path), CELL, "latch", load, FCLK, FDATA, TSETUP)


def test_from_study_of_a_flop_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not apply"):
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


@pytest.mark.parametrize("tr, expected", [(0.5e-9, 60e-12 * math.exp(-1.0)), (1.0e-9, 60e-12 * math.exp(-2.0))])
def test_a_side_shown_from_a_tr_on_takes_its_width_there(tr, expected):
    # tau 0.5 ns, shown from tr 0.5 ns on: a shorter tr takes the width at 0.5 ns
    assert mtbf.window([(60e-12, 0.5e-9, 0.5e-9)], tr) == pytest.approx(expected, rel=1e-12)
    assert mtbf.window([(60e-12, 0.5e-9, 0.5e-9)], 0.2e-9) == pytest.approx(60e-12 * math.exp(-1.0), rel=1e-12)


def test_at_a_characterised_load_its_own_fits_with_visible_from():
    # a side shown only from 0.3 ns on keeps that at its own load, where no interpolation is needed
    side = {"tau": 40e-12, "t0": 50e-12, "visible_from": 0.3e-9}
    windowless = {"tau": None, "t0": 0.0, "visible_from": math.inf}
    summary = {"cell": "foldscan_dlatch", "loads": ["1f", "4f"], "figures": {"per_load": {
        "1f": {"load": 1e-15, "directions": {"rise": {"sides": {"right": side, "left": side}}}},
        "4f": {"load": 4e-15, "directions": {"rise": {"sides": {"right": side, "left": windowless}}}}}}}
    assert mtbf.at_load(summary, 4e-15) == [[(50e-12, 40e-12, 0.3e-9), (0.0, None, math.inf)]]
    with pytest.raises(MeasureError, match="some loads only"):
        mtbf.at_load(summary, 2e-15)
