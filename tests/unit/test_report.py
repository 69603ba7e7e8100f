"""report.write on a small synthetic study summary (no ngspice)."""

import json
import math
import os

import pytest

from foldscan import compare, loopgain, report
from foldscan.latch import fits, mtbf
from foldscan.latch import skew as latch_skew
from foldscan.latch import study as latch_study

CELL = "cell_a"
LATCH = "latch_a"
RUN = "test run"
PNG = b"\x89PNG\r\n\x1a\n"
TESTED, UNSEEN = ("0.75", "0.9", "1.05"), ("0.8", "1")
LEFT = "two-node loop: needs the two-node model"
A2 = {"0.75": 3.0, "0.9": 9.0, "1.05": 4.0}  # the highest at 0.9


def released(tau, vm):
    """One Vin's step-3 value: up and down 2 % apart around tau."""
    return {"tau_up": 0.98 * tau, "tau_down": 1.02 * tau, "tau": tau, "vm_up": vm, "vm_down": vm, "vm": vm}


def step3(vin_list, scale, shift):
    """{load: {vin: value}}: tau of 100 ps at 2 fF, 300 ps at 10 fF, rising away from Vin = 0.9."""
    return {load: {vin: released(base * scale * (1 + (float(vin) - 0.9) ** 2), 0.5 + float(vin) + shift)
                   for vin in vin_list} for load, base in (("2f", 1e-10), ("10f", 3e-10))}


def inversion():
    """Every tested Vin settled 0.2 mV above V_M^map, p from the highest A^2."""
    by_vin = {vin: {"vm": 0.5 + float(vin) + 2e-4, "settled": True, "why": "", "rate": 5e7, "predicted_rate": 5.1e7,
                    "remaining": 2e-4, "seed": 0.4 + float(vin), "t_run": 1e-7} for vin in TESTED}
    return {"a2_max": 9.0, "p": loopgain.p_from(9.0), "p_printed": loopgain.p_printed(9.0), "by_vin": by_vin}


def newton():
    """Every Vin point on the line 1 uV above V_M^map, none fell off."""
    return {"by_vin": {vin: {"vm": 0.5 + float(vin) + 1e-6, "solution": 0.5 + float(vin) + 1e-6, "seed": 0.9,
                             "fell": "", "reseeded": False} for vin in TESTED + UNSEEN}}


def model_entry(vin, nodes=()):
    """One Vin's small-signal model: H(0) 0.007 % under the DC slope, tau as step3 gives it at both loads."""
    rise = 1 + (float(vin) - 0.9) ** 2
    return {"order": 3, "residual": 2e-4, "band": [1e7, 1e12], "samples": 160,
            "nodes": {node: {"order": 2, "residual": 1e-4} for node in nodes}, "vm": 0.5 + float(vin) + 1e-6,
            "op": {node: 0.8 for node in nodes}, "h0": 1.391e-5, "dh0": -2.2e-15, "slope_dc": 1.3911e-5,
            "slope_pct": 100 * (1.391 / 1.3911 - 1),
            "loads": {name: {"tau": tau * rise, "slowest_stable": [-4.6e10, 0.0], "beyond_band": [[-9e12, 0.0]],
                             "transfer": {node: -0.3 for node in nodes}}
                      for name, tau in (("2f", 1e-10), ("10f", 3e-10))}}


def model(nodes=()):
    return {"by_vin": {vin: model_entry(vin, nodes) for vin in TESTED + UNSEEN}, "tested": list(TESTED)}


def pz():
    """The .pz run at 10 fF, where the pole search gave up."""
    return {"vin": 0.9, "load": 1e-14, "op": 1.400001, "tau_pz": 2.9997e-10, "tau_model": 3e-10,
            "search": "Pole-zero iteration limit reached; giving up after 416 trials", "pct": 0.01,
            "poles": [[-4.61e10, 0.0], [3.33e9, 0.0]]}


def known():
    return {"vin": 0.9, "load": 1e-14, "known": 2e-15, "tau_bare": 3e-10, "tau_known": 3.2e-10,
            "recovered": 2.01e-15, "pct": 0.5}


