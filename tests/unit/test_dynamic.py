"""Dynamic latch without ngspice"""

import math

import numpy as np
import pytest

from foldscan import study as cell_study
from foldscan.latch import dynamic, skew, study
from foldscan.measure import MeasureError

VDD = 1.8
PS = 1e-12

# regions 3 and 4 meet at tr0 + 2 tau = 210 ps
TR0, TAU = 50 * PS, 80 * PS
EDGE = 210 * PS


@pytest.mark.parametrize("outcome", ["kept", "no change"])
@pytest.mark.parametrize("tr", [math.nan, EDGE - 1e-15, EDGE + 1e-15, 5e-9])
def test_the_old_level_kept_is_region_1(outcome, tr):
    assert dynamic.region(outcome, tr, TR0, TAU) == 1


@pytest.mark.parametrize("tr", [math.nan, EDGE + 1e-15])
def test_between_the_thresholds_is_region_2(tr):
    assert dynamic.region("censored", tr, TR0, TAU) == 2


@pytest.mark.parametrize("tr, expected", [
    (EDGE + 1e-15, 3),
    (EDGE - 1e-15, 4),
    (EDGE, 4),
    (5e-9, 3),
    (TR0, 4),
])
def test_taken_late_or_in_time(tr, expected):
    assert dynamic.region("taken", tr, TR0, TAU) == expected


# run skews
SETTINGS = {"tclose": 1e-9, "run_after": 5e-9, "delta_max": 1e-12, "delta_min": 1e-14, "per_decade": 4,
            "check": [7.5e-13, 2.37e-13, 7.5e-14, 2.37e-14], "normal_skew": 60 * PS, "meas_delta": 1e-13,
            "map_before": [8 * PS, 4 * PS, 2 * PS, 1 * PS], "map_between": [0.1, 0.3, 0.5, 0.7, 0.9],
            "map_after": [10 * PS, 20 * PS, 30 * PS, 40 * PS, 50 * PS]}
TC1, TC2 = 20 * PS, 70 * PS


def test_plan_covers_the_four_regions():
    runs = dynamic.plan(SETTINGS)
    kinds = [run.kind for run in runs]
    assert kinds.count("map") == 14 and kinds.count("sweep") == 9 and kinds.count("check") == 4
    assert kinds.count("normal") == 1
    assert len({run.raw for run in runs}) == len(runs)
    assert all(run.tstop == pytest.approx(6e-9, rel=1e-12) for run in runs)

    # the .meas run is the sweep run at exactly 1e-13
    meas = [run for run in runs if run.meas]
    assert len(meas) == 1 and meas[0].kind == "sweep" and meas[0].offset == pytest.approx(1e-13, rel=1e-9)


def test_skews_of_the_plan_by_hand():
    skews = {run.raw: dynamic.skew_of(run, TC1, TC2) for run in dynamic.plan(SETTINGS)}
    assert skews["before0.raw"] == pytest.approx(12 * PS, rel=1e-12)
    assert skews["before3.raw"] == pytest.approx(19 * PS, rel=1e-12)
    # 20 ps + 50 ps * 0.3 = 35 ps
    assert skews["between1.raw"] == pytest.approx(35 * PS, rel=1e-12)
    assert skews["between4.raw"] == pytest.approx(65 * PS, rel=1e-12)
    assert skews["after4.raw"] == pytest.approx(120 * PS, rel=1e-12)
    assert skews["sweep0.raw"] == pytest.approx(TC2 + 1e-12, rel=1e-12)
    assert skews["check3.raw"] == pytest.approx(TC2 + 2.37e-14, rel=1e-12)
    assert skews["normal.raw"] == pytest.approx(130 * PS, rel=1e-12)


# thresholds of the output and the switch node
def test_output_levels_in_passing_order():
    assert dynamic.output_levels("rise", VDD) == pytest.approx((0.18, 1.62), rel=1e-12)
    assert dynamic.output_levels("fall", VDD) == pytest.approx((1.62, 0.18), rel=1e-12)


def test_node_levels_in_passing_order():
    # x_at_high lies below x_at_low: the inverter's output is still high there
    levels = {"x_at_high": 0.7, "x_at_low": 1.0}
    assert dynamic.node_levels("rise", levels) == (0.7, 1.0)
    assert dynamic.node_levels("fall", levels) == (1.0, 0.7)


