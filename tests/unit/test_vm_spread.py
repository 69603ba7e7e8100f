"""foldscan.compare's V_M rows on small synthetic summaries: vm_spread, named points, stale_vm.

vm_spread at a Vin is the largest V_M less the smallest over the methods kept there, in mV; its
worst is the largest over the tested Vin.
"""

import math

import pytest

from foldscan import compare, pending

CELL = "foldscan_nokitcell"
MARGIN = 0.5  # mV
MV = 1e-3


def summary(vm_map, inversion=None, newton=None):
    """{vin: V_M} of each method; a method given as None is not in the summary."""
    out = {"cell": CELL, "vm_map": {vin: {"vm": vm} for vin, vm in vm_map.items()}}
    for name, values in (("inversion", inversion), ("newton", newton)):
        if values is not None:
            out[name] = {"by_vin": {vin: ({"vm": vm} if vm is not None else {"settled": False, "why": "no run"})
                                    for vin, vm in values.items()}}
    return out


def named(vin, reason, method="inversion", cell=CELL):
    return pending.rows(f"points:vm_{method}:{cell}/{vin}  {reason}\n")


def test_worst_pairwise_difference_by_hand():
    # 0.8: 0.9030 - 0.8990 = 4 mV; 0.9: 0.8520 - 0.8500 = 2 mV
    found = compare.vm_spread(summary({"0.8": 0.9000, "0.9": 0.8500}, {"0.8": 0.9030, "0.9": 0.8510},
                                      {"0.8": 0.8990, "0.9": 0.8520}), [], MARGIN)
    assert found["by_vin"] == pytest.approx({"0.8": 4.0, "0.9": 2.0}, abs=1e-9)
    assert found["worst"] == pytest.approx(4.0, abs=1e-9)
    assert found["methods"] == ["inversion", "map", "newton"]


@pytest.mark.parametrize("offsets", [(4, -2), (-2, 4), (-4, 2), (2, -4)])
def test_the_worst_vin_in_either_order(offsets):
    inversion = {"0.8": 0.9 + offsets[0] * MV, "0.9": 0.9 + offsets[1] * MV}
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, inversion), [], MARGIN)
    assert found["worst"] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("inversion", [{"0.8": 0.9001}, {"0.8": 0.9001, "0.9": None}])
def test_a_missing_inversion_value_is_unbounded_at_its_vin(inversion):
    found = compare.vm_spread(summary({"0.8": 0.9, "0.9": 0.9}, inversion), [], MARGIN)
    assert found["by_vin"]["0.8"] == pytest.approx(0.1, abs=1e-9)
    assert found["by_vin"]["0.9"] == math.inf and found["worst"] == math.inf


def test_with_only_the_map_the_worst_is_unbounded():
    assert compare.vm_spread(summary({"0.8": 0.9}), [], MARGIN)["worst"] == math.inf


# A row names the inversion at 0.8 with 8 mV: excused while its error stays within 8 + 0.5 mV. The map
# and Newton are 1 mV apart at 0.8 and 2 mV at 0.9, where the inversion sits 1 mV below the map.
MAP, NEWTON = {"0.8": 0.9000, "0.9": 0.8500}, {"0.8": 0.9010, "0.9": 0.8520}
RECORDED = "measured 8 mV from the map and Newton"


def off_at_08(error):
    return summary(MAP, {"0.8": 0.9 + error * MV, "0.9": 0.8490}, NEWTON)


@pytest.mark.parametrize("error, at_08, excused", [(8.4, 1.0, True), (8.6, 8.6, False)])
def test_a_named_point_is_left_out_while_within_its_record(error, at_08, excused):
    # the inversion's error at 0.8 is its distance to the farther other method, the map
    found = compare.vm_spread(off_at_08(error), named("0.8", RECORDED), MARGIN)
    assert found["by_vin"] == pytest.approx({"0.8": at_08, "0.9": 3.0}, abs=1e-9)
    assert found["worst"] == pytest.approx(max(at_08, 3.0), abs=1e-9)
    assert found["excused"] == ([("inversion", "0.8")] if excused else [])


def test_a_named_point_excuses_nothing_at_another_vin():
    found = compare.vm_spread(off_at_08(8.4), named("0.9", RECORDED), MARGIN)
    assert found["by_vin"]["0.8"] == pytest.approx(8.4, abs=1e-9) and found["worst"] == pytest.approx(8.4, abs=1e-9)


def test_a_point_named_for_another_method_or_cell_excuses_nothing():
    for rows in (named("0.8", RECORDED, method="newton"), named("0.8", RECORDED, cell="foldscan_schmitt6")):
        assert compare.vm_spread(off_at_08(8.4), rows, MARGIN)["by_vin"]["0.8"] == pytest.approx(8.4, abs=1e-9)


def test_a_point_named_as_failing_is_left_out_while_it_has_no_value():
    s = summary(MAP, {"0.8": None, "0.9": 0.8490}, NEWTON)
    found = compare.vm_spread(s, named("0.8", "the run has no expAC tau to size it"), MARGIN)
    assert found["by_vin"]["0.8"] == pytest.approx(1.0, abs=1e-9) and found["worst"] == pytest.approx(3.0, abs=1e-9)


# stale_vm: a row is stale once the method's error is within the row's limit (5 mV here).
@pytest.mark.parametrize("inversion, stale", [(0.9049, True), (0.9051, False), (0.8951, True), (0.8949, False),
                                              (None, False)])
def test_stale_vm(inversion, stale):
    s = summary({"0.8": 0.9}, {"0.8": inversion})
    assert compare.stale_vm(s, named("0.8", RECORDED), 5.0) == ([("inversion", "0.8")] if stale else [])
