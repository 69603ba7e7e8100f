"""Small-signal model at V_M and its figures"""

import math

import numpy as np
import pytest
from numpy.polynomial import polynomial

from foldscan import admittance, compare
from foldscan.admittance import Model, Rational
from foldscan.measure import MeasureError

F = 1e-15
G, C = 1e-4, 5 * F  # a single-node cell, H = G - sC
LOADS = (2 * F, 10 * F)
LOAD_IDS = ("2f", "10f")
# pole terms k / (1 + s / p) added to G - sC, one per order above the first
TERMS = ((0.5e-4, 3e9), (-0.3e-4, 4e10))
WIDE = (1e6, 1e14)


def response(s, terms):
    return G - s * C + sum(k / (1 + s / p) for k, p in terms)


def hand_roots(terms, cl):
    """numpy.roots of N(s) - s C_L D(s), built in falling powers of s."""
    denominator = np.array([1.0])
    for _, p in terms:
        denominator = np.polymul(denominator, [1 / p, 1])
    numerator = np.polymul([-C, G], denominator)
    for k, p in terms:
        numerator = np.polyadd(numerator, k * np.polydiv(denominator, [1 / p, 1])[0])
    return np.roots(np.polysub(numerator, np.polymul([cl, 0], denominator)))


def hand_growth(terms, cl):
    roots = hand_roots(terms, cl)
    positive = roots[(roots.real > 0) & (np.abs(roots.imag) < 1e-9 * np.abs(roots))]
    assert len(positive) == 1
    return positive[0].real


def single_node(scale=1e10, band=WIDE, nodes=None, vm=0.0, op=None):
    return Model(Rational(np.array([G, -C * scale]), np.array([1.0]), scale), nodes or {}, vm, op or {}, band)


def with_roots(roots, cl=1.0, gain=1.0, band=(1e-3, 1e3)):
    """A model whose gain N(s) - s cl D(s) has exactly these roots (D = 1, scale 1)."""
    numerator = polynomial.polyadd(polynomial.polyfromroots(roots).real, [0.0, cl]) / gain
    return Model(Rational(numerator, np.array([1.0]), 1.0), {}, 0.0, {}, band)


# fits of known order

@pytest.mark.parametrize("order", [1, 2, 3])
def test_fit_finds_the_order_and_roots(order):
    terms = TERMS[:order - 1]
    low, high = G / (C + LOADS[1]) / 100, G / (C + LOADS[0]) * 100
    omega = np.logspace(math.log10(low), math.log10(high), 81)
    s = 1j * omega
    rational, found, residual = admittance.lowest_order(s, response(s, terms), 1e-3, math.sqrt(low * high),
                                                        admittance.ORDERS, 1)
    assert found == order and residual < 1e-9
    model = Model(rational, {}, 0.0, {}, (low, high))
    for cl in LOADS:
        assert model.tau(cl) == pytest.approx(1 / hand_growth(terms, cl), rel=1e-6)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_fit_point_band_and_node(order):
    terms = TERMS[:order - 1]
    omega = 2 * np.pi * np.logspace(0, 12, 12 * 40 + 1)
    s = 1j * omega
    node = -5 / (1 + s / 2e10)
    entry = admittance.fit_point(omega, response(s, terms), {"n": node}, LOADS, {"residual": 1e-3, "band": 100})
    assert entry["order"] == order and entry["nodes"]["n"]["order"] == 1
    growth = [hand_growth(terms, cl) for cl in LOADS]
    assert entry["band"] == pytest.approx([min(growth) / 100, max(growth) * 100], rel=1e-6)
    model = Model(Rational.from_dict(entry["fit"]), {"n": Rational.from_dict(entry["nodes"]["n"]["fit"])}, 0.0, {},
                  tuple(entry["band"]))
    assert model.transfer("n", growth[0]) == pytest.approx(-5 / (1 + growth[0] / 2e10), rel=1e-6)


def test_fit_point_band_past_the_sweep_fails():
    omega = 2 * np.pi * np.logspace(0, 11, 11 * 40 + 1)
    with pytest.raises(MeasureError, match="past the sweep's top"):
        admittance.fit_point(omega, response(1j * omega, ()), {}, LOADS, {"residual": 1e-3, "band": 100})


