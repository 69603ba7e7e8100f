"""Eigenvector starts and stop levels on a linear loop"""

import re

import numpy as np
import pytest

from foldscan import admittance, cells, expfit, kit, ngspice, study
from foldscan.storage import HoldLevels

pytestmark = pytest.mark.ngspice

SETTINGS = study.settings()
TAU = {**SETTINGS["tau"], "loads": [0.0]}
CASE = cells.ROOT / "tests" / "cases" / "linear_pair.spice"
GM, G0, C = 200e-6, 17.0561e-6, 3e-15
HAND_TAU = C / (GM - G0)  # 16.40 ps, unloaded
LEVELS = HoldLevels(0.0, 1.8)
VINS = (0.0, -0.05)  # V_M = 0.9 V + 0.2 Vin: 0.9 and 0.89 V


def pair(loop_nodes):
    return cells.Cell(name="linear_pair", kind="schmitt", netlist=str(CASE), ports=("A", "Y", "VPWR", "VGND", "VPB", "VNB"),
                      input="A", output="Y", sense="inverting", loop_nodes=loop_nodes)


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    build = tmp_path_factory.mktemp("pair")
    header = build / "header.spice"
    header.write_text("* no device models\n.param vdd=1.8\n")
    return ngspice.Setup(pair(("n",)), kit.corner("tt"), header, CASE, build / "runs")


@pytest.fixture(scope="module")
def models(setup):
    entries = admittance.run(setup, {vin: 0.9 + 0.2 * vin for vin in VINS}, [0.0], SETTINGS["model"])
    return {vin: admittance.Model.from_summary(entry) for vin, entry in entries.items()}


def starts(point):
    return ("up", point["vm"] + TAU["start"]), ("down", point["vm"] - TAU["start"])


def direct(setup, models, eigenvector, analysis):
    points = {vin: {"vm": models[vin].vm} for vin in VINS}
    runs, failed = expfit.plan(points, models, LEVELS, TAU, eigenvector, starts, [0.0])
    assert not failed
    return runs, expfit.released_tau(setup, runs, failed, TAU, analysis, eigenvector)


def test_the_model_gives_the_hand_tau_and_eigenvector(models):
    for model in models.values():
        assert model.tau(0.0) == pytest.approx(HAND_TAU, rel=1e-4)
        assert model.transfer("n", 1 / HAND_TAU) == pytest.approx(-1.0, rel=1e-4)
        assert model.slowest_stable(0.0)[0] == pytest.approx(-(GM + G0) / C, rel=1e-3)


def test_a_start_on_the_eigenvector_reads_the_hand_tau(setup, models):
    _, found = direct(setup, models, True, "on")
    for vin in VINS:
        value = found[("0f", vin)]
        assert "error" not in value, value.get("error")
        assert value["tau"] == pytest.approx(HAND_TAU, rel=0.005)
        assert value["halves"][0] == pytest.approx(value["halves"][1], rel=0.01)


def test_a_start_off_the_eigenvector_is_caught_by_the_halves(setup, models):
    # the loop node settles to -A times the output's offset, so the stable mode starts large
    _, found = direct(setup, models, False, "off")
    for vin in VINS:
        assert "second mode" in found[("0f", vin)]["error"]


def test_every_run_clears_the_stop_conditions_before_its_own(setup, models):
    # the down run at V_M 0.9 V stops below 0.895 V; the up run at V_M 0.89 V starts at 0.8901 V, past it
    runs, found = direct(setup, models, True, "stops")
    deck = (setup.folder("stops") / "deck.sp").read_text()
    assert deck.count("delete all") == deck.count("stop when") == len(runs) == 4
    order = [(run["vin"], run["direction"]) for run in runs]
    assert order.index((0.0, "down")) < order.index((-0.05, "up"))
    assert runs[order.index((-0.05, "up"))]["v0"] < runs[order.index((0.0, "down"))]["stop"]
    assert found[("0f", -0.05)]["tau_up"] == pytest.approx(HAND_TAU, rel=0.005)


@pytest.mark.xfail(strict=True, reason="ngspice 45 drops every stop condition on reset, so without 'delete all' the "
                                       "second Vin's up run still spans the band (measured: 791 points, 16.40 ps, not a halt at "
                                       "its first point); the deck keeps 'delete all' in case a version keeps them")
def test_without_delete_all_the_second_run_halts_at_once(setup, models, tmp_path):
    runs, _ = direct(setup, models, True, "kept")
    deck = re.sub(r"^delete all\n", "", (setup.folder("kept") / "deck.sp").read_text(), flags=re.M)
    assert "delete all" not in deck
    raw = next(run["raw"] for run in runs if (run["vin"], run["direction"]) == (-0.05, "up"))
    data = ngspice.run(deck, tmp_path, {raw: ngspice.Sweep(["time", "v(out)"], -1)})[raw]
    assert len(data["time"]) <= 2 and np.all(np.abs(data["v(out)"] - data["v(out)"][0]) < 1e-6)
