"""Latch fits across loads"""

import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from foldscan.latch import fits, study
from foldscan.measure import MeasureError

PS, F = 1e-12, 1e-15
# every corner differs, and T0 is not monotonic in load
LOADS = np.array([1, 2, 5, 20]) * F
TAUS = np.array([40, 44, 51, 63]) * PS
T0S = np.array([60, 35, 90, 20]) * PS
SETTINGS = {"directions": ["rise", "fall"], "check_share": 0.05, "check_least": 2 * PS}


def sweep(tau_right, tau_left, t0_right=60 * PS, t0_left=25 * PS, check_worst=0.1, pct=0.2, residual=0.1 * PS):
    """A sweep's figures as skew.analyse returns them. A side with tau None has no window."""
    def side(tau, t0):
        if tau is None:
            return {"tau": None, "t0": 0.0, "points": 0, "used": [], "window": "none", "visible_from": math.inf}
        return {"tau": tau, "t0": t0, "points": 13, "worst_residual": residual, "visible_from": 100e-12}

    sides = {"right": side(tau_right, t0_right), "left": side(tau_left, t0_left)}
    taus = [value["tau"] for value in sides.values() if value["t0"] > 0]
    return {"fits": sides, "tau": sum(taus) / len(taus), "t0": sides["right"]["t0"] + sides["left"]["t0"],
            "check_worst": check_worst, "meas": {"pct": pct}, "checks": []}


# worst
@pytest.mark.parametrize("values", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_in_either_order(values):
    assert fits.worst(values) == 0.7
    assert fits.worst(iter(values)) == 0.7


@pytest.mark.parametrize("values", [[], [0.2, math.nan], [math.nan, 0.2], [0.2, None], [0.2, math.inf]])
def test_worst_of_nothing_or_not_a_number_is_unbounded(values):
    assert fits.worst(values) == math.inf


# load curves
def reference(load, values):
    return float(np.exp(PchipInterpolator(np.log(LOADS), np.log(values))(np.log(load))))


@pytest.mark.parametrize("load", [1.5 * F, 12 * F])
def test_load_curve_off_the_grid(load):
    curve = fits.LoadCurve(LOADS, TAUS, T0S)
    assert curve.tau(load) == pytest.approx(reference(load, TAUS), rel=1e-12)
    assert curve.t0(load) == pytest.approx(reference(load, T0S), rel=1e-12)

    # PCHIP in linear values lands elsewhere
    linear = float(PchipInterpolator(np.log(LOADS), T0S)(np.log(load)))
    assert abs(curve.t0(load) / linear - 1) > 1e-3


@pytest.mark.parametrize("index", range(4))
def test_load_curve_on_the_grid(index):
    curve = fits.LoadCurve(LOADS, TAUS, T0S)
    assert curve.tau(LOADS[index]) == pytest.approx(TAUS[index], rel=1e-12)
    assert curve.t0(LOADS[index]) == pytest.approx(T0S[index], rel=1e-12)


@pytest.mark.parametrize("load", [1 * F - 1e-21, 20 * F + 1e-21])
def test_load_just_outside_fails(load):
    curve = fits.LoadCurve(LOADS, TAUS, T0S)
    for value in (curve.tau, curve.t0):
        with pytest.raises(MeasureError, match="outside the characterised"):
            value(load)


def test_windowless_side_at_every_load():
    curve = fits.LoadCurve(LOADS, [None] * 4, [0.0] * 4)
    assert curve.windowless
    assert curve.tau(3 * F) is None and curve.t0(3 * F) == 0.0
    with pytest.raises(MeasureError, match="outside"):
        curve.t0(21 * F)


def test_window_at_some_loads_only_fails():
    with pytest.raises(MeasureError, match="some loads only"):
        fits.LoadCurve(LOADS, [40 * PS, None, 51 * PS, 63 * PS], [60 * PS, 0.0, 90 * PS, 20 * PS])


@pytest.mark.parametrize("tau", [0.0, -44 * PS, math.nan])
def test_non_positive_tau_fails(tau):
    with pytest.raises(MeasureError, match="finite and positive"):
        fits.LoadCurve(LOADS, [40 * PS, tau, 51 * PS, 63 * PS], T0S)


@pytest.mark.parametrize("loads", [[1 * F], [2 * F, 1 * F], [0.0, 1 * F]])
def test_loads_not_rising_and_positive_fail(loads):
    with pytest.raises(MeasureError, match="rising order"):
        fits.LoadCurve(loads, [40 * PS] * len(loads), [60 * PS] * len(loads))


# at a load no fit saw
def test_at_unseen_by_hand():
    # PCHIP through two points is a line: at 2 fF, halfway in ln load from 1 fF to 4 fF,
    # tau = 40 ps sqrt(50 / 40) = 44.72 ps and T0 = 60 ps sqrt(80 / 60) = 69.28 ps
    characterised = {1 * F: fits.per_load({"rise": sweep(40 * PS, None, 60 * PS)}),
                     4 * F: fits.per_load({"rise": sweep(50 * PS, None, 80 * PS)})}
    tau, t0 = 40 * PS * math.sqrt(1.25), 60 * PS * math.sqrt(80 / 60)
    tr = tau * math.log(t0 / 1e-16)
    unseen = sweep(44 * PS, None, 70 * PS)
    unseen["checks"] = [{"side": "right", "delta": 1e-16, "tr": tr, "region": "metastable"},
                        {"side": "right", "delta": 1e-16, "tr": tr * 1.06, "region": "metastable"},
                        {"side": "left", "delta": 1e-16, "tr": math.nan, "region": "no change"}]
    found = fits.at_unseen(characterised, 2 * F, {"rise": unseen}, 0.05, 2 * PS)
    assert found["sides"]["rise/right"]["tau"] == pytest.approx(tau, rel=1e-12)
    assert found["sides"]["rise/right"]["t0"] == pytest.approx(t0, rel=1e-12)
    assert found["sides"]["rise/left"]["t0"] == 0.0
    errors = [check["error"] for check in found["checks"]]
    assert errors[0] < 1e-9 and errors[1] == pytest.approx(0.06 / 1.06 / 0.05, rel=1e-9) and errors[2] == 0.0
    assert found["worst"] == errors[1]


def test_at_unseen_window_where_none_was_is_unbounded():
    characterised = {1 * F: fits.per_load({"rise": sweep(40 * PS, None)}),
                     4 * F: fits.per_load({"rise": sweep(50 * PS, None)})}
    unseen = sweep(44 * PS, None)
    unseen["checks"] = [{"side": "left", "delta": 1e-16, "tr": 300 * PS, "region": "metastable"}]
    assert fits.at_unseen(characterised, 2 * F, {"rise": unseen}, 0.05, 2 * PS)["worst"] == math.inf


# spread of a sweep's sides
@pytest.mark.parametrize("right, left", [(40 * PS, 42 * PS), (42 * PS, 40 * PS)])
def test_spread_of_two_sides(right, left):
    assert study.spread(sweep(right, left)) == pytest.approx(2 * PS, rel=1e-9)


@pytest.mark.parametrize("right, left", [(40 * PS, None), (None, 40 * PS)])
def test_spread_with_a_windowless_side_is_the_residual(right, left):
    assert study.spread(sweep(right, left, residual=0.3 * PS)) == 0.3 * PS


# tau moving between two loads
def two_loads(first, second):
    return {"1f": {"rise": sweep(*first[0]), "fall": sweep(*first[1])},
            "2f": {"rise": sweep(*second[0]), "fall": sweep(*second[1])}}


# (right, left) tau of each direction: mean tau 41 ps with spreads 2 and 3 ps; 46 ps with 1 and 4 ps
LOW = [(39 * PS, 41 * PS), (43.5 * PS, 40.5 * PS)]
HIGH = [(45.5 * PS, 44.5 * PS), (45 * PS, 49 * PS)]


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW), (LOW[::-1], HIGH[::-1])])
def test_load_moves_in_either_order(first, second):
    found = study.load_moves(two_loads(first, second), [1 * F, 2 * F])
    assert found["moved"] == pytest.approx(5 * PS, rel=1e-9)
    assert found["spread"] == pytest.approx(4 * PS, rel=1e-9)
    assert found["ratio"] == pytest.approx(1.25, rel=1e-9)


