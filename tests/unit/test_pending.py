"""Pending list"""

import pytest

from foldscan import pending


@pytest.mark.parametrize("key", [
    "foldscan:spec:vm_spread_schmitt6", "foldscan:spec:tau_expac_schmittloop_10f", "foldscan:spec:tau_expdc",
    "foldscan:spec:tr_predict_dlatch", "foldscan:spec:load_predict_dlatch", "kitcells:reference", "kitcells:reference:dlxtp_1", "kitcells:arcs:x",
    "kitcells:spec:window_deep_dlxtp_1", "foldscan:spec:window_unseen_dlatch", "kitcells:spec:sta_paths_sync2kit",
    "foldscan:spec:setup_qload_dlatch", "foldscan:spec:hold_qload_dlatch", "foldscan:spec:pulse_qload_dlatch",
    "foldscan:spec:dpin_delay_dlatchdyn", "foldscan:spec:dpin_path_dlatch",
    "points:tau_expac_2f:foldscan_schmitt6/0.7015", "points:vm_inversion:foldscan_schmittadj/1.044"])
def test_accuracy_gates_are_found(key):
    assert pending.accuracy_rows(pending.rows(f"{key}  measured 6 % over the bound\n"))


@pytest.mark.parametrize("key", [
    "foldscan:spec:cint_known_schmittloop", "plan:spec:vm_spread", "review:3:vm_spread_per_method",
    "foldscan:spec:map_repel_schmitt6", "foldscan:spec:vm_sprea", "foldscan:liberty:foldscan_dlatch/tt/present",
    "window:foldscan_dlatch:tt", "plan:sta:sync2",
    "points:map_repel:foldscan_schmitt6/0.7"])
def test_other_rows_are_not_gates(key):
    assert not pending.accuracy_rows(pending.rows(f"{key}  not built yet here\n"))


def test_comments_and_blank_lines_are_not_rows():
    assert pending.rows("# a comment\n\n   \nplan:a:b  three words here\n") == [pending.Row("plan:a:b", "three words here")]


@pytest.mark.parametrize("line", ["plan:a:b  two words", "nocolon three words here", "plan:a:b"])
def test_a_garbled_row_fails(line):
    with pytest.raises(ValueError, match="line 1"):
        pending.rows(line + "\n")


def test_the_committed_list_reads_and_holds_no_gate():
    assert not pending.accuracy_rows(pending.rows(pending.PATH.read_text()))
