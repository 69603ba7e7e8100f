"""Latch skew sweeps without ngspice"""

import math

import numpy as np
import pytest

from foldscan import ngspice
from foldscan.latch import skew
from foldscan.measure import MeasureError

VDD = 1.8
PS = 1e-12
TCLOSE, EDGE, RUN_AFTER = 1e-9, 20 * PS, 5e-9
T_CLK = TCLOSE + EDGE / 2  # the closing edge's 50 % point
END = TCLOSE + RUN_AFTER
SETTINGS = {"tclose": TCLOSE, "run_after": RUN_AFTER, "delta_max": 1e-12, "delta_min": 1e-20, "per_decade": 2,
            "check": [5.6e-15, 1.78e-16, 5.6e-18], "normal_skew": 20 * PS, "meas_delta": 1e-16, "floor_share": 0.8,
            "check_share": 0.05, "check_least": 2 * PS, "window": [-50 * PS, 200 * PS]}
# tr = tau ln(T0 / Delta T) on each side, and tr0 of the normal run
LAWS = {"right": (40 * PS, 60 * PS), "left": (42 * PS, 25 * PS)}
TR0 = 50 * PS


def clock_points(closing, end):
    open_, shut = (VDD, 0.0) if closing == "fall" else (0.0, VDD)
    return [(0.0, open_), (TCLOSE, open_), (TCLOSE + EDGE, shut), (end, shut)]


def trace(points, direction="rise", closing="fall"):
    """(t, v(out), v(clk)) of a piecewise-linear output given for D rising, mirrored for D falling."""
    clock = clock_points(closing, points[-1][0])
    t = np.array(sorted({time for time, _ in points} | {time for time, _ in clock}))
    v = np.interp(t, *zip(*points))
    if direction == "fall":
        v = VDD - v
    return t, v, np.interp(t, *zip(*clock))


def check(points, direction="rise", closing="fall"):
    return skew.outcome(*trace(points, direction, closing), VDD, direction, closing)


# outcome waveforms as D rising, in V
TAKEN = [(0, 0), (T_CLK, 0.9), (1.2e-9, 1.5), (1.3e-9, 1.8), (2e-9, 1.8)]
KEPT = [(0, 0), (T_CLK, 0.9), (1.2e-9, 0.3), (1.3e-9, 0.0), (2e-9, 0.0)]
NO_CHANGE = [(0, 0), (1.1e-9, 0.1), (2e-9, 0.0)]
CENSORED = [(0, 0), (T_CLK, 0.9), (2e-9, 1.0)]


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_taken_run_by_hand(direction):
    # 90 % of VDD (1.62 V) lies 0.12 / 0.3 of the way from 1.2 ns to 1.3 ns: 1.24 ns, 230 ps after 1.01 ns
    found = check(TAKEN, direction)
    assert found.region == "taken"
    assert found.tr == pytest.approx(230 * PS, rel=1e-9)
    assert found.t_run == pytest.approx(2e-9 - T_CLK, rel=1e-12)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_kept_run_by_hand(direction):
    # back across 10 % (0.18 V) 0.12 / 0.3 of the way from 1.2 ns to 1.3 ns
    found = check(KEPT, direction)
    assert found.region == "kept"
    assert found.tr == pytest.approx(230 * PS, rel=1e-9)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_no_change_run(direction):
    found = check(NO_CHANGE, direction)
    assert found.region == "no change" and math.isnan(found.tr)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_censored_run_has_no_tr(direction):
    found = check(CENSORED, direction)
    assert found.region == "censored" and math.isnan(found.tr)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("peak, region", [(0.18 + 1e-6, "kept"), (0.18 - 1e-6, "no change")])
def test_peak_near_the_old_level(direction, peak, region):
    found = check([(0, 0), (T_CLK, 0.0), (1.2e-9, peak), (1.4e-9, 0.0), (2e-9, 0.0)], direction)
    assert found.region == region


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("end, region", [(1.62 + 1e-6, "taken"), (1.62 - 1e-6, "censored")])
def test_end_near_the_new_level(direction, end, region):
    found = check([(0, 0), (T_CLK, 0.9), (2e-9, end)], direction)
    assert found.region == region
    assert math.isfinite(found.tr) == (region == "taken")


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_peak_exactly_at_the_old_level_is_kept(direction):
    # 10 % of VDD as the rule computes it; the fall trace's mirror lands on 90 % exactly
    peak = skew.FALLING * VDD
    found = check([(0, 0), (T_CLK, 0.0), (1.2e-9, peak), (1.4e-9, 0.0), (2e-9, 0.0)], direction)
    assert found.region == "kept"
    assert found.tr == pytest.approx(1.2e-9 - T_CLK, rel=1e-9)


