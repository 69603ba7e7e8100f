"""Windows past the deepest run"""

import math

import pytest
from scipy.optimize import brentq

from foldscan.latch import window
from foldscan.measure import MeasureError

PS, NS = 1e-12, 1e-9

# a two-mode system: ln W(t) = ln A + ln(1 - g exp(-t / tau_s)) - t / tau, so the local slope
# tends to tau at the rate of tau_s, from above for g > 0 and from below for g < 0
TAU, TAU_S, A = 40 * PS, 2.86 * NS, 1.8e-9
DELTAS = [10 ** (-12 - k / 2) for k in range(17)]


def ln_exact(t, g):
    return math.log(A) + math.log(1 - g * math.exp(-t / TAU_S)) - t / TAU


def tr_of(delta, g):
    return brentq(lambda t: ln_exact(t, g) - math.log(delta), 1 * PS, 20 * NS, xtol=1e-18, rtol=1e-15)


def runs_of(g, side="right", deltas=DELTAS):
    return [{"side": side, "delta": delta, "kind": "sweep", "region": "metastable", "tr": tr_of(delta, g)}
            for delta in deltas]


@pytest.mark.parametrize("g", [0.3, -0.3], ids=["from above", "from below"])
@pytest.mark.parametrize("t", [2.5 * NS, 5 * NS])
def test_a_two_mode_system_is_carried_to_its_tau(g, t):
    found = window.anchor(runs_of(g), "right", 1e-20, TAU, TAU_S)
    print(f"g {g}: s_d {found.s_d / PS:.3f} ps at t_d {found.t_d / NS:.4f} ns")
    assert (found.s_d > TAU) == (g > 0)

    # within 0.025 in ln W; the straight line from t_d at tau misses by 0.07 or more
    assert found.ln_width(t) == pytest.approx(ln_exact(t, g), abs=0.025)
    straight = math.log(found.w_d) - (t - found.t_d) / TAU
    assert abs(straight - ln_exact(t, g)) > 0.07


def test_the_anchor_is_the_deepest_run_above_the_limit():
    runs = runs_of(0.3)
    found = window.anchor(runs, "right", 3.1e-20, TAU, TAU_S)
    assert found.w_d == pytest.approx(10 ** -19.5, rel=1e-12)
    assert found.t_d == tr_of(10 ** -19.5, 0.3)
    assert found.s_d == pytest.approx((tr_of(10 ** -19.5, 0.3) - tr_of(1e-19, 0.3)) / math.log(10 ** 0.5), rel=1e-12)


def test_runs_of_other_sides_kinds_and_regions_are_left_out():
    runs = runs_of(0.3) + runs_of(-0.3, "left")
    runs.append({"side": "right", "delta": 1e-21, "kind": "check", "region": "metastable", "tr": 2 * NS})
    runs.append({"side": "right", "delta": 1e-22, "kind": "sweep", "region": "censored", "tr": math.nan})
    assert window.anchor(runs, "right", 1e-20, TAU, TAU_S).w_d == pytest.approx(1e-20, rel=1e-12)


@pytest.mark.parametrize("count", [0, 1])
def test_a_side_with_too_few_runs_has_no_anchor(count):
    with pytest.raises(MeasureError, match=f"has {count} metastable runs"):
        window.anchor(runs_of(0.3, deltas=DELTAS[:count]), "right", 1e-20, TAU, TAU_S)


def test_a_side_whose_tr_does_not_grow_has_no_anchor():
    runs = runs_of(0.3, deltas=DELTAS[:3])
    runs[2]["tr"] = runs[1]["tr"] - 1 * PS
    with pytest.raises(MeasureError, match="does not grow"):
        window.anchor(runs, "right", 1e-20, TAU, TAU_S)


@pytest.mark.parametrize("name, value", [("tau", 0.0), ("tau_s", math.nan), ("s_d", None), ("w_d", -1e-20)])
def test_a_garbled_anchor_fails(name, value):
    values = {"t_d": 1 * NS, "w_d": 1e-20, "s_d": 37.8 * PS, "tau": TAU, "tau_s": TAU_S, name: value}
    with pytest.raises(MeasureError, match=f"{name} = "):
        window.Anchor(**values)