def summary():
    window = {"vout": [0.389, 0.3895, 0.39], "i_out": [-1e-8, 0.0, 1e-8]}
    cint = {"cint": 2.225e-15, "by_load": {"2e-15": 2.227e-15, "1e-14": 2.224e-15},
            "with_known": {"2e-15": 4.224e-15, "1e-14": 4.224e-15}, "loads_pct": 0.145,
            "known_recovered": 1.998e-15, "known_pct": 0.0754, "up_down": {}}
    return {"cell": CELL, "corner": "tt", "errors": {}, "left_out": {}, "multi_node": False,
            "seconds": {"hyst": 0.5, "map": 7.25, "refine": 0.25, "cint": 2.0, "repel": 5.5, "expac": 6.0,
                        "direct": 4.0, "loopgain": 1.0, "inversion": 1.5, "newton": 2.5, "admittance": 3.0,
                        "pz": 0.5}, "ngspice_runs": 12,
            "hyst": {"v_l": 0.688, "v_h": 1.087, "gamma_low": [[1.8, 1.2, 0.688], [0.0, 0.01, 0.03]],
                     "gamma_high": [[0.0, 0.6, 1.087], [1.8, 1.79, 1.77]]},
            "map": {"vin": [0.6, 0.9, 1.2], "vout": [0.0, 0.6, 1.2, 1.8],
                    "i_out": [[3e-5, 1e-5, -1e-5, -4e-5], [2e-5, -2e-5, 1.5e-5, -3e-5], [-1e-5, -5e-5, -6e-5, -7e-5]]},
            "vm_map": {vin: {"vm": 0.5 + float(vin), "lo": 0.4998 + float(vin), "hi": 0.5003 + float(vin),
                             "slope": 1.391e-5, "window": window} for vin in TESTED},
            "vm_map_unseen": {vin: {"vm": 0.5 + float(vin), "lo": 0.4998 + float(vin), "hi": 0.5003 + float(vin),
                                    "slope": 2e-5, "window": window} for vin in UNSEEN},
            "cint": {"by_vin": {"0.75": cint, "1.05": {"error": "the transient has 0 points in the C_int window"}},
                     "known_pct": float("inf"), "loads_pct": 0.145},
            "expac": step3(TESTED, 1.0, 4e-5), "expdc": step3(TESTED, 1.01, -4e-5), "direct": step3(UNSEEN, 1.0, 0.0),
            "map_repel": {"failing_vin": [0.75], "count": 1},
            "loopgain": {vin: {"a2": a2, "closes": 1e-6} for vin, a2 in A2.items()}, "inversion": inversion(),
            "newton": newton(), "model": model(), "pz": pz()}


def multi_node():
    """The same cell as a two-node loop (loop node n), with its known capacitor."""
    content = summary()
    content |= {"multi_node": True, "model": model(("n",)), "known": known()}
    content["seconds"]["known"] = 1.0
    for by_vin in content["expdc"].values():
        for value in by_vin.values():
            del value["vm"], value["vm_up"], value["vm_down"], value["tau_up"], value["tau_down"]
    return content


def hold():
    """The storage loop in hold, measured through the inversion, which did not settle; expAC failed at 10 fF."""
    point = {"vm": 0.881017, "solution": 0.881017, "seed": 0.9, "fell": "", "reseeded": False}
    tau = {"tau": 1.2e-10, "tau_up": 1.1e-10, "tau_down": 1.3e-10, "vm": 0.88102}
    entry = model_entry("0.9", ("x", "y")) | {"vm": 0.881017}
    cint = {"cint": 6.85e-14, "by_load": {"2e-15": 5e-14, "1e-14": 8.7e-14}, "loads_pct": 54.3, "known_pct": 462.5}
    return {"cell": LATCH, "corner": "tt", "study": "hold", "pins": {"GATE": "0"}, "seconds": 4.0,
            "stable": [1e-6, 1.8], "map": 0.8810171, "newton": point,
            "loopgain": {"a2": 137.5, "closes": 1e-5, "product": 137.6}, "model": entry,
            "pz": {**pz(), "vin": 0.0, "op": 0.881017}, "known": {**known(), "vin": 0.0},
            "expac": {"2f": tau, "10f": {"error": "up: the band does not fit between the roots"}},
            "direct": {"2f": {**tau, "tau": 1.25e-10}, "10f": {**tau, "tau": 3e-10}},
            "expdc": {"2f": {"tau": 1e-10}, "10f": {"tau": 3e-10}}, "cint": cint,
            "inversion": {"p": 1.0036, "vm": 0.8812, "settled": False, "why": "the end point lies where dI/dVout < 0",
                          "rate": 4.6e8, "predicted_rate": 4.7e8, "remaining": 2e-4, "seed": 0.9, "t_run": 1.4e-8}}


def write_study(folder, content):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(content))
    return folder


def write(folder, out):
    return report.write(folder, out, [CELL], run=RUN, hold=LATCH)


