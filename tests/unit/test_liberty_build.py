"""Liberty build without ngspice"""

import json

import numpy as np
import pytest

from foldscan import study
from foldscan.liberty import build, nldm, power
from foldscan.measure import MeasureError

from tests.unit.test_liberty_attrs import schmitt_summary


def fake_tables(setup, arc, slews, loads, settings, waveform, thresholds, folder):
    if setup.cell.name == "foldscan_schmittadj":
        raise MeasureError("the output does not settle")
    grid = np.add.outer(np.asarray(slews), np.asarray(loads) * 1e3) + 1e-11
    between = [[0.1] * (len(loads) - 1) for _ in range(len(slews) - 1)]
    return {"slews": list(slews), "loads": list(loads), "tables": {name: grid for name in nldm.TABLES},
            "between": {name: between for name in nldm.TABLES}}


def fake_power_jobs(setup, grid, header, settings, dynamic=False, whens=None, copy=None):
    pins = {"capacitance": 2e-15, "rise_capacitance": 2.1e-15, "fall_capacitance": 1.9e-15}
    return [(("capacitance",), lambda: {setup.cell.input: pins}), (("leakage",), lambda: [("A", 3e-10), ("!A", 5e-10)])]


def fake_assemble(cell, results, grid, header, vdd):
    return power.Power(results[("capacitance",)], results[("leakage",)], {})


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(nldm, "tables", fake_tables)
    monkeypatch.setattr(power, "jobs", fake_power_jobs)
    monkeypatch.setattr(power, "assemble", fake_assemble)
    (tmp_path / "study" / "tt").mkdir(parents=True)
    for cell in ("foldscan_schmitt6", "foldscan_schmittadj"):
        (tmp_path / "study" / "tt" / f"{cell}.json").write_text(json.dumps(schmitt_summary(cell)))
    return tmp_path


def test_a_failed_cell_is_left_out(folder):
    print("two Schmitt triggers, one whose tables fail")
    summary = build.run("tt", ["foldscan_schmitt6", "foldscan_schmittadj"], folder, 2, study.settings())
    assert "does not settle" in summary["cells"]["foldscan_schmittadj"]["errors"]["nldm/A"]
    assert not summary["cells"]["foldscan_schmitt6"]["errors"]
    text = (folder / "lib" / "tt" / "foldscan_tt_025C_1v80.lib").read_text()
    assert 'cell ("foldscan_schmitt6")' in text and "foldscan_schmittadj" not in text
    assert (folder / "lib" / "tt" / "verilog" / "foldscan_schmitt6.v").is_file()
    assert not (folder / "lib" / "tt" / "verilog" / "foldscan_schmittadj.v").exists()


def test_a_cell_without_its_study_file_is_left_out(folder):
    (folder / "study" / "tt" / "foldscan_schmitt6.json").unlink()
    summary = build.run("tt", ["foldscan_schmitt6"], folder, 1, study.settings())
    assert "No such file" in summary["cells"]["foldscan_schmitt6"]["errors"]["inputs"]
    assert not summary["libraries"]
    assert not (folder / "lib" / "tt" / "foldscan_tt_025C_1v80.lib").exists()


@pytest.mark.parametrize("name, loads", [("foldscan_dlatch", 9), ("foldscan_dlatchdyn", 1)])
def test_each_job_of_a_latch_keeps_its_own_grid(tmp_path, monkeypatch, tt, name, loads):
    seen = {}

    def fake_constraint(setup, kind, direction, gate_slews, d_slews, limits, waveform, folder):
        seen[(kind, direction, limits["load"])] = (tuple(gate_slews), tuple(d_slews), limits["tmax"])

    def fake_jobs(setup, grid, header, settings, dynamic=False, whens=None, copy=None):
        return [(("leakage",), lambda: seen.setdefault("power", list(grid.args)))]

    monkeypatch.setattr(build.constraint, "setup_hold", fake_constraint)
    monkeypatch.setattr(power, "jobs", fake_jobs)
    config = study.settings()
    text = build.kit.liberty_text(tt)
    header = build.kit.liberty_header(tt, text=text)
    setup = build.ngspice.own_setup(build.cells.cell(name), tt, tmp_path)
    for key, job in build.jobs_for(setup, config, header, ([1e-11], [1e-15]), text, False):
        if key[0] in ("constraint", "power") and key[1] != "pulse":
            job()

    # every setup and hold job on the kit latch's 3x3 constraint index, at each Q load
    grids = {value[:2] for key, value in seen.items() if key != "power"}
    assert len(grids) == 1 and len(seen) == 4 * loads + 1
    gate_slews, d_slews = next(iter(grids))
    assert len(gate_slews) == 3 and len(d_slews) == 3
    found = sorted({key[2] for key in seen if key != "power"})
    assert len(found) == loads and found[0] == pytest.approx(0.5e-15)
    if loads > 1:
        assert found[-1] == pytest.approx(160.227e-15) and found == sorted(config["liberty"]["constraint"]["q_loads"])
        assert seen[("setup", "rise", found[-1])][2] > seen[("setup", "rise", found[0])][2]
    latch = build.kit.kit_cell(tt, config["liberty"]["index_from"]["latch"], text=text)
    assert seen["power"] == list(latch.args) and "dlxtp_1" in str(seen["power"])


