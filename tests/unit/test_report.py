"""report.write on a small synthetic study summary (no ngspice)."""

import json

import pytest

from foldscan import report

CELL = "cell_a"
RUN = "test run"


def summary():
    return {"cell": CELL, "corner": "tt", "errors": {},
            "seconds": {"hyst": 0.5, "map": 7.25, "refine": 0.25, "cint": 2.0, "repel": 5.5}, "ngspice_runs": 5,
            "hyst": {"v_l": 0.688, "v_h": 1.087, "gamma_low": [[1.8, 1.2, 0.688], [0.0, 0.01, 0.03]],
                     "gamma_high": [[0.0, 0.6, 1.087], [1.8, 1.79, 1.77]]},
            "map": {"vin": [0.6, 0.9, 1.2], "vout": [0.0, 0.6, 1.2, 1.8],
                    "i_out": [[3e-5, 1e-5, -1e-5, -4e-5], [2e-5, -2e-5, 1.5e-5, -3e-5], [-1e-5, -5e-5, -6e-5, -7e-5]]},
            "vm_map": {"0.75": {"vm": 0.3896, "lo": 0.3895, "hi": 0.39, "slope": 1.391e-5},
                       "0.9": {"vm": 1.0316, "lo": 1.0315, "hi": 1.032, "slope": 4.52e-5}},
            "cint": {"cint": 2.225e-15, "by_load": {"2e-15": 2.227e-15, "1e-14": 2.224e-15},
                     "with_known": {"2e-15": 4.224e-15, "1e-14": 4.224e-15}, "loads_pct": 0.145,
                     "known_recovered": 1.998e-15, "known_pct": 0.0754, "up_down": {}},
            "map_repel": {"failing_vin": [0.75], "count": 1}}


def write_study(folder, content):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(content))
    return folder


def test_report_holds_the_figures_and_the_map(tmp_path):
    study = write_study(tmp_path / "study", summary())
    path = report.write(study, tmp_path / "out", [CELL], run=RUN)
    text = path.read_text()
    assert path == tmp_path / "out" / "report.md"
    for figure in (RUN, "0.6880 V", "1.0870 V", "2.225 fF", "2.227 fF", "2.224 fF", "0.145 %", "1.998 fF",
                   "0.0754 %", "1 failing (Vin: 0.75)", "| 0.75 | 0.3896 | 0.3895 | 0.3900 | 13.91 |",
                   "| 0.9 | 1.0316 |", "| 7.25 |", "| 15.50 | 5 |", "Errors: none."):
        assert figure in text, figure
    png = tmp_path / "out" / f"map_{CELL}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


def test_missing_map_is_stated_and_not_drawn(tmp_path):
    content = summary()
    del content["map"]
    content["errors"] = {"map": "NgspiceError: deck failed"}
    study = write_study(tmp_path / "study", content)
    stale = tmp_path / "out" / f"map_{CELL}.png"
    stale.parent.mkdir()
    stale.write_bytes(b"from an earlier run")
    text = report.write(study, tmp_path / "out", [CELL], run=RUN).read_text()
    assert "No heat map: step map gave no result (NgspiceError: deck failed)." in text
    assert "- map: NgspiceError: deck failed" in text
    assert "0.6880 V" in text
    assert not stale.exists()


def test_missing_cell_file_raises(tmp_path):
    study = write_study(tmp_path / "study", summary())
    with pytest.raises(FileNotFoundError, match="cell_b"):
        report.write(study, tmp_path / "out", [CELL, "cell_b"], run=RUN)


def test_garbled_input_raises(tmp_path):
    content = summary()
    del content["cint"]  # gone without an error that says why
    with pytest.raises(ValueError, match="cint"):
        report.write(write_study(tmp_path / "study", content), tmp_path / "out", [CELL], run=RUN)
    (tmp_path / "study" / f"{CELL}.json").write_text('{"cell": "cell_a", "err')
    with pytest.raises(json.JSONDecodeError):
        report.write(tmp_path / "study", tmp_path / "out", [CELL], run=RUN)