# TC1 and TC2 from the held levels
SKEWS = [0 * PS, 10 * PS, 20 * PS, 30 * PS, 40 * PS]


def test_boundaries_with_d_rising_by_hand():
    # 0.7 V lies 0.3 / 0.4 of the way from 10 to 20 ps, 1.0 V 0.2 / 0.4 from 20 to 30 ps
    found = dynamic.boundaries(SKEWS, [0.0, 0.4, 0.8, 1.2, 1.6], 0.7, 1.0)
    assert found == pytest.approx([17.5 * PS, 25 * PS], rel=1e-12)


def test_boundaries_with_d_falling_by_hand():
    # 1.0 V lies 0.2 / 0.4 of the way from 10 to 20 ps, 0.7 V 0.1 / 0.4 from 20 to 30 ps
    found = dynamic.boundaries(SKEWS, [1.6, 1.2, 0.8, 0.4, 0.0], 1.0, 0.7)
    assert found == pytest.approx([15 * PS, 22.5 * PS], rel=1e-12)


def test_boundaries_sort_the_runs_by_skew():
    order = [3, 0, 4, 1, 2]
    found = dynamic.boundaries([SKEWS[k] for k in order], [[0.0, 0.4, 0.8, 1.2, 1.6][k] for k in order], 0.7, 1.0)
    assert found == pytest.approx([17.5 * PS, 25 * PS], rel=1e-12)


@pytest.mark.parametrize("held, first, second, count", [
    ([0.0, 0.8, 0.5, 0.4, 1.6], 0.7, 1.0, 3),
    ([0.0, 0.8, 0.6, 0.5, 0.4], 0.7, 0.75, 2),
    ([0.0, 0.4, 0.8, 1.2, 1.6], 0.7, 2.0, 0),
    ([0.0, 0.4, 0.8, 1.2, 1.6], -0.1, 1.0, 0),
])
def test_boundaries_crossed_other_than_once_fail(held, first, second, count):
    with pytest.raises(MeasureError, match=f"{count} times across the runs, not once"):
        dynamic.boundaries(SKEWS, held, first, second)


# agreement of the two TC measurements
@pytest.mark.parametrize("tc, apart, inside", [
    (5 * PS, 1.99 * PS, True),
    (5 * PS, 2.01 * PS, False),
    (300 * PS, 2.99 * PS, True),
    (300 * PS, 3.01 * PS, False),
])
def test_agreement_allowance(tc, apart, inside):
    for sweep_value in (tc + apart, tc - apart):
        assert (dynamic.agreement(sweep_value, tc, 0.01, 2 * PS) <= 1) == inside


def test_agreement_by_hand():
    # 300 ps: the allowance is 3 ps, and 1.5 ps apart is half of it
    assert dynamic.agreement(301.5 * PS, 300 * PS, 0.01, 2 * PS) == pytest.approx(0.5, rel=1e-9)
    # 5 ps: the allowance is 2 ps
    assert dynamic.agreement(6 * PS, 5 * PS, 0.01, 2 * PS) == pytest.approx(0.5, rel=1e-9)


# the bisections' window ends
LOG = "tc1 = 1e-12\ntc2 = 5e-12\n"
LEVELS = {"x_at_high": 0.7, "x_at_low": 1.0}


def ends(tc1, tc2):
    """Window-end raws of both bisections, each ending at the level given."""
    time = np.array([0.0, 3e-9, 6e-9])
    data = {}
    for name, (low, high) in (("tc1", tc1), ("tc2", tc2)):
        data[f"{name}_lo.raw"] = {"time": time, "v(out)": np.array([low, low, low])}
        data[f"{name}_hi.raw"] = {"time": time, "v(out)": np.array([high, (high + low) / 2, high])}
    return data


