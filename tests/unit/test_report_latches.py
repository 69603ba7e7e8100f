"""report.write on the dynamic latch's and the flop's skew studies (no ngspice)."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from foldscan import report
from foldscan.latch import mtbf
from foldscan.report import latch as report_latch
from foldscan.report.latch_plots import mtbf_values
from tests.unit import test_report as base

CASES = Path(__file__).resolve().parents[1] / "cases" / "report"
DYNAMIC, FLOP = "foldscan_dlatchdyn", "sky130_fd_sc_hd__dfrtp_1"
LOAD = "3.42157f"
PNG = b"\x89PNG\r\n\x1a\n"
SHARE, SETUP = 1 / 16, 0.5e-9


def case(cell):
    return json.loads((CASES / f"{cell}_skew.json").read_text())


def write_latches(folder, out, contents, **options):
    """Write each {cell: summary} as CELL_skew.json and the report of those cells alone."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, content in contents.items():
        (folder / f"{cell}_skew.json").write_text(json.dumps(content))
    return report.write(folder, out, [], run=base.RUN, hold=base.LATCH, latches=list(contents), **options).read_text()


def section(text, cell):
    return text.split(f"## {cell}: skew study")[1].split("\n## ")[0]


def test_report_shows_the_dynamic_latch_and_the_flop(tmp_path):
    study = tmp_path / "study"
    study.mkdir()
    for cell in (DYNAMIC, FLOP):
        shutil.copy(CASES / f"{cell}_skew.json", study)
    text = report.write(study, tmp_path / "out", [], run=base.RUN, hold=base.LATCH, latches=[DYNAMIC, FLOP],
                        required_latches=[DYNAMIC, FLOP]).read_text()
    dynamic = section(text, DYNAMIC)
    for figure in ("| tr_predict | 0.585 | 1 |", "| tc_agree | 0.0407 | 1 |", "| tr_meas | 7.43e-06 % | 1 % |",
                   "| V_TIL [V] | 0.7482 |", "| R_eff [kOhm] | 25.51 |", "| C_X [fF] | 4.517 |",
                   "| 3.42157 | rise | 0.6531 | 0.6884 | 5.093 | 5.12 | 0.0177 | 4.44 | 61.9 | 93.5 | 31.6 |",
                   "| 3.42157 | fall | -0.1292 | 13.2 | 86.52 | 9 |",
                   f"![tr against T, {DYNAMIC}](regions_{DYNAMIC}.png)",
                   f"![Delta T_2 against tr, {DYNAMIC}](delta_{DYNAMIC}.png)"):
        assert figure in dynamic, figure
    flop = section(text, FLOP)
    for figure in ("| tr_predict | 0.101 | 1 |", "| slave_tau | 1.99 % | 5 % |", "| 3.42157 | mean | 44.38 | 1119 |",
                   "| 3.42157 | 51.9 | 51.87 | 54 | 52.93 | 1.99 |",
                   f"![tr against Delta T, {FLOP} master](skew_{FLOP}.png)",
                   f"![tr against Delta T, {FLOP} slave](slave_{FLOP}.png)"):
        assert figure in flop, figure
    for plot in (f"regions_{DYNAMIC}", f"delta_{DYNAMIC}", f"skew_{FLOP}", f"checks_{FLOP}", f"slave_{FLOP}", "mtbf"):
        assert (tmp_path / "out" / f"{plot}.png").read_bytes()[:8] == PNG, plot
    assert not (tmp_path / "out" / f"skew_{DYNAMIC}.png").exists()
    for line in (f"| {DYNAMIC} | 2 | 0 | 50.7 | 25.9 | - |", f"| {FLOP} | 4 | 0 | 450.1 | 120.0 | 26.40 |",
                 f"| dynamic latch | {DYNAMIC} |", f"| flop | {FLOP} |", "section 5, equations 14 and 18",
                 "A flop's master is swept in this way", "The dynamic latch has no loop and so no window centre"):
        assert line in text, line


# strictness of the files

def drop(content, *keys):
    """The content without the entry at the path of keys."""
    place = content
    for key in keys[:-1]:
        place = place[key]
    del place[keys[-1]]
    return content