# single node by hand
@pytest.mark.parametrize("scale", [1.0, 1e9])
def test_slope_at_zero_of_a_constant_numerator(scale):
    # H(s) = g / (1 + s tau): dH/ds at 0 is -g tau
    g, tau = 2e-5, 40e-12
    model = admittance.Rational(np.array([g]), np.array([1.0, tau * scale]), scale)
    assert model.slope_at_zero() == pytest.approx(-g * tau, rel=1e-12)


@pytest.mark.parametrize("cl", LOADS, ids=LOAD_IDS)
def test_single_node_tau_by_hand(cl):
    model = single_node()
    assert model.tau(cl) == pytest.approx((C + cl) / G, rel=1e-9)
    assert model.admittance.at_zero() == pytest.approx(G, rel=1e-12)
    assert -model.admittance.slope_at_zero() == pytest.approx(C, rel=1e-12)


def test_single_node_has_no_stable_root():
    assert single_node().slowest_stable(LOADS[0]) is None


# inversion rate

@pytest.mark.parametrize("p", [0.5, 0.98, 1.0, 1.0264, 1.5])
def test_inversion_rate_by_hand(p):
    rate = single_node().inversion_rate(p, LOADS[1])
    assert rate == pytest.approx((p - 1) * G / (LOADS[1] - (p - 1) * C), rel=1e-9, abs=1e-6)
    assert (rate < 0) == (p < 1)


def test_inversion_rate_matches_predicted_rate():
    # C_int 2.5 fF, tau 274 ps and C_L 10 fF, as in test_inversion.py
    g = 12.5 * F / 274e-12
    model = Model(Rational(np.array([g, -2.5 * F * 1e10]), np.array([1.0]), 1e10), {}, 0.0, {}, WIDE)
    assert model.inversion_rate(1.0264, 10 * F) == pytest.approx(1.212381e8, rel=1e-6)
    assert model.inversion_rate(0.98, 10 * F) == pytest.approx(-9.078694e7, rel=1e-6)


def test_inversion_rate_ringing_fails():
    model = with_roots([-3.0, -1 + 0.5j, -1 - 0.5j], gain=0.5)
    with pytest.raises(MeasureError, match="rings"):
        model.inversion_rate(0.5, 1.0)


def test_inversion_rate_leaves_out_roots_over_band_top():
    model = with_roots([-0.5 + 5e3j, -0.5 - 5e3j, -2.0], gain=0.5)
    assert model.inversion_rate(0.5, 1.0) == pytest.approx(2.0, rel=1e-9)


# residual bound

def test_residual_bound_decides_the_order():
    omega = np.logspace(math.log10(G / (15 * F) / 100), math.log10(G / (7 * F) * 100), 81)
    s = 1j * omega
    h = response(s, ((0.02e-4, 3e9),))
    scale = math.sqrt(omega[0] * omega[-1])
    plain = admittance.worst_residual(admittance.fit(s, h, 1, 0, scale, rounds=0), s, h)
    reweighted = admittance.worst_residual(admittance.fit(s, h, 1, 0, scale), s, h)
    assert plain == pytest.approx(0.0113876, rel=1e-4)
    assert reweighted == pytest.approx(0.0086014, rel=1e-4)

    # just above the plain fit: order 1
    rational, order, found = admittance.lowest_order(s, h, plain * (1 + 1e-6), scale, range(1, 3), 1)
    assert order == 1 and found == plain

    # just below it: order 2 without reweighting comes first
    rational, order, found = admittance.lowest_order(s, h, plain * (1 - 1e-6), scale, range(1, 3), 1)
    assert order == 2 and found < 1e-9

    # just below it, order 1 only: the reweighted fit
    rational, order, found = admittance.lowest_order(s, h, plain * (1 - 1e-6), scale, range(1, 2), 1)
    assert order == 1 and found == pytest.approx(reweighted, rel=1e-12)

    # just below the reweighted fit, order 1 only
    with pytest.raises(MeasureError, match="no fit reaches"):
        admittance.lowest_order(s, h, reweighted * (1 - 1e-6), scale, range(1, 2), 1)


# growth root checks

def test_complex_growth_pair_fails():
    with pytest.raises(MeasureError, match="complex root"):
        with_roots([-1.0, 1 + 2j, 1 - 2j]).growth(1.0)


