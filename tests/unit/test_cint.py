"""C_int without ngspice"""

import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from foldscan.cint import CintCurve, fit_chat, runs_for, summarise, window_current, worst
from foldscan.admittance import Model, Rational
from foldscan.hyst import Hysteresis
from foldscan.measure import MeasureError

C, G, VM = 12.2e-15, 4e-5, 0.9  # I_map(v) = G (v - VM); v(t) = VM + d exp(t / tau), tau = C / G
TAU = C / G
BAND = (2e-3, 0.45)  # the window of the earlier tests: 2 mV to half the way to either rail


def linear_map(v):
    return G * (np.asarray(v) - VM)


def trace(d, span=9.0, points=451):
    t = np.linspace(0, span * TAU, points)
    return t, VM + d * np.exp(t / TAU)


@pytest.mark.parametrize("d", [1e-4, -1e-4])
def test_fit_chat_returns_c(d):
    t, v = trace(d)
    # band 2 mV to 0.45 V from VM: t from 3.0 tau to 8.4 tau, some 270 points
    assert fit_chat(t, v, linear_map, VM, BAND) == pytest.approx(C, rel=1e-3)


def test_trace_that_never_reaches_the_band_fails():
    t, v = trace(1e-4, span=2.9)  # |v - VM| stays below 2 mV
    with pytest.raises(MeasureError, match="0 points"):
        fit_chat(t, v, linear_map, VM, BAND)


@pytest.mark.parametrize("d", [0.4, -0.4])
def test_trace_moving_toward_vm_fails(d):
    t = np.linspace(0, 9 * TAU, 451)
    v = VM + d * np.exp(-t / TAU)  # decays from 0.4 V off V_M through the whole band
    with pytest.raises(MeasureError, match="0 points"):
        fit_chat(t, v, linear_map, VM, BAND)


def ramp(inside):
    """Vout rising through the band [0.1, 0.5] of VM = 0, with `inside` points in it."""
    v = np.concatenate([[0.0, 0.05], 0.12 + 0.04 * np.arange(inside), [0.7, 0.9]])
    return np.arange(len(v)) * 1e-12, v


@pytest.mark.parametrize("inside, passes", [(10, True), (9, False)])
def test_band_needs_ten_points(inside, passes):
    t, v = ramp(inside)
    fit = lambda: fit_chat(t, v, lambda x: np.full_like(x, 1e-6), 0.0, (0.1, 0.5))
    if passes:
        assert fit() > 0
    else:
        with pytest.raises(MeasureError, match="9 points"):
            fit()


def test_current_of_the_wrong_sign_fails():
    t, v = trace(1e-4)
    with pytest.raises(MeasureError, match="not a capacitance"):
        fit_chat(t, v, lambda x: -linear_map(x), VM, BAND)


# window_current: I_map linear between the refined window's points, an error beyond them
POINT = {"window": {"vout": [0.899, 0.8995, 0.9, 0.9005], "i_out": [-3e-8, -1e-8, 2e-8, 7e-8]}}


def test_window_current_linear_by_hand():
    # 0.89975 halfway between -1e-8 and 2e-8: 0.5e-8; 0.9004 is 0.8 of the way from 2e-8 to 7e-8: 6e-8
    assert window_current(POINT)(np.array([0.89975, 0.9004])) == pytest.approx([0.5e-8, 6e-8], rel=1e-9)


@pytest.mark.parametrize("v", [0.899 - 1e-9, 0.9005 + 1e-9])
def test_window_current_just_beyond_the_window_fails(v):
    with pytest.raises(MeasureError, match="beyond the refined window"):
        window_current(POINT)(np.array([0.9, v]))


# runs_for: two Vin, each sized by its own single-node model H = g - s C
TAU_SETTINGS = {"band": [0.5e-3, 5e-3], "share": 0.05, "steps_per_tau": 200, "limit_tau": 40, "drop_tau": 0.5}
POINTS = {0.83: {"vm": 0.9101, "lo": 0.91, "hi": 0.9105, "slope": 2e-5},
          0.89: {"vm": 0.8703, "lo": 0.87, "hi": 0.8705, "slope": 4e-5}}
F = 1e-15


