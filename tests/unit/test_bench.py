"""Benches on their study files"""

import json
import math
from types import SimpleNamespace

import pytest

from foldscan import bench, studyfile
from tests.unit.test_studyfile import CELL, CORNER, lay_out, study


# figures printed from the study file
def schmitt_summary():
    branches = {"gamma_low": [[1.8, 0.688], [0.01, 0.02]], "gamma_high": [[0.0, 1.087], [1.79, 1.78]]}
    return study(multi_node=False, hyst={"v_l": 0.688, "v_h": 1.087, **branches}, map_repel={"count": 0},
                 cint={"loads_pct": 0.86},
                 loopgain={"0.8": {"a2": 9.5}, "0.9": {"a2": 9.9}},
                 inversion={"p": 1.026, "by_vin": {"0.8": {"vm": 0.9002}, "0.9": {"vm": 0.8501}}},
                 newton={"by_vin": {"0.8": {"vm": 0.9}, "0.9": {"vm": 0.85}}},
                 vm_map={"0.8": {"vm": 0.9001}, "0.9": {"vm": 0.8504}})


def test_study_figures_as_the_study_found_them():
    found = dict(bench.study_figures(schmitt_summary()))
    assert found["map_repel"] == 0 and found["cint_loads"] == 0.86 and found["p"] == 1.026
    # the highest A^2, and the worst spread: 0.4 mV at 0.9 (0.8501 - 0.8504 less than 0.8504 - 0.85)
    assert found["a2_max"] == 9.9
    assert found["vm_spread"] == pytest.approx(0.4, abs=1e-9)


def test_study_figures_pick_the_worst_in_either_order():
    summary = schmitt_summary()
    summary["loopgain"] = {"0.8": {"a2": 9.9}, "0.9": {"a2": 9.5}}
    summary["inversion"]["by_vin"] = {"0.8": {"vm": 0.8501}, "0.9": {"vm": 0.9002}}
    summary["vm_map"] = {"0.8": {"vm": 0.8504}, "0.9": {"vm": 0.9001}}
    summary["newton"]["by_vin"] = {"0.8": {"vm": 0.85}, "0.9": {"vm": 0.9}}
    found = dict(bench.study_figures(summary))
    assert found["a2_max"] == 9.9 and found["vm_spread"] == pytest.approx(0.4, abs=1e-9)


def test_a_missing_method_or_cint_is_unbounded():
    summary = schmitt_summary()
    del summary["inversion"]["by_vin"]["0.9"], summary["cint"]["loads_pct"]
    found = dict(bench.study_figures(summary))
    assert math.isinf(found["vm_spread"]) and math.isinf(found["cint_loads"])


@pytest.mark.parametrize("multi_node, known", [(False, "cint_known"), (True, "model_known")])
def test_a_study_without_fits_leaves_every_simulated_figure_unbounded(multi_node, known):
    print("a Schmitt study file without its model: nothing is simulated")
    summary = {**schmitt_summary(), "multi_node": multi_node, "expac": {}, "expdc": {}}
    cell = SimpleNamespace(name=CELL, inverting=True, multi_node=multi_node)
    figures, errors = bench.schmitt(SimpleNamespace(cell=cell), {"tau": {"loads": [2e-15, 10e-15]}}, summary)
    assert "model" in errors["study"] and "MeasureError" in errors["study"]
    found = dict(figures)
    unbounded = {"tau_expac_2f", "tau_expac_10f", "tau_expdc_2f", "tau_expdc_10f", "model_slope", "model_pz", known}
    assert unbounded <= set(found) and all(math.isinf(found[name]) for name in unbounded)
    assert found["map_repel"] == 0


def test_the_bench_command_fails_on_a_stale_study(tmp_path, monkeypatch, capsys):
    print("foldscan bench on a study file older than its Liberty's")
    from foldscan import cli

    path = lay_out(tmp_path, study(written="2026-12-20T08:00:00.000000+00:00"))
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    assert cli.main(["bench", "--cell", CELL, "--study", str(path)]) == 2
    assert f"{path} (written 2026-12-20T08:00:00.000000+00:00) is older" in capsys.readouterr().err


def test_the_bench_command_needs_its_study_file():
    from foldscan import cli

    with pytest.raises(SystemExit):
        cli.main(["bench", "--cell", CELL])