@pytest.mark.parametrize("roots, count", [([-1.0, 2.0, 5.0], 2), ([-1.0, -2.0], 0)], ids=["two", "none"])
def test_growth_needs_one_positive_root(roots, count):
    with pytest.raises(MeasureError, match=f"{count} positive roots"):
        with_roots(roots).growth(1.0)


def test_positive_root_beyond_band_ignored():
    model = with_roots([-1.0, 2.0, 5e3])
    assert model.growth(1.0) == pytest.approx(2.0, rel=1e-9)
    assert model.beyond(1.0) == pytest.approx([5e3], rel=1e-9)
    assert model.slowest_stable(1.0) == pytest.approx((-1.0, 0.0), abs=1e-9)


# load for a tau

@pytest.mark.parametrize("cl", [1.5 * F, 4 * F, 7.3 * F, 20 * F], ids=["1.5f", "4f", "7.3f", "20f"])
def test_load_for_tau_inverts_tau(cl):
    assert single_node().load_for_tau((C + cl) / G, 1 * F, 20 * F) == pytest.approx(cl, rel=1e-9)


def test_load_for_tau_second_order():
    # Compare to 1e-7 here, because brentq stops within 1e-22 F (1e-7 of a 1 fF load) and tau is not linear in C_L.
    scale = 1e10
    terms = TERMS[:1]
    numerator = polynomial.polyadd(polynomial.polymul([G, -C], [1, 1 / terms[0][1]]), [terms[0][0]])
    model = Model(Rational(numerator * scale ** np.arange(3), np.array([1, scale / terms[0][1]]), scale), {}, 0.0,
                  {}, WIDE)
    for cl in (2 * F, 7.3 * F):
        assert model.load_for_tau(1 / hand_growth(terms, cl), 1 * F, 20 * F) == pytest.approx(cl, rel=1e-7)


@pytest.mark.parametrize("tau", [(C + 0.9 * F) / G, (C + 20.1 * F) / G], ids=["below", "above"])
def test_load_for_tau_outside_range_fails(tau):
    with pytest.raises(MeasureError, match="outside"):
        single_node().load_for_tau(tau, 1 * F, 20 * F)


# eigenvector start

@pytest.mark.parametrize("cl", LOADS, ids=LOAD_IDS)
def test_start_on_eigenvector(cl):
    a, b, scale = 5.0, 2e10, 1e10
    node = Rational(np.array([-a]), np.array([1.0, scale / b]), scale)
    model = single_node(scale, nodes={"n": node}, vm=0.9, op={"n": 0.85})
    growth = G / (C + cl)
    v0 = 0.9 + 1e-4
    assert model.start(v0, cl)["n"] == pytest.approx(0.85 - a / (1 + growth / b) * 1e-4, rel=1e-12)


# model figures

@pytest.mark.parametrize("slopes", [(0.2, -0.7), (-0.7, 0.2)])
def test_model_slope_takes_the_worst(slopes):
    summary = {"model": {"tested": ["0.8", "0.9"],
                         "by_vin": {"0.8": {"slope_pct": slopes[0]}, "0.9": {"slope_pct": slopes[1]}}}}
    assert compare.model_slope(summary) == pytest.approx(0.7, rel=1e-12)


def test_model_slope_without_a_model_is_unbounded():
    summary = {"model": {"tested": ["0.8", "0.9"],
                         "by_vin": {"0.8": {"slope_pct": 0.2}, "0.9": {"vm": None, "error": "no V_M^newton"}}}}
    assert compare.model_slope(summary) == math.inf


def test_model_pz_and_known():
    assert compare.model_pz({"pz": {"pct": -1.5}}) == 1.5
    assert compare.model_pz({"pz": {"error": "MeasureError: 2 poles"}}) == math.inf
    assert compare.model_known({"known": {"pct": 2.5}}) == 2.5
    assert compare.model_known({}) == math.inf


def hold(vm):
    return {"model": {"slope_pct": -0.7}, "pz": {"pct": -1.5}, "known": {"pct": 2.5},
            "direct": {"2f": {"tau": 1.00e-9}, "10f": {"tau": 2.00e-9}},
            "expac": {"2f": {"tau": 1.02e-9}, "10f": {"tau": 1.97e-9}},
            "expdc": {"2f": {"tau": 0.99e-9}, "10f": {"error": "down: no samples in the band"}},
            "map": vm[0], "newton": {"vm": vm[1]}, "inversion": {"vm": vm[2]},
            "loopgain": {"product": 690.0, "a2": 700.0}}


