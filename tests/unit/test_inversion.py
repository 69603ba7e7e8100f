"""Inversion without ngspice"""

import math

import numpy as np
import pytest

from foldscan import inversion
from foldscan.admittance import Model, Rational
from foldscan.map import window_slope
from foldscan.measure import MeasureError

# Hand figures (C_L 10 fF, single-node model H = g - s C_int with C_int 2.5 fF, g = 12.5 fF / 274 ps
# = 4.562044e-5 S):
#     p = 1.0264: rate = 0.0264 g / (10 fF - 0.0264 * 2.5 fF) = 1.204380e-6 / 9.934e-15 = 1.212381e8 /s
#                 (the naive (p - 1) / tau = 9.635e7 /s is 21 % lower)
#     p = 0.98:   rate = -0.02 g / (10 fF + 0.02 * 2.5 fF) = -9.124088e-7 / 1.005e-14 = -9.078694e7 /s
# Synthetic runs: v = V_M + e0 exp(-r t) on 4001 even steps, so |V'| / rate at the end is e0 exp(-r t_end)
# (r / rate) to within r dt / 2, under 0.1 % (np.gradient's one-sided end point).

CL, CINT = 10e-15, 2.5e-15
G = 12.5e-15 / 274e-12
SCALE = G / CINT
MODEL = Model(Rational(np.array([G, -CINT * SCALE]), np.array([1.0]), SCALE), {}, 0.9, {}, (SCALE / 1e6, SCALE * 1e3))
SETTINGS = {"settle": 0.5e-3, "tail_inv": 2, "rate_tolerance": 0.2, "steps_per_tau_inv": 50, "margin_inv": 1}
VM, E0, RATE = 0.9, 30e-3, 1e8
MV = 1e-3


def test_predicted_rate_by_hand():
    rate = MODEL.inversion_rate(1.0264, CL)
    assert rate == pytest.approx(1.212381e8, rel=1e-5)
    assert rate != pytest.approx(0.0264 / 274e-12, rel=0.1)


def test_p_below_one_gives_a_negative_rate():
    assert MODEL.inversion_rate(0.98, CL) == pytest.approx(-9.078694e7, rel=1e-5)


@pytest.mark.parametrize("margin, span", [(1, 30e-9), (3, 50e-9)])
def test_run_length_margin(margin, span):
    sized = inversion.run_length(1e8, 0.5 * MV * math.e ** 2, {**SETTINGS, "margin_inv": margin})
    assert sized["tstop"] == pytest.approx(span, rel=1e-9)


# run_length at |rate| 1e8 /s: tau_inv = 10 ns, step 10 ns / 50 = 0.2 ns.
@pytest.mark.parametrize("rate, seed_error, span", [
    (1e8, 0.5 * MV * math.e ** 2, 30e-9),  # (2 + 1) tau_inv
    (-1e8, 0.5 * MV * math.e ** 2, 30e-9),  # a growing mode is sized by |rate|
    (1e8, 0.1 * MV, 10e-9),  # a seed closer than settle: one tau_inv
    (1e8, 0.5 * MV, 10e-9),  # at settle
    (1e8, 0.5 * MV * math.e ** 0.01, 10.1e-9),  # just past it
])
def test_run_length_by_hand(rate, seed_error, span):
    sized = inversion.run_length(rate, seed_error, SETTINGS)
    assert sized["tstop"] == pytest.approx(span, rel=1e-9)
    assert sized["tstep"] == sized["tmax"] == pytest.approx(0.2e-9, rel=1e-9)


def test_run_step_does_not_follow_the_span():
    short, long = (inversion.run_length(RATE, error, SETTINGS) for error in (0.1 * MV, 30 * MV))
    assert long["tstop"] > 4 * short["tstop"] and long["tstep"] == short["tstep"]


# A window of the refined map around V_M, 1 mV steps, I_out rising 1 uA a mV (metastable), falling,
# flat, or lying wholly above V_M.
OFFSETS = np.array([-2, -1, 0, 1, 2]) * MV


def window(current_per_volt=1e-3, shift=0.0):
    return {"window": {"vout": list(VM + shift + OFFSETS), "i_out": list(current_per_volt * OFFSETS)}}


def run(rate, t_end, e0=E0):
    t = np.linspace(0, t_end, 4001)
    return t, VM + e0 * np.exp(-rate * t)


