"""Latch skew benches on a study file, without ngspice"""

import copy
import json
import math

import pytest

from foldscan import cells, ngspice
from foldscan import study as cell_study
from foldscan.latch import bench, dynamic, skew
from foldscan.latch import study as latch_study
from foldscan.measure import MeasureError
from foldscan.studyfile import StudyFileError

PS = 1e-12
SETTINGS = {"tclose": 1e-9, "run_after": 5e-9, "delta_max": 1e-12, "delta_min": 1e-20, "per_decade": 2,
            "check": [5.6e-15, 1.78e-16, 5.6e-18], "normal_skew": 20 * PS, "meas_delta": 1e-16,
            "check_share": 0.05, "check_least": 2 * PS, "directions": ["rise", "fall"]}
# the laws of tests/cases/latch_bench/dlatch_skew.json, tr = tau ln(T0 / Delta T)
LAWS = {"right": (40 * PS, 60 * PS), "left": (42 * PS, 25 * PS)}
LOADS, UNSEEN = [1e-15, 4e-15], 2e-15


def law(side, delta):
    tau, t0 = LAWS[side]
    return tau * math.log(t0 / delta)


def off_by(predicted, share):
    """The measured tr whose error is share of its allowance (5 % of it)."""
    return predicted / (1 - 0.05 * share)


@pytest.fixture
def summary(cases):
    return with_windows(json.loads((cases / "latch_bench" / "dlatch_skew.json").read_text()))


def latch(meas_only=False, unseen=UNSEEN):
    return bench.Bench("foldscan_dlatch", "latch", LOADS, unseen, ["rise", "fall"], SETTINGS, True, meas_only)


def process(shares=None, meas=False, t_run=5e-9, meas_off=1.002):
    """A check process's result on the laws; shares: {(side, delta): error as a share of the allowance};
    the deck's .meas prints meas_off times the Python tr."""
    runs = [run for run in skew.plan(SETTINGS) if run.kind == "check" or (meas and run.meas)]
    found, log = {}, "tc = 1e-11\n"
    for run in runs:
        tr = off_by(law(run.side, run.delta), (shares or {}).get((run.side, run.delta), 0.0))
        found[run.raw] = skew.Outcome("taken" if run.side == "right" else "kept", tr, t_run)
        if run.meas:
            log += f"trmeas = {tr * meas_off!r}\n"
    return {"tc": 1e-11, "runs": runs, "found": found, "log": log, "seconds": 1.0}


def unseen_sweep(share=0.0, check_worst=0.0):
    """An unseen load's sweep as analyse returns it, its checks off the laws by share."""
    checks = [{"side": side, "delta": delta, "region": "metastable", "tr": off_by(law(side, delta), share)}
              for side in LAWS for delta in SETTINGS["check"]]
    fits = {side: {"tau": tau, "t0": t0, "visible_from": 100 * PS} for side, (tau, t0) in LAWS.items()}
    runs = [{"side": side, "kind": "sweep", "region": "metastable", "delta": delta, "tr": law(side, delta)}
            for side in LAWS for delta in (1e-13, 1e-16, 1e-19)]
    return {"fits": fits, "checks": checks, "check_worst": check_worst, "runs": runs, "fit_limit": 1e-19}


def with_windows(summary_):
    """The study file with what row window_unseen reads: each load's side fits on the laws, anchors
    past every settling time asked, and a hold loop model of 41 ps at each load."""
    found = copy.deepcopy(summary_)
    sides = {side: {"tau": tau, "t0": t0, "visible_from": 100 * PS} for side, (tau, t0) in LAWS.items()}
    far = {side: {"t_d": 1.0, "w_d": 1e-300, "s_d": tau, "tau": tau, "tau_s": 1e-9} for side, (tau, _) in LAWS.items()}
    found["figures"]["per_load"] = {name: {"load": load, "directions": {d: {"sides": sides} for d in ("rise", "fall")}}
                                    for name, load in (("1f", 1e-15), ("4f", 4e-15))}
    found["figures"]["windows"] = {name: {d: far for d in ("rise", "fall")} for name in ("1f", "4f")}
    found["hold_models"] = {name: {"loop": {"tau": 41 * PS, "tau_s": 1e-9}} for name in ("1f", "4f")}
    return found