def test_one_anchored_window_by_hand():
    # t_d 1.2 ns, W(t_d) 1e-20 s, s_d 37.8 ps, tau 40.78 ps, tau_s 2.86 ns, at t = 2.5 ns:
    # (t - t_d) / tau = 1300 / 40.78 = 31.87837
    # (1/37.8 - 1/40.78) / ps = 0.0264550 - 0.0245218 = 0.0019332 / ps
    # tau_s (1 - exp(-1300 / 2860)) = 2860 ps * (1 - 0.634736) = 1044.65 ps; bend 2.01953
    # ln W = -46.05170 - 31.87837 - 2.01953 = -79.94960, W = 1.8981e-35 s
    found = window.Anchor(1.2 * NS, 1e-20, 37.8 * PS, 40.78 * PS, 2.86 * NS)
    assert found.ln_width(2.5 * NS) == pytest.approx(-79.94960, abs=2e-5)
    assert math.exp(found.ln_width(2.5 * NS)) == pytest.approx(1.8981e-35, rel=1e-4)


def test_just_past_the_anchor_the_window_falls_at_the_deepest_slope():
    found = window.Anchor(1.2 * NS, 1e-20, 37.8 * PS, 40.78 * PS, 2.86 * NS)
    step = 1e-15
    assert found.ln_width(1.2 * NS) == pytest.approx(math.log(1e-20), rel=1e-15)
    assert (found.ln_width(1.2 * NS + step) - math.log(1e-20)) / step == pytest.approx(-1 / (37.8 * PS), rel=1e-4)


def test_a_settling_time_before_the_anchor_is_refused():
    found = window.Anchor(1.2 * NS, 1e-20, 37.8 * PS, 40.78 * PS, 2.86 * NS)
    with pytest.raises(MeasureError, match="before the anchor"):
        found.ln_width(1.2 * NS - 1e-15)


# a side's window across its sweep and past it
FIT = {"tau": 40 * PS, "t0": 60 * PS, "visible_from": 150 * PS}


def test_inside_the_sweep_the_side_fit_stands():
    found = window.Anchor(1.2 * NS, 1e-20, 37.8 * PS, 40.78 * PS, 2.86 * NS)
    assert window.width(FIT, found, 1.2 * NS) == pytest.approx(60 * PS * math.exp(-1.2 * NS / (40 * PS)), rel=1e-12)
    assert window.width(FIT, found, 2.5 * NS) == pytest.approx(1.8981e-35, rel=1e-4)


def test_a_side_with_no_window_stays_empty():
    assert window.width({"tau": None, "t0": 0.0, "visible_from": math.inf}, None, 5 * NS) == 0.0


def test_a_settling_time_short_of_the_shortest_swept_tr_is_refused():
    with pytest.raises(MeasureError, match="shortest swept tr"):
        window.width(FIT, None, 150 * PS - 1e-15)
    assert window.width(FIT, None, 150 * PS) > 0


# the asymptote T0 exp(-t / tau) and where it holds
def test_asymptote_and_where_it_holds_by_hand():
    # bend (1/70 - 1/75) / ps * 2800 ps = 2.666667; T0 = 1e-20 exp(1000/75 - 2.666667) = 4.29017e-16 s;
    # the bend decays under ln 1.01 = 0.00995033 after 2800 ps ln(2.666667 / 0.00995033) = 15654.7 ps
    found = window.Anchor(1 * NS, 1e-20, 70 * PS, 75 * PS, 2.8 * NS)
    assert found.bend() == pytest.approx(2.666667, rel=1e-6)
    assert found.t0() == pytest.approx(4.29017e-16, rel=1e-5)
    assert found.holds_from(0.01) == pytest.approx(16654.7 * PS, rel=1e-5)
    assert math.exp(found.ln_width(found.holds_from(0.01))) == pytest.approx(
        found.t0() * math.exp(-found.holds_from(0.01) / found.tau), rel=0.0101)


@pytest.mark.parametrize("s_d, holds", [(75.0199 * PS, 1 * NS), (75.0201 * PS, None), (74.9801 * PS, 1 * NS),
                                         (74.9799 * PS, None)])