def test_excursion_before_the_clock_is_no_change():
    # out leaves 10 % and returns before the closing edge, while the latch is still transparent
    found = check([(0, 0), (0.8e-9, 0.9), (0.9e-9, 0.0), (2e-9, 0.0)])
    assert found.region == "no change"


def test_rising_clock_closes_too():
    found = check(TAKEN, "rise", "rise")
    assert found.region == "taken" and found.tr == pytest.approx(230 * PS, rel=1e-9)


def test_clock_that_never_closes_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="0 times"):
        skew.outcome(t, np.zeros(3), np.full(3, VDD), VDD, "rise", "fall")


def test_closing_edge_exactly_at_the_search_start_counts():
    t, _, clock = trace(TAKEN)
    edge = skew.clock_time(t, clock, VDD, "fall")
    assert edge == pytest.approx(T_CLK, rel=1e-12)
    assert skew.clock_time(t, clock, VDD, "fall", after=edge) == edge

    # just past the edge the search finds nothing
    with pytest.raises(MeasureError, match="0 times"):
        skew.clock_time(t, clock, VDD, "fall", after=np.nextafter(edge, 1.0))


def test_unknown_direction_fails():
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        skew.levels("up", VDD)


# floor gains in units of the median
def trs_of(gains, per_decade=2):
    deltas = np.geomspace(1e-12, 1e-12 / 10 ** (len(gains) / per_decade), len(gains) + 1)
    steps = np.array(gains) * 100 * PS * np.log10(deltas[:-1] / deltas[1:])
    return deltas, np.concatenate([[100 * PS], 100 * PS + np.cumsum(steps)])


def test_gain_just_above_the_share_is_no_floor():
    deltas, trs = trs_of([1, 1, 1, 1, 0.81])
    found, median = skew.floor(deltas, trs, 0.8)
    assert found is None and median == pytest.approx(100 * PS, rel=1e-9)


def test_gain_just_below_the_share_is_the_floor():
    deltas, trs = trs_of([1, 1, 1, 1, 0.79])
    assert skew.floor(deltas, trs, 0.8)[0] == deltas[5]


def halving(steps):
    """Delta T halved at each step, tr gaining steps in units of 2^-33 s: every value exact."""
    deltas = 1e-12 * 2.0 ** -np.arange(len(steps) + 1)
    return deltas, 2.0 ** -33 * np.concatenate([[0.0], np.cumsum(steps)])


def test_equal_gains_are_no_floor():
    # a law followed exactly: each gain is the median itself
    deltas, trs = halving([1, 1, 1, 1, 1, 1])
    gains = skew.increments(deltas, trs)
    assert np.all(gains == gains[0])
    found, median = skew.floor(deltas, trs, 0.8)
    assert found is None and median == gains[0]


@pytest.mark.parametrize("step, floor", [(0.5, None), (0.49, 5)])
def test_gain_exactly_at_the_share_is_no_floor(step, floor):
    deltas, trs = halving([1, 1, 1, 1, step, 1])
    found = skew.floor(deltas, trs, 0.5)[0]
    assert found == (None if floor is None else deltas[floor])


def test_knee_at_the_top_is_no_floor():
    deltas, trs = trs_of([0.2, 0.5, 1, 1, 1, 1])
    assert skew.floor(deltas, trs, 0.8)[0] is None


def test_floor_below_the_knee():
    deltas, trs = trs_of([0.5, 1, 1, 1, 0.79, 1])
    assert skew.floor(deltas, trs, 0.8)[0] == deltas[5]


def test_unresolved_run_is_the_floor():
    deltas, trs = trs_of([1, 1, 1, 1])
    trs[-1] = math.nan
    assert skew.floor(deltas, trs, 0.8)[0] == deltas[-1]


