"""Latch windows past the deepest run against restarted runs, without ngspice"""

import math

import pytest

from foldscan.latch import deep
from foldscan.measure import MeasureError

PS = 1e-12


def anchor(t_d=1000, w_d=1e-20, s_d=50, tau=50, tau_s=40):
    """An anchor entry, times in ps."""
    return {"t_d": t_d * PS, "w_d": w_d, "s_d": s_d * PS, "tau": tau * PS, "tau_s": tau_s * PS}


def summary(windows=None):
    per_load = {"0.5f": {"load": 0.5e-15}, "23.4143f": {"load": 23.41428e-15}}
    windows = windows or {"0.5f": {"rise": {"right": anchor(), "left": {"window": "none"}},
                                   "fall": {"right": anchor(), "left": anchor(900)}}}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "loads": ["23.4143f", "0.5f"],
            "figures": {"per_load": per_load, "windows": windows}}


def test_the_least_characterised_load_is_judged():
    assert deep.judged_load(summary()) == (0.5e-15, "0.5f")


def test_sides_without_a_window_are_left_and_the_others_listed():
    found = [(direction, side) for direction, side, _ in deep.sides(summary(), "0.5f")]
    assert found == [("fall", "right"), ("fall", "left"), ("rise", "right")]


def test_a_side_with_a_window_and_no_anchor_fails():
    windows = {"0.5f": {"rise": {"right": {"error": "one run above the limit"}, "left": anchor()}}}
    with pytest.raises(MeasureError, match="has no anchor: one run above the limit"):
        deep.sides(summary(windows), "0.5f")


def test_a_load_without_anchors_fails():
    with pytest.raises(MeasureError, match="no anchors at 23.4143f"):
        deep.sides(summary(), "23.4143f")


def test_error_by_hand():
    # slope at tau: W(1500 ps) = 1e-20 exp(-500 / 50) = 4.539993e-25 s, against 4.3e-25 s restarted
    assert deep.error_pct(anchor(), 4.3e-25, 1500 * PS) == pytest.approx(100 * (4.539993e-25 / 4.3e-25 - 1), rel=1e-6)


def test_an_extrapolation_under_the_restarted_window_is_negative():
    assert deep.error_pct(anchor(), 5e-25, 1500 * PS) == pytest.approx(100 * (4.539993e-25 / 5e-25 - 1), rel=1e-6)


@pytest.mark.parametrize("restarted", ["2.5e-09 s lies outside the restarted runs' tr_total", 0.0, None])
def test_a_restart_without_a_window_there_fails(restarted):
    with pytest.raises(MeasureError, match="no window"):
        deep.error_pct(anchor(), restarted, 1500 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_is_the_largest_in_size_either_way(order):
    assert deep.figure([4.9, -5.1, 1.0][::order], {}) == 5.1


def test_no_judged_side_or_a_side_not_judged_is_unbounded():
    assert deep.figure([], {}) == math.inf
    assert deep.figure([1.0], {"window_deep 0.5f rise right": "MeasureError: no window"}) == math.inf


def test_a_deep_time_the_restart_does_not_report_fails():
    config = {"restart": {"deep_at": 3e-9, "w_at": [2e-9, 2.5e-9]}}
    figures, errors = deep.run(None, config, summary())
    assert figures == [("window_deep", math.inf)] and "w_at does not hold deep_at" in errors["window_deep"]


def restarted(ratios=(0.01, 0.02), gap=0.3 * PS):
    return {"stages": [{"ratio_agreement": r} for r in ratios], "sweep_overlap": gap}


def test_a_restart_within_its_checks_judges():
    deep.decided(restarted(), 45 * PS, 0.05)


def test_a_stage_just_past_the_ratio_bound_fails():
    deep.decided(restarted((0.01, 0.0499)), 45 * PS, 0.05)
    with pytest.raises(MeasureError, match="5.01% from its prediction"):
        deep.decided(restarted((0.0501, 0.01)), 45 * PS, 0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_runs_just_past_the_sweep_bound_fail(sign):
    # exp(gap / 45 ps) - 1 = 5 % at 2.1955 ps
    deep.decided(restarted(gap=sign * 2.19 * PS), 45 * PS, 0.05)
    with pytest.raises(MeasureError, match="off the sweep's"):
        deep.decided(restarted(gap=sign * 2.20 * PS), 45 * PS, 0.05)


def test_a_restart_that_never_meets_the_sweep_fails():
    with pytest.raises(MeasureError, match="nothing ties"):
        deep.decided(restarted(gap=None), 45 * PS, 0.05)


def test_a_missing_study_file_is_refused(tmp_path, capsys):
    assert deep.main(["--cell", "foldscan_dlatch", "--study", str(tmp_path / "none.json"),
                      "--build", str(tmp_path)]) == 2
    assert "can't be read" in capsys.readouterr().err


def test_a_side_is_written_where_the_report_reads_it(tmp_path):
    deep.write(tmp_path / "0.5f_rise_left", {"side": "left", "slope": 4.1e-11})
    assert (tmp_path / "0.5f_rise_left" / "restart.json").read_text().startswith("{")
