"""foldscan.kit: the tt corner's Liberty header and model header; unknown names fail."""

import os
import re
from pathlib import Path

import pytest

from foldscan import kit


@pytest.fixture(scope="module")
def liberty(tt):
    return kit.liberty_header(tt)


def test_liberty_units_and_conditions(liberty):
    assert liberty["name"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert liberty["time_unit"] == "1ns"
    assert (liberty["nom_voltage"], liberty["nom_temperature"]) == (1.8, 25.0)


def test_liberty_thresholds(liberty):
    for edge in ("rise", "fall"):
        assert liberty[f"input_threshold_pct_{edge}"] == 50
        assert liberty[f"output_threshold_pct_{edge}"] == 50
        assert liberty[f"slew_lower_threshold_pct_{edge}"] == 20
        assert liberty[f"slew_upper_threshold_pct_{edge}"] == 80


def test_liberty_of_another_vdd_fails(tt):
    # the tt Liberty asked for at a supply 2 nV off the corner's
    with pytest.raises(kit.KitError, match="not corner"):
        kit.liberty_header(kit.Corner("tt", "tt", 1.8 + 2e-9, 25.0, tt.liberty))


def test_model_header_names_the_tt_fets(tt):
    header = kit.model_header(tt)
    assert "continuous/models_fet.spice" in header
    assert "continuous/parameters_fet_tt.spice" in header
    assert ".param corner_factor=1" in header
    assert ".temp 25" in header and ".param vdd=1.8" in header


def test_model_header_paths_lie_under_pdk_root(tt):
    header = kit.model_header(tt)
    root = Path(os.environ["PDK_ROOT"])
    paths = re.findall(r'(?<![\w.])/[^\s"]+', header)
    assert paths, "the header includes no file"
    for path in paths:
        assert Path(path).is_relative_to(root), path
        assert Path(path).is_file(), path


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


@pytest.fixture(scope="module")
def text(tt):
    return kit.liberty_text(tt)


def test_liberty_units_conditions_and_driver(liberty):
    assert liberty["capacitive_load_unit"] == [1.0, "pf"]
    assert liberty["leakage_power_unit"] == "1nW" and liberty["current_unit"] == "1mA"
    assert liberty["operating_conditions"] == {"process": 1.0, "voltage": 1.8, "temperature": 25.0}
    assert liberty["voltage_map"]["VPWR"] == 1.8 and liberty["voltage_map"]["VGND"] == 0.0
    waveform = liberty["driver_waveform"]
    assert waveform["name"] == "ramp" and waveform["voltages"] == [0.0, 0.5, 1.0]

    # a straight ramp whose 20 to 80 % time is the slew: full swing in slew / 0.6
    for slew, times in zip(waveform["slews"], waveform["times"]):
        assert times[2] == pytest.approx(slew / 0.6, rel=1e-6)


def test_a_truncated_liberty_fails(tt, text):
    print("header cut before its first cell")
    with pytest.raises(kit.KitError, match="cut short"):
        kit.liberty_header(tt, text=text[:3000])


def test_a_garbled_liberty_fails(tt, text):
    garbled = text.replace('time_unit : "1ns";', 'time_unit : "1ns" {;', 1)
    assert garbled != text
    with pytest.raises(kit.KitError, match="does not parse"):
        kit.liberty_header(tt, text=garbled)


def test_a_liberty_without_a_threshold_fails(tt, text):
    lacking = text.replace("slew_upper_threshold_pct_rise :  80.00000000;", "", 1)
    assert lacking != text
    with pytest.raises(kit.KitError, match="no slew_upper_threshold_pct_rise"):
        kit.liberty_header(tt, text=lacking)


def test_a_threshold_that_is_no_number_fails(tt, text):
    garbled = text.replace("input_threshold_pct_rise : 50.000000000;", 'input_threshold_pct_rise : "half";', 1)
    with pytest.raises(kit.KitError, match="not a number"):
        kit.liberty_header(tt, text=garbled)


def test_a_library_without_its_name_fails(tt, text):
    unnamed = text.replace('library ("sky130_fd_sc_hd__tt_025C_1v80")', "library ()", 1)
    assert unnamed != text
    with pytest.raises(kit.KitError, match="has no name"):
        kit.liberty_header(tt, text=unnamed)


def test_kit_cell_tables_of_dlxtp_1(tt, text):
    tables = kit.cell_tables(kit.kit_cell(tt, "sky130_fd_sc_hd__dlxtp_1", text=text))
    kinds = {(t["pin"], t["related"], t["timing_type"], t["table"]) for t in tables}
    assert ("Q", "D", "combinational", "cell_rise") in kinds
    assert ("Q", "GATE", "rising_edge", "fall_transition") in kinds
    assert ("D", "GATE", "setup_falling", "rise_constraint") in kinds
    assert ("GATE", "GATE", "min_pulse_width", "rise_constraint") in kinds
    delay = next(t for t in tables if t["table"] == "cell_rise" and t["related"] == "D")
    assert len(delay["index_1"]) == len(delay["index_2"]) == 7 and len(delay["values"]) == 7
    assert delay["index_1"][0] == 0.01 and delay["index_2"][-1] == pytest.approx(0.160227)


def test_a_cell_cut_short_or_absent_fails(tt, text):
    start = text.index('cell ("sky130_fd_sc_hd__dlxtp_1")')
    with pytest.raises(kit.KitError, match="cut short"):
        kit.kit_cell(tt, "sky130_fd_sc_hd__dlxtp_1", text=text[:start + 5000])
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nocell"):
        kit.kit_cell(tt, "sky130_fd_sc_hd__nocell", text=text)