@pytest.mark.parametrize("cell, keys, match", [
    (DYNAMIC, ("transfer",), "no 'transfer' and no error"),
    (DYNAMIC, ("loads",), "no 'loads'"),
    (DYNAMIC, ("figures", "tc_agree"), "figures has no 'tc_agree'"),
    (DYNAMIC, ("transfer", "r_eff"), "transfer lacks r_eff"),
    (DYNAMIC, ("sweeps", LOAD, "rise", "tc_agreement"), "sweep 3.42157f/rise lacks tc_agreement"),
    (DYNAMIC, ("sweeps", LOAD, "fall", "fit", "used"), "sweep 3.42157f/fall fit lacks used"),
    (DYNAMIC, ("sweeps", LOAD, "fall", "runs", 0, "region"), "run 0 lacks region"),
    (DYNAMIC, ("figures", "per_load", LOAD, "directions", "rise", "dt1"), "per_load 3.42157f/rise lacks dt1"),
    (DYNAMIC, ("figures", "per_load", LOAD), "no per_load 3.42157f/rise"),
    (FLOP, ("clock_high",), "no 'clock_high'"),
    (FLOP, ("slave_sweeps",), "no 'slave_sweeps'"),
    (FLOP, ("figures", "slave"), "figures has no 'slave'"),
    (FLOP, ("figures", "slave", "worst_pct"), "slave lacks by_load or worst_pct"),
    (FLOP, ("figures", "per_load", LOAD), "no per_load 3.42157f"),
    (FLOP, ("sweeps", LOAD, "rise", "fits", "right", "t0"), "master sweep 3.42157f/rise, right side, lacks t0"),
    (FLOP, ("slave_sweeps", LOAD, "fall", "meas"), "slave sweep 3.42157f/fall lacks meas"),
    (FLOP, ("slave_models", LOAD, "fit"), "slave model 3.42157f lacks fit"),
    (FLOP, ("slave_models", LOAD), "no slave model 3.42157f and no error"),
])
def test_a_missing_key_names_the_file_and_the_key(tmp_path, cell, keys, match):
    with pytest.raises(ValueError, match=match) as raised:
        write_latches(tmp_path / "study", tmp_path / "out", {cell: drop(case(cell), *keys)})
    assert f"{cell}_skew.json" in str(raised.value)


@pytest.mark.parametrize("cell, table, direction, key, label", [
    (DYNAMIC, "sweeps", "fall", "3.42157f/fall", "sweep 3.42157f/fall"),
    (FLOP, "sweeps", "rise", "master 3.42157f/rise", "master sweep 3.42157f/rise"),
    (FLOP, "slave_sweeps", "fall", "slave 3.42157f/fall", "slave sweep 3.42157f/fall"),
])
def test_a_missing_sweep_needs_its_error(tmp_path, cell, table, direction, key, label):
    content = drop(case(cell), table, LOAD, direction)
    with pytest.raises(ValueError, match=f"no sweep {key} and no error"):
        write_latches(tmp_path / "study", tmp_path / "out", {cell: content})
    content["errors"][key] = "NgspiceError: timestep too small"
    text = write_latches(tmp_path / "study", tmp_path / "out", {cell: content})
    assert f"- {label}: NgspiceError: timestep too small" in text
    assert f"| 3.42157 | {direction} | failed" in section(text, cell)


def test_a_failed_transfer_stops_every_sweep(tmp_path):
    content = case(DYNAMIC)
    content.pop("transfer")
    content["sweeps"] = {}
    content["figures"]["per_load"] = {}
    content["errors"]["transfer"] = "MeasureError: the transfer's slope does not pass -1 twice inside the sweep"
    text = write_latches(tmp_path / "study", tmp_path / "out", {DYNAMIC: content})
    assert "Its transfer could not be measured, so no sweep ran: MeasureError" in text
    assert f"| {DYNAMIC}, 3.42157 fF | none: {DYNAMIC} has no fit of both D directions at 3.42157 fF |" in text
    assert f"| {DYNAMIC} | 0 | 0 | 0.0 | - | - |" in text
    assert not (tmp_path / "out" / f"regions_{DYNAMIC}.png").exists()