@pytest.mark.parametrize("vm", [(0.9, 0.9012, 0.8995), (0.8995, 0.9, 0.9012), (0.9012, 0.8995, 0.9)])
def test_hold_figures_by_hand(vm):
    figures = dict(compare.hold_figures(hold(vm)))
    assert figures == pytest.approx({"model_slope": 0.7, "model_pz": 1.5, "model_known": 2.5,
                                     "tau_expac_10f": 1.5, "tau_expdc_10f": math.inf,
                                     "tau_expac_2f": 2.0, "tau_expdc_2f": 1.0,
                                     "vm_spread": 1.7, "loopgain_product": 100 / 70}, rel=1e-9)


def test_hold_figures_missing_are_unbounded():
    figures = dict(compare.hold_figures({"model": {"error": "no fit"}, "newton": {"vm": None}, "map": 0.9,
                                         "direct": {"2f": {"error": "up: no samples"}},
                                         "expac": {"2f": {"tau": 1e-9}}, "expdc": {"2f": {"tau": 1e-9}}}))
    assert figures == {"model_slope": math.inf, "model_pz": math.inf, "model_known": math.inf,
                       "tau_expac_2f": math.inf, "tau_expdc_2f": math.inf, "vm_spread": math.inf,
                       "loopgain_product": math.inf}


def test_lawson_rounds_bring_the_worst_residual_under_the_bound():
    s = 1j * np.logspace(-2, 2, 81)
    h = np.sqrt(1 + s / 3) / (1 + s)
    once = admittance.fit(s, h, 3, 4, 1.0, bound=7e-3, rounds=1)
    assert np.abs(once(s) / h - 1).max() > 7e-3
    reweighted = admittance.fit(s, h, 3, 4, 1.0, bound=7e-3)
    assert np.abs(reweighted(s) / h - 1).max() < 7e-3


@pytest.mark.parametrize("numerator, denominator, samples", [
    ([1.0, 0.3], [2.0], 1),  # 2 unknowns, 2 residuals
    ([1.0, 0.3, 0.2], [2.0, 0.1, 0.05], 2),  # 5 unknowns, 4 residuals
], ids=["equal", "more_unknowns"])
def test_refine_returns_the_start_where_the_unknowns_reach_the_residuals(numerator, denominator, samples):
    # each sample gives a real and an imaginary residual; the start comes back only scaled
    x = 0.5j * np.arange(1, samples + 1)
    h = np.full(samples, 2.0 - 1.0j)
    found = admittance.refine(x, h, np.array(numerator), np.array(denominator))
    assert found[0].tolist() == [c / 2 for c in numerator]
    assert found[1].tolist() == [c / 2 for c in denominator]


def test_lawson_rounds_keep_a_sample_the_first_round_fits_exactly():
    # a constant against 1, 0.5 and eight 2s: least squares lands on exactly 1, which leaves the
    # first sample no residual; the reweighting moves it to 0.8, where 0.5 and 2 both miss by 0.6
    x = 1j * np.arange(1, 11)
    h = np.array([1.0, 0.5] + [2.0] * 8, dtype=complex)
    numerator, denominator = admittance.refine(x, h, np.array([1.0]), np.array([1.0]))
    assert numerator[0] / denominator[0] == 1.0

    numerator, denominator = admittance.refine(x, h, np.array([1.0]), np.array([1.0]), rounds=5)
    assert numerator[0] / denominator[0] == pytest.approx(0.8, rel=1e-6)
    assert np.abs(numerator[0] / denominator[0] / h - 1).max() == pytest.approx(0.6, rel=1e-6)


def test_slopes_of_no_point_run_nothing():
    # a study whose every model failed leaves the bench no Vin to hold; no deck is written
    assert admittance.slopes(None, {}, 1e-4) == {}


@pytest.mark.parametrize("low, high", [(-2e-6, 4e-6), (4e-6, -2e-6)])
def test_central_slope_by_hand(low, high):
    dc = {"v(out)": np.array([0.8999, 0.9, 0.9001]), "i(vout)": np.array([low, 1e-6, high])}
    assert admittance.central_slope(dc) == pytest.approx((high - low) / 2e-4, rel=1e-9)
