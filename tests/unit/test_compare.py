"""Tau gates and misses"""

import math

import pytest

from foldscan import compare

# expAC is 1.00 ns and expDC 1.01 ns at every tested Vin (0.8, 0.9, 1.0, 1.1), so each published
# curve is flat. The direct runs give 1.00, 0.96 and 1.02 ns at the unseen 0.85, 0.95 and 1.05.
# Errors in %:
#     expAC: 0,   100 (1 / 0.96 - 1) = 4.1667,    100 (1 / 1.02 - 1) = -1.9608
#     expDC: 1.0, 100 (1.01 / 0.96 - 1) = 5.2083, 100 (1.01 / 1.02 - 1) = -0.9804
NS = 1e-9
CELL = "foldscan_nokitcell"
TESTED = ("0.8", "0.9", "1.0", "1.1")
EXPAC_1_FAILS = {"1.0": {"error": "the tau band does not fit"}}


def summary(direct=None, expac=None):
    """Both loads carry the same figures; `direct` and `expac` replace entries of the 2 fF load."""
    flat = lambda tau: {vin: {"tau": tau * NS} for vin in TESTED}
    unseen = {"0.85": {"tau": 1.00 * NS}, "0.95": {"tau": 0.96 * NS}, "1.05": {"tau": 1.02 * NS}}
    out = {"cell": CELL, "expac": {}, "expdc": {}, "direct": {}}
    for load in ("2f", "10f"):
        out["expac"][load], out["expdc"][load], out["direct"][load] = flat(1.00), flat(1.01), dict(unseen)
    out["direct"]["2f"] |= direct or {}
    out["expac"]["2f"] |= expac or {}
    return out


def spec_file(tmp_path, limit, row=f"tau_expdc_2f_{compare.short(CELL)}"):
    path = tmp_path / "foldscan.toml"
    path.write_text(f'[[spec]]\nname = "{row}"\nfigure = "x"\nmax = {limit}\n')
    return path


def test_gates_by_hand():
    found = compare.gates(summary())
    assert set(found) == {"tau_expac_2f", "tau_expac_10f", "tau_expdc_2f", "tau_expdc_10f"}
    assert found["tau_expac_2f"]["errors"] == pytest.approx({"0.85": 0.0, "0.95": 4.1667, "1.05": -1.9608}, abs=1e-4)
    assert found["tau_expdc_2f"]["errors"] == pytest.approx({"0.85": 1.0, "0.95": 5.2083, "1.05": -0.9804}, abs=1e-4)
    assert found["tau_expac_2f"]["worst"] == pytest.approx(4.1667, abs=1e-4)
    assert found["tau_expdc_10f"]["worst"] == pytest.approx(5.2083, abs=1e-4)
    assert found["tau_expac_2f"]["failed_tested"] == []


@pytest.mark.parametrize("taus, worst", [
    ((0.96, 1.02), 4.1667), ((1.02, 0.96), 4.1667),  # positive error the greater
    ((1.04, 0.97), 3.8462), ((0.97, 1.04), 3.8462),  # negative error the greater: 100 (1 / 1.04 - 1)
])
def test_gate_takes_the_greatest_error_in_either_order(taus, worst):
    direct = {"0.95": {"tau": taus[0] * NS}, "1.05": {"tau": taus[1] * NS}}
    assert compare.gates(summary(direct=direct))["tau_expac_2f"]["worst"] == pytest.approx(worst, abs=1e-4)


def test_a_failed_tested_point_leaves_the_gate_unbounded():
    found = compare.gates(summary(expac=EXPAC_1_FAILS))
    gate = found["tau_expac_2f"]
    assert gate["failed_tested"] == ["1.0"] and gate["worst"] == math.inf

    # the curve still runs through the other tested points, and the other gates are untouched
    assert gate["errors"]["0.95"] == pytest.approx(4.1667, abs=1e-4)
    assert found["tau_expac_10f"]["worst"] == pytest.approx(4.1667, abs=1e-4)


def test_an_unseen_point_in_error_leaves_the_gate_unbounded():
    found = compare.gates(summary(direct={"0.95": {"error": "up: 0 samples of the trace lie in the band"}}))
    assert found["tau_expac_2f"]["errors"]["0.95"] is None
    assert found["tau_expac_2f"]["worst"] == math.inf
    assert found["tau_expac_10f"]["worst"] == pytest.approx(4.1667, abs=1e-4)


def test_an_unseen_point_beyond_the_tested_vin_leaves_the_gate_unbounded():
    found = compare.gates(summary(direct={"1.15": {"tau": 1.0 * NS}}))
    assert found["tau_expac_2f"]["errors"]["1.15"] is None
    assert found["tau_expac_2f"]["worst"] == math.inf


def test_too_few_tested_points_leave_every_unseen_point_without_a_value():
    s = summary(expac={vin: {"error": "the tau band does not fit"} for vin in TESTED[1:]})
    gate = compare.gates(s)["tau_expac_2f"]
    assert set(gate["errors"].values()) == {None} and gate["worst"] == math.inf


def test_no_unseen_point_is_unbounded():
    s = summary()
    s["direct"]["2f"] = {}
    assert compare.gates(s)["tau_expac_2f"]["worst"] == math.inf


def test_no_direct_runs_no_gates():
    s = summary()
    del s["direct"]
    assert compare.gates(s) == {}


@pytest.mark.parametrize("limit, listed", [(5.2, True), (5.21, False)])  # expDC's 5.2083 at 0.95
def test_misses_past_the_limit(tmp_path, limit, listed):
    found = compare.misses(summary(), compare.gates(summary()), spec_file(tmp_path, limit))
    line = f"tau_expdc_2f_nokitcell at unseen Vin 0.95: 5.21 % against direct tau, limit {limit:g} %"
    # the only spec row is expDC at 2 fF: expAC's 4.17 % and the 10 fF load are not looked at
    assert found == ([line] if listed else [])


def test_misses_of_failed_points(tmp_path):
    s = summary(direct={"0.85": {"error": "up: 0 samples"}})
    s["expdc"]["2f"]["0.9"] = {"error": "down: 1 map points in the band; the slope needs 2"}
    found = compare.misses(s, compare.gates(s), spec_file(tmp_path, 5))
    assert found == [
        "tau_expdc_2f_nokitcell at tested Vin 0.9: failed: down: 1 map points in the band; the slope needs 2",
        "tau_expdc_2f_nokitcell at unseen Vin 0.85: no value to compare",
        "tau_expdc_2f_nokitcell at unseen Vin 0.95: 5.21 % against direct tau, limit 5 %"]


def test_misses_are_never_pending_rows(tmp_path):
    s = summary(direct={"0.85": {"error": "up: 0 samples"}})
    found = compare.misses(s, compare.gates(s), spec_file(tmp_path, 5))
    assert found and not any(line.startswith(("points:", "foldscan:")) for line in found)


def test_spec_limit_of_a_missing_row_is_none(tmp_path):
    assert compare.spec_limit("tau_expac_2f_nokitcell", spec_file(tmp_path, 5)) is None


def test_spec_limit_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare.spec_limit("tau_expdc_2f_nokitcell", tmp_path / "none.toml")


def test_the_committed_limits():
    assert compare.spec_limit("tau_expac_2f_schmitt6") == 5 and compare.spec_limit("tau_expdc_2f_schmitt6") == 5
    assert compare.spec_limit("pending_stale_schmitt6") is None
