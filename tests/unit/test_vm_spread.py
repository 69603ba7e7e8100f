"""V_M spread"""

import math

import pytest

from foldscan import compare

# vm_spread at a Vin is the largest V_M less the smallest over the methods, in mV, and its worst
# is the largest over the tested Vin.
CELL = "foldscan_nokitcell"
MV = 1e-3


def summary(vm_map, inversion=None, newton=None):
    """{vin: V_M} of each method; a method given as None is not in the summary."""
    out = {"cell": CELL, "vm_map": {vin: {"vm": vm} for vin, vm in vm_map.items()}}
    for name, values in (("inversion", inversion), ("newton", newton)):
        if values is not None:
            out[name] = {"by_vin": {vin: ({"vm": vm} if vm is not None else {"settled": False, "why": "no run"})
                                    for vin, vm in values.items()}}
    return out


def spec_file(tmp_path, limit):
    path = tmp_path / "foldscan.toml"
    path.write_text(f'[[spec]]\nname = "vm_spread_{compare.short(CELL)}"\nfigure = "x"\nmax = {limit}\n')
    return path


def test_worst_pairwise_difference_by_hand():
    # 0.8: 0.9030 - 0.8990 = 4 mV; 0.9: 0.8520 - 0.8500 = 2 mV
    found = compare.vm_spread(summary({"0.8": 0.9000, "0.9": 0.8500}, {"0.8": 0.9030, "0.9": 0.8510},
                                      {"0.8": 0.8990, "0.9": 0.8520}))
    assert found["by_vin"] == pytest.approx({"0.8": 4.0, "0.9": 2.0}, abs=1e-9)
    assert found["worst"] == pytest.approx(4.0, abs=1e-9)
    assert found["methods"] == ["inversion", "map", "newton"]


@pytest.mark.parametrize("offsets", [(4, -2), (-2, 4), (-4, 2), (2, -4)])
def test_the_worst_vin_in_either_order(offsets):
    inversion = {"0.8": 0.9 + offsets[0] * MV, "0.9": 0.9 + offsets[1] * MV}
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, inversion))
    assert found["worst"] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("newton", [(0.9, 0.9035), (0.9035, 0.9)])
def test_the_worst_method_in_either_order(newton):
    # 3.5 mV between map and Newton at one Vin, 1 mV between map and inversion at both
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, {"0.8": 0.901, "0.9": 0.901},
                                      {"0.8": newton[0], "0.9": newton[1]}))
    assert found["worst"] == pytest.approx(3.5, abs=1e-9)


@pytest.mark.parametrize("inversion", [{"0.8": 0.9001}, {"0.8": 0.9001, "0.9": None}])
def test_a_missing_inversion_value_is_unbounded_at_its_vin(inversion):
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, inversion))
    assert found["by_vin"]["0.8"] == pytest.approx(0.1, abs=1e-9)
    assert found["by_vin"]["0.9"] == math.inf and found["worst"] == math.inf


def test_a_missing_newton_value_is_unbounded():
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, {"0.8": 0.9, "0.9": 0.9}, {"0.8": None, "0.9": 0.9}))
    assert found["by_vin"]["0.8"] == math.inf and found["worst"] == math.inf


def test_with_only_the_map_the_worst_is_unbounded():
    assert compare.vm_spread(summary({"0.8": 0.9}))["worst"] == math.inf


def test_misses_name_each_vin_past_the_limit(tmp_path):
    s = summary({"0.8": 0.9, "0.9": 0.9, "1.0": 0.9}, {"0.8": 0.906, "0.9": 0.901, "1.0": None})
    assert compare.misses(s, {}, spec_file(tmp_path, 5)) == [
        "vm_spread_nokitcell at Vin 0.8: 6 mV, limit 5 mV", "vm_spread_nokitcell at Vin 1.0: a V_M is missing"]