# TC1 lies at 0.18 V and TC2 at 1.62 V of a rising output, the other way round of a falling one
@pytest.mark.parametrize("out_direction, tc1, tc2, name", [
    ("rise", (0.0, 0.1), (0.0, 1.8), "TC1"),
    ("rise", (0.5, 1.8), (0.0, 1.8), "TC1"),
    ("rise", (0.0, 1.8), (0.0, 1.0), "TC2"),
    ("rise", (0.0, 1.8), (1.7, 1.8), "TC2"),
    ("fall", (1.8, 1.7), (1.8, 0.0), "TC1"),
    ("fall", (1.0, 0.0), (1.8, 0.0), "TC1"),
    ("fall", (1.8, 0.0), (1.8, 0.5), "TC2"),
    ("fall", (1.8, 0.0), (0.1, 0.0), "TC2"),
])
def test_a_bisection_without_a_crossing_fails(out_direction, tc1, tc2, name):
    direction = "fall" if out_direction == "rise" else "rise"
    with pytest.raises(MeasureError, match=f"{name} ends its 40 steps without a crossing"):
        dynamic.analyse([], ends(tc1, tc2), LOG, VDD, direction, out_direction, "fall", LEVELS, "x",
                        {"bisect_steps": 40})


# unity-gain points of a logistic transfer
WIDTH = 0.05


def logistic(width, start=0.0):
    x = np.linspace(start, VDD, int(round((VDD - start) / 0.5e-3)) + 1)
    return x, VDD / (1 + np.exp((x - 0.9) / width))


def test_unity_gain_by_hand():
    # The slope is -(VDD / w) s (1 - s) with s = out / VDD. It is -1 where s (1 - s) = w / VDD = 1/36,
    # at s = (1 +/- r) / 2 with r = sqrt(8/9), which is x = 0.9 -/+ 2 w artanh(r) = 0.9 -/+ 0.1762747 V.
    r = math.sqrt(8 / 9)
    found = dynamic.unity_gain(*logistic(WIDTH))
    assert found["v_til"] == pytest.approx(0.9 - 2 * WIDTH * math.atanh(r), abs=1e-5)
    assert found["v_tih"] == pytest.approx(0.9 + 2 * WIDTH * math.atanh(r), abs=1e-5)
    assert found["v_til"] == pytest.approx(0.7237253, abs=1e-5)
    assert found["out_at_til"] == pytest.approx(0.9 * (1 + r), abs=1e-5)
    assert found["out_at_tih"] == pytest.approx(0.9 * (1 - r), abs=1e-5)


def test_a_transfer_never_as_steep_as_one_fails():
    # with w = 0.5 V the steepest slope is VDD / 4w = 0.9
    with pytest.raises(MeasureError, match="does not pass -1 twice"):
        dynamic.unity_gain(*logistic(0.5))


def test_a_transfer_steep_at_its_first_point_fails():
    with pytest.raises(MeasureError, match="does not pass -1 twice"):
        dynamic.unity_gain(*logistic(WIDTH, start=0.8))


@pytest.mark.parametrize("x", [[0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.1, 0.2, 0.3]])
def test_unity_gain_needs_five_rising_points(x):
    with pytest.raises(MeasureError, match="five or more points"):
        dynamic.unity_gain(x, [1.8 - value for value in x])


# inverse of out = 1.8 - 2x on a 0.1 V grid
LINE_X = np.linspace(0.0, 0.9, 10)
LINE_OUT = VDD - 2 * LINE_X


@pytest.mark.parametrize("level, expected", [(1.62, 0.09), (0.18, 0.81), (0.9, 0.45), (1.0, 0.4)])
def test_inverse_by_hand(level, expected):
    assert dynamic.inverse(LINE_X, LINE_OUT, level) == pytest.approx(expected, abs=1e-12)


def test_inverse_at_a_sample_exactly_at_the_level():
    # the last sample sits at the level; a level just under it is not passed
    x, out = [0.0, 0.1, 0.2], [1.8, 1.2, 0.9]
    assert dynamic.inverse(x, out, 0.9) == 0.2
    with pytest.raises(MeasureError, match="does not pass"):
        dynamic.inverse(x, out, 0.9 - 1e-9)


def test_inverse_on_a_plateau_at_the_level_takes_its_first_sample():
    assert dynamic.inverse([0.0, 0.1, 0.2, 0.3], [1.8, 0.9, 0.9, 0.0], 0.9) == 0.1


