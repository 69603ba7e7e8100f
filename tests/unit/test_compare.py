"""foldscan.compare on a small synthetic study summary: the tau gates, named points, needed and stale rows.

expAC is 1.00 ns and expDC 1.01 ns at every tested Vin (0.8, 0.9, 1.0, 1.1), so each published curve is
flat; the direct runs give 1.00, 0.96 and 1.02 ns at the unseen 0.85, 0.95 and 1.05. Errors, in %:
    expAC: 0,   100 (1 / 0.96 - 1) = 4.1667,    100 (1 / 1.02 - 1) = -1.9608
    expDC: 1.0, 100 (1.01 / 0.96 - 1) = 5.2083, 100 (1.01 / 1.02 - 1) = -0.9804
"""

import math

import pytest

from foldscan import compare, pending

NS = 1e-9
CELL = "foldscan_nokitcell"
MARGIN = 0.5
TESTED = ("0.8", "0.9", "1.0", "1.1")


def summary(cell=CELL, direct=None, expac=None):
    """Both loads carry the same figures; `direct` and `expac` replace entries of the 2 fF load."""
    flat = lambda tau: {vin: {"tau": tau * NS} for vin in TESTED}
    unseen = {"0.85": {"tau": 1.00 * NS}, "0.95": {"tau": 0.96 * NS}, "1.05": {"tau": 1.02 * NS}}
    out = {"cell": cell, "expac": {}, "expdc": {}, "direct": {}}
    for load in ("2f", "10f"):
        out["expac"][load], out["expdc"][load], out["direct"][load] = flat(1.00), flat(1.01), dict(unseen)
    out["direct"]["2f"] |= direct or {}
    out["expac"]["2f"] |= expac or {}
    return out


def rows(*lines):
    return pending.rows("".join(line + "\n" for line in lines))


def named(method, vin, reason, load="2f", cell=CELL):
    return f"{compare.point_key(method, load, cell, vin)}  {reason}"


def test_gates_by_hand():
    found = compare.gates(summary(), [], MARGIN)
    assert set(found) == {"tau_expac_2f", "tau_expac_10f", "tau_expdc_2f", "tau_expdc_10f"}
    assert found["tau_expac_2f"]["errors"] == pytest.approx({"0.85": 0.0, "0.95": 4.1667, "1.05": -1.9608}, abs=1e-4)
    assert found["tau_expdc_2f"]["errors"] == pytest.approx({"0.85": 1.0, "0.95": 5.2083, "1.05": -0.9804}, abs=1e-4)
    assert found["tau_expac_2f"]["worst"] == pytest.approx(4.1667, abs=1e-4)
    assert found["tau_expdc_10f"]["worst"] == pytest.approx(5.2083, abs=1e-4)


@pytest.mark.parametrize("taus, worst", [
    ((0.96, 1.02), 4.1667), ((1.02, 0.96), 4.1667),  # the positive error the greater
    ((1.04, 0.97), 3.8462), ((0.97, 1.04), 3.8462),  # the negative error the greater: 100 (1 / 1.04 - 1)
])
def test_gate_takes_the_greatest_error_in_either_order(taus, worst):
    direct = {"0.95": {"tau": taus[0] * NS}, "1.05": {"tau": taus[1] * NS}}
    assert compare.gates(summary(direct=direct), [], MARGIN)["tau_expac_2f"]["worst"] == pytest.approx(worst, abs=1e-4)


def test_a_direct_point_in_error_counts_as_unbounded():
    found = compare.gates(summary(direct={"0.95": {"error": "up: 0 samples of the trace lie in the band"}}), [], MARGIN)
    assert found["tau_expac_2f"]["errors"]["0.95"] is None
    assert found["tau_expac_2f"]["worst"] == math.inf
    assert found["tau_expac_10f"]["worst"] == pytest.approx(4.1667, abs=1e-4)


def test_a_direct_point_beyond_the_tested_vin_counts_as_unbounded():
    found = compare.gates(summary(direct={"1.15": {"tau": 1.0 * NS}}), [], MARGIN)
    assert found["tau_expac_2f"]["worst"] == math.inf


