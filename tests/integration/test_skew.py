"""A coarse skew sweep of foldscan_dlatch"""

import math

import pytest

from foldscan import cells, ngspice, study
from foldscan.latch import skew
from foldscan.latch import study as latch_study

pytestmark = pytest.mark.ngspice

SETTINGS = study.settings()
LOAD = 2e-15
# a coarse plan on the cell's own step limit: one point a decade down to 1e-19 s, two check
# skews, a short bisection
COARSE = {**latch_study.settings_for(SETTINGS, "foldscan_dlatch")[0], "delta_min": 1e-19, "per_decade": 1,
          "check": [3.16e-15, 3.16e-17],
          "bisect_steps": 30, "run_after": 2.5e-9, "meas_delta": 1e-15}


@pytest.fixture(scope="module")
def sweep(tt, tmp_path_factory):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path_factory.mktemp("build"))
    return skew.sweep(setup, LOAD, "rise", COARSE, setup.folder("skew_coarse"))


@pytest.fixture(scope="module")
def hold_tau(tt, tmp_path_factory):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path_factory.mktemp("build"))
    config = {**SETTINGS, "skew": COARSE}
    entry = latch_study.model_job(setup, config, [LOAD])
    return entry["loads"][f"{LOAD * 1e15:g}f"]["tau"]


def test_tc_lies_inside_the_window(sweep):
    assert COARSE["window"][0] < sweep["tc"] < COARSE["window"][1]


def test_every_sweep_run_resolves_on_its_side(sweep):
    regions = {(run["side"], run["delta"]): run["region"] for run in sweep["runs"] if run["kind"] == "sweep"}
    assert all(region == "metastable" for (side, delta), region in regions.items() if delta >= sweep["fit_limit"])


def test_tr_against_the_decks_meas(sweep):
    assert sweep["meas"]["pct"] < 1


def test_check_skews_within_their_allowance(sweep):
    assert sweep["check_worst"] < 1, sweep["checks"]


def test_both_sides_against_the_hold_model(sweep, hold_tau):
    for side in ("right", "left"):
        assert sweep["fits"][side]["tau"] == pytest.approx(hold_tau, rel=0.05)
    assert math.isfinite(sweep["t0"]) and sweep["t0"] > 0
