"""Loop gain without ngspice"""

import math

import pytest

from foldscan import ROOT, cells, cli, loopgain
from foldscan.measure import MeasureError

# Hand figures:
#     p(700) = 1400 (1 - sqrt(1 - 1/700)); with x = 1/700, 1 - sqrt(1 - x) = x/2 + x^2/8 + x^3/16
#            = 7.142857e-4 + 2.551e-7 + 1.8e-10 = 7.145410e-4, so p = 1.000357
#     printed form: 1400 (1 + 0.9992855) = 2799.0
#     A^2 = 1 + 1e-9: 1 - 1/A^2 = 1e-9, sqrt = 3.1622777e-5, p = 2 (1 + 1e-9)(1 - 3.1622777e-5) = 1.99993676


def test_p_of_the_papers_worked_value():
    assert loopgain.p_from(700) == pytest.approx(1.000357, abs=1e-6)


def test_the_printed_plus_form():
    assert loopgain.p_printed(700) == pytest.approx(2799.0, abs=0.1)


def test_p_just_above_a_loop_gain_of_one():
    assert loopgain.p_from(1 + 1e-9) == pytest.approx(1.99993676, abs=1e-8)


@pytest.mark.parametrize("a2", [1, 1.0, 0.5, -700, math.nan, math.inf, "700", None])
def test_p_needs_a_finite_loop_gain_above_one(a2):
    with pytest.raises(MeasureError, match=r"A\^2"):
        loopgain.p_from(a2)


# broken() on the own Schmitt cells' netlists: the fets whose gate (third word) is on Y, read off
# cells/*.spice by hand.
GATES_ON_Y = {"foldscan_schmitt6": {"xmp3", "xmn3"},
              "foldscan_schmittloop": {"xmpb", "xmnb"},
              "foldscan_schmittadj": {"xmp3", "xmn3"}}


def own_text(name):
    return cells.cell(name).netlist_path().read_text()


def subckt_lines(text, name):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


@pytest.mark.parametrize("name", sorted(GATES_ON_Y))
def test_broken_moves_exactly_the_gates_on_y(name):
    cell = cells.cell(name)
    assert cell.probes["feedback_in"] == "Y"
    before = subckt_lines(own_text(name), name)
    after = subckt_lines(loopgain.broken(own_text(name), name, "Y"), f"{name}_broken")
    head, new_head = before[0].split(), after[0].split()
    ports = [word for word in head[2:] if "=" not in word]
    params = [word for word in head[2:] if "=" in word]
    assert new_head == [".subckt", f"{name}_broken", *ports, "FB", *params]
    assert len(after) == len(before)
    moved = set()
    for old, new in zip(before[1:], after[1:]):
        old_words, new_words = old.split(), new.split()
        if old_words != new_words:
            assert old_words[2] == "Y" and new_words[2] == "FB"
            assert old_words[:2] + old_words[3:] == new_words[:2] + new_words[3:]  # drain, source, bulk kept
            moved.add(old_words[0])
    assert moved == GATES_ON_Y[name]


def test_broken_keeps_drains_and_sources_on_y():
    text = loopgain.broken(own_text("foldscan_schmitt6"), "foldscan_schmitt6", "Y")
    assert "xmp2 Y A x VPB" in text and "xmn2 Y A z VNB" in text


def test_broken_of_a_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no subcircuit foldscan_nokitcell"):
        loopgain.broken(own_text("foldscan_schmitt6"), "foldscan_nokitcell", "Y")


def test_broken_on_a_net_with_no_gate_fails():
    # x is only a drain and a source in foldscan_schmitt6
    with pytest.raises(MeasureError, match="no fet gate"):
        loopgain.broken(own_text("foldscan_schmitt6"), "foldscan_schmitt6", "x")


def test_broken_on_a_missing_net_fails():
    with pytest.raises(MeasureError, match="no net nonet"):
        loopgain.broken(own_text("foldscan_schmitt6"), "foldscan_schmitt6", "nonet")