@pytest.mark.parametrize("recorded, worst", [
    ("3.67", 1.9608),  # 3.67 + 0.5 = 4.17 >= 4.1667: excused, the next error is the worst
    ("3.66", 4.1667),  # 3.66 + 0.5 = 4.16 < 4.1667: grown past its record, judged
    ("-4.0", 1.9608),  # the figure's sign does not matter
])
def test_a_named_unseen_point_is_excused_while_within_its_record(recorded, worst):
    found = compare.gates(summary(), rows(named("expac", "0.95", f"measured {recorded} % against direct tau")), MARGIN)
    assert found["tau_expac_2f"]["worst"] == pytest.approx(worst, abs=1e-4)


def test_a_named_point_excuses_only_its_own_method_and_load():
    found = compare.gates(summary(), rows(named("expac", "0.95", "measured 4.17 % against direct tau")), MARGIN)
    assert found["tau_expac_2f"]["worst"] == pytest.approx(1.9608, abs=1e-4)
    assert found["tau_expdc_2f"]["worst"] == pytest.approx(5.2083, abs=1e-4)
    assert found["tau_expac_10f"]["worst"] == pytest.approx(4.1667, abs=1e-4)


def test_a_point_named_for_another_cell_excuses_nothing():
    found = compare.gates(summary(), rows(named("expac", "0.95", "measured 4.17 % against direct tau",
                                                cell="foldscan_schmitt6")), MARGIN)
    assert found["tau_expac_2f"]["worst"] == pytest.approx(4.1667, abs=1e-4)


@pytest.mark.parametrize("reason, error, answer", [
    ("measured 3 % against direct tau", 3.5, True),  # at the record plus the margin
    ("measured 3 % against direct tau", 3.5000001, False),  # just past it
    ("measured -3 % against direct tau", -3.5, True),
    ("the point failed: no value to compare", None, True),  # recorded as failing, still failing
    ("the point failed: no value to compare", 0.1, False),  # recorded as failing, now has a value
    ("measured 3 % against direct tau", None, False),  # recorded with a figure, now failing outright
])
def test_excused(reason, error, answer):
    assert compare.excused(reason, error, MARGIN) is answer


EXPAC_1_FAILS = {"1.0": {"error": "the tau band does not fit"}}


def test_a_tested_point_that_fails_unnamed_leaves_the_gate_unbounded():
    gate = compare.gates(summary(expac=EXPAC_1_FAILS), [], MARGIN)["tau_expac_2f"]
    assert gate["failed_tested"] == ["1.0"] and gate["worst"] == math.inf


def test_a_named_tested_point_that_fails_leaves_the_curve():
    listed = rows(named("expac", "1.0", "the tested point failed: the tau band does not fit"))
    gate = compare.gates(summary(expac=EXPAC_1_FAILS), listed, MARGIN)["tau_expac_2f"]
    assert gate["left_out"] == ["1.0"] and gate["failed_tested"] == []
    assert gate["worst"] == pytest.approx(4.1667, abs=1e-4)
    assert compare.stale_rows(summary(expac=EXPAC_1_FAILS), listed, MARGIN) == []


def test_a_named_tested_point_that_now_has_a_value_is_stale():
    listed = rows(named("expac", "0.9", "the tested point failed: the tau band does not fit"))
    assert compare.gates(summary(), listed, MARGIN)["tau_expac_2f"]["left_out"] == []
    assert compare.stale_rows(summary(), listed, MARGIN) == [("expac", "2f", "0.9")]


def spec_file(tmp_path, limit):
    path = tmp_path / "foldscan.toml"
    path.write_text(f'[[spec]]\nname = "tau_expdc_2f_{compare.short(CELL)}"\nfigure = "x"\nmax = {limit}\n')
    return path


@pytest.mark.parametrize("limit, listed", [(5.2, True), (5.21, False)])  # expDC's 5.2083 at 0.95
def test_needed_rows_past_the_limit(tmp_path, limit, listed):
    found = compare.gates(summary(), [], MARGIN)
    needed = compare.needed_rows(summary(), found, spec_file(tmp_path, limit))
    row = "points:tau_expdc_2f:foldscan_nokitcell/0.95  measured 5.21 % against direct tau"
    # the only spec row is expDC at 2 fF: expAC's 4.17 % and the 10 fF load are not looked at
    assert needed == ([row] if listed else [])


