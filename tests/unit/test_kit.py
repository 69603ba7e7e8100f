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