def test_netlist_text_writes_out_an_include(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cell.spice").write_text(".subckt c A Y\nR1 A Y 1k\n.ends c\n")
    (tmp_path / "top.spice").write_text('* top\n.INCLUDE "sub/cell.spice"\n* end\n')
    assert loopgain.netlist_text(tmp_path / "top.spice") == "* top\n.subckt c A Y\nR1 A Y 1k\n.ends c\n* end"


def test_the_own_cells_netlist_reads_as_written():
    path = ROOT / "cells" / "foldscan_schmitt6.spice"
    assert loopgain.netlist_text(path) == path.read_text().rstrip("\n")


def test_a_self_include_fails(tmp_path):
    (tmp_path / "a.spice").write_text('.include "a.spice"\n')
    with pytest.raises(MeasureError, match="includes itself"):
        loopgain.netlist_text(tmp_path / "a.spice")


def test_a_self_include_by_another_path_fails_as_one(tmp_path):
    (tmp_path / "d").mkdir()
    (tmp_path / "d" / "a.spice").write_text('.include "../d/a.spice"\n')
    with pytest.raises(MeasureError, match="includes itself"):
        loopgain.netlist_text(tmp_path / "d" / "a.spice")


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "a.spice").write_text('.include "nokit.spice"\n')
    with pytest.raises(FileNotFoundError):
        loopgain.netlist_text(tmp_path / "a.spice")


# slope: y = 0.4 - 2.5 x on unequal steps gives -2.5.
X = [0.10, 0.15, 0.30, 0.70]


def test_slope_of_a_straight_line():
    assert loopgain.slope(X, [0.4 - 2.5 * x for x in X]) == pytest.approx(-2.5, rel=1e-12)


def test_slope_on_three_points():
    assert loopgain.slope(X[:3], [0.4 - 2.5 * x for x in X[:3]]) == pytest.approx(-2.5, rel=1e-12)


def test_slope_on_two_points_fails():
    with pytest.raises(MeasureError):
        loopgain.slope(X[:2], [0.15, 0.025])


def test_slope_with_a_nan_fails():
    with pytest.raises(MeasureError):
        loopgain.slope(X, [0.15, math.nan, -0.35, -1.35])


def test_slope_with_a_nan_sweep_value_fails():
    with pytest.raises(MeasureError):
        loopgain.slope([0.10, math.nan, 0.30, 0.70], [0.15, 0.025, -0.35, -1.35])


# cli.bench_figures: loopgain_product is the worst |product / A^2 - 1| in %, a2_max the largest A^2.
# By hand: 707 / 700 - 1 = +1 %, 388 / 400 - 1 = -3 %.
def bench_summary(gains):
    vins = [f"0.{8 + k}" for k in range(len(gains))]
    return {"cell": "foldscan_nokitcell", "multi_node": False, "vm_map": {vin: {"vm": 0.9} for vin in vins},
            "loopgain": dict(zip(vins, gains)),
            "inversion": {"a2_max": 700.0, "p": 1.000357, "by_vin": {vin: {"vm": 0.9002} for vin in vins}}}


@pytest.mark.parametrize("gains", [
    [{"a2": 700.0, "product": 707.0}, {"a2": 400.0, "product": 388.0}],
    [{"a2": 400.0, "product": 388.0}, {"a2": 700.0, "product": 707.0}],
])
def test_bench_figures_of_the_loop_gain(gains):
    figures = dict(cli.bench_figures(bench_summary(gains)))
    assert figures["loopgain_product"] == pytest.approx(3.0, abs=1e-9)
    assert figures["a2_max"] == 700.0
    assert figures["p"] == 1.000357 and figures["vm_spread"] == pytest.approx(0.2, abs=1e-9)


def test_no_product_row_without_a_loop_node():
    figures = dict(cli.bench_figures(bench_summary([{"a2": 700.0}, {"a2": 400.0}])))
    assert "loopgain_product" not in figures and figures["a2_max"] == 700.0