def test_report_holds_the_figures_and_the_plots(tmp_path):
    path = write(write_study(tmp_path / "study", summary()), tmp_path / "out")
    text = path.read_text()
    assert path == tmp_path / "out" / "report.md"
    for figure in (RUN, "0.6880 V", "1.0870 V", "| cint_known (worst over Vin) | unbounded (a point failed) |",
                   "| cint_loads (worst over Vin) | 0.145 % |",
                   "| 0.75 | 2.225 | 2.227 | 2.224 | 0.145 | 1.998 | 0.0754 |",
                   "| 1.05 | error: the transient has 0 points in the C_int window | - |",
                   "1 failing (Vin: 0.75)", "| 0.75 | 1.2500 | 1.2498 | 1.2503 | 13.91 |",
                   "| 7.25 |", "| 34.00 | 12 |", "Errors: none.",
                   "| tau_expac_2f | 0.01 | no row | 2 | 0 | 0 |", "| tau_expdc_10f | 0.99 |",
                   "| map + refine | 7.50 | 5 tested and unseen | 1.500 | 1 | - |",
                   "| expAC | 6.00 | 3 tested | 2.000 | 1.33 | - |", "| expDC | no ngspice run | 3 tested | - | - | - |",
                   "| direct | 4.00 | 2 unseen | 2.000 | 1.33 | - |", "| Newton | 2.50 | 5 tested and unseen | 0.500 | 0.333 | - |",
                   "cell_a has no column in the paper's Table I.",
                   "A^2 max = 9 (Vin 0.9 V); p from it = 1.029437; the printed '+' form of equation 7 gives 34.97",
                   "p(700) = 1.000357, where the printed form gives 2799.", "equation 7 of the paper is derived for "
                   "the inverter loop; A^2 is still measured and used", "| 0.9 | 1.4002 | 0.200 | yes | 0.200 | 50 | 51 "
                   "| 100.0 |", "Unsettled runs: none.", "| inversion | 1.50 | 3 tested, simulated | 0.500 | 0.333 | - |",
                   "0.200 mV, limit no row; methods compared: inversion, map, newton.",
                   "| 1 | unseen | 1.500001 | -1.00 | - |", "Fall-offs: none.",
                   "| V_M^map - V_M^newton | 3 | 0 | -0.0010 | -0.0010 | -0.0010 |",
                   "| V_M^inv - V_M^newton | 3 | 0 | 0.1990 | 0.1990 | 0.1990 |",
                   "| V_M^expDC - V_M^newton, 10fF | 3 | 0 | -0.0410 | -0.0410 | -0.0410 |",
                   "Misses of cell_a: no misses.",
                   f"/{LATCH}_hold.json is missing. python -m foldscan study writes it when the hold loop of {LATCH} runs"):
        assert figure in text, figure
    for plot in report.PLOTS:
        png = tmp_path / "out" / f"{plot}_{CELL}.png"
        assert png.read_bytes()[:8] == PNG, plot
        assert png.stat().st_size < 80_000, plot


def test_missing_map_is_stated_and_not_drawn(tmp_path):
    content = summary()
    del content["map"]
    content["errors"] = {"map": "NgspiceError: deck failed"}
    study = write_study(tmp_path / "study", content)
    stale = tmp_path / "out" / f"map_{CELL}.png"
    stale.parent.mkdir()
    stale.write_bytes(b"from an earlier run")
    text = write(study, tmp_path / "out").read_text()
    assert "No heat map: step map gave no result (NgspiceError: deck failed)." in text
    assert "- map: NgspiceError: deck failed" in text
    assert "0.6880 V" in text
    assert not stale.exists()


def test_left_out_steps_state_their_reason_and_draw_no_tau(tmp_path):
    content = summary()
    for step in ("expac", "expdc", "direct"):
        del content[step]
        content["seconds"].pop(step, None)  # expdc is never timed
        content["left_out"][step] = LEFT
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / f"tau_{CELL}.png").write_bytes(b"from an earlier run")
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    for step in ("expac", "expdc", "direct"):
        assert f"- {step}: left out: {LEFT}" in text
    head, row = [line.split(" | ") for line in text.splitlines() if line.startswith(("| cell |", f"| {CELL} |"))][:2]
    timing = dict(zip(head, row))  # the run-time table by column
    assert [timing[step] for step in ("expac", "expdc", "direct")] == ["left out"] * 3
    assert "tau_expac_2f" not in text
    for plot in ("tau", "tauerr", "vm"):
        assert not (tmp_path / "out" / f"{plot}_{CELL}.png").exists(), plot


def test_a_failed_tau_is_counted_not_plotted(tmp_path):
    content = summary()
    content["direct"]["2f"]["1"] = {"error": "up: the band does not fit between the roots"}
    gate = compare.gates(content)["tau_expac_2f"]
    values, fails = report.gate_values(gate)
    assert (len(values), fails) == (1, 1)
    assert None not in values
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    assert "| tau_expac_2f | unbounded (a point failed) | no row | 2 | 1 | 0 |" in text
    assert "direct 2f: 1" in text
    assert (tmp_path / "out" / f"tauerr_{CELL}.png").read_bytes()[:8] == PNG


def test_missing_cell_file_raises(tmp_path):
    study = write_study(tmp_path / "study", summary())
    with pytest.raises(FileNotFoundError, match="cell_b"):
        report.write(study, tmp_path / "out", [CELL, "cell_b"], run=RUN)