@pytest.mark.parametrize("gains, unresolved", [([1, 1], []), ([1, 1, 1, 1], [3, 4])])
def test_fewer_than_three_gains_fail(gains, unresolved):
    deltas, trs = trs_of(gains)
    trs[unresolved] = math.nan
    with pytest.raises(MeasureError, match="it needs 3"):
        skew.floor(deltas, trs, 0.8)


# side fits
def law(side, delta):
    tau, t0 = LAWS[side]
    return tau * math.log(t0 / delta)


@pytest.mark.parametrize("side", ["right", "left"])
def test_side_fit_recovers_tau_and_t0(side):
    deltas = np.geomspace(1e-12, 1e-20, 9)
    fit = skew.side_fit(deltas, [law(side, delta) for delta in deltas])
    assert fit["tau"] == pytest.approx(LAWS[side][0], rel=1e-9)
    assert fit["t0"] == pytest.approx(LAWS[side][1], rel=1e-9)
    assert fit["points"] == 9 and fit["worst_residual"] < 1e-6 * PS


def test_side_fit_needs_four_points():
    deltas = np.geomspace(1e-12, 1e-14, 3)
    with pytest.raises(MeasureError, match="the fit needs 4"):
        skew.side_fit(deltas, [law("right", delta) for delta in deltas])


def test_side_fit_of_shrinking_tr_fails():
    with pytest.raises(MeasureError, match="does not grow"):
        skew.side_fit(np.geomspace(1e-12, 1e-15, 4), np.array([100, 90, 80, 70]) * PS)


def test_side_fit_of_flat_tr_fails():
    # rounding leaves a slope of about -1.7e-27 s: a tau that small must not pass
    with pytest.raises(MeasureError):
        skew.side_fit(np.geomspace(1e-12, 1e-15, 4), [100 * PS] * 4)


@pytest.mark.parametrize("predicted, error", [(90 * PS, 0.0), (100 * PS, 0.0), (104.9 * PS, 0.98),
                                              (105.1 * PS, 1.02)])
def test_a_run_with_no_change_against_the_shortest_tr_seen(predicted, error):
    # the side shows its hang from 100 ps on: a prediction short of that is no change too
    assert skew.hidden_error(predicted, 100 * PS, 0.05, 2 * PS) == pytest.approx(error, abs=1e-9)


def test_predicted_by_hand():
    # 40 ps ln(60 ps / 1 fs) = 40 ps ln 60000 = 440.08 ps
    fit = {"tau": 40 * PS, "t0": 60 * PS}
    assert skew.predicted(fit, 1e-15) == pytest.approx(40 * PS * math.log(6e4), rel=1e-12)
    assert skew.predicted(fit, 1e-15) == pytest.approx(440.08 * PS, rel=1e-4)