def test_loads_two_within_a_percent_fail():
    cell = build.cells.cell("foldscan_dlatch")
    with pytest.raises(MeasureError, match="within 1 %"):
        build.constraint_loads(cell, {"loads": [0.5e-15, 160e-15]}, [0.5e-15, 23.4e-15, 23.5e-15, 160e-15])


@pytest.mark.parametrize("loads", [[0.6e-15, 23.4e-15, 160e-15], [0.5e-15, 23.4e-15, 150e-15]])
def test_loads_that_miss_the_delay_index_ends_fail(loads):
    cell = build.cells.cell("foldscan_dlatch")
    with pytest.raises(MeasureError, match="do not run from"):
        build.constraint_loads(cell, {"loads": [0.5e-15, 160e-15]}, loads)


def test_a_latch_whose_output_is_buffered_takes_the_first_load():
    cell = build.cells.cell("sky130_fd_sc_hd__dlxtp_1")
    assert build.constraint_loads(cell, {"loads": [0.5e-15, 23.4e-15]}, [10e-15]) == [0.5e-15]


def test_a_verilog_model_takes_each_tables_middle_entry_in_ns():
    from foldscan.liberty import verilog, writer

    grid = [1e-11, 1e-10, 1e-9]
    rise = np.array([[1, 2, 3], [4, 5, 6], [7, 8, 9]]) * 1e-11
    tables = [writer.Table(name, "time", grid, grid, rise * k)
              for k, name in enumerate(nldm.TABLES, start=1)]
    cell = writer.LibCell("buffer_a", 1.0, [writer.Pin("A", "input"),
                                           writer.Pin("Y", "output", function="!A",
                                                      timings=[writer.Timing("A", "combinational", tables)])], [])
    text = verilog.model(cell, ["a test case"])
    # the middle entries: 5e-11 s (cell_rise) and 10e-11 s (cell_fall), on a 1 ns timescale
    assert "(A => Y) = (0.050, 0.100);" in text and "`timescale 1ns / 1ps" in text
    assert "not not_Y (Y, A);" in text


def test_the_queue_takes_output_power_first_and_the_short_power_jobs_last():
    latch = build.cells.cell("foldscan_dlatch")
    keys = [("power", "capacitance"), ("constraint", "setup", "rise"), ("nldm", "D"), ("power", "Q", "D"),
            ("power", "leakage"), ("nldm", "GATE"), ("power", "Q", "GATE"), ("power", "D")]
    ordered = sorted(keys, key=lambda key: build.run_rank(latch, key))
    print(ordered)
    assert ordered[:4] == [("power", "Q", "GATE"), ("power", "Q", "D"), ("nldm", "GATE"), ("nldm", "D")]
    assert ordered[4] == ("constraint", "setup", "rise")
    assert set(ordered[5:]) == {("power", "capacitance"), ("power", "leakage"), ("power", "D")}


def test_a_cell_whose_power_tables_cannot_be_assembled_is_left_out(folder, monkeypatch):
    def failing(cell, results, grid, header, vdd):
        raise MeasureError("no leakage state has the inputs at {'A': 1}")

    monkeypatch.setattr(power, "assemble", failing)
    summary = build.run("tt", ["foldscan_schmitt6"], folder, 1, study.settings())
    assert "no leakage state" in summary["cells"]["foldscan_schmitt6"]["errors"]["assemble"]
    assert not summary["libraries"]
