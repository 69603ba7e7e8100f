"""foldscan.expfit without ngspice"""

import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from foldscan.admittance import Model, Rational
from foldscan.cint import CintCurve
from foldscan.expfit import TauCurve, combine, expdc, expdc_model, expdc_point, plan
from foldscan.hyst import Hysteresis
from foldscan.measure import MeasureError

F = 1e-15
CFG = {"band": [0.5e-3, 5e-3], "share": 0.05, "start": 1e-4, "steps_per_tau": 200, "limit_tau": 40, "drop_tau": 0.5,
       "loads": [2 * F, 10 * F], "halves": 0.01}
# flat stable branches at 0.05 V (low, ends at V_L 0.69) and 1.75 V (high, ends at V_H 1.08)
BRANCHES = Hysteresis(0.69, 1.08, up=(np.array([0.0, 1.08]), np.array([1.75, 1.75])),
                      down=(np.array([1.8, 0.69]), np.array([0.05, 0.05])), inverting=True)
# C_int 2.0 fF at 0.8 V and 2.4 fF at 1.0 V: 2.2 fF at 0.9 V (PCHIP through two points is a line)
CINT = CintCurve({0.8: {"cint": 2.0 * F}, 1.0: {"cint": 2.4 * F}})


# combine: each direction is a sample of v = vm +/- x exp(t / tau), so v - tau V'out = vm
def sample(vm, x, tau, halves=None):
    return {"tau": tau, "v": vm + x, "slope": x / tau, "halves": halves or (tau, tau)}