def test_load_moves_with_a_failed_sweep_is_unbounded():
    sweeps = two_loads(LOW, HIGH)
    del sweeps["2f"]
    assert study.load_moves(sweeps, [1 * F, 2 * F])["ratio"] == math.inf


# the study's figures
@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_sweep(order):
    worsts, pcts = [0.3, 0.8][::order], [0.4, 1.5][::order]
    sweeps = {"1f": {"rise": sweep(39 * PS, 41 * PS, check_worst=worsts[0], pct=pcts[0]),
                     "fall": sweep(43.5 * PS, 40.5 * PS)},
              "2f": {"rise": sweep(45.5 * PS, 44.5 * PS, check_worst=worsts[1], pct=pcts[1]),
                     "fall": sweep(45 * PS, 49 * PS)}}
    summary = {"sweeps": sweeps, "errors": {}}
    summary["figures"] = study.figures(summary, [1 * F, 2 * F], None, None, SETTINGS)
    found = summary["figures"]
    assert (found["tr_predict"], found["tr_meas"]) == (0.8, 1.5)
    assert found["per_load"]["1f"]["tau"] == pytest.approx(41 * PS, rel=1e-9)
    assert found["per_load"]["1f"]["load"] == 1 * F
    assert dict(study.bench_figures(summary)) == {"tr_predict": 0.8, "tr_meas": 1.5,
                                                  "load_moves": pytest.approx(1.25, rel=1e-9)}


def test_figures_with_a_failed_sweep():
    sweeps = {"1f": {"rise": sweep(39 * PS, 41 * PS), "fall": sweep(43.5 * PS, 40.5 * PS)},
              "2f": {"rise": sweep(45 * PS, 47 * PS)}}
    summary = {"sweeps": sweeps, "errors": {"2f/fall": "MeasureError: the normal run ends censored"}}
    summary["figures"] = study.figures(summary, [1 * F, 2 * F], 1.5 * F, None, SETTINGS)
    found = dict(study.bench_figures(summary))
    assert found == {"tr_predict": math.inf, "tr_meas": math.inf, "load_predict": math.inf}
    assert "2f" not in summary["figures"]["per_load"]