def test_garbled_input_raises(tmp_path):
    content = summary()
    del content["direct"]  # gone without an error or a left_out that says why
    with pytest.raises(ValueError, match="direct"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content = summary()
    del content["inversion"]  # gone without an error or a left_out that says why
    with pytest.raises(ValueError, match="inversion"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content = summary()
    content["inversion"]["by_vin"]["0.9"] = {"vm": 1.4, "settled": False}  # unsettled without a reason
    with pytest.raises(ValueError, match="Vin 0.9 did not settle and gives no reason"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content = summary()
    content["inversion"]["a2_max"] = 4.0  # not the highest A^2 of the loop gain
    with pytest.raises(ValueError, match="highest A"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content = summary()
    content["cint"] = content["cint"]["by_vin"]["0.75"]  # the old format, one C_int for the cell
    with pytest.raises(ValueError, match="by_vin"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content = summary()
    content["expac"]["2f"]["0.9"] = {"vm": 1.4}  # neither tau nor error
    with pytest.raises(ValueError, match="expac 2f at Vin 0.9"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    (tmp_path / "study" / f"{CELL}.json").write_text('{"cell": "cell_a", "err')
    with pytest.raises(json.JSONDecodeError):
        write(tmp_path / "study", tmp_path / "out")


def test_left_out_inversion_states_its_reason(tmp_path):
    content = summary()
    del content["inversion"]
    del content["seconds"]["inversion"]
    content["left_out"]["inversion"] = LEFT
    for gain in content["loopgain"].values():
        gain["product"] = 1.01 * gain["a2"]  # a cell with a loop node
    (tmp_path / "out").mkdir()
    stale = tmp_path / "out" / f"inversion_{CELL}.png"
    stale.write_bytes(b"from an earlier run")
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    assert f"Inversion: left out: {LEFT}" in text
    assert "methods compared: map, newton." in text
    assert "| V_M^inv - V_M^newton | none: V_M^inv: left out: two-node loop" in text
    assert "| inversion | left out | - | - | - | - |" in text
    assert "derived for the inverter loop" not in text
    assert not stale.exists()
    assert (tmp_path / "out" / f"loopgain_{CELL}.png").read_bytes()[:8] == PNG


def test_an_unsettled_point_shows_its_reason(tmp_path):
    content = summary()
    why = "ln|V'out| fell at 3e+07 /s, not 5e+07 /s"
    content["inversion"]["by_vin"]["0.75"] = {"vm": 1.2491, "settled": False, "why": why, "seed": 1.1, "t_run": 2e-7}
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    assert "| 0.75 | 1.2491 | -0.900 | no | - | - | - | 200.0 |" in text
    assert "- Vin 0.75: ln\\|V'out\\| fell at 3e+07 /s, not 5e+07 /s" in text  # pipes escaped for markdown
    assert "0.901 mV, limit no row" in text  # inversion to Newton
    assert (tmp_path / "out" / f"inversion_{CELL}.png").read_bytes()[:8] == PNG


def test_newton_fall_offs_and_failed_points_are_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "spec_limit", lambda row, spec=None: 5.0)  # a row for every figure
    content = summary()
    first = "dI_out/dVout = -1e-06 A/V: not a metastable root"
    content["newton"]["by_vin"]["1"] = {"vm": None, "solution": 1.79, "seed": 1.3, "fell": "10.0 mV from a stable branch",
                                        "reseeded": True, "fell_first": first}
    content["newton"]["by_vin"]["0.75"] = {"vm": 1.2500012, "solution": 1.2500012, "seed": 1.2, "fell": "",
                                           "reseeded": True, "fell_first": first}
    content["newton"]["by_vin"]["1.05"] = {"vm": None, "solution": 0.02, "seed": 1.5, "fell": "3.0 mV from a stable "
                                           "branch", "reseeded": True, "fell_first": first}
    for load in ("2f", "10f"):
        content["direct"][load]["1"] = {"error": "no V_M^newton to start from: 10.0 mV from a stable branch"}
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    for figure in ("| 1 | unseen | - | - | fell, reseeded, fell again |", "| 0.75 | tested | 1.250001 | -1.20 "
                   "| fell, reseeded onto the line |", "Fall-offs (each a miss):",
                   f"- Vin 1: fell off: {first}; re-seeded from the chord at 1.3000 V, fell off again: 10.0 mV from "
                   "a stable branch (solution 1.7900 V)", "landed on the line at 1.250001 V",
                   "| V_M^map - V_M^newton | 2 | 1 |",
                   "| 1.05 | vm_spread | unbounded: no V_M^newton |", "| 1.05 | newton | fell off: ",
                   "| 1 | tau_expac_2f | failed: no V_M^newton to start from: 10.0 mV from a stable branch |",
                   "| 1 | tau_expdc_10f | failed: no V_M^newton to start from", "| 0.75 | newton | fell off: ",
                   "| tau_expac_2f | unbounded (a point failed) | 5 | 2 | 1 | 0 |"):
        assert figure in text, figure
    assert "Misses of cell_a: no misses." not in text
    assert "signoff/pending" not in text


def write_hold(folder, out):
    """The report of the hold loop alone (no cell: nothing to draw)."""
    return report.write(folder, out, [], run=RUN, hold=LATCH)


def test_hold_file_is_reported_and_checked(tmp_path):
    study = tmp_path / "study"
    study.mkdir()
    (study / f"{LATCH}_hold.json").write_text(json.dumps(hold()))
    text = write_hold(study, tmp_path / "out").read_text()
    for figure in (f"## {LATCH}: storage loop in hold", "with GATE = 0, wall time 4.00 s",
                   "| stable roots | 0.0000 V and 1.8000 V |", "| V_M^map | 0.881017 V |",
                   "| V_M^newton | 0.881017 V, V_M^map - V_M^newton = 0.10 uV |", "| A^2 | 137.5 |",
                   "| product of the inverters' slopes | 137.6, 0.0727 % from A^2 (limit: no row) |",
                   "| 0.881017 | 3 (x 2, y 2) | 0.0002 | 1e+07 to 1e+12 | 13.91 | 13.911 | -0.0072 | 100 | 300 |",
                   "| model_pz | V_M^newton, 10 fF | .pz tau 299.97 ps | tau 300 ps | 0.01 | no row |",
                   "| model_known | V_M^newton, 10 fF | added 2 fF | recovered 2.0100 fF | 0.5 | no row |",
                   "giving up after 416 trials", "| 2 | 120 | 100 | 125 | -4 | -20 |",
                   "| 10 | failed: up: the band does not fit between the roots | 300 | 300 | - | 0 |",
                   "| 1.0036 | 0.881200 | 182.9 | 183.0 | no: the end point lies where dI/dVout < 0 |",
                   "comes back with an error of 462 % (cint_known)", "differ by 54.3 % (cint_loads)",
                   "- inversion: unsettled: the end point lies where dI/dVout < 0",
                   "- expAC at 10fF: failed: up: the band does not fit between the roots"):
        assert figure in text, figure
    failed = {**hold(), "error": "Newton fell off the metastable point: 3.0 mV from a stable branch"}
    for key in ("model", "pz", "known", "expac", "direct", "expdc", "cint", "inversion"):
        del failed[key]
    (study / f"{LATCH}_hold.json").write_text(json.dumps(failed))
    text = write_hold(study, tmp_path / "out").read_text()
    assert "The study of the loop stopped early: Newton fell off the metastable point" in text
    assert "Inversion: not run, because the study stopped before it." in text
    for garble in ("stable", "cint", "direct"):
        broken = hold()
        del broken[garble]  # gone without an error that says why
        (study / f"{LATCH}_hold.json").write_text(json.dumps(broken))
        with pytest.raises(ValueError, match=garble):
            write_hold(study, tmp_path / "out")


def test_hold_prints_a_method_error(tmp_path):
    study = tmp_path / "study"
    study.mkdir()
    content = hold()
    content["pz"] = {"error": "MeasureError: the .pz op lies at 0.9 V, not at V_M 0.881017 V"}
    content["inversion"] = {"error": "MeasureError: under p = 1.0036 at 10 fF the slowest mode rings"}
    (study / f"{LATCH}_hold.json").write_text(json.dumps(content))
    text = write_hold(study, tmp_path / "out").read_text()
    for figure in ("| model_pz | not measured: MeasureError: the .pz op lies at 0.9 V, not at V_M 0.881017 V |",
                   "Inversion: failed: MeasureError: under p = 1.0036 at 10 fF the slowest mode rings",
                   "- pz: failed: MeasureError: the .pz op lies at 0.9 V",
                   "- inversion: failed: MeasureError: under p = 1.0036"):
        assert figure in text, figure


def model_rows(text):
    """The rows of the cell's model table, by their first cell."""
    section = text.split(f"### {CELL}: small-signal model at V_M^newton")[1]
    table = section.split("The model at each tested Vin:\n\n")[1].split("\n\n")[0].splitlines()
    head = table[0]
    assert head.startswith("| Vin [V] | order | worst residual |"), head
    return {line.split(" | ")[0].removeprefix("| "): line for line in table[2:]}


def test_model_table_has_a_row_per_tested_vin(tmp_path):
    content = summary()
    content["model"]["by_vin"]["1.05"] = {"vm": 1.55, "error": "cell_a at Vin 1.05: no fit reaches the bound"}
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    rows = model_rows(text)
    assert list(rows) == list(TESTED)
    assert rows["0.9"] == ("| 0.9 | 3 | 0.0002 | 1e+07 to 1e+12 | 13.91 | 13.911 | -0.0072 | 100 | 300 "
                           "| -4.6e+10 / -4.6e+10 |")
    assert "| 1.05 | failed: cell_a at Vin 1.05: no fit reaches the bound | - |" in rows["1.05"]
    for figure in ("under 0.001 (study.toml [model] residual)", "fitted at the 2 unseen Vin too",
                   "| model_slope | tested Vin | no fit at Vin 1.05 V | - | unbounded | no row |",
                   "| model_pz | Vin 0.9 V, 10 fF | .pz tau 299.97 ps | tau 300 ps | 0.01 |",
                   "The .pz pole search gave up before it was complete", "| 0.75 | 2.2 | 2.225 | 0.9888 |"):
        assert figure in text, figure
    assert "model_known" not in text  # a single-node cell recovers its known capacitor through C_int
    assert (tmp_path / "out" / f"model_{CELL}.png").read_bytes()[:8] == PNG


def test_multi_node_cell_reads_its_model(tmp_path):
    text = write(write_study(tmp_path / "study", multi_node()), tmp_path / "out").read_text()
    rows = model_rows(text)
    assert rows["0.9"] == ("| 0.9 | 3 (n 2) | 0.0002 | 1e+07 to 1e+12 | 13.91 | 13.911 | -0.0072 | 100 | 300 "
                           "| -4.6e+10 / -4.6e+10 | -0.3 / -0.3 |")
    for figure in ("| model_known | Vin 0.9 V, 10 fF | added 2 fF | recovered 2.0100 fF | 0.5 |",
                   "comes back with an error of an unbounded figure, because a point failed (cint_known)",
                   "because the loop node n lags the output", "cell_a is a multi-node loop.",
                   "| V_M^expDC - V_M^newton | none: expDC of a multi-node loop is the model's tau and gives no V_M",
                   "| tau_expdc_10f | 0.99 |"):
        assert figure in text, figure
    content = multi_node()
    del content["known"]  # gone without an error that says why
    with pytest.raises(ValueError, match="'known'"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")


def test_missing_model_needs_the_admittance_error(tmp_path):
    content = summary()
    del content["model"]
    with pytest.raises(ValueError, match="no 'model' and no error or left_out for step 'admittance'"):
        write(write_study(tmp_path / "study", content), tmp_path / "out")
    content["errors"]["admittance"] = "NgspiceError: deck failed"
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    assert "No small-signal model: step admittance gave no result (NgspiceError: deck failed)." in text
    assert not (tmp_path / "out" / f"model_{CELL}.png").exists()


def test_run_time_has_the_model_steps(tmp_path):
    for content, known_time in ((summary(), "-"), (multi_node(), "1.00")):
        text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
        lines = [line.split(" | ") for line in text.splitlines() if line.startswith(("| cell |", f"| {CELL} |"))]
        timing = dict(zip(*lines[:2]))
        assert (timing["admittance"], timing["pz"], timing["known"]) == ("3.00", "0.50", known_time)
        assert "| small-signal model | 3.00 | 5 tested and unseen | 0.600 | 0.4 | - |" in text
    assert "| model_slope | tested Vin, worst at 0.75 V | DC slope 13.911 uA/V | H(0) 13.91 uA/V | -0.0072 |" in text


def test_garbled_newton_raises(tmp_path):
    for garble, match in ((lambda c: c.pop("newton"), "newton"),
                          (lambda c: c["newton"]["by_vin"]["0.9"].update(vm=None), "a fall-off with its reason"),
                          (lambda c: c["newton"]["by_vin"]["0.9"].update(reseeded=True), "re-seeded without"),
                          (lambda c: c["newton"]["by_vin"]["0.9"].pop("seed"), "lacks seed")):
        content = summary()
        garble(content)
        with pytest.raises(ValueError, match=match):
            write(write_study(tmp_path / "study", content), tmp_path / "out")


def test_paper_ratios_stand_beside_ours():
    content = summary()
    content["cell"] = "foldscan_schmitt6"
    lines = report.method_time_table(content)
    assert report.paper_ratio("static", "std") == pytest.approx(0.850 / 310.826)
    assert "| Newton | 2.50 | 5 tested and unseen | 0.500 | 0.333 | 0.00273 |" in lines
    assert "| inversion | 1.50 | 3 tested, simulated | 0.500 | 0.333 | 2.9 |" in lines
    assert "| direct | 4.00 | 2 unseen | 2.000 | 1.33 | - |" in lines


# latch skew study
SKEW = "latch_b"
DELTAS = [10.0 ** -k for k in range(12, 25)]  # 1 ps down to 1e-24 s, a run a decade
CHECKS = (5.6e-15, 1.78e-17)
FIT_LIMIT = 1e-20


def tr_of(tau, t0, delta):
    return tau * math.log(t0 / delta)


def skew_side(side, tau, t0):
    """One side's fit over the runs at fit_limit and above, its runs and its two check skews, 1 % over the fit."""
    if t0 == 0.0:
        fit = {"tau": None, "t0": 0.0, "points": 0, "used": [], "window": "none", "visible_from": math.inf}
        runs = [{"side": side, "delta": delta, "kind": "sweep", "region": "no change", "tr": math.nan,
                 "t_run": 4.99e-9} for delta in DELTAS]
        checks = [{"side": side, "delta": delta, "region": "no change", "tr": math.nan, "error": 0.0,
                   "why": "the side has no window, and the run ends no change"} for delta in CHECKS]
        return fit, runs, checks
    used = [delta for delta in DELTAS if delta >= FIT_LIMIT]
    fit = {"tau": tau, "t0": t0, "points": len(used), "worst_residual": 1e-13, "used": used,
           "visible_from": tr_of(tau, t0, used[0])}
    runs = [{"side": side, "delta": delta, "kind": "sweep",
             "region": "metastable" if delta >= FIT_LIMIT else "other side",
             "tr": tr_of(tau, t0, max(delta, FIT_LIMIT)), "t_run": 4.99e-9} for delta in DELTAS]
    checks = []
    for delta in CHECKS:
        predicted = tr_of(tau, t0, delta)
        measured = 1.01 * predicted
        checks.append({"side": side, "delta": delta, "region": "metastable", "tr": measured, "predicted": predicted,
                       "error": latch_skew.check_error(predicted, measured, 0.05, 2e-12)})
    return fit, runs, checks


def skew_sweep(tau, t0_right, t0_left, seconds):
    fits_, runs, checks = {}, [], []
    for side, t0 in (("right", t0_right), ("left", t0_left)):
        fits_[side], side_runs, side_checks = skew_side(side, tau, t0)
        runs += side_runs
        checks += side_checks
    runs.append({"side": "right", "delta": 2e-11, "kind": "normal", "region": "normal", "tr": 5e-11, "t_run": 4.99e-9})
    meas = tr_of(tau, t0_right, 1e-16)
    floors = {"right": 1e-22, "left": None if t0_left == 0 else 1e-22}
    return {"tc": 2e-11, "tr0": 5e-11, "tau_guess": tau, "floor": floors, "fit_limit": FIT_LIMIT, "fits": fits_,
            "tau": tau, "t0": t0_right + t0_left, "checks": checks, "check_worst": max(check["error"] for check in checks),
            "meas": {"delta": 1e-16, "side": "right", "tr": meas, "tr_meas": meas * (1 + 1e-6), "pct": 1e-4},
            "runs": runs, "seconds": seconds}


def skew_summary(errors=None):
    """Two loads, both D directions; at 10 fF with D falling the left side has no window."""
    sweeps = {"0.5f": {"rise": skew_sweep(4e-11, 5e-11, 2e-11, 50.0),
                       "fall": skew_sweep(4.2e-11, 1e-11, 3e-11, 51.0)},
              "10f": {"rise": skew_sweep(6e-11, 3e-10, 1e-10, 60.0),
                      "fall": skew_sweep(6.1e-11, 2e-10, 0.0, 61.0)}}
    errors = errors or {}
    for key in errors:
        name, direction = key.split("/")
        del sweeps[name][direction]
    summary = {"cell": SKEW, "corner": "tt", "loads": ["0.5f", "10f"], "unseen_load": None, "sweeps": sweeps,
               "errors": errors}
    every = [s for by in sweeps.values() for s in by.values()]
    per_load = {name: fits.per_load(by) | {"load": float(name[:-1]) * 1e-15} for name, by in sweeps.items()
                if len(by) == 2}
    summary["figures"] = {"per_load": per_load, "tr_predict": fits.worst(s["check_worst"] for s in every),
                          "tr_meas": fits.worst(s["meas"]["pct"] for s in every),
                          "load_moves": latch_study.load_moves(sweeps, [0.5e-15, 10e-15])}
    return summary


def with_anchors(summary):
    """A static latch's study with an anchor past every settling time asked at each side with a
    window, and a hold loop model at each load, as foldscan mtbf reads them."""
    windows, models = {}, {}
    for name, by in summary["sweeps"].items():
        for direction, sweep in by.items():
            for side, fit in sweep["fits"].items():
                entry = ({"window": "none"} if fit["t0"] == 0.0 else
                         {"t_d": 1.0, "w_d": 1e-300, "s_d": fit["tau"], "tau": fit["tau"], "tau_s": 1e-9})
                windows.setdefault(name, {}).setdefault(direction, {})[side] = entry
        models[name] = {"loop": {"tau": by["rise"]["tau"], "tau_s": 1e-9}}
    summary["figures"]["windows"], summary["hold_models"] = windows, models
    return summary


def write_skew(folder, out, content=None, **options):
    folder.mkdir(parents=True, exist_ok=True)
    if content is not None:
        (folder / f"{SKEW}_skew.json").write_text(json.dumps(content))
    return report.write(folder, out, [], run=RUN, hold=LATCH, latches=[SKEW], **options).read_text()


def sweep_rows(text):
    """The rows of the latch's sweep table, by (load, direction)."""
    section = text.split(f"## {SKEW}: skew study")[1]
    table = section.split("| C_L [fF] | D | Tc [ps] |")[1].split("\n\n")[0].splitlines()[2:]
    return {tuple(line.split(" | ")[:2]): line for line in table}


def test_skew_table_has_a_row_per_load_and_direction(tmp_path):
    text = write_skew(tmp_path / "study", tmp_path / "out", skew_summary())
    rows = sweep_rows(text)
    assert list(rows) == [("| 0.5", "rise"), ("| 0.5", "fall"), ("| 10", "rise"), ("| 10", "fall")]
    assert rows[("| 0.5", "rise")] == ("| 0.5 | rise | 20 | 50 | 40 | 40 | 50 | 20 | 70 | 1e-22 | 1e-22 | 1e-20 "
                                      "| 9 / 9 | 0.198 | 0.0001 | 50.0 |")
    windowless = "| 10 | fall | 20 | 50 | 61 | no window | 200 | 0 | 200 | 1e-22 | none | 1e-20 | 9 / 0 |"
    assert rows[("| 10", "fall")].startswith(windowless)
    for figure in ("Failed runs: none.", "| tr_predict | 0.198 | no row |", "| tr_meas | 0.0001 % | no row |",
                   "At 10 fF with D falling, the left side has no window.", f"### {SKEW}: tau at its two loads",
                   "The histogram holds the 16 check skews of 4 sweeps",
                   "| latch | sweeps | failed | summed sweep time [s] | longest sweep [s] | hold model [s] |",
                   f"| {SKEW} | 4 | 0 | 222.0 | 61.0 | - |", "The latches' sweeps took 222.0 s in all."):
        assert figure in text, figure
    for plot in ("skew", "checks"):
        assert (tmp_path / "out" / f"{plot}_{SKEW}.png").read_bytes()[:8] == PNG, plot
    assert not (tmp_path / "out" / f"loads_{SKEW}.png").exists()  # no unseen load and no model
    assert (tmp_path / "out" / "mtbf.png").read_bytes()[:8] == PNG


def test_failed_sweep_is_printed_with_its_reason(tmp_path):
    reason = "NgspiceError: timestep too small at 1.0423e-09"
    text = write_skew(tmp_path / "study", tmp_path / "out", skew_summary({"10f/rise": reason}))
    rows = sweep_rows(text)
    assert rows[("| 10", "rise")].startswith("| 10 | rise | failed (below) | - |")
    assert f"- sweep 10f/rise: {reason}" in text
    assert f"| {SKEW}, 10 fF | none: a sweep at this load failed |" in text
    assert "The loads can't be compared, because a sweep at one of them failed, so load_moves is unbounded." in text
    content = skew_summary({"10f/rise": reason})
    content["errors"] = {}  # the sweep is gone without the error that says why
    with pytest.raises(ValueError, match="no sweep 10f/rise"):
        write_skew(tmp_path / "study", tmp_path / "out", content)


def test_missing_skew_file_is_stated(tmp_path):
    stale = tmp_path / "out" / f"skew_{SKEW}.png"
    stale.parent.mkdir()
    stale.write_bytes(b"from an earlier run")
    text = write_skew(tmp_path / "study", tmp_path / "out")
    assert f"No skew study: {os.path.relpath(tmp_path / 'study')}/{SKEW}_skew.json is missing." in text
    assert f"| {SKEW} | no skew study |" in text
    assert "No latch has a skew study, so this report gives no MTBF." in text
    assert not stale.exists()
    with pytest.raises(FileNotFoundError, match=SKEW):
        write_skew(tmp_path / "study", tmp_path / "out", required_latches=[SKEW])


def test_mtbf_table_matches_the_formula(tmp_path):
    content = with_anchors(skew_summary())
    text = write_skew(tmp_path / "study", tmp_path / "out", content)
    for name, load in (("0.5f", "0.5"), ("10f", "10")):
        sides = [[(side["t0"], side["tau"], side["visible_from"]) for side in by["sides"].values()]
                 for by in content["figures"]["per_load"][name]["directions"].values()]
        at_200 = mtbf.latch(sides, 200e6, 200e6 / 16, 0.5e-9)
        at_100 = mtbf.latch(sides, 100e6, 100e6 / 16, 0.5e-9)
        assert f"| {SKEW}, {load} fF | {at_100:.3g} | {at_200:.3g} |" in text, name
    paper = mtbf.latch([[(3.9576e-9, 0.18392e-9)]], 200e6, 12.5e6, 0.5e-9)
    assert paper == pytest.approx(5.3e-3, rel=0.01)
    assert f"| the paper's static latch | {mtbf.latch([[(3.9576e-9, 0.18392e-9)]], 100e6, 6.25e6, 0.5e-9):.3g} " \
           f"| {paper:.3g} |" in text