def test_an_asymptote_already_within_its_share_holds_from_the_anchor(s_d, holds):
    # |1/s_d - 1/75 ps| 2800 ps reaches ln 1.01 = 0.00995033 at s_d = 75.0200 ps and 74.9800 ps
    found = window.Anchor(1 * NS, 1e-20, s_d, 75 * PS, 2.8 * NS)
    if holds is None:
        assert found.holds_from(0.01) > 1 * NS
    else:
        assert found.holds_from(0.01) == holds


def entry(s_d):
    return window.Anchor(1 * NS, 1e-20, s_d * PS, 75 * PS, 2.8 * NS).as_dict()


@pytest.mark.parametrize("first, second", [(70, 80), (80, 70)])
def test_the_asymptote_of_a_load_sums_sides_and_takes_the_latest_settle(first, second):
    directions = {"rise": {"right": entry(first), "left": {"window": "none"}},
                  "fall": {"right": entry(second), "left": entry(75)}}
    t0, settle = window.asymptote(directions, 0.01)
    parts = [window.Anchor.from_dict(entry(value)) for value in (70, 80, 75)]
    assert t0 == pytest.approx(sum(part.t0() for part in parts) / 2, rel=1e-12)
    assert settle == max(part.holds_from(0.01) for part in parts)


def test_a_side_without_its_anchor_fails():
    directions = {"rise": {"right": {"error": "the right side has 1 metastable runs"}, "left": entry(75)}}
    with pytest.raises(MeasureError, match="rise right side has no anchor"):
        window.asymptote(directions, 0.01)
    with pytest.raises(MeasureError, match="lacks t_d"):
        window.asymptote({"rise": {"right": {"t_d": 1e-9}}}, 0.01)


def test_a_load_without_any_window_fails():
    with pytest.raises(MeasureError, match="every side is without a window"):
        window.asymptote({"rise": {"right": {"window": "none"}, "left": {"window": "none"}}}, 0.01)
    with pytest.raises(MeasureError, match="no D direction"):
        window.asymptote({}, 0.01)


# anchors of a study's sweeps
def sweep_of(g, t0=1e-9):
    return {"runs": runs_of(g) + runs_of(-g, "left"), "fit_limit": 1e-20,
            "fits": {"right": {"t0": t0}, "left": {"t0": 0.0}}}


def test_a_study_s_anchors_from_its_kit_loop_models():
    from foldscan.latch import study

    loop = {"tau": TAU, "tau_s": TAU_S, "tau_pz": TAU}
    summary = {"sweeps": {"1f": {"rise": sweep_of(0.3), "fall": sweep_of(-0.3)}, "4f": {"rise": sweep_of(0.3)}},
               "hold_models": {"1f": {"loop": loop}, "4f": {"error": "no model"}}}
    table, anchors = study.loop_windows(summary)
    assert table == {"1f": loop} and set(anchors) == {"1f"}
    assert anchors["1f"]["rise"]["left"] == {"window": "none"}
    expected = window.anchor(runs_of(0.3), "right", 1e-20, TAU, TAU_S).as_dict()
    assert anchors["1f"]["rise"]["right"] == expected


def test_a_study_side_without_enough_runs_records_why():
    from foldscan.latch import study

    sweep = sweep_of(0.3)
    sweep["runs"] = sweep["runs"][:1]
    summary = {"sweeps": {"1f": {"rise": sweep}}, "model": {"loop": {"1f": {"tau": TAU, "tau_s": TAU_S}}}}
    _, anchors = study.loop_windows(summary)
    assert "has 1 metastable runs" in anchors["1f"]["rise"]["right"]["error"]


class Stub:
    def __init__(self, slowest):
        self.slowest = slowest

    def tau(self, cl):
        return TAU

    def slowest_stable(self, cl):
        return self.slowest


@pytest.mark.parametrize("slowest, tau_s", [((-1 / TAU_S, 0.0), TAU_S), (None, None)])
def test_loop_figures_need_a_stable_root(monkeypatch, slowest, tau_s):
    from foldscan import admittance
    from foldscan.latch import study

    monkeypatch.setattr(admittance.Model, "from_summary", staticmethod(lambda entry: Stub(slowest)))
    if tau_s is None:
        with pytest.raises(MeasureError, match="no stable root"):
            study.loop_figures({}, 0.0)
    else:
        assert study.loop_figures({}, 0.0) == {"tau": TAU, "tau_s": pytest.approx(TAU_S, rel=1e-12)}