def ending_at(remaining, rate=RATE):
    """A run at the predicted rate whose end lies `remaining` from V_M."""
    return run(rate, math.log(E0 / remaining) / rate)


def test_a_clean_run_settles():
    found = inversion.settle(*ending_at(0.1 * MV), RATE, window(), SETTINGS)
    assert found["settled"] and found["why"] == ""
    assert found["vm"] == pytest.approx(VM + 0.1 * MV, abs=1e-9)
    assert found["remaining"] == pytest.approx(0.1 * MV, rel=1e-3)
    assert found["rate"] == pytest.approx(RATE, rel=1e-3)


@pytest.mark.parametrize("remaining, settled", [(0.49 * MV, True), (0.51 * MV, False)])
def test_remaining_distance_at_the_limit(remaining, settled):
    found = inversion.settle(*ending_at(remaining), RATE, window(), SETTINGS)
    assert found["remaining"] == pytest.approx(remaining, rel=1e-3)
    assert found["settled"] is settled
    assert ("not under 0.5 mV" in found["why"]) is not settled


@pytest.mark.parametrize("factor, settled", [(1.19, True), (1.21, False), (1.25, False), (0.81, True), (0.79, False)])
def test_the_rate_rule(factor, settled):
    """The run decays at factor times the predicted rate and ends 0.1 mV from V_M."""
    t, v = run(factor * RATE, math.log(E0 / (0.1 * MV)) / (factor * RATE))
    found = inversion.settle(t, v, RATE, window(), SETTINGS)
    assert found["rate"] == pytest.approx(factor * RATE, rel=1e-3)
    assert found["remaining"] == pytest.approx(factor * 0.1 * MV, rel=1e-3)
    assert found["settled"] is settled
    assert ("fell at" in found["why"]) is not settled


def test_a_growing_run_is_unsettled():
    """p < 1: the predicted rate is negative and the run moves away from V_M (0.1 mV to 0.74 mV in 20 ns)."""
    t, v = run(-RATE, 20e-9, e0=0.1 * MV)
    found = inversion.settle(t, v, -RATE, window(), SETTINGS)
    assert not found["settled"] and found["remaining"] == math.inf
    assert found["vm"] == pytest.approx(VM + 0.1 * MV * math.e ** 2, abs=1e-9)


@pytest.mark.parametrize("current_per_volt", [-1e-3, 0.0])
def test_an_end_point_on_a_stable_branch_is_rejected(current_per_volt):
    found = inversion.settle(*ending_at(0.1 * MV), RATE, window(current_per_volt), SETTINGS)
    assert not found["settled"] and "dI_out/dVout <= 0" in found["why"]


def test_an_end_point_beyond_the_window_is_rejected():
    found = inversion.settle(*ending_at(0.1 * MV), RATE, window(shift=3 * MV), SETTINGS)
    assert not found["settled"] and "beyond the refined map window" in found["why"]


def test_a_nan_in_the_tail_is_unsettled():
    t, v = ending_at(0.1 * MV)
    v[-100] = math.nan
    assert not inversion.settle(t, v, RATE, window(), SETTINGS)["settled"]


def test_times_that_do_not_rise_fail():
    t, v = ending_at(0.1 * MV)
    with pytest.raises(MeasureError):
        inversion.settle(t[::-1], v, RATE, window(), SETTINGS)


# window_slope on unequal steps: segments (1 uA / 1 mV), (1 uA / 1 mV), (2 uA / 1.5 mV), (3 uA / 1.5 mV).
UNEVEN = {"window": {"vout": [0.898, 0.899, 0.900, 0.9015, 0.903], "i_out": [-2e-6, -1e-6, 0.0, 2e-6, 5e-6]}}


@pytest.mark.parametrize("v, slope", [
    (0.898, 1e-3),  # the window's first point
    (0.8995, 1e-3),
    (0.9005, 2e-6 / 1.5e-3),
    (0.9015, 2e-6 / 1.5e-3),  # an inner grid point takes the segment below it
    (0.903, 2e-3),  # the window's last point
])
def test_window_slope_by_hand(v, slope):
    assert window_slope(UNEVEN, v) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("v", [0.898 - 1e-9, 0.903 + 1e-9])
def test_window_slope_just_past_the_window_fails(v):
    with pytest.raises(MeasureError, match="beyond the refined map window"):
        window_slope(UNEVEN, v)
