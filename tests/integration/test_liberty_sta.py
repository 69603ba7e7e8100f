"""A written table read back by OpenSTA"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from foldscan import kit
from foldscan.liberty import writer

NS, PF = 1e-9, 1e-12
SLEWS = [0.1 * NS, 0.5 * NS, 1.5 * NS]
LOADS = [0.01 * PF, 0.05 * PF, 0.2 * PF]
# every entry differs, so a swapped axis, edge or unit shows
RISE = np.array([[0.10, 0.30, 0.90], [0.20, 0.70, 1.30], [0.45, 0.95, 2.10]]) * NS
FALL = RISE * 1.1 + 0.01 * NS
RISE_TRANSITION = np.array([[0.05, 0.20, 0.80], [0.08, 0.40, 1.00], [0.20, 0.55, 1.40]]) * NS
FALL_TRANSITION = RISE_TRANSITION * 0.9


class Report(str):
    """OpenSTA's output, with the folder it ran in."""

    def __new__(cls, text, folder):
        made = super().__new__(cls, text)
        made.folder = folder
        return made


# a 2x2 table: its one interval is the last in both axes
SLEWS_2 = [0.1 * NS, 1.5 * NS]
LOADS_2 = [0.01 * PF, 0.2 * PF]
RISE_2 = np.array([[0.10, 0.90], [0.45, 2.10]]) * NS


def bilinear(table, slews, loads, slew, load):
    """Hand interpolation inside the grid cell that holds (slew, load)."""
    i = np.searchsorted(slews, slew) - 1
    j = np.searchsorted(loads, load) - 1
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j] + (1 - u) * v * table[i, j + 1]
            + u * v * table[i + 1, j + 1])


def read_back(folder, tt, slews, loads, rise, fall, rise_transition, fall_transition):
    """Write the four tables as one buffer's arc, and let OpenSTA take them at 1.2 ns and 0.13 pF."""
    tables = [writer.Table("cell_rise", "time", slews, loads, rise),
              writer.Table("cell_fall", "time", slews, loads, fall),
              writer.Table("rise_transition", "time", slews, loads, rise_transition),
              writer.Table("fall_transition", "time", slews, loads, fall_transition)]
    cell = writer.LibCell("buffer_a", 1.0, [writer.Pin("A", "input", capacitance=0.001 * PF),
                                           writer.Pin("Y", "output", function="A",
                                                      timings=[writer.Timing("A", "combinational", tables,
                                                                             "positive_unate")])],
                          [("VPWR", "primary_power"), ("VGND", "primary_ground")])
    (folder / "cell.lib").write_text(writer.library("table_case", kit.liberty_header(tt), [cell], ["a test case"]))
    (folder / "top.v").write_text("module top(a, y);\ninput a;\noutput y;\nbuffer_a u1 (.A(a), .Y(y));\nendmodule\n")
    # off the grid in both axes, in the last interval of each
    (folder / "read.tcl").write_text("read_liberty cell.lib\nread_verilog top.v\nlink_design top\n"
                                     "create_clock -name clk -period 10\nset_input_delay 0 -clock clk [get_ports a]\n"
                                     "set_input_transition 1.2 [get_ports a]\nset_load 0.13 [get_ports y]\n"
                                     "report_dcalc -from u1/A -to u1/Y -digits 7\nexit\n")
    print("OpenSTA reads the written table")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
    return Report(done.stdout, folder)


def table_values(report):
    """rise delay, rise transition, fall delay, fall transition, as OpenSTA printed them"""
    values = [float(x) * NS for x in re.findall(r"Table value = (\S+)", report)]
    assert len(values) == 4, report
    return values


@pytest.fixture(scope="module")
def report(tmp_path_factory, tt):
    return read_back(tmp_path_factory.mktemp("sta"), tt, SLEWS, LOADS, RISE, FALL, RISE_TRANSITION, FALL_TRANSITION)


def test_the_four_tables_interpolate_as_by_hand(report):
    expected = [bilinear(table, SLEWS, LOADS, 1.2 * NS, 0.13 * PF)
                for table in (RISE, RISE_TRANSITION, FALL, FALL_TRANSITION)]
    assert table_values(report) == pytest.approx(expected, rel=1e-5)


def test_a_two_by_two_table_interpolates_as_by_hand(tmp_path, tt):
    rise, fall, rise_transition, fall_transition = RISE_2, RISE_2 * 1.1, RISE_2 * 0.5, RISE_2 * 0.4
    found = table_values(read_back(tmp_path, tt, SLEWS_2, LOADS_2, rise, fall, rise_transition, fall_transition))
    expected = [bilinear(table, SLEWS_2, LOADS_2, 1.2 * NS, 0.13 * PF)
                for table in (rise, rise_transition, fall, fall_transition)]
    # by hand: u = 1.1 / 1.4, v = 0.12 / 0.19 on corners 0.10, 0.90, 0.45, 2.10 ns
    assert expected[0] == pytest.approx(1.3020677 * NS, rel=1e-6)
    assert found == pytest.approx(expected, rel=1e-5)


def read_libs(folder):
    script = Path(__file__).resolve().parents[2] / "sta" / "read_libs.tcl"
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("change, code", [(None, 0), ("timing_sense", 1), ("none", 1)])
def test_read_libs_fails_on_a_warning_or_no_library(tmp_path, tt, report, change, code):
    text = (Path(report.folder) / "cell.lib").read_text()
    (tmp_path / "build" / "lib" / "tt").mkdir(parents=True)
    if change == "timing_sense":
        text = text.replace('timing_sense : "positive_unate"', 'timing_sense : "positive_unite"')
    if change != "none":
        (tmp_path / "build" / "lib" / "tt" / "cell.lib").write_text(text)
    print(f"read_libs.tcl on {change or 'a clean library'}")
    done = read_libs(tmp_path)
    assert done.returncode == code, done.stdout + done.stderr