@pytest.mark.parametrize("tau_up, tau_down", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_combine_takes_the_mean_tau(tau_up, tau_down):
    c = combine({"up": sample(0.9, 2e-3, tau_up), "down": sample(0.9, -3e-3, tau_down)}, 0.01)
    assert (c["tau_up"], c["tau_down"]) == (tau_up, tau_down)
    assert c["tau"] == pytest.approx(0.25e-9, rel=1e-12)
    assert c["vm_up"] == pytest.approx(0.9, abs=1e-12) and c["vm_down"] == pytest.approx(0.9, abs=1e-12)


def test_combine_where_the_estimates_meet_by_hand():
    # up at 0.902 V, 1e7 V/s (tau 0.2 ns); down at 0.897 V, -1e7 V/s (tau 0.3 ns):
    # one tau makes them meet, (0.902 - 0.897) / (1e7 + 1e7) = 0.25 ns, at 0.902 - 0.25 ns * 1e7 V/s = 0.8995 V
    c = combine({"up": sample(0.9, 2e-3, 0.2e-9), "down": sample(0.9, -3e-3, 0.3e-9)}, 0.01)
    assert c["tau_meet"] == pytest.approx(0.25e-9, rel=1e-9)
    assert c["vm"] == pytest.approx(0.8995, abs=1e-12)


def test_combine_of_one_exponential_gives_its_vm_back():
    c = combine({"up": sample(0.9, 2e-3, 0.3e-9), "down": sample(0.9, -4e-3, 0.3e-9)}, 0.01)
    assert c["vm"] == pytest.approx(0.9, abs=1e-12) and c["tau_meet"] == pytest.approx(0.3e-9, rel=1e-9)


def test_combine_keeps_an_error():
    fit = {"up": sample(0.9, 2e-3, 0.3e-9), "error": "down: 0 samples of the trace lie in the band"}
    assert combine(fit, 0.01) == {"error": "down: 0 samples of the trace lie in the band"}


@pytest.mark.parametrize("up, down", [((0.29e-9, 0.31e-9), (0.31e-9, 0.29e-9)),
                                      ((0.31e-9, 0.29e-9), (0.29e-9, 0.31e-9))])
def test_combine_halves_apart_in_opposite_senses_agree(up, down):
    # the curvature of I_out moves the two directions' halves apart in opposite senses
    c = combine({"up": sample(0.9, 2e-3, 0.3e-9, up), "down": sample(0.9, -2e-3, 0.3e-9, down)}, 0.01)
    assert "error" not in c and c["halves"] == pytest.approx([0.3e-9, 0.3e-9], rel=1e-12)


@pytest.mark.parametrize("lower, agree", [(0.29703e-9, True), (0.29697e-9, False)])
def test_combine_halves_apart_alike_fail_past_one_percent(lower, agree):
    # a second mode moves both directions' lower halves alike: lower / upper - 1 is -0.99 % and -1.01 %
    both = (lower, 0.3e-9)
    c = combine({"up": sample(0.9, 2e-3, 0.3e-9, both), "down": sample(0.9, -2e-3, 0.3e-9, both)}, 0.01)
    assert ("error" not in c) is agree


# the released runs, sized by a single-node model H = g - s C_int at each Vin
POINTS = {0.9: {"vm": 0.9012, "lo": 0.901, "hi": 0.9015, "slope": 4e-5},
          0.95: {"vm": 0.8803, "lo": 0.88, "hi": 0.8805, "slope": 2e-5}}


def single_node(g, c, vm):
    scale = g / c
    return Model(Rational(np.array([g, -c * scale]), np.array([1.0]), scale), {}, vm, {}, (scale / 1e3, scale * 1e3))


MODELS = {0.9: single_node(4e-5, 2.2 * F, 0.9012), 0.95: single_node(2e-5, 2.3 * F, 0.8803)}


def bracket(point):
    return ("up", point["hi"]), ("down", point["lo"])


def test_expac_runs_start_at_the_bracket_by_hand():
    runs, failed = plan(POINTS, MODELS, BRANCHES, CFG, False, bracket, CFG["loads"])
    assert not failed and len(runs) == 2 * 2 * 2 and len({r["raw"] for r in runs}) == len(runs)
    run = next(r for r in runs if (r["vin"], r["cl"], r["direction"]) == (0.9, 2 * F, "down"))
    # the model's tau (2 + 2.2) fF / 4e-5 A/V = 0.105 ns; the down run starts at 0.901 and stops 5 mV below V_M
    assert run["v0"] == 0.901 and run["stop"] == pytest.approx(0.9012 - 5e-3, abs=1e-12)
    assert run["tstop"] == pytest.approx(40 * 0.105e-9, rel=1e-9)
    assert run["tmax"] == pytest.approx(0.105e-9 / 200, rel=1e-9)
    assert run["nodes"] == []


def test_runs_on_the_eigenvector_by_hand():
    # a loop node n with T(s) = -2 / (1 + s / 1e10) and 0.7 V at V_M: at 1/tau = 1 / 0.105 ns = 9.524e9 /s,
    # T = -2 / 1.9524 = -1.02439, so a start 0.2 mV below V_M puts n 0.204878 mV above 0.7 V
    node = Rational(np.array([-2.0]), np.array([1.0, 1.0]), 1e10)
    model = Model(MODELS[0.9].admittance, {"n": node}, 0.9012, {"n": 0.7}, MODELS[0.9].band)
    runs, _ = plan({0.9: POINTS[0.9]}, {0.9: model}, BRANCHES, CFG, True, bracket, [2 * F])
    down = next(r for r in runs if r["direction"] == "down")
    assert down["node_names"] == ["n"]
    assert down["nodes"][0] == pytest.approx(0.7 + 2 / (1 + 1 / (0.105e-9 * 1e10)) * 0.2e-3, abs=1e-12)


def test_runs_at_a_vin_without_a_model_fail_that_point():
    runs, failed = plan(POINTS, {0.9: MODELS[0.9]}, BRANCHES, CFG, False, bracket, CFG["loads"])
    assert set(failed) == {("2f", 0.95), ("10f", 0.95)} and "no small-signal model" in failed[("2f", 0.95)]
    assert {r["vin"] for r in runs} == {0.9}


def test_expdc_of_a_multi_node_loop_is_the_models_tau():
    out = expdc_model(POINTS, MODELS, CFG)
    assert out["10f"][0.95]["tau"] == pytest.approx(12.3e-15 / 2e-5, rel=1e-9)
    assert "error" in expdc_model(POINTS, {0.9: MODELS[0.9]}, CFG)["2f"][0.95]


# expDC on a refined map window of 0.5 mV steps around V_M = 0.9012 at Vin 0.9:
# I = G (v - VM) + K (v - VM)^2, so tau = C_hat / G
VM, G, CHAT = 0.9012, 4e-5, 12e-15


def window(curvature=0.0, sign=1.0):
    vout = np.round(0.88 + 0.0005 * np.arange(81), 9)
    x = vout - VM
    return {"vm": VM, "window": {"vout": vout.tolist(), "i_out": (sign * G * x + curvature * x**2).tolist()}}


def test_expdc_of_a_straight_window_is_exact():
    e = expdc_point(window(), BRANCHES, 0.9, CHAT, CFG)
    assert e["tau_up"] == pytest.approx(0.3e-9, rel=1e-9) and e["tau_down"] == pytest.approx(0.3e-9, rel=1e-9)
    assert e["vm"] == pytest.approx(VM, abs=1e-9)


def test_expdc_with_a_small_curvature():
    # K = 3.6e-5 A/V^2: the line fitted on each side is off G by K (a + b) = 0.5 % (a, b the band's ends),
    # up steeper and down shallower; their roots move up by K (a^2 + 4ab + b^2) / (6 G), some 5 uV
    e = expdc_point(window(3.6e-5), BRANCHES, 0.9, CHAT, CFG)
    assert e["tau"] == pytest.approx(0.3e-9, rel=1e-3)
    assert e["tau_up"] < 0.3e-9 < e["tau_down"]
    assert e["vm"] == pytest.approx(VM, abs=10e-6)


def sparse_window(up, down):
    """Map points at the given distances (mV) above and below V_M = 0.9, on I = G (v - 0.9)."""
    distances = np.array(sorted([-d for d in down] + [0.2] + list(up))) * 1e-3
    return {"vm": 0.9, "window": {"vout": (0.9 + distances).tolist(), "i_out": (G * distances).tolist()}}


def test_expdc_with_two_points_on_each_side_fits():
    # 0.2 and 6 mV lie outside the band; 1 and 2 mV inside
    e = expdc_point(sparse_window(up=[1, 2, 6], down=[1, 2, 6]), BRANCHES, 0.9, CHAT, CFG)
    assert e["tau"] == pytest.approx(0.3e-9, rel=1e-9)


@pytest.mark.parametrize("up, down, side", [([1, 6], [1, 2, 6], "up"), ([1, 2, 6], [1, 6], "down")])
def test_expdc_with_one_point_on_a_side_fails(up, down, side):
    with pytest.raises(MeasureError, match=f"{side}: 1 map points"):
        expdc_point(sparse_window(up, down), BRANCHES, 0.9, CHAT, CFG)


def test_expdc_of_a_falling_window_fails():
    with pytest.raises(MeasureError, match="not rising"):
        expdc_point(window(sign=-1.0), BRANCHES, 0.9, CHAT, CFG)


def test_expdc_with_the_down_side_falling_fails():
    point = window()
    point["window"]["i_out"] = np.abs(point["window"]["i_out"]).tolist()  # V-shaped: falls below V_M
    with pytest.raises(MeasureError, match="down: .* not rising"):
        expdc_point(point, BRANCHES, 0.9, CHAT, CFG)


def test_expdc_where_the_band_does_not_fit_fails():
    # V_M 10 mV above the low branch: 5 % of it is 0.5 mV, the band's bottom
    point = {"vm": 0.06, "window": {"vout": [0.055, 0.06, 0.065], "i_out": [-1e-7, 0.0, 1e-7]}}
    with pytest.raises(MeasureError, match="does not fit"):
        expdc_point(point, BRANCHES, 0.9, CHAT, CFG)


def test_expdc_uses_c_l_plus_c_int_by_hand():
    # C_int(0.9) = 2.2 fF: tau = (2 + 2.2) fF / 4e-5 A/V = 0.105 ns and (10 + 2.2) fF / 4e-5 A/V = 0.305 ns
    out = expdc({0.9: window()}, BRANCHES, CINT, CFG)
    assert out["2f"][0.9]["tau"] == pytest.approx(0.105e-9, rel=1e-9)
    assert out["10f"][0.9]["tau"] == pytest.approx(0.305e-9, rel=1e-9)


def test_expdc_at_a_vin_beyond_cint_holds_its_error():
    out = expdc({1.05: window(), 0.9: window()}, BRANCHES, CINT, CFG)
    assert "beyond" in out["2f"][1.05]["error"] and "tau" in out["2f"][0.9]
    assert list(out["2f"]) == [0.9, 1.05]


# TauCurve: PCHIP on ln tau through four points whose tau all differ
VINS, TAUS = [0.7, 0.8, 0.95, 1.05], [0.9e-9, 0.45e-9, 0.3e-9, 0.6e-9]


@pytest.mark.parametrize("vin", [0.75, 0.87, 1.0])  # off the points; 1.0 in the last interval
def test_tau_curve_is_pchip_on_ln_tau(vin):
    reference = math.exp(PchipInterpolator(VINS, np.log(TAUS))(vin))
    assert TauCurve(VINS, TAUS).at(vin) == pytest.approx(reference, rel=1e-12)


@pytest.mark.parametrize("vin", [0.75, 1.0])
def test_tau_curve_is_not_pchip_on_tau_itself(vin):
    # at these Vin the two differ by 3.5 % and 5.5 %
    assert TauCurve(VINS, TAUS).at(vin) != pytest.approx(float(PchipInterpolator(VINS, TAUS)(vin)), rel=1e-2)


def test_tau_curve_between_two_points_is_geometric_by_hand():
    # PCHIP through two points is a line in ln tau: halfway between 0.2 and 0.8 ns is sqrt(0.16) = 0.4 ns
    assert TauCurve([0.8, 0.9], [0.2e-9, 0.8e-9]).at(0.85) == pytest.approx(0.4e-9, rel=1e-9)


def test_tau_curve_through_its_ends():
    curve = TauCurve(VINS, TAUS)
    assert [curve.at(0.7), curve.at(1.05)] == pytest.approx([0.9e-9, 0.6e-9], rel=1e-12)


@pytest.mark.parametrize("vin", [0.7 - 1e-9, 1.05 + 1e-9])
def test_tau_curve_just_beyond_its_points_fails(vin):
    with pytest.raises(MeasureError, match="beyond"):
        TauCurve(VINS, TAUS).at(vin)


@pytest.mark.parametrize("bad", [0.0, -0.3e-9, math.nan, math.inf])
def test_tau_curve_with_a_tau_not_finite_and_positive_fails(bad):
    with pytest.raises(MeasureError, match="finite positive"):
        TauCurve(VINS, [0.9e-9, bad, 0.3e-9, 0.6e-9])


@pytest.mark.parametrize("vins", [[0.7, 0.95, 0.8, 1.05], [0.7, 0.8, 0.8, 1.05], [1.05, 0.95, 0.8, 0.7]])
def test_tau_curve_at_vin_not_rising_fails(vins):
    with pytest.raises(MeasureError, match="rising Vin"):
        TauCurve(vins, TAUS)


@pytest.mark.parametrize("vins, taus", [([0.7], [0.9e-9]), ([], [])])
def test_tau_curve_of_fewer_than_two_points_fails(vins, taus):
    with pytest.raises(MeasureError, match="two or more"):
        TauCurve(vins, taus)
