"""report.write on a small synthetic study summary (no ngspice)."""

import json

import pytest

from foldscan import loopgain, report

CELL = "cell_a"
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


def summary():
    window = {"vout": [0.389, 0.3895, 0.39], "i_out": [-1e-8, 0.0, 1e-8]}
    cint = {"cint": 2.225e-15, "by_load": {"2e-15": 2.227e-15, "1e-14": 2.224e-15},
            "with_known": {"2e-15": 4.224e-15, "1e-14": 4.224e-15}, "loads_pct": 0.145,
            "known_recovered": 1.998e-15, "known_pct": 0.0754, "up_down": {}}
    return {"cell": CELL, "corner": "tt", "errors": {}, "left_out": {},
            "seconds": {"hyst": 0.5, "map": 7.25, "refine": 0.25, "cint": 2.0, "repel": 5.5, "expac": 6.0,
                        "direct": 4.0, "loopgain": 1.0, "inversion": 1.5}, "ngspice_runs": 9,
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
            "loopgain": {vin: {"a2": a2, "closes": 1e-6} for vin, a2 in A2.items()}, "inversion": inversion()}


def write_study(folder, content):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(content))
    return folder


def write(folder, out):
    return report.write(folder, out, [CELL], run=RUN, rows=[], margin=0.5)


def test_report_holds_the_figures_and_the_plots(tmp_path):
    path = write(write_study(tmp_path / "study", summary()), tmp_path / "out")
    text = path.read_text()
    assert path == tmp_path / "out" / "report.md"
    for figure in (RUN, "0.6880 V", "1.0870 V", "| cint_known (worst over Vin) | unbounded (a point failed) |",
                   "| cint_loads (worst over Vin) | 0.145 % |",
                   "| 0.75 | 2.225 | 2.227 | 2.224 | 0.145 | 1.998 | 0.0754 |",
                   "| 1.05 | error: the transient has 0 points in the C_int window | - |",
                   "1 failing (Vin: 0.75)", "| 0.75 | 1.2500 | 1.2498 | 1.2503 | 13.91 |",
                   "| 7.25 |", "| 28.00 | 9 |", "Errors: none.",
                   "| tau_expac_2f | 0.01 | no row | 2 | 0 | 0 | 0 | 0 |", "| tau_expdc_10f | 0.99 |",
                   "named on signoff/pending: 0.", "| map + refine | 7.50 | 5 tested and unseen, refined | 1.500 |",
                   "| expac | 6.00 | 3 tested | 2.000 |", "| direct | 4.00 | 2 unseen | 2.000 |",
                   "A^2 max = 9 (Vin 0.9 V); p from it = 1.029437; the printed '+' form of equation 7 gives 34.97",
                   "p(700) = 1.000357, where the printed form gives 2799.", "equation 7 of the paper is derived for "
                   "the inverter loop; A^2 is still measured and used", "| 0.9 | 1.4002 | 0.200 | yes | 0.200 | 50 | 51 "
                   "| 100.0 |", "Unsettled runs: none.", "| inversion | 1.50 | 3 tested, simulated | 0.500 | 100.0 |",
                   "0.333 times the map's wall time", "0.200 mV, limit no row; methods compared: inversion, map; "
                   "points excused: none."):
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
    assert "| left out | left out | left out |" in text  # the run-time table
    assert "tau_expac_2f" not in text
    for plot in ("tau", "tauerr", "vm"):
        assert not (tmp_path / "out" / f"{plot}_{CELL}.png").exists(), plot


def test_a_failed_tau_is_counted_not_plotted(tmp_path):
    content = summary()
    content["direct"]["2f"]["1"] = {"error": "up: the band does not fit between the roots"}
    gate = report.compare.gates(content, [], 0.5)["tau_expac_2f"]
    values, fails = report.gate_values(gate)
    assert (len(values), fails) == (1, 1)
    assert None not in values
    text = write(write_study(tmp_path / "study", content), tmp_path / "out").read_text()
    assert "| tau_expac_2f | unbounded (a point failed) | no row | 2 | 1 | 0 | 0 | 0 |" in text
    assert "direct 2f: 1" in text
    assert (tmp_path / "out" / f"tauerr_{CELL}.png").read_bytes()[:8] == PNG


def test_missing_cell_file_raises(tmp_path):
    study = write_study(tmp_path / "study", summary())
    with pytest.raises(FileNotFoundError, match="cell_b"):
        report.write(study, tmp_path / "out", [CELL, "cell_b"], run=RUN, rows=[], margin=0.5)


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
    assert "vm_spread (compare.vm_spread): not judged, one V_M method only (map)." in text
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
    assert "0.900 mV, limit no row" in text
    assert (tmp_path / "out" / f"inversion_{CELL}.png").read_bytes()[:8] == PNG