def results(shares=None, unseen_share=0.0, unseen_worst=0.0):
    """Every process of the static latch's bench; shares: {(load, direction): {(side, delta): share}}."""
    found = {("check", load, direction): process((shares or {}).get((load, direction)))
             for load in LOADS for direction in ("rise", "fall")}
    for direction in ("rise", "fall"):
        found[("unseen", UNSEEN, direction)] = unseen_sweep(unseen_share, unseen_worst)
    return found


def figures_of(bench_, summary_, results_):
    print(f"assembling {bench_.cell} ({bench_.mode}) from {len(results_)} processes")
    figures, errors, _ = bench.assemble(bench_, summary_, results_)
    return dict(figures), errors


# the static latch's figures
def test_figures_by_hand(summary):
    shares = {(4e-15, "fall"): {("left", 1.78e-16): 0.6}}
    figures, errors = figures_of(latch(), summary, results(shares, unseen_share=0.3, unseen_worst=0.2))
    assert list(figures) == ["tr_predict", "load_predict", "window_unseen", "model_tau"]
    assert figures["tr_predict"] == pytest.approx(0.6, rel=1e-9)
    # both loads share the laws, so the load curves at 2 fF predict them exactly, and so does the window
    assert figures["load_predict"] == pytest.approx(0.3, rel=1e-9)
    assert figures["window_unseen"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_tau"] == 2.5
    assert errors == {}


def test_a_study_without_windows_leaves_window_unseen_unbounded(cases):
    bare = json.loads((cases / "latch_bench" / "dlatch_skew.json").read_text())
    figures, errors = figures_of(latch(), bare, results())
    assert figures["window_unseen"] == math.inf
    assert "window_unseen" in errors


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_over_the_processes_in_either_order(summary, first, second):
    shares = {(1e-15, "rise"): {("right", 5.6e-15): first}, (4e-15, "rise"): {("left", 5.6e-18): second}}
    figures, _ = figures_of(latch(), summary, results(shares))
    assert figures["tr_predict"] == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_within_a_process_in_either_order(summary, first, second):
    shares = {(1e-15, "fall"): {("right", 1.78e-16): first, ("left", 1.78e-16): second}}
    figures, _ = figures_of(latch(), summary, results(shares))
    assert figures["tr_predict"] == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("checks, unseen", [(0.4, 0.9), (0.9, 0.4)])
def test_unseen_sweeps_join_tr_predict(summary, checks, unseen):
    shares = {(1e-15, "rise"): {("right", 5.6e-15): checks}}
    figures, _ = figures_of(latch(), summary, results(shares, unseen_worst=unseen))
    assert figures["tr_predict"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("share", [0.98, 1.02])
def test_check_at_its_allowance_against_the_study(summary, share):
    shares = {(4e-15, "rise"): {("right", 5.6e-18): share}}
    figures, _ = figures_of(latch(), summary, results(shares))
    assert figures["tr_predict"] == pytest.approx(share, rel=1e-9)


def test_check_below_the_studys_limit_is_unbounded(summary):
    # the study's floor moved up: 100 times it now lies above the smallest check skew
    summary["sweeps"]["1f"]["rise"]["fit_limit"] = 1e-17
    figures, errors = figures_of(latch(), summary, results())
    assert figures["tr_predict"] == math.inf and errors == {}


def test_a_side_with_no_window_in_the_study(summary):
    # the left side has no window at 1 fF, D rising: its checks pass only where they show no change
    summary["sweeps"]["1f"]["rise"]["fits"]["left"] = {"tau": None, "t0": 0.0, "visible_from": math.inf}
    summary = json.loads(json.dumps(summary))
    found = results()
    checks = found[("check", 1e-15, "rise")]
    for run in checks["runs"]:
        if run.side == "left":
            checks["found"][run.raw] = skew.Outcome("no change", math.nan, 5e-9)
    figures, errors = figures_of(latch(unseen=None), summary, found)
    assert figures["tr_predict"] == pytest.approx(0.0, abs=1e-9)

    # a run that leaves its level there has no law to meet
    checks["found"][checks["runs"][-1].raw] = skew.Outcome("kept", 300 * PS, 5e-9)
    figures, _ = figures_of(latch(unseen=None), summary, found)
    assert figures["tr_predict"] == math.inf


def test_region_rule_of_the_study(summary):
    # tau_guess of 200 ps puts metastable beyond 450 ps: the 5.6e-15 s checks (371 ps, 312 ps) are normal
    summary["sweeps"]["4f"]["fall"]["tau_guess"] = 200 * PS
    figures, _ = figures_of(latch(), summary, results())
    assert figures["tr_predict"] == math.inf


def test_a_check_run_short_of_twice_its_tr_fails_its_process(summary):
    found = results()
    found[("check", 4e-15, "fall")] = process(t_run=1e-9)
    figures, errors = figures_of(latch(), summary, found)
    assert figures["tr_predict"] == math.inf
    assert errors["4f/fall"].startswith("MeasureError:") and "under twice" in errors["4f/fall"]


# a study file that can't be judged
@pytest.mark.parametrize("path, named", [
    (("sweeps", "4f", "fall"), "sweeps/4f/fall"),
    (("sweeps", "4f"), "sweeps/4f"),
    (("sweeps", "1f", "rise", "fit_limit"), "sweeps/1f/rise/fit_limit"),
    (("sweeps", "1f", "rise", "tr0"), "sweeps/1f/rise/tr0"),
    (("sweeps", "1f", "rise", "tau_guess"), "sweeps/1f/rise/tau_guess"),
    (("sweeps", "1f", "fall", "fits", "left"), "sweeps/1f/fall/fits/left"),
    (("sweeps", "1f", "fall", "fits", "right", "visible_from"), "sweeps/1f/fall/fits/right/visible_from"),
    (("errors",), "errors"),
])
def test_a_study_missing_a_sweep_or_key(summary, path, named):
    node = summary
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    figures, errors = figures_of(latch(), summary, results())
    assert figures["tr_predict"] == math.inf
    assert figures["load_predict"] == math.inf
    assert any(f"has no {named}" in reason for reason in errors.values()), errors
    assert not any("NgspiceError" in reason for reason in errors.values())


@pytest.mark.parametrize("value", ["soon", None, math.nan, math.inf, True])
def test_a_garbled_value_in_the_study(summary, value):
    summary["sweeps"]["4f"]["rise"]["fits"]["right"]["tau"] = value
    figures, errors = figures_of(latch(), summary, results())
    assert figures["tr_predict"] == figures["load_predict"] == math.inf
    assert "sweeps/4f/rise/fits/right/tau" in errors["study 4f/rise"]


def test_a_sweep_the_study_records_as_failed(summary):
    summary["errors"]["1f/fall"] = "NgspiceError: deck.sp: ngspice: timestep too small"
    figures, errors = figures_of(latch(), summary, results())
    assert figures["tr_predict"] == figures["load_predict"] == math.inf
    assert "1f/fall as failed" in errors["study 1f/fall"]
    # the study's own failure is no failed simulation of the bench
    assert "NgspiceError" not in errors["study 1f/fall"]


def test_the_study_figures_missing_or_failed(summary):
    del summary["figures"]["model"]
    figures, errors = figures_of(latch(), summary, results())
    assert figures["model_tau"] == math.inf
    assert "figures/model" in errors["study figures/model/worst_pct"]

    summary["figures"]["model"] = {"worst_pct": math.inf}
    figures, errors = figures_of(latch(), summary, results())
    assert figures["model_tau"] == math.inf


# failed processes
def test_a_failed_simulation(summary):
    found = results()
    found[("check", 1e-15, "rise")] = ngspice.NgspiceError("deck.sp: ngspice: timestep too small")
    figures, errors = figures_of(latch(), summary, found)
    assert figures["tr_predict"] == math.inf
    assert errors["1f/rise"].startswith("NgspiceError: ")


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_failed_unseen_sweep(summary, direction):
    found = results()
    found[("unseen", UNSEEN, direction)] = MeasureError("the normal run ends censored, not taken")
    figures, errors = figures_of(latch(), summary, found)
    assert figures["tr_predict"] == figures["load_predict"] == math.inf
    assert errors[f"2f/{direction}"].startswith("MeasureError: ")


def test_a_process_that_did_not_run(summary):
    found = results()
    del found[("check", 4e-15, "rise")]
    figures, errors = figures_of(latch(), summary, found)
    assert figures["tr_predict"] == math.inf and "did not run" in errors["4f/rise"]


# tr_meas
def meas_results(rise=1.002, fall=1.002):
    return {("meas", 1e-15, "rise"): process(meas=True, meas_off=rise),
            ("meas", 1e-15, "fall"): process(meas=True, meas_off=fall)}


@pytest.mark.parametrize("rise, fall", [(1.002, 0.995), (0.995, 1.002)])
def test_meas_only_takes_the_worst_direction(summary, rise, fall):
    # |1/0.995 - 1| = 0.5025 % against |1/1.002 - 1| = 0.1996 %
    figures, errors = figures_of(latch(meas_only=True), summary, meas_results(rise, fall))
    assert figures == {"tr_meas": pytest.approx(100 * (1 / 0.995 - 1), rel=1e-9)} and errors == {}


@pytest.mark.parametrize("log, match", [("tc = 1e-11\n", "0 times"), ("tc = 1e-11\ntrmeas = soon\n", "soon")])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_meas_missing_or_garbled(summary, log, match, direction):
    found = meas_results()
    found[("meas", 1e-15, direction)]["log"] = log
    figures, errors = figures_of(latch(meas_only=True), summary, found)
    assert figures == {"tr_meas": math.inf} and match in errors[f"tr_meas 1f/{direction}"]


def test_meas_of_one_direction_that_did_not_run(summary):
    found = meas_results()
    del found[("meas", 1e-15, "fall")]
    figures, errors = figures_of(latch(meas_only=True), summary, found)
    assert figures == {"tr_meas": math.inf} and "did not run" in errors["tr_meas 1f/fall"]


def test_meas_only_needs_no_study_sweep(summary):
    del summary["sweeps"]
    figures, errors = figures_of(latch(meas_only=True), summary, meas_results())
    assert math.isfinite(figures["tr_meas"])
    assert set(errors) == {"tie 1f/rise", "tie 1f/fall"} and "not compared" in errors["tie 1f/rise"]


# a study file tied to the bench's netlist by Tc
def moved(process_, tc):
    process_["tc"] = tc
    return process_


@pytest.mark.parametrize("sign", [1, -1])
def test_a_study_tc_just_past_the_nearest_fitted_skew_is_refused(summary, sign):
    # the case's fits reach 1e-18 s on the right and 3.16e-18 s on the left of Tc = 1e-11 s
    found = results()
    found[("check", 4e-15, "fall")] = moved(process(), 1e-11 + sign * 1.01e-18)
    with pytest.raises(StudyFileError, match=r"Tc of this netlist at 4f/fall .* nearest fitted skew \(1e-18 s\)"):
        figures_of(latch(), summary, found)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_study_tc_just_inside_the_nearest_fitted_skew_is_accepted(summary, sign):
    found = results()
    found[("check", 4e-15, "fall")] = moved(process(), 1e-11 + sign * 0.99e-18)
    figures, errors = figures_of(latch(), summary, found)
    assert figures["tr_predict"] == pytest.approx(0.0, abs=1e-9) and errors == {}


@pytest.mark.parametrize("right, left", [(1e-18, 3e-18), (3e-18, 1e-18)])
def test_the_bound_is_the_least_fitted_skew_of_either_side(summary, right, left):
    for sweep in summary["sweeps"]["1f"].values():
        sweep["fits"]["right"]["used"][-1], sweep["fits"]["left"]["used"][-1] = right, left
    found = results()
    found[("check", 1e-15, "rise")] = moved(process(), 1e-11 + 2e-18)
    with pytest.raises(StudyFileError, match=r"\(1e-18 s\)"):
        figures_of(latch(), summary, found)


def test_a_meas_process_ties_its_study_too(summary):
    found = meas_results()
    found[("meas", 1e-15, "fall")]["tc"] = 1.1e-11
    with pytest.raises(StudyFileError, match="1f/fall"):
        figures_of(latch(meas_only=True), summary, found)


@pytest.mark.parametrize("used", [None, [1e-16, -1e-18], [1e-16, "soon"]])
def test_a_study_without_fitted_skews_is_not_tied(summary, used):
    summary["sweeps"]["1f"]["rise"]["fits"]["left"]["used"] = used
    figures, errors = figures_of(latch(), summary, results())
    assert "not compared" in errors["tie 1f/rise"]


def test_a_side_without_a_window_leaves_the_other_side_s_bound(summary):
    fitted = summary["sweeps"]["1f"]["rise"]["fits"]
    fitted["left"]["used"] = []
    found = results()
    found[("check", 1e-15, "rise")] = moved(process(), 1e-11 + 2e-18)
    with pytest.raises(StudyFileError, match=r"\(1e-18 s\)"):
        figures_of(latch(), summary, found)
    fitted["right"]["used"] = []
    assert "names no fitted skews" in figures_of(latch(), summary, results())[1]["tie 1f/rise"]


@pytest.mark.parametrize("offset, refused", [(0.99e-14, False), (1.01e-14, True)])
def test_a_dynamic_study_is_tied_by_tc2(offset, refused):
    found = {("check", DYNAMIC_LOAD, "rise"): moved(dynamic_process(meas=True), 70 * PS + offset),
             ("check", DYNAMIC_LOAD, "fall"): dynamic_process(meas=True)}
    if refused:
        with pytest.raises(StudyFileError, match="3.42157f/rise"):
            figures_of(dynamic_bench(), dynamic_summary(), found)
    else:
        assert figures_of(dynamic_bench(), dynamic_summary(), found)[1] == {}


def test_a_process_without_its_meas_run(summary):
    found = meas_results()
    found[("meas", 1e-15, "rise")] = process(meas=False)
    figures, errors = figures_of(latch(meas_only=True), summary, found)
    assert figures == {"tr_meas": math.inf} and "no .meas run" in errors["tr_meas 1f/rise"]


# the dynamic latch and the flop
DYNAMIC_SETTINGS = {**SETTINGS, "delta_min": 1e-14, "per_decade": 4, "check": [7.5e-13, 2.37e-13, 7.5e-14, 2.37e-14],
                    "normal_skew": 60 * PS, "meas_delta": 1e-13, "map_before": [1 * PS], "map_between": [0.5],
                    "map_after": [10 * PS], "directions": ["rise", "fall"]}
DYNAMIC_LOAD = 3.42157e-15
A, TAU = 20 * PS, 80 * PS


def dynamic_summary():
    sweep = {"tc2": 70 * PS, "a": A, "tau": TAU, "fit_limit": 1e-14, "tr0": 50 * PS, "tau_guess": TAU,
             "fit": {"used": [1e-12, 1e-13, 1e-14]}}
    return {"cell": "foldscan_dlatchdyn", "mode": "dynamic", "errors": {},
            "sweeps": {"3.42157f": {"rise": dict(sweep), "fall": dict(sweep)}}, "figures": {"tc_agree": 0.04}}


def dynamic_process(share=0.0, meas=False, meas_off=1.0):
    runs = [run for run in dynamic.plan(DYNAMIC_SETTINGS) if run.kind == "check" or (meas and run.meas)]
    found, log = {}, "tc1 = 2e-11\ntc2 = 7e-11\n"
    for run in runs:
        tr = off_by(TAU * math.log(A / run.offset), share if run.offset == 7.5e-14 else 0.0)
        found[run.raw] = skew.Outcome("taken", tr, 5e-9)
        if run.meas:
            log += f"trmeas = {tr * meas_off!r}\n"
    return {"tc": 70 * PS, "runs": runs, "found": found, "log": log, "seconds": 1.0}


def dynamic_bench(meas_only=False):
    return bench.Bench("foldscan_dlatchdyn", "dynamic", [DYNAMIC_LOAD], None, ["rise", "fall"], DYNAMIC_SETTINGS,
                       False, meas_only)


@pytest.mark.parametrize("rise, fall", [(0.2, 0.5), (0.5, 0.2)])
def test_dynamic_figures_by_hand(rise, fall):
    found = {("check", DYNAMIC_LOAD, "rise"): dynamic_process(rise, meas=True),
             ("check", DYNAMIC_LOAD, "fall"): dynamic_process(fall, meas=True)}
    figures, errors = figures_of(dynamic_bench(), dynamic_summary(), found)
    assert list(figures) == ["tr_predict", "tr_meas", "tc_agree"]
    assert figures["tr_predict"] == pytest.approx(0.5, rel=1e-9)
    assert figures["tr_meas"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tc_agree"] == 0.04 and errors == {}


@pytest.mark.parametrize("key", ["a", "tau", "fit_limit", "tr0", "tau_guess"])
def test_dynamic_study_missing_a_key(key):
    summary = dynamic_summary()
    del summary["sweeps"]["3.42157f"]["fall"][key]
    found = {("check", DYNAMIC_LOAD, "rise"): dynamic_process(meas=True),
             ("check", DYNAMIC_LOAD, "fall"): dynamic_process(meas=True)}
    figures, errors = figures_of(dynamic_bench(), summary, found)
    assert figures["tr_predict"] == math.inf and math.isfinite(figures["tr_meas"])
    assert f"sweeps/3.42157f/fall/{key}" in errors["study 3.42157f/fall"]


def test_dynamic_meas_in_a_failed_process():
    found = {("check", DYNAMIC_LOAD, "rise"): ngspice.NgspiceError("deck.sp: ngspice exited with 1"),
             ("check", DYNAMIC_LOAD, "fall"): dynamic_process(meas=True)}
    figures, errors = figures_of(dynamic_bench(), dynamic_summary(), found)
    assert figures["tr_predict"] == figures["tr_meas"] == math.inf
    assert "NgspiceError" in errors["3.42157f/rise"]


def test_dynamic_study_without_tc_agree():
    summary = dynamic_summary()
    del summary["figures"]["tc_agree"]
    found = {("check", DYNAMIC_LOAD, "rise"): dynamic_process(meas=True),
             ("check", DYNAMIC_LOAD, "fall"): dynamic_process(meas=True)}
    figures, errors = figures_of(dynamic_bench(), summary, found)
    assert figures["tc_agree"] == math.inf and "figures/tc_agree" in errors["study figures/tc_agree"]


def flop_bench():
    return bench.Bench("sky130_fd_sc_hd__dfrtp_1", "flop", [1e-15], None, ["rise", "fall"], SETTINGS, False, False)


def flop_summary(summary):
    flop = copy.deepcopy(summary)
    flop["sweeps"] = {"1f": flop["sweeps"]["1f"]}
    flop["figures"] = {"slave": {"worst_pct": 1.2}}
    return flop


def test_flop_figures_by_hand(summary):
    found = {("check", 1e-15, "rise"): process({("left", 5.6e-15): 0.4}, meas=True),
             ("check", 1e-15, "fall"): process(meas=True)}
    figures, errors = figures_of(flop_bench(), flop_summary(summary), found)
    assert list(figures) == ["tr_predict", "tr_meas", "slave_tau"]
    assert figures["tr_predict"] == pytest.approx(0.4, rel=1e-9)
    assert figures["tr_meas"] == pytest.approx(0.2 / 1.002, rel=1e-9)
    assert figures["slave_tau"] == 1.2 and errors == {}


def test_flop_master_sweep_recorded_as_failed(summary):
    flop = flop_summary(summary)
    flop["errors"]["master 1f/fall"] = "MeasureError: no"
    found = {("check", 1e-15, "rise"): process(meas=True), ("check", 1e-15, "fall"): process(meas=True)}
    figures, errors = figures_of(flop_bench(), flop, found)
    assert figures["tr_predict"] == math.inf and "master 1f/fall as failed" in errors["study 1f/fall"]


# what each latch's bench prints, from study.toml
PRINTED = {
    "foldscan_dlatch": ["tr_predict", "load_predict", "window_unseen", "model_tau"],
    "sky130_fd_sc_hd__dlxtp_1": ["tr_predict", "model_pz", "load_moves"],
    "foldscan_dlatchdyn": ["tr_predict", "tr_meas", "tc_agree"],
    "sky130_fd_sc_hd__dfrtp_1": ["tr_predict", "tr_meas", "model_pz", "slave_tau"],
}


@pytest.mark.parametrize("cell", sorted(PRINTED))
@pytest.mark.parametrize("meas_only", [False, True])
def test_an_empty_study_prints_every_figure_inf(cell, meas_only):
    found = bench.Bench.of(cells.cell(cell), cell_study.settings(), meas_only)
    figures, errors, _ = bench.assemble(found, {"cell": cell, "corner": "tt"}, {})
    assert [name for name, _ in figures] == (["tr_meas"] if meas_only else PRINTED[cell])
    assert all(value == math.inf for _, value in figures) and errors


# the processes a bench runs
@pytest.fixture
def calls(monkeypatch):
    found = []
    monkeypatch.setattr(bench, "check_process", lambda bench_, setup, load, direction, checks=True, meas=False:
                        found.append(("check", load, direction, checks, meas)))
    monkeypatch.setattr(latch_study, "sweep_job", lambda setup, load, direction, settings:
                        found.append(("sweep", load, direction)))
    return found


def run_jobs(bench_, summary_):
    jobs = bench.jobs(bench_, None, summary_)
    for _, job in jobs:
        job()
    return [key for key, _ in jobs]


def test_processes_of_the_static_latch(summary, calls):
    keys = run_jobs(latch(), summary)
    assert keys == [("check", 1e-15, "rise"), ("check", 1e-15, "fall"), ("check", 4e-15, "rise"),
                    ("check", 4e-15, "fall"), ("unseen", UNSEEN, "rise"), ("unseen", UNSEEN, "fall")]
    assert calls[:4] == [("check", load, direction, True, False) for load in LOADS for direction in ("rise", "fall")]
    assert calls[4:] == [("sweep", UNSEEN, "rise"), ("sweep", UNSEEN, "fall")]


def test_no_process_for_a_sweep_the_study_lacks(summary, calls):
    del summary["sweeps"]["4f"]["rise"]
    keys = run_jobs(latch(), summary)
    assert ("check", 4e-15, "rise") not in keys and len(keys) == 5


def test_meas_only_is_one_process_a_direction(summary, calls):
    assert run_jobs(latch(meas_only=True), summary) == [("meas", 1e-15, "rise"), ("meas", 1e-15, "fall")]
    assert calls == [("check", 1e-15, "rise", False, True), ("check", 1e-15, "fall", False, True)]


def test_dynamic_meas_rides_in_the_first_load_s_processes(calls):
    run_jobs(dynamic_bench(), dynamic_summary())
    assert calls == [("check", DYNAMIC_LOAD, "rise", True, True), ("check", DYNAMIC_LOAD, "fall", True, True)]


def test_dynamic_meas_runs_where_the_study_sweep_is_missing(calls):
    summary = dynamic_summary()
    del summary["sweeps"]["3.42157f"]["rise"]
    run_jobs(dynamic_bench(), summary)
    assert calls == [("check", DYNAMIC_LOAD, "rise", False, True), ("check", DYNAMIC_LOAD, "fall", True, True)]


# model_pz of a kit latch's hold loop
def kit_latch():
    return bench.Bench.of(cells.cell("sky130_fd_sc_hd__dlxtp_1"), cell_study.settings(), False)


@pytest.mark.parametrize("pct", [-0.4, 0.4])
def test_model_pz_is_the_size_of_the_pz_difference(pct):
    found = kit_latch()
    figures, errors, details = bench.assemble(found, {}, {("pz", found.loads[0], None): {"pct": pct, "tau_pz": 4e-11}})
    assert dict(figures)["model_pz"] == pytest.approx(0.4) and details["model_pz"]["tau_pz"] == 4e-11


def test_a_failed_or_missing_pz_is_unbounded():
    found = kit_latch()
    failed = {("pz", found.loads[0], None): MeasureError(".pz gives 2 poles with a positive real part")}
    figures, errors, _ = bench.assemble(found, {}, failed)
    assert dict(figures)["model_pz"] == math.inf and "2 poles" in errors["model_pz"]
    figures, errors, _ = bench.assemble(found, {}, {})
    assert dict(figures)["model_pz"] == math.inf and "did not run" in errors["model_pz"]


def test_the_kit_latch_bench_runs_pz_at_its_first_load(summary):
    found = kit_latch()
    keys = [key for key, _ in bench.jobs(found, None, summary)]
    assert keys[-1] == ("pz", 0.5e-15, None)
    assert not bench.Bench.of(cells.cell("sky130_fd_sc_hd__dlxtp_1"), cell_study.settings(), True).hold_pz