def single_node(g, c, vm):
    scale = g / c
    return Model(Rational(np.array([g, -c * scale]), np.array([1.0]), scale), {}, vm, {}, (scale / 1e3, scale * 1e3))


MODELS = {0.83: single_node(2e-5, 2.5 * F, 0.9101), 0.89: single_node(4e-5, 2.5 * F, 0.8703)}
LEVELS = Hysteresis(0.69, 1.08, up=(np.array([0.0, 1.08]), np.array([1.75, 1.75])),
                    down=(np.array([1.8, 0.69]), np.array([0.05, 0.05])), inverting=True)


def test_runs_for_every_vin_load_capacitor_and_direction():
    runs, failed = runs_for(POINTS, LEVELS, MODELS, [2 * F, 10 * F], (0.0, 2 * F), TAU_SETTINGS)
    assert not failed
    assert len(runs) == 2 * 2 * 2 * 2
    assert len({r["raw"] for r in runs}) == len(runs)
    assert {(r["vin"], r["direction"], r["v0"]) for r in runs} == {
        (0.83, "up", 0.9105), (0.83, "down", 0.91), (0.89, "up", 0.8705), (0.89, "down", 0.87)}


def test_runs_for_sized_by_hand():
    runs, _ = runs_for(POINTS, LEVELS, MODELS, [2 * F, 10 * F], (0.0, 2 * F), TAU_SETTINGS)
    run = next(r for r in runs if (r["vin"], r["cl"], r["cx"], r["direction"]) == (0.89, 10 * F, 2 * F, "up"))
    # the model's tau (10 + 2 + 2.5) fF / 4e-5 A/V = 0.3625 ns: step 1.8125 ps, limit 40 tau = 14.5 ns,
    # drop 0.18125 ns; stop 5 mV above V_M (5 % of the 0.82 V to the high branch is more)
    assert run["tmax"] == run["tstep"] == pytest.approx(1.8125e-12, rel=1e-9)
    assert run["tstop"] == pytest.approx(14.5e-9, rel=1e-9)
    assert run["after"] == pytest.approx(0.18125e-9, rel=1e-9)
    assert run["stop"] == pytest.approx(0.8703 + 5e-3, abs=1e-12)


def test_runs_for_a_vin_without_a_model_fails_that_vin():
    runs, failed = runs_for(POINTS, LEVELS, {0.83: MODELS[0.83]}, [2 * F], (0.0, 2 * F), TAU_SETTINGS)
    assert set(failed) == {0.89} and "no small-signal model" in failed[0.89]
    assert {r["vin"] for r in runs} == {0.83}


# C_hat by (cx, cl, direction), in fF:
#   bare:      2 fF load: (4.1 + 4.3) / 2 - 2 = 2.2;   10 fF load: (12.3 + 12.5) / 2 - 10 = 2.4
#   with 2 fF: 2 fF load: (6.2 + 6.4) / 2 - 2 = 4.3;   10 fF load: (14.5 + 14.3) / 2 - 10 = 4.4
# cint = 2.3; loads_pct = 100 * 0.2 / 2.3; recovered 4.35 - 2.3 = 2.05; known_pct = 100 * 0.05 / 2 = 2.5
CHAT = {(0.0, 2 * F, "up"): 4.1 * F, (0.0, 2 * F, "down"): 4.3 * F,
        (0.0, 10 * F, "up"): 12.3 * F, (0.0, 10 * F, "down"): 12.5 * F,
        (2 * F, 2 * F, "up"): 6.2 * F, (2 * F, 2 * F, "down"): 6.4 * F,
        (2 * F, 10 * F, "up"): 14.5 * F, (2 * F, 10 * F, "down"): 14.3 * F}


@pytest.mark.parametrize("loads", [[2 * F, 10 * F], [10 * F, 2 * F]])
def test_summarise_by_hand(loads):
    s = summarise(CHAT, loads, 2 * F)
    assert s["cint"] == pytest.approx(2.3 * F, rel=1e-9)
    assert s["by_load"]["2e-15"] == pytest.approx(2.2 * F, rel=1e-9)
    assert s["by_load"]["1e-14"] == pytest.approx(2.4 * F, rel=1e-9)
    assert s["with_known"]["1e-14"] == pytest.approx(4.4 * F, rel=1e-9)
    assert s["loads_pct"] == pytest.approx(100 * 0.2 / 2.3, rel=1e-9)
    assert s["known_recovered"] == pytest.approx(2.05 * F, rel=1e-9)
    assert s["known_pct"] == pytest.approx(2.5, rel=1e-9)


