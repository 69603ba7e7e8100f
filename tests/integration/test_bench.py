"""A bench against the study it judges"""

import pytest

from foldscan import admittance, bench, cells, compare, expfit, ngspice, study, studyfile
from foldscan.measure import MeasureError

pytestmark = pytest.mark.ngspice

SETTINGS = study.settings()
STORE = SETTINGS["storage"]


@pytest.fixture(scope="module")
def hold_study(tt, tmp_path_factory):
    """The static latch's storage loop in hold, as make study runs it."""
    setup = ngspice.own_setup(cells.cell(STORE["cell"]), tt, tmp_path_factory.mktemp("study"))
    setup.pins, setup.study = dict(STORE["pins"]), "hold"
    print("the hold loop's study")
    return study.hold_loop(setup, SETTINGS)


@pytest.fixture(scope="module")
def hold_bench(tt, tmp_path_factory, hold_study):
    """The hold bench on a header and netlist of its own, run folders apart from the study's."""
    setup = ngspice.own_setup(cells.cell(STORE["cell"]), tt, tmp_path_factory.mktemp("bench"))
    print("the hold bench against that study")
    return bench.hold(setup, SETTINGS, hold_study, 2)


def test_the_bench_runs_clean(hold_bench):
    assert hold_bench[1] == {}


@pytest.mark.parametrize("figure", ["tau_expac_10f", "tau_expdc_2f", "model_pz", "model_slope", "model_known"])
def test_a_bench_figure_matches_the_study_within_1_pct(hold_study, hold_bench, figure):
    # the bench simulates the direct runs, .pz, the slope and the known capacitor again
    expected = dict(compare.hold_figures(hold_study))[figure]
    assert dict(hold_bench[0])[figure] == pytest.approx(expected, rel=0.01)


def test_figures_of_the_study_s_own_methods_are_passed_on(hold_study, hold_bench):
    expected = dict(compare.hold_figures(hold_study))
    found = dict(hold_bench[0])
    assert found["vm_spread"] == expected["vm_spread"]
    assert found["loopgain_product"] == expected["loopgain_product"]


def test_the_bench_refuses_another_cell(tt, tmp_path, hold_study):
    setup = ngspice.own_setup(cells.cell("foldscan_schmitt6"), tt, tmp_path)
    with pytest.raises(studyfile.StudyFileError, match="names foldscan_dlatch"):
        bench.hold(setup, SETTINGS, hold_study)


def moved(hold_study, shift):
    """The hold study with its V_M moved by shift (V), as a study of another circuit would hold it."""
    study_ = {**hold_study, "newton": {**hold_study["newton"]}, "model": {**hold_study["model"]}}
    study_["newton"]["vm"] += shift
    study_["model"]["vm"] += shift
    return study_


@pytest.mark.parametrize("shift, refused", [(1.5e-6, True), (-1.5e-6, True), (0.5e-6, False), (-0.5e-6, False)])
def test_a_study_v_m_off_this_netlist_s_op_is_refused(tt, tmp_path, hold_study, monkeypatch, shift, refused):
    # the .pz op runs; the other parts are left out to keep the case short
    def skipped(*args):
        raise MeasureError("left out of this case")

    for module, name in ((expfit, "direct"), (expfit, "known"), (admittance, "slopes")):
        monkeypatch.setattr(module, name, skipped)
    setup = ngspice.own_setup(cells.cell(STORE["cell"]), tt, tmp_path)
    print(f"the hold bench on a study whose V_M is moved by {shift * 1e6:g} uV")
    if refused:
        with pytest.raises(studyfile.StudyFileError, match="differ by more than 1e-06 V"):
            bench.hold(setup, SETTINGS, moved(hold_study, shift), 1)
    else:
        figures, errors = bench.hold(setup, SETTINGS, moved(hold_study, shift), 1)
        assert "pz" not in errors and dict(figures)["model_pz"] < 1