# check errors against 5 % of tr or 2 ps
@pytest.mark.parametrize("tr, error, inside", [
    (100 * PS, 4.9 * PS, True), (100 * PS, 5.1 * PS, False),
    (20 * PS, 1.9 * PS, True), (20 * PS, 2.1 * PS, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_check_error_at_its_allowance(tr, error, inside, sign):
    found = skew.check_error(tr + sign * error, tr, 0.05, 2 * PS)
    assert found == pytest.approx(error / max(0.05 * tr, 2 * PS), rel=1e-9)
    assert (found < 1) == inside


# printed values
def test_printed_reads_its_value():
    log = "Doing analysis at TEMP = 27\ntc = 2.244e-11\nlo = 2.2e-11\n"
    assert skew.printed(log, "tc") == 2.244e-11


@pytest.mark.parametrize("log, match", [
    ("lo = 2.2e-11\n", "0 times"),
    ("tc = 2.244e-11\ntc = 2.244e-11\n", "2 times"),
    ("tc = garbage\n", "garbage"),
])
def test_printed_missing_twice_or_garbled_fails(log, match):
    with pytest.raises(MeasureError, match=match):
        skew.printed(log, "tc")


# raw files of a skew run (see tests/cases/skew_rc.sp)
RC = ngspice.Sweep(["time", "v(out)", "v(clk)"], -1)


def test_skew_raw_reads(cases):
    data = ngspice.read_raw(cases / "skew_rc.raw", RC)
    assert data["time"][-1] == pytest.approx(1.5e-9, rel=1e-9)

    # 1.0005 ns + 100 ps ln 10 less the clock's 1.1005 ns
    found = skew.outcome(data["time"], data["v(out)"], data["v(clk)"], VDD, "rise", "fall")
    assert found.region == "taken"
    assert found.tr == pytest.approx(100 * PS * math.log(10) - 100 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("cut", [1, 100])
def test_truncated_skew_raw_fails(cases, tmp_path, cut):
    (tmp_path / "cut.raw").write_bytes((cases / "skew_rc.raw").read_bytes()[:-cut])
    with pytest.raises(ngspice.NgspiceError, match="can't be read"):
        ngspice.read_raw(tmp_path / "cut.raw", RC)


def test_garbled_skew_raw_fails(cases, tmp_path):
    data = (cases / "skew_rc.raw").read_bytes()
    assert b"No. Variables: 3" in data
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: x"))
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_raw(tmp_path / "garbled.raw", RC)


# analyse on synthetic runs
def output_points(region, tr=0.0, end=END):
    """The output as D rising: mid-rail at the clock, then across its threshold at tr in 10 ps."""
    if region == "taken":
        return [(0, 0), (T_CLK, 0.5 * VDD), (T_CLK + tr - 5 * PS, 0.8 * VDD), (T_CLK + tr + 5 * PS, VDD), (end, VDD)]
    if region == "kept":
        return [(0, 0), (T_CLK, 0.5 * VDD), (T_CLK + tr - 5 * PS, 0.2 * VDD), (T_CLK + tr + 5 * PS, 0), (end, 0)]
    return [(0, 0), (T_CLK, 0.5 * VDD), (end, 0.5 * VDD)]


def synthetic(direction, closing, censored=None, short=None, swap_ends=False, quiet=None, at_limit=False):
    """Runs, raw data and log of a sweep that follows LAWS exactly; every run on the quiet side
    leaves its output at the old level. at_limit moves the sweep runs nearest 100 times the
    lowest Delta T onto it exactly."""
    runs = skew.plan(SETTINGS)
    if at_limit:
        limit = 100 * min(run.delta for run in runs if run.kind == "sweep")
        for run in runs:
            if run.kind == "sweep" and abs(math.log(run.delta / limit)) < 1e-6:
                run.delta = limit
    data = {}
    for run in runs:
        tr = TR0 if run.kind == "normal" else law(run.side, run.delta)
        region = "taken" if run.side == "right" else "kept"
        end = T_CLK + 1.5 * tr if run.raw == short else END
        points = output_points("censored" if run.raw == censored else region, tr, end)
        if run.side == quiet and run.kind != "normal":
            points = [(0, 0), (end, 0)]
        t, v, clock = trace(points, direction, closing)
        data[run.raw] = {"time": t, "v(out)": v, "v(clk)": clock}
    old, new = (0.0, VDD) if direction == "rise" else (VDD, 0.0)
    if swap_ends:
        old, new = new, old
    data["end_lo.raw"] = {"v(out)": np.array([old, old])}
    data["end_hi.raw"] = {"v(out)": np.array([old, new])}
    meas = next(run for run in runs if run.meas)
    log = f"tc = 1e-11\nlo = 0.9e-11\nhi = 1.1e-11\ntrmeas = {law(meas.side, meas.delta)!r}\n"
    return runs, data, log


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("closing", ["fall", "rise"])
def test_analyse_recovers_both_sides(direction, closing):
    found = skew.analyse(*synthetic(direction, closing), VDD, direction, closing, SETTINGS)
    assert found["tc"] == 1e-11 and found["tr0"] == pytest.approx(TR0, rel=1e-9)
    assert found["floor"] == {"right": None, "left": None}
    assert found["fit_limit"] == pytest.approx(1e-18, rel=1e-9)
    for side, (tau, t0) in LAWS.items():
        assert found["fits"][side]["tau"] == pytest.approx(tau, rel=1e-6)
        assert found["fits"][side]["t0"] == pytest.approx(t0, rel=1e-6)
        assert found["fits"][side]["points"] == 13
    assert found["tau"] == pytest.approx(41 * PS, rel=1e-6) and found["t0"] == pytest.approx(85 * PS, rel=1e-6)

    # every check skew lies above the limit, on the law
    assert len(found["checks"]) == 6
    assert all(check["region"] == "metastable" and check["error"] < 1e-6 for check in found["checks"])
    assert found["check_worst"] < 1e-6
    assert found["meas"]["delta"] == pytest.approx(1e-16, rel=1e-9) and found["meas"]["pct"] < 1e-6


def test_a_side_without_a_window_leaves_tau_and_t0_to_the_other():
    # the kept side never leaves its level, so its T0 is 0 and its tau is none
    found = skew.analyse(*synthetic("rise", "fall", quiet="left"), VDD, "rise", "fall", SETTINGS)
    assert found["fits"]["left"]["window"] == "none" and found["fits"]["left"]["t0"] == 0.0
    assert found["tau"] == pytest.approx(LAWS["right"][0], rel=1e-6)
    assert found["t0"] == pytest.approx(LAWS["right"][1], rel=1e-6)
    left = [check for check in found["checks"] if check["side"] == "left"]
    assert len(left) == 3 and all(check["region"] == "no change" and check["error"] == 0.0 for check in left)


def test_a_sweep_run_exactly_at_the_fit_limit_is_fitted():
    runs, data, log = synthetic("rise", "fall", at_limit=True)
    limit = 100 * min(run.delta for run in runs if run.kind == "sweep")
    assert sum(run.delta == limit for run in runs) == 2
    found = skew.analyse(runs, data, log, VDD, "rise", "fall", SETTINGS)
    assert found["fit_limit"] == limit
    for side in ("right", "left"):
        assert found["fits"][side]["points"] == 13 and limit in found["fits"][side]["used"]


def test_swapped_window_ends_fail():
    with pytest.raises(MeasureError, match="does not hold Tc"):
        skew.analyse(*synthetic("rise", "fall", swap_ends=True), VDD, "rise", "fall", SETTINGS)


@pytest.mark.parametrize("side", ["right", "left"])
def test_censored_check_run_is_unbounded(side):
    found = skew.analyse(*synthetic("rise", "fall", censored=f"{side}_check1.raw"), VDD, "rise", "fall", SETTINGS)
    errors = {(check["side"], check["delta"]): check for check in found["checks"]}
    assert errors[(side, 1.78e-16)]["region"] == "censored"
    assert errors[(side, 1.78e-16)]["error"] == math.inf
    assert found["check_worst"] == math.inf


def test_run_shorter_than_twice_its_tr_fails():
    with pytest.raises(MeasureError, match="under twice its predicted tr"):
        skew.analyse(*synthetic("rise", "fall", short="left3.raw"), VDD, "rise", "fall", SETTINGS)


def test_normal_run_not_taken_fails():
    with pytest.raises(MeasureError, match="normal run"):
        skew.analyse(*synthetic("rise", "fall", censored="normal.raw"), VDD, "rise", "fall", SETTINGS)


# check runs against a sweep's fits, as the study and the bench judge them
REFERENCE = {"fits": {side: {"tau": tau, "t0": t0, "visible_from": 100 * PS} for side, (tau, t0) in LAWS.items()},
             "fit_limit": 1e-18, "tr0": TR0, "tau_guess": 40 * PS}


def check_run(side, delta):
    return skew.Run(side, delta, "check", f"{side}_check.raw", END)


def judged(side, delta, tr, region=None, t_run=RUN_AFTER, reference=REFERENCE):
    run = check_run(side, delta)
    result = skew.Outcome(region or ("taken" if side == "right" else "kept"), tr, t_run)
    return skew.judge_checks([run], {run.raw: result}, reference, SETTINGS)


def off_by(predicted, share):
    """A measured tr whose error is share of its allowance (5 % of it, above 2 ps), predicted being short."""
    return predicted / (1 - 0.05 * share)


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("share", [0.98, 1.02])
def test_check_at_its_allowance(side, share):
    predicted = law(side, 1.78e-16)
    [entry] = judged(side, 1.78e-16, off_by(predicted, share))
    assert entry["region"] == "metastable" and entry["predicted"] == pytest.approx(predicted, rel=1e-12)
    assert entry["error"] == pytest.approx(share, rel=1e-9)


def test_check_just_above_and_below_the_floor_limit():
    # the limit is 100 times the floor: 1e-18 s
    [above] = judged("right", 1.0001e-18, law("right", 1.0001e-18))
    [below] = judged("right", 0.9999e-18, law("right", 0.9999e-18))
    assert above["error"] == pytest.approx(0.0, abs=1e-9)
    assert below["error"] == math.inf and "below 100 times the floor" in below["why"]


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("region, tr, error", [("no change", math.nan, 0.0), ("taken", 300 * PS, math.inf),
                                               ("kept", 300 * PS, math.inf), ("censored", math.nan, math.inf)])
def test_side_without_a_window(side, region, tr, error):
    windowless = {"tau": None, "t0": 0.0, "visible_from": math.inf}
    reference = {**REFERENCE, "fits": {**REFERENCE["fits"], side: windowless}}
    [entry] = judged(side, 1.78e-16, tr, region, reference=reference)
    assert entry["error"] == error and "no window" in entry["why"]


@pytest.mark.parametrize("share", [0.0, 0.98, 1.02])
def test_no_change_on_a_side_with_a_window(share):
    # the side shows tr from visible_from on; its law predicts past that by share of the allowance
    predicted = law("left", 1.78e-16)
    visible_from = predicted / (1 + 0.05 * share) if share else predicted + 10 * PS
    left = {**REFERENCE["fits"]["left"], "visible_from": visible_from}
    [entry] = judged("left", 1.78e-16, math.nan, "no change", reference={**REFERENCE, "fits": {**REFERENCE["fits"],
                                                                                               "left": left}})
    assert entry["region"] == "no change"
    assert entry["error"] == pytest.approx(share, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("tr, region, error", [
    (TR0 + 80 * PS + 1e-15, "metastable", None),
    (TR0 + 80 * PS - 1e-15, "normal", math.inf),
])
def test_region_rule_of_the_reference(tr, region, error):
    # metastable beyond tr0 + 2 tau_guess = 130 ps; the check lies far from the law, so only its region counts
    [entry] = judged("right", 5.6e-15, tr)
    assert entry["region"] == region
    if error is not None:
        assert entry["error"] == error
    else:
        assert math.isfinite(entry["error"])


@pytest.mark.parametrize("result, region", [(("kept", 300 * PS), "other side"), (("censored", math.nan), "censored")])
def test_check_on_the_other_side_or_censored_is_unbounded(result, region):
    [entry] = judged("right", 1.78e-16, result[1], result[0])
    assert entry["region"] == region and entry["error"] == math.inf


@pytest.mark.parametrize("factor, fails", [(1.999, True), (2.001, False)])
def test_check_run_shorter_than_twice_its_predicted_tr(factor, fails):
    predicted = law("right", 1.78e-16)
    if fails:
        with pytest.raises(MeasureError, match="under twice its predicted tr"):
            judged("right", 1.78e-16, predicted, t_run=factor * predicted)
    else:
        assert judged("right", 1.78e-16, predicted, t_run=factor * predicted)[0]["error"] < 1e-9


def test_analyse_and_the_bench_judge_alike():
    # the study's own checks, judged again by the shared function against what analyse found
    runs, data, log = synthetic("rise", "fall", censored="left_check1.raw")
    found = skew.analyse(runs, data, log, VDD, "rise", "fall", SETTINGS)
    outcomes = skew.outcomes(runs, data, VDD, "rise", "fall", SETTINGS)
    checks = skew.judge_checks([run for run in runs if run.kind == "check"], outcomes, found, SETTINGS)
    assert checks == found["checks"]


def test_printed_all_reads_every_value_of_its_name_in_order():
    log = "skew = -3.9e-4\nlo = 1\nskew = -4.2e-4\nskews = 5\n"
    assert skew.printed_all(log, "skew") == [-3.9e-4, -4.2e-4]
    assert skew.printed_all(log, "hi") == []
    with pytest.raises(MeasureError, match="garbage"):
        skew.printed_all(log + "skew = garbage\n", "skew")