@pytest.mark.parametrize("text, match", [('{"cell": "foldscan_dlatchdyn", "mo', "not a JSON file"),
                                         ("[1, 2]", "holds no summary"),
                                         ('{"cell": "sky130_fd_sc_hd__dfrtp_1", "mode": "flop"}', "not foldscan"),
                                         ('{"cell": "foldscan_dlatchdyn", "mode": "pulsed"}', "mode 'pulsed'")])
def test_a_garbled_file_fails(tmp_path, text, match):
    study = tmp_path / "study"
    study.mkdir()
    (study / f"{DYNAMIC}_skew.json").write_text(text)
    with pytest.raises(ValueError, match=match):
        report.write(study, tmp_path / "out", [], run=base.RUN, hold=base.LATCH, latches=[DYNAMIC])


def test_a_required_file_that_is_missing_fails(tmp_path):
    (tmp_path / "study").mkdir()
    with pytest.raises(FileNotFoundError, match=FLOP):
        report.write(tmp_path / "study", tmp_path / "out", [], run=base.RUN, hold=base.LATCH, latches=[],
                     required_latches=[FLOP])


# MTBF by hand at 200 MHz: data at 12.5 MHz, tr = 2.5 ns - 0.5 ns = 2 ns

FCLK = 200e6
FDATA = FCLK * SHARE
TR = 1 / (2 * FCLK) - SETUP


def static_by_hand(content, name):
    widths = []
    for sweep in content["sweeps"][name].values():
        width = 0.0
        for fit in sweep["fits"].values():
            if fit["t0"] > 0:
                assert TR >= fit["visible_from"]
                width += fit["t0"] * math.exp(-TR / fit["tau"])
        widths.append(width)
    return 1 / (FDATA * FCLK * sum(widths) / len(widths))


def dynamic_by_hand(content):
    sweeps = content["sweeps"][LOAD].values()
    widths = [s["tc2"] - s["tc1"] + s["a"] * math.exp(-TR / s["tau"]) for s in sweeps]
    return 1 / (FDATA * FCLK * sum(widths) / len(widths))


def flop_by_hand(content):
    masters = list(content["sweeps"][LOAD].values())
    t0 = sum(s["t0"] for s in masters) / len(masters)
    tau_master = sum(s["tau"] for s in masters) / len(masters)
    tau_slave = content["slave_models"][LOAD]["loads"]["0f"]["tau"]
    half = 1 / (2 * FCLK)
    return math.exp(half / tau_master + (half - SETUP) / tau_slave) / (t0 * FCLK * FDATA)


def curve_of(found, label):
    return next(at for _, name, at in found if name == label)


def test_mtbf_of_each_mode_by_hand(tmp_path):
    contents = {base.SKEW: base.with_anchors(base.skew_summary()), DYNAMIC: case(DYNAMIC), FLOP: case(FLOP)}
    text = write_latches(tmp_path / "study", tmp_path / "out", contents)
    found = report_latch.curves([(cell, content, "") for cell, content in contents.items()])
    expected = {f"{base.SKEW}, 0.5 fF": static_by_hand(contents[base.SKEW], "0.5f"),
                f"{base.SKEW}, 10 fF": static_by_hand(contents[base.SKEW], "10f"),
                f"{DYNAMIC}, 3.42157 fF": dynamic_by_hand(contents[DYNAMIC]),
                f"{FLOP}, 3.42157 fF": flop_by_hand(contents[FLOP])}
    for label, value in expected.items():
        at = curve_of(found, label)
        assert at(FCLK) == pytest.approx(value, rel=1e-6), label
        assert mtbf_values(at, np.array([FCLK]))[0] == pytest.approx(value, rel=1e-6), label
        assert f"| {label} | " in text and f" | {value:.3g} |\n" in text.split(f"| {label} | ")[1][:80], label
    # the dynamic latch: about 1 / (f_D f_CK (TC2 - TC1)), as equation 18 bounds it
    assert expected[f"{DYNAMIC}, 3.42157 fF"] == pytest.approx(0.0993e-3, rel=0.01)
    assert (tmp_path / "out" / "mtbf.png").read_bytes()[:8] == PNG