def test_needed_rows_for_failed_points(tmp_path):
    s = summary(direct={"0.85": {"error": "up: 0 samples"}})
    s["expdc"]["2f"]["0.9"] = {"error": "down: 1 map points in the band; the slope needs 2"}
    needed = compare.needed_rows(s, compare.gates(s, [], MARGIN), spec_file(tmp_path, 5))
    assert needed == [
        "points:tau_expdc_2f:foldscan_nokitcell/0.9  the tested point failed: down: 1 map points in the band; "
        "the slope needs 2",
        "points:tau_expdc_2f:foldscan_nokitcell/0.85  the point failed: no value to compare",
        "points:tau_expdc_2f:foldscan_nokitcell/0.95  measured 5.21 % against direct tau"]


def test_needed_rows_once_listed_excuse_their_points(tmp_path):
    s = summary(direct={"0.85": {"error": "up: 0 samples"}})
    needed = compare.needed_rows(s, compare.gates(s, [], MARGIN), spec_file(tmp_path, 5))
    assert compare.gates(s, rows(*needed), MARGIN)["tau_expdc_2f"]["worst"] == pytest.approx(0.9804, abs=1e-4)


def test_spec_limit_of_a_missing_row_is_none(tmp_path):
    assert compare.spec_limit("tau_expac_2f_nokitcell", spec_file(tmp_path, 5)) is None


def test_spec_limit_of_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare.spec_limit("tau_expdc_2f_nokitcell", tmp_path / "none.toml")


# stale_rows judges unseen points against the committed signoff/foldscan.toml (it takes no spec
# argument), so these use foldscan_schmitt6, whose tau rows there hold max = 5 %.
SIX = "foldscan_schmitt6"


def test_the_committed_limits_these_use():
    assert compare.spec_limit("tau_expac_2f_schmitt6") == 5 and compare.spec_limit("tau_expdc_2f_schmitt6") == 5


@pytest.mark.parametrize("line, stale", [
    (named("expdc", "0.95", "measured 5.1 % against direct tau", cell=SIX), False),  # 5.2083 misses, as recorded
    (named("expac", "0.95", "measured 6 % against direct tau", cell=SIX), True),  # 4.1667: nothing misses
    (named("expac", "0.85", "the point failed: no value to compare", cell=SIX), True),  # it has a value now
    (named("expac", "0.950", "measured 6 % against direct tau", cell=SIX), True),  # no such point in the run
])
def test_stale_unseen_rows(line, stale):
    found = compare.stale_rows(summary(cell=SIX), rows(line), MARGIN)
    assert bool(found) is stale


def test_a_failed_direct_point_recorded_as_failing_is_not_stale():
    s = summary(cell=SIX, direct={"0.85": {"error": "up: 0 samples"}})
    assert compare.stale_rows(s, rows(named("expac", "0.85", "the point failed: no value to compare", cell=SIX)),
                              MARGIN) == []


def test_a_row_of_a_method_the_cell_does_not_run_is_stale():
    s = summary(cell=SIX)
    del s["expac"]
    line = named("expac", "0.95", "measured 6 % against direct tau", cell=SIX)
    assert compare.stale_rows(s, rows(line), MARGIN) == [("expac", "2f", "0.95")]


@pytest.mark.parametrize("direct, reason", [
    ({}, "measured 4.6 % against direct tau"),
    ({"0.95": {"error": "up: 0 samples"}}, "measured 5.1 % against direct tau"),
])
def test_a_row_whose_point_misses_worse_than_recorded_is_not_stale(direct, reason):
    s = summary(cell=SIX, direct=direct)
    line = named("expdc", "0.95", reason, cell=SIX)
    assert compare.gates(s, rows(line), MARGIN)["tau_expdc_2f"]["worst"] > 5  # the gate judges it
    assert compare.stale_rows(s, rows(line), MARGIN) == []
