"""Three tau estimates on foldscan_schmitt6"""

import pytest

from foldscan import admittance, cint, expfit, hyst, newton, study
from foldscan import map as dcmap

# At Vin 0.89 V, expAC, expDC and the direct runs lie within 5 % of each other at both loads of
# study.toml [tau] (2 fF, comparable to C_int, and 10 fF). Built from the product's own steps: hyst,
# a coarse map at 10 mV steps, the refined windows, Newton, the small-signal model, C_int at three
# Vin (so C_int(Vin) has points on both sides of 0.89 V), then step 3.

pytestmark = pytest.mark.ngspice

VIN = 0.89
CINT_VIN = [0.83, VIN, 0.95]
SETTINGS = study.settings()
TAU = SETTINGS["tau"]


@pytest.fixture(scope="module")
def hysteresis(schmitt6):
    return hyst.run(schmitt6, SETTINGS["hyst"]["step"])


@pytest.fixture(scope="module")
def table(schmitt6):
    return dcmap.coarse(schmitt6, 0.01, 0.01)


@pytest.fixture(scope="module")
def points(schmitt6, hysteresis, table):
    brackets = dcmap.coarse_brackets(table, hysteresis, CINT_VIN)
    return dcmap.refine(schmitt6, brackets, hysteresis, SETTINGS["map"]["refine_step"], TAU["band"][1])


@pytest.fixture(scope="module")
def models(schmitt6, hysteresis, table, points):
    """The small-signal model at V_M^newton of each Vin."""
    found = newton.run(schmitt6, points, hysteresis, table, SETTINGS["newton"])
    entries = admittance.run(schmitt6, {vin: value["vm"] for vin, value in found.items()}, TAU["loads"],
                             SETTINGS["model"])
    return {vin: admittance.Model.from_summary(entry) for vin, entry in entries.items()}


@pytest.fixture(scope="module")
def cint_measured(schmitt6, hysteresis, points, models):
    return cint.run(schmitt6, hysteresis, points, models, SETTINGS["cint"], TAU)


@pytest.fixture(scope="module")
def taus(schmitt6, hysteresis, points, models, cint_measured):
    """{load: {method: the mean of tau up and down}} at VIN; a method in error keeps its reason."""
    curve, one = cint.CintCurve(cint_measured["by_vin"]), {VIN: points[VIN]}
    start = {VIN: {**points[VIN], "vm": models[VIN].vm}}
    found = {"expac": expfit.expac(schmitt6, one, hysteresis, models, TAU),
             "expdc": expfit.expdc(one, hysteresis, curve, TAU),
             "direct": expfit.direct(schmitt6, start, hysteresis, models, TAU)}
    return {load: {method: by_load[load][VIN] for method, by_load in found.items()}
            for load in (expfit.load_name(cl) for cl in TAU["loads"])}


def test_vin_is_a_tested_and_cint_vin_of_study_toml():
    own = SETTINGS["cells"]["foldscan_schmitt6"]
    assert VIN in own["tested_vin"] and VIN in own["cint_vin"]
    assert TAU["loads"] == [2e-15, 10e-15]


def test_refined_windows_span_the_band(points):
    for point in points.values():
        vout = point["window"]["vout"]
        assert vout[0] <= point["vm"] - TAU["band"][1] and vout[-1] >= point["vm"] + TAU["band"][1]


def test_cint_measured_at_each_vin(cint_measured):
    errors = {vin: value["error"] for vin, value in cint_measured["by_vin"].items() if "error" in value}
    assert not errors
    assert len(cint.CintCurve(cint_measured["by_vin"]).vins) == len(CINT_VIN)


@pytest.mark.parametrize("load", ["2f", "10f"])
def test_three_estimates_within_five_percent(taus, load):
    by_method = taus[load]
    errors = {method: value["error"] for method, value in by_method.items() if "error" in value}
    assert not errors
    values = [value["tau"] for value in by_method.values()]
    assert max(values) / min(values) - 1 <= 0.05, {method: value["tau"] for method, value in by_method.items()}