@pytest.mark.parametrize("level", [-0.1, 1.9])
def test_inverse_of_a_level_not_passed_fails(level):
    with pytest.raises(MeasureError, match="does not pass"):
        dynamic.inverse(LINE_X, LINE_OUT, level)


# switch R and C from a synthetic admittance
R, C = 25e3, 4.5e-15


def admittance(first, last):
    omega = 2 * np.pi * np.logspace(first, last, int(round((last - first) * 10)) + 1)
    return omega, 1j * omega * C / (1 + 1j * omega * R * C)


def test_series_rc_recovers_r_and_c():
    found = dynamic.series_rc(*admittance(6, 13))
    assert found["r_eff"] == pytest.approx(R, rel=1e-3)
    assert found["c_x"] == pytest.approx(C, rel=1e-3)
    assert found["tau_rc"] == pytest.approx(R * C, rel=1e-3)


@pytest.mark.parametrize("first, last", [(6, 8), (8, 13)])
def test_a_sweep_short_of_the_rc_fails(first, last):
    # With RC = 112.5 ps, w RC is only 0.07 at 100 MHz. The first sweep ends there and the second starts there.
    with pytest.raises(MeasureError, match="does not reach both ends"):
        dynamic.series_rc(*admittance(first, last))


def test_a_resistive_admittance_fails():
    omega = 2 * np.pi * np.logspace(6, 13, 71)
    with pytest.raises(MeasureError, match="not capacitive"):
        dynamic.series_rc(omega, np.full(len(omega), 1e-4 + 0j))


# RC estimate with tau 100 ps, V_TIL 0.5 V and V_TIH 1.0 V
def test_rc_estimate_with_d_rising_by_hand():
    # -tau ln(1 - 0.5 / 1.8) = 32.54224 ps, -tau ln(1 - 1.0 / 1.8) = 81.09302 ps
    found = dynamic.rc_estimate(100 * PS, 0.5, 1.0, VDD, "rise")
    assert found == pytest.approx((32.54224 * PS, 81.09302 * PS), rel=1e-6)


def test_rc_estimate_with_d_falling_by_hand():
    # -tau ln(1.0 / 1.8) = 58.77867 ps, -tau ln(0.5 / 1.8) = 128.09338 ps
    found = dynamic.rc_estimate(100 * PS, 0.5, 1.0, VDD, "fall")
    assert found == pytest.approx((58.77867 * PS, 128.09338 * PS), rel=1e-6)


@pytest.mark.parametrize("tau, v_til, v_tih", [
    (100 * PS, 1.0, 0.5),
    (100 * PS, 0.0, 1.0),
    (100 * PS, 0.5, 1.8),
    (0.0, 0.5, 1.0),
])
def test_rc_estimate_out_of_order_fails(tau, v_til, v_tih):
    with pytest.raises(MeasureError, match="RC estimate needs"):
        dynamic.rc_estimate(tau, v_til, v_tih, VDD)


# figures of a dynamic study
def sweep_result(tc1, tc2, check_worst=0.2, pct=0.5, agreement=0.3):
    return {"tc1": tc1, "tc2": tc2, "a": 20 * PS, "tau": 80 * PS, "check_worst": check_worst,
            "meas": {"pct": pct}, "tc_agreement": agreement}


DIRECTIONS = {"directions": ["rise", "fall"]}


def dynamic_summary(errors=None):
    return {"mode": "dynamic", "errors": errors or {},
            "transfer": {"tau_rc": 100 * PS, "v_til": 0.5, "v_tih": 1.0, "vdd": VDD},
            "sweeps": {"3.42157f": {"rise": sweep_result(30 * PS, 90 * PS, agreement=0.4),
                                    "fall": sweep_result(50 * PS, 120 * PS, check_worst=0.7, pct=1.5)}}}