def test_summarise_with_a_run_missing_fails():
    chat = {key: value for key, value in CHAT.items() if key != (2 * F, 10 * F, "down")}
    with pytest.raises(KeyError):
        summarise(chat, [2 * F, 10 * F], 2 * F)


@pytest.mark.parametrize("figures", [(1.5, 3.25), (3.25, 1.5)])
def test_worst_takes_the_greater_in_either_order(figures):
    by_vin = {0.8: {"known_pct": figures[0]}, 0.9: {"known_pct": figures[1]}}
    assert worst(by_vin, "known_pct") == 3.25


def test_worst_with_a_vin_in_error_is_unbounded():
    by_vin = {0.8: {"known_pct": 1.5}, 0.9: {"error": "the tau band does not fit"}}
    assert worst(by_vin, "known_pct") == math.inf


# CintCurve: four measured Vin whose C_int all differ, given out of order
MEASURED = {1.01: 2.6 * F, 0.69: 1.9 * F, 0.95: 2.05 * F, 0.77: 2.4 * F}


def by_vin(measured):
    return {vin: {"cint": cint} for vin, cint in measured.items()}


@pytest.mark.parametrize("vin", [0.72, 0.9, 0.98])  # off the points; 0.98 in the last interval
def test_cint_curve_is_pchip_off_the_points(vin):
    vins = sorted(MEASURED)
    reference = PchipInterpolator(vins, [MEASURED[v] for v in vins])
    assert CintCurve(by_vin(MEASURED)).at(vin) == pytest.approx(float(reference(vin)), rel=1e-12)


def test_cint_curve_through_its_points():
    curve = CintCurve(by_vin(MEASURED))
    assert [curve.at(vin) for vin in (0.69, 1.01)] == pytest.approx([1.9 * F, 2.6 * F], rel=1e-12)


def test_cint_curve_between_two_points_is_linear_by_hand():
    # PCHIP through two points is the straight line: halfway between 1.9 and 2.4 fF is 2.15 fF
    curve = CintCurve(by_vin({0.69: 1.9 * F, 0.77: 2.4 * F}))
    assert curve.at(0.73) == pytest.approx(2.15 * F, rel=1e-9)


@pytest.mark.parametrize("vin", [0.69 - 1e-9, 1.01 + 1e-9])
def test_cint_curve_just_beyond_its_points_fails(vin):
    with pytest.raises(MeasureError, match="beyond"):
        CintCurve(by_vin(MEASURED)).at(vin)


def test_cint_curve_skips_a_vin_in_error():
    measured = by_vin(MEASURED) | {0.83: {"error": "the tau band does not fit"}}
    curve = CintCurve(measured)
    assert curve.vins.tolist() == [0.69, 0.77, 0.95, 1.01]
    assert curve.at(0.83) == pytest.approx(CintCurve(by_vin(MEASURED)).at(0.83), rel=1e-12)


@pytest.mark.parametrize("measured", [
    {0.69: {"cint": 1.9 * F}, 0.77: {"error": "the tau band does not fit"}},
    {0.69: {"cint": 1.9 * F}},
    {},
])
def test_cint_curve_with_fewer_than_two_measured_fails(measured):
    with pytest.raises(MeasureError, match="two or more"):
        CintCurve(measured)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_cint_curve_with_a_value_not_finite_fails(bad):
    # scipy's PchipInterpolator refuses it (ValueError); a failure either way
    with pytest.raises((MeasureError, ValueError)):
        CintCurve(by_vin({0.69: bad, 0.77: 2.4 * F, 0.95: 2.05 * F}))


@pytest.mark.parametrize("bad", [0.0, -0.5 * F])
def test_cint_curve_with_a_capacitance_not_above_zero_fails(bad):
    with pytest.raises(MeasureError):
        CintCurve(by_vin({0.69: bad, 0.77: 2.4 * F, 0.95: 2.05 * F}))