@pytest.mark.parametrize("cell, kind", [(DYNAMIC, "latch"), (FLOP, "flop")])
def test_mtbf_of_the_report_is_that_of_foldscan_mtbf(cell, kind):
    found = report_latch.curves([(cell, case(cell), "")])
    at = curve_of(found, f"{cell}, 3.42157 fF")
    direct = mtbf.from_study(CASES / f"{cell}_skew.json", cell, kind, 3.42157e-15, FCLK, FDATA, SETUP)
    assert at(FCLK) == pytest.approx(direct, rel=1e-12)


@pytest.mark.parametrize("first, second", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_the_dynamic_window_is_the_mean_of_both_directions(first, second):
    content = case(DYNAMIC)
    for direction, width in (("rise", first), ("fall", second)):
        content["figures"]["per_load"][LOAD]["directions"][direction].update(dt1=width, a=0.0)
    at = curve_of(report_latch.curves([(DYNAMIC, content, "")]), f"{DYNAMIC}, 3.42157 fF")
    assert at(FCLK) == pytest.approx(1 / (FDATA * FCLK * 2.5e-12), rel=1e-9)


def test_a_dynamic_load_with_a_failed_sweep_has_no_mtbf():
    content = drop(case(DYNAMIC), "sweeps", LOAD, "fall")
    drop(content, "figures", "per_load", LOAD, "directions", "fall")
    content["errors"]["3.42157f/fall"] = "NgspiceError: timestep too small"
    found = report_latch.curves([(DYNAMIC, content, "")])
    assert curve_of(found, f"{DYNAMIC}, 3.42157 fF") == "a sweep at this load failed"


def test_a_flop_beyond_a_float_is_off_the_frame():
    # at 20 MHz exp(T_high / tau_master + ...) is beyond the largest float
    at = curve_of(report_latch.curves([(FLOP, case(FLOP), "")]), f"{FLOP}, 3.42157 fF")
    assert math.isnan(mtbf_values(at, np.array([20e6]))[0])
    assert report_latch.mtbf_text(at, 20e6) == "beyond 1e308"


def test_a_flop_without_its_slave_model_has_no_mtbf(tmp_path):
    content = drop(case(FLOP), "slave_models", LOAD)
    content["errors"]["slave model 3.42157f"] = "MeasureError: no positive root in the band"
    text = write_latches(tmp_path / "study", tmp_path / "out", {FLOP: content})
    assert f"| {FLOP}, 3.42157 fF | none: {FLOP} has no master fit or no slave model at 3.42157 fF |" in text
    assert "- slave model 3.42157f: MeasureError: no positive root in the band" in text
    assert f"| {FLOP} | 4 | 0 |" in text  # a model's error is no failed sweep


# run time

@pytest.mark.parametrize("master, slave", [(120.0, 80.0), (80.0, 120.0)])
def test_the_longest_sweep_of_a_flop_is_either_stage(master, slave):
    content = case(FLOP)
    content["sweeps"][LOAD]["rise"]["seconds"] = master
    content["slave_sweeps"][LOAD]["fall"]["seconds"] = slave
    for table, direction in (("sweeps", "fall"), ("slave_sweeps", "rise")):
        content[table][LOAD][direction]["seconds"] = 10.0
    lines = report_latch.latch_time_table([(FLOP, content, "")])
    assert f"| {FLOP} | 4 | 0 | 220.0 | 120.0 | 26.40 |" in lines


def test_window_unseen_lines_by_hand():
    summary = {"unseen_load": "15f"}
    found = {"at": [{"t": 0.741e-9, "interpolated": 4.3224e-15, "own": 4.1871e-15, "pct": 3.2336},
                    {"t": 1.088e-9, "interpolated": 1.9277e-17, "own": 1.8667e-17, "pct": -3.2683}]}
    text = "\n".join(report_latch.window_unseen_lines(summary, found))
    assert "the window at 15 fF" in text
    assert "| 0.741 | 4.322e-15 | 4.187e-15 | +3.23 |" in text
    assert "| 1.088 | 1.928e-17 | 1.867e-17 | -3.27 |" in text
    failed = report_latch.window_unseen_lines(summary, {"error": "MeasureError: the unseen load has no sweep",
                                                        "worst": math.inf})
    assert failed == ["The window could not be interpolated to 15 fF: MeasureError: the unseen load has no sweep"]