def test_dynamic_figures_by_hand():
    found = study.dynamic_figures(dynamic_summary(), DIRECTIONS, [3.42157e-15])
    assert (found["tr_predict"], found["tr_meas"], found["tc_agree"]) == pytest.approx((0.7, 1.5, 0.4))
    entry = found["per_load"]["3.42157f"]
    assert entry["load"] == pytest.approx(3.42157e-15, rel=1e-12)
    assert entry["directions"]["rise"]["dt1"] == pytest.approx(60 * PS, rel=1e-12)
    assert entry["directions"]["fall"]["dt1"] == pytest.approx(70 * PS, rel=1e-12)
    assert entry["directions"]["rise"]["rc_estimate"]["tc1"] == pytest.approx(32.54224 * PS, rel=1e-6)
    assert entry["directions"]["fall"]["rc_estimate"]["tc2"] == pytest.approx(128.09338 * PS, rel=1e-6)
    assert ("tc_agree", 0.4) in study.bench_figures({"figures": found})


def test_a_failed_sweep_makes_the_dynamic_figures_inf():
    summary = dynamic_summary({"3.42157f/fall": "MeasureError: no"})
    summary["sweeps"]["3.42157f"].pop("fall")
    found = study.dynamic_figures(summary, DIRECTIONS, [3.42157e-15])
    assert found["tr_predict"] == found["tr_meas"] == found["tc_agree"] == math.inf
    assert found["per_load"] == {}


def test_settings_of_the_dynamic_latch():
    settings, own = study.settings_for(cell_study.settings(), "foldscan_dlatchdyn")
    assert own["mode"] == "dynamic" and "mode" not in settings and "loads" not in settings
    assert settings["window"] == [-20e-12, 100e-12]
    assert settings["tc_share"] == 0.01 and settings["tc_least"] == 2e-12
    assert settings["bisect_steps"] == 40
    with pytest.raises(KeyError, match="no \\[latches.foldscan_nolatch\\]"):
        study.settings_for(cell_study.settings(), "foldscan_nolatch")


# region-3 check runs against the fit, as the study and the bench judge them
DYNAMIC_REFERENCE = {"a": 20 * PS, "tau": TAU, "fit_limit": 1e-14, "tr0": TR0, "tau_guess": TAU}
CHECK_SETTINGS = {"check_share": 0.05, "check_least": 2 * PS}


def dynamic_judged(offset, tr, outcome="taken", t_run=5e-9):
    run = dynamic.Run("check", "tc2", offset, "check0.raw", 6e-9)
    result = skew.Outcome(outcome, tr, t_run)
    return dynamic.judge_checks([run], {run.raw: result}, DYNAMIC_REFERENCE, CHECK_SETTINGS)


def dynamic_law(offset):
    # Delta T_2 = A exp(-tr / tau)
    return TAU * math.log(20 * PS / offset)


@pytest.mark.parametrize("share", [0.98, 1.02])
def test_dynamic_check_at_its_allowance(share):
    # 80 ps ln(20 ps / 2.37e-14 s) = 538.6 ps, whose 5 % is above 2 ps
    predicted = dynamic_law(2.37e-14)
    [entry] = dynamic_judged(2.37e-14, predicted / (1 - 0.05 * share))
    assert entry["region"] == 3 and entry["error"] == pytest.approx(share, rel=1e-9)


def test_dynamic_check_below_the_list_is_unbounded():
    [above] = dynamic_judged(1.0001e-14, dynamic_law(1.0001e-14))
    [below] = dynamic_judged(0.9999e-14, dynamic_law(0.9999e-14))
    assert above["error"] == pytest.approx(0.0, abs=1e-9)
    assert below["error"] == math.inf and "below the list" in below["why"]


@pytest.mark.parametrize("outcome, tr, region", [("taken", EDGE - 1e-15, 4), ("censored", math.nan, 2),
                                                 ("kept", 300 * PS, 1)])
def test_dynamic_check_outside_region_3_is_unbounded(outcome, tr, region):
    [entry] = dynamic_judged(2.37e-13, tr, outcome)
    assert entry["region"] == region and entry["error"] == math.inf


@pytest.mark.parametrize("factor, fails", [(1.999, True), (2.001, False)])
def test_dynamic_check_shorter_than_twice_its_predicted_tr(factor, fails):
    predicted = dynamic_law(2.37e-14)
    if fails:
        with pytest.raises(MeasureError, match="under twice the predicted tr"):
            dynamic_judged(2.37e-14, predicted, t_run=factor * predicted)
    else:
        assert dynamic_judged(2.37e-14, predicted, t_run=factor * predicted)[0]["error"] < 1e-9


