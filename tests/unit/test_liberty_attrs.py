"""Metastability attributes"""

import json
import math

import pytest

from foldscan import kit
from foldscan.liberty import attributes, build, check, writer
from foldscan.measure import MeasureError

PS, FF = 1e-12, 1e-15
CONFIG = {"liberty": {"schmitt_load": 2 * FF, "window_left_out": []}}
LEFT_OUT = {"liberty": {"schmitt_load": 2 * FF, "window_left_out": ["foldscan_dlatch"]}}


def schmitt_summary(cell="foldscan_schmitt6"):
    taus = {"0.7": {"tau": 300 * PS}, "0.8": {"tau": 120 * PS}, "0.9": {"tau": 500 * PS}}
    return {"cell": cell, "hyst": {"v_l": 0.688, "v_h": 1.087}, "expac": {"2f": taus, "10f": {}}}


def latch_summary(cell="foldscan_dlatch"):
    per_load = {"0.5f": {"load": 0.5 * FF, "tau": 30 * PS, "t0": 50 * PS},
                "23.4143f": {"load": 23.41428 * FF, "tau": 75 * PS, "t0": 1100 * PS}}
    sweeps = {name: {"rise": {"tr0": 40 * PS}, "fall": {"tr0": 60 * PS}} for name in per_load}
    loop = {"0.5f": {"tau": 31 * PS, "tau_s": 100 * PS}, "23.4143f": {"tau": 75 * PS, "tau_s": 2800 * PS}}

    # anchors at the deepest runs: at 0.5 fF slopes already at tau, at 23.4 fF one side 5 ps short
    anchors = {"0.5f": {"rise": {"right": anchor(1000, 1e-20, 31, 31, 100), "left": {"window": "none"}},
                        "fall": {"right": anchor(900, 2e-20, 31, 31, 100), "left": {"window": "none"}}},
               "23.4143f": {"rise": {"right": anchor(1000, 1e-20, 70, 75, 2800), "left": {"window": "none"}},
                            "fall": {"right": anchor(1000, 1e-20, 75, 75, 2800), "left": {"window": "none"}}}}
    return {"cell": cell, "loads": ["23.4143f", "0.5f"], "errors": {}, "sweeps": sweeps,
            "figures": {"per_load": per_load, "loop": loop, "windows": anchors}}


def anchor(t_d, w_d, s_d, tau, tau_s):
    """An anchor entry, times in ps."""
    return {"t_d": t_d * PS, "w_d": w_d, "s_d": s_d * PS, "tau": tau * PS, "tau_s": tau_s * PS}


def dynamic_summary():
    directions = {"rise": {"tc1": 1 * PS, "tc2": 5 * PS, "dt1": 4 * PS, "a": 20 * PS, "tau": 80 * PS},
                  "fall": {"tc1": 6 * PS, "tc2": 9 * PS, "dt1": 3 * PS, "a": 10 * PS, "tau": 90 * PS}}
    return {"cell": "foldscan_dlatchdyn", "mode": "dynamic", "errors": {},
            "figures": {"per_load": {"3.42157f": {"load": 3.42157 * FF, "directions": directions}}},
            "sweeps": {"3.42157f": {"rise": {"tr0": 5 * PS}, "fall": {"tr0": -1 * PS}}}}


def test_schmitt_by_hand():
    found = attributes.schmitt(schmitt_summary(), 2 * FF)
    assert found == {"hysteresis_vl": 0.688, "hysteresis_vh": 1.087, "metastability_load": 2 * FF,
                     "metastability_tau_min": 120 * PS, "metastability_tau_max": 500 * PS}


@pytest.mark.parametrize("order", [("0.7", "0.9"), ("0.9", "0.7")])
def test_schmitt_least_and_greatest_in_both_orders(order):
    summary = schmitt_summary()
    summary["expac"]["2f"] = {order[0]: {"tau": 200 * PS}, order[1]: {"tau": 700 * PS}}
    found = attributes.schmitt(summary, 2 * FF)
    assert (found["metastability_tau_min"], found["metastability_tau_max"]) == (200 * PS, 700 * PS)


def test_schmitt_without_tau_at_the_load_fails():
    with pytest.raises(MeasureError, match="no tau at 10 fF"):
        attributes.schmitt(schmitt_summary(), 10 * FF)


def test_a_left_out_window_keeps_the_loads_and_the_swept_window_alone():
    found = attributes.without_window(attributes.static_latch(latch_summary()))
    assert sorted(found) == ["metastability_load_1", "metastability_load_2", "metastability_window_1",
                             "metastability_window_2"]


def test_static_latch_per_load_by_hand():
    found = attributes.static_latch(latch_summary())
    # numbered from the least load; tau and tau_s are the hold loop model's
    assert found["metastability_load_1"] == 0.5 * FF and found["metastability_load_2"] == 23.41428 * FF
    assert found["metastability_tau_1"] == 31 * PS and found["metastability_tau_s_2"] == 2800 * PS

    # slopes at tau: T0 is W(t_d) exp(t_d / tau), the mean of the directions, from the later t_d
    t0 = (1e-20 * math.exp(1000 / 31) + 2e-20 * math.exp(900 / 31)) / 2
    assert found["metastability_t0_1"] == pytest.approx(t0, rel=1e-12)
    assert found["metastability_settle_1"] == 1000 * PS

    # 23.4 fF: D rise ends 5 ps short, bend (1/70 - 1/75) 2800 = 2.666667, T0 1e-20 exp(13.333333
    # - 2.666667) = 4.29017e-16 s; D fall 1e-20 exp(13.333333) = 6.17438e-15 s; mean 3.30170e-15 s.
    # The bend falls under ln 1.01 = 0.00995033 after 2800 ps ln(268.0) = 15654.7 ps
    assert found["metastability_t0_2"] == pytest.approx(3.30170e-15, rel=1e-5)
    assert found["metastability_settle_2"] == pytest.approx(16654.7 * PS, rel=1e-5)

    # the window at tr0 = 50 ps is T0 exp(-tr0 / tau) of the side fits
    assert found["metastability_window_1"] == pytest.approx(50 * PS * math.exp(-50 / 30), rel=1e-12)
    assert found["metastability_window_2"] == pytest.approx(1100 * PS * math.exp(-50 / 75), rel=1e-12)


