"""foldscan.cint: C_hat by least squares on a synthetic trace, and the summary figures."""

import numpy as np
import pytest

from foldscan.cint import fit_chat, summarise
from foldscan.measure import MeasureError

C, G, VM = 12.2e-15, 4e-5, 0.9  # I_map(v) = G (v - VM); v(t) = VM + d exp(t / tau), tau = C / G
TAU = C / G


def linear_map(v):
    return G * (np.asarray(v) - VM)


def trace(d, span=9.0, points=451):
    t = np.linspace(0, span * TAU, points)
    return t, VM + d * np.exp(t / TAU)


@pytest.mark.parametrize("d, far", [(1e-4, 1.8), (-1e-4, 0.0)])
def test_fit_chat_returns_c(d, far):
    t, v = trace(d)
    # window 2 mV to 0.45 V from VM: t from 3.0 tau to 8.4 tau, some 270 points
    assert fit_chat(t, v, linear_map, VM, far, least=2e-3, share=0.5) == pytest.approx(C, rel=1e-3)


def test_trace_that_never_reaches_the_window_fails():
    t, v = trace(1e-4, span=2.9)  # |v - VM| stays below 2 mV
    with pytest.raises(MeasureError, match="0 points"):
        fit_chat(t, v, linear_map, VM, 1.8, least=2e-3, share=0.5)


def test_trace_moving_the_wrong_way_fails():
    t, v = trace(-1e-4)  # heads down while the stable branch it should reach is up
    with pytest.raises(MeasureError, match="0 points"):
        fit_chat(t, v, linear_map, VM, 1.8, least=2e-3, share=0.5)


def ramp(inside):
    """Vout rising through the window [0.1, 0.5] of VM = 0, far = 1, with `inside` points in it."""
    v = np.concatenate([[0.0, 0.05], 0.12 + 0.04 * np.arange(inside), [0.7, 0.9]])
    return np.arange(len(v)) * 1e-12, v


@pytest.mark.parametrize("inside, passes", [(10, True), (9, False)])
def test_window_needs_ten_points(inside, passes):
    t, v = ramp(inside)
    fit = lambda: fit_chat(t, v, lambda x: np.full_like(x, 1e-6), 0.0, 1.0, least=0.1, share=0.5)
    if passes:
        assert fit() > 0
    else:
        with pytest.raises(MeasureError, match="9 points"):
            fit()


def test_current_of_the_wrong_sign_fails():
    t, v = trace(1e-4)
    with pytest.raises(MeasureError, match="not a capacitance"):
        fit_chat(t, v, lambda x: -linear_map(x), VM, 1.8, least=2e-3, share=0.5)


# C_hat by (cx, cl, direction), in fF:
#   bare:      2 fF load: (4.1 + 4.3) / 2 - 2 = 2.2;   10 fF load: (12.3 + 12.5) / 2 - 10 = 2.4
#   with 2 fF: 2 fF load: (6.2 + 6.4) / 2 - 2 = 4.3;   10 fF load: (14.5 + 14.3) / 2 - 10 = 4.4
# cint = 2.3; loads_pct = 100 * 0.2 / 2.3; recovered 4.35 - 2.3 = 2.05; known_pct = 100 * 0.05 / 2 = 2.5
F = 1e-15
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