# analyse on synthetic runs that follow dynamic_law on the region-3 side
T_CLK = SETTINGS["tclose"] + 10 * PS  # the closing edge's 50 % point
ANALYSE_SETTINGS = {**SETTINGS, **CHECK_SETTINGS, "bisect_steps": 40, "tc_share": 0.01, "tc_least": 2 * PS}


def dynamic_trace(tr, end, held):
    """A run's raw: the output crosses 90 % of VDD tr after the clock (stays low where tr is nan),
    and the switch node holds held."""
    if math.isnan(tr):
        out = [(0, 0), (end, 0)]
    else:
        out = [(0, 0), (T_CLK, 0.5 * VDD), (T_CLK + tr - 5 * PS, 0.8 * VDD), (T_CLK + tr + 5 * PS, VDD), (end, VDD)]
    clock = [(0, VDD), (SETTINGS["tclose"], VDD), (SETTINGS["tclose"] + 20 * PS, 0.0), (end, 0.0)]
    t = np.array(sorted({time for time, _ in out} | {time for time, _ in clock}))
    return {"time": t, "v(out)": np.interp(t, *zip(*out)), "v(clk)": np.interp(t, *zip(*clock)),
            "v(xdut.x)": np.full(len(t), held)}


def dynamic_synthetic(short=None, factor=None):
    """Runs, raw data and log of a D-rising sweep with TC1 1 ps and TC2 5 ps; the short run ends
    factor times its law's tr after the clock."""
    tc1, tc2 = 1e-12, 5e-12
    runs = dynamic.plan(SETTINGS)
    data = ends((0.0, VDD), (0.0, VDD))
    for run in runs:
        # the held level passes 0.7 V at TC1 and 1.0 V at TC2
        held = min(max(0.7 + 0.3 * (dynamic.skew_of(run, tc1, tc2) - tc1) / (tc2 - tc1), 0.0), VDD)
        if run.kind == "map":
            tr = math.nan
        elif run.kind == "normal":
            tr = TR0
        else:
            tr = dynamic_law(run.offset)
        end = T_CLK + factor * tr if run.raw == short else SETTINGS["tclose"] + SETTINGS["run_after"]
        data[run.raw] = dynamic_trace(tr, end, held)
    meas = next(run for run in runs if run.meas)
    return runs, data, f"tc1 = {tc1!r}\ntc2 = {tc2!r}\ntrmeas = {dynamic_law(meas.offset)!r}\n"


def dynamic_analyse(runs, data, log):
    return dynamic.analyse(runs, data, log, VDD, "rise", "rise", "fall", LEVELS, "x", ANALYSE_SETTINGS)


def test_dynamic_analyse_recovers_the_law_and_tc():
    print("a D-rising sweep on dynamic_law, TC1 1 ps and TC2 5 ps")
    found = dynamic_analyse(*dynamic_synthetic())
    assert found["tau"] == pytest.approx(TAU, rel=1e-6) and found["a"] == pytest.approx(20 * PS, rel=1e-6)
    assert found["tr0"] == pytest.approx(TR0, rel=1e-9) and found["tau_guess"] == pytest.approx(TAU, rel=1e-6)
    assert found["tc1_node"] == pytest.approx(1e-12, rel=1e-9) and found["tc2_node"] == pytest.approx(5e-12, rel=1e-9)
    assert len(found["fit"]["used"]) == 9 and found["check_worst"] < 1e-6


@pytest.mark.parametrize("factor, fails", [(1.999, True), (2.001, False)])
def test_dynamic_sweep_run_shorter_than_twice_its_predicted_tr(factor, fails):
    print(f"sweep4 ends {factor} times its predicted tr after the clock")
    runs, data, log = dynamic_synthetic("sweep4.raw", factor)
    if fails:
        with pytest.raises(MeasureError, match="sweep4.raw ran under twice the predicted tr"):
            dynamic_analyse(runs, data, log)
    else:
        found = dynamic_analyse(runs, data, log)
        [run] = [run for run in found["runs"] if run["t_run"] < SETTINGS["run_after"] / 2]
        assert run["t_run"] == pytest.approx(factor * dynamic_law(run["offset"]), rel=1e-9)
        assert found["tau"] == pytest.approx(TAU, rel=1e-6)