@pytest.mark.parametrize("key", ["loop", "windows"])
def test_static_latch_without_its_loop_or_anchors_fails(key):
    summary = latch_summary()
    summary["figures"][key].pop("0.5f")
    with pytest.raises(MeasureError, match="no hold loop model or no anchors at 0.5f"):
        attributes.static_latch(summary)


def test_static_latch_lacking_a_load_fails():
    summary = latch_summary()
    summary["figures"]["per_load"].pop("0.5f")
    with pytest.raises(MeasureError, match="lacks the fits"):
        attributes.static_latch(summary)


def test_dynamic_latch_by_hand():
    found = attributes.dynamic_latch(dynamic_summary())
    assert found["metastability_tc1"] == pytest.approx(3.5 * PS) and found["metastability_tc2"] == pytest.approx(7 * PS)
    assert found["metastability_t0"] == pytest.approx(15 * PS) and found["metastability_tau"] == pytest.approx(85 * PS)
    # Delta T_1 3.5 ps plus A exp(-tr0 / tau) at tr0 = 2 ps
    assert found["metastability_window"] == pytest.approx(3.5 * PS + 15 * PS * math.exp(-2 / 85), rel=1e-12)


def test_dynamic_latch_with_one_direction_fails():
    summary = dynamic_summary()
    summary["figures"]["per_load"]["3.42157f"]["directions"].pop("fall")
    with pytest.raises(MeasureError, match="1 D directions"):
        attributes.dynamic_latch(summary)


def test_a_value_that_is_not_a_positive_number_fails():
    summary = schmitt_summary()
    summary["hyst"]["v_l"] = None
    with pytest.raises(MeasureError, match="hysteresis_vl is None"):
        attributes.schmitt(summary, 2 * FF)


def test_kinds_of_numbered_attributes():
    assert attributes.kind_of("metastability_tau_3") == "time"
    assert attributes.kind_of("metastability_load_1") == "capacitance"
    assert attributes.kind_of("hysteresis_vh") == "voltage"
    with pytest.raises(MeasureError, match="no metastability attribute"):
        attributes.kind_of("metastability_colour")


# written Liberty against the study files

def written(folder, tt, values, cell="foldscan_dlatch"):
    libcell = writer.LibCell(cell, 0.0, [writer.Pin("D", "input")], build.SUPPLY_PINS,
                             attributes={key: (value, attributes.kind_of(key)) for key, value in values.items()})
    path = folder / "lib.lib"
    path.write_text(writer.library("case", kit.liberty_header(tt), [libcell], ["a test case"]))
    return path


def study_folder(folder):
    study = folder / "study"
    study.mkdir()
    (study / "foldscan_dlatch_skew.json").write_text(json.dumps(latch_summary()))
    return study


def test_written_attributes_read_back_within_the_printed_digits(tmp_path, tt):
    values = attributes.static_latch(latch_summary())
    found = check.compare(written(tmp_path, tt, values), study_folder(tmp_path), CONFIG)
    assert max(found["foldscan_dlatch"].values()) < 1e-6


@pytest.mark.parametrize("factor, over", [(1.0101, True), (1.0099, False), (1e-3, True)])
def test_a_value_off_by_just_over_one_percent_shows(tmp_path, tt, factor, over):
    values = attributes.static_latch(latch_summary())
    values["metastability_tau_2"] *= factor  # 1e-3: a value written in s where ns belong
    worst = max(check.compare(written(tmp_path, tt, values), study_folder(tmp_path), CONFIG)["foldscan_dlatch"].values())
    assert (worst > 1.0) == over


def test_an_attribute_on_one_side_only_fails(tmp_path, tt):
    values = attributes.static_latch(latch_summary())
    values.pop("metastability_window_1")
    with pytest.raises(MeasureError, match="only in the study: metastability_window_1"):
        check.compare(written(tmp_path, tt, values), study_folder(tmp_path), CONFIG)


def test_a_left_out_window_is_compared_without_it(tmp_path, tt):
    values = attributes.without_window(attributes.static_latch(latch_summary()))
    found = check.compare(written(tmp_path, tt, values), study_folder(tmp_path), LEFT_OUT)
    assert sorted(found["foldscan_dlatch"]) == sorted(values)


def test_a_left_out_window_written_all_the_same_fails(tmp_path, tt):
    values = attributes.static_latch(latch_summary())
    with pytest.raises(MeasureError, match="only written: metastability_settle_1"):
        check.compare(written(tmp_path, tt, values), study_folder(tmp_path), LEFT_OUT)


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(MeasureError, match="no Liberty"):
        check.read_library(tmp_path / "none.lib")
    (tmp_path / "bad.lib").write_text('library ("x") {\n  cell ("y") {\n')
    with pytest.raises(MeasureError, match="does not parse"):
        check.read_library(tmp_path / "bad.lib")