# the bench's own folds against the study's
CONFIG = {"cells": {CELL: {"tested_vin": [0.8, 0.9], "cint_vin": []}}, "hyst": {"step": 0.001},
          "tau": {"loads": [2e-15, 10e-15]}, "model": {"check_load": 10e-15, "slope_delta": 1e-4},
          "cint": {"known": 2e-15}}


def folds_bench(monkeypatch, v_l, v_h):
    from foldscan import hyst

    summary = {**schmitt_summary(), "model": {"by_vin": {}, "tested": []}, "vm_map_unseen": {}}
    found = hyst.Hysteresis.from_summary(summary["hyst"], True)
    found.v_l, found.v_h = v_l, v_h
    monkeypatch.setattr(hyst, "run", lambda setup, step: found)
    cell = SimpleNamespace(name=CELL, inverting=True, multi_node=False)
    return bench.schmitt(SimpleNamespace(cell=cell), CONFIG, summary, 1)


@pytest.mark.parametrize("v_l, v_h", [(0.6886, 1.087), (0.688, 1.0864)])
def test_folds_half_a_step_off_refuse_the_study(monkeypatch, v_l, v_h):
    print("a netlist whose folds lie more than half a hyst step from the study's")
    with pytest.raises(studyfile.StudyFileError, match="of another circuit"):
        folds_bench(monkeypatch, v_l, v_h)


def test_folds_within_half_a_step_are_printed_from_the_bench(monkeypatch):
    figures, errors = folds_bench(monkeypatch, 0.6884, 1.0866)
    found = dict(figures)
    assert (found["v_l"], found["v_h"]) == (0.6884, 1.0866)
    # nothing else could run: every simulated figure is unbounded
    assert math.isinf(found["model_pz"]) and math.isinf(found["cint_known"]) and "pz" in errors


def test_folds_that_can_t_be_found_refuse_the_study(monkeypatch):
    print("a netlist whose hysteresis sweep fails: the study can't be matched to it")
    from foldscan import hyst
    from foldscan.measure import MeasureError

    def no_hysteresis(setup, step):
        raise MeasureError("V_L 0.9000 V is not below V_H 0.9000 V: no hysteresis")

    summary = {**schmitt_summary(), "model": {"by_vin": {}, "tested": []}, "vm_map_unseen": {}}
    monkeypatch.setattr(hyst, "run", no_hysteresis)
    cell = SimpleNamespace(name=CELL, inverting=True, multi_node=False)
    with pytest.raises(studyfile.StudyFileError, match="folds were not found .*no hysteresis"):
        bench.schmitt(SimpleNamespace(cell=cell), CONFIG, summary, 1)


# the hold loop's study tied to this netlist by its operating point
@pytest.mark.parametrize("op, refused", [(0.6 + 1.01e-6, True), (0.6 - 1.01e-6, True), (0.6 + 0.99e-6, False),
                                         (0.6 - 0.99e-6, False)])
def test_the_hold_study_is_tied_by_the_pz_op(op, refused):
    found = {"pz": {"op": op}}
    if refused:
        with pytest.raises(studyfile.StudyFileError, match="differ by more than 1e-06 V"):
            bench.tie_hold(found, 0.6, 1e-6)
    else:
        bench.tie_hold(found, 0.6, 1e-6)


def test_a_hold_bench_without_its_pz_is_not_tied():
    bench.tie_hold({}, 0.6, 1e-6)


# make study leaves the report to foldscan report
@pytest.mark.parametrize("flags, written", [(["--no-report"], False), ([], True)])
def test_the_study_writes_its_report_unless_told_not_to(tmp_path, monkeypatch, flags, written):
    from foldscan import cli, report, study

    calls = []
    monkeypatch.setattr(study, "run", lambda studies, jobs: [])
    monkeypatch.setattr(cli, "run_hold", lambda *args: 0)
    monkeypatch.setattr(cli, "skew_studies", lambda *args: [])
    monkeypatch.setattr(report, "write", lambda *args, **kwargs: calls.append(args) or "report.md")
    assert cli.main(["study", "--cells", CELL, "--build", str(tmp_path), *flags]) == 0
    assert bool(calls) == written
