"""The SDF read-back's slack comparison of sta/slacks.tcl, in OpenSTA"""

import subprocess
from pathlib import Path

import pytest

pytestmark = pytest.mark.synth

ROOT = Path(__file__).resolve().parents[2]

REPORT = """max_delay/setup group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
stage1_slave_latch/D (foldscan_dlatch)  5.000000  2.609512  2.390488 (MET)
Q (output)                              5.000000  0.107814  4.892186 (MET)

min_delay/hold group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
stage1_slave_latch/D (foldscan_dlatch)  2.398312  2.581294  {slack} (MET)
stage2_slave_latch/D (foldscan_dlatch)  2.398312  2.581294  0.182982 (MET)
"""


def same(first, second, tol, tmp_path):
    """same_slacks of two reports, as OpenSTA's Tcl gives it."""
    script = tmp_path / "same.tcl"
    braced = [text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}") for text in (first, second)]
    script.write_text(f"source {ROOT / 'sta' / 'slacks.tcl'}\n"
                      f"puts \"same=[same_slacks {{{braced[0]}}} {{{braced[1]}}} {tol}]\"\nexit 0\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return int(done.stdout.split("same=")[1].split()[0])


def report(slack="0.182982", swap=False):
    text = REPORT.replace("{slack}", slack)
    if swap:
        lines = text.splitlines()
        lines[-2], lines[-1] = lines[-1], lines[-2]
        text = "\n".join(lines) + "\n"
    return text


def test_a_slack_within_the_bound_passes_and_one_just_past_it_fails(tmp_path):
    assert same(report(), report("0.182984"), 3e-6, tmp_path) == 1
    assert same(report("0.182984"), report(), 3e-6, tmp_path) == 1
    assert same(report(), report("0.182986"), 3e-6, tmp_path) == 0
    assert same(report("0.182986"), report(), 3e-6, tmp_path) == 0


def test_endpoints_in_another_order_within_a_group_pass(tmp_path):
    assert same(report(), report(swap=True), 3e-6, tmp_path) == 1


def test_a_missing_endpoint_fails(tmp_path):
    shorter = "\n".join(line for line in report().splitlines() if not line.startswith("Q ")) + "\n"
    assert same(report(), shorter, 3e-6, tmp_path) == 0
    assert same(shorter, report(), 3e-6, tmp_path) == 0


def test_a_report_with_no_endpoint_line_fails(tmp_path):
    garbled = report().replace("(MET)", "(met?)")
    assert same(garbled, garbled, 3e-6, tmp_path) == 0


def test_a_report_with_one_unparsed_endpoint_line_fails(tmp_path):
    garbled = report().replace("4.892186 (MET)", "inf (MET)")
    assert same(garbled, garbled, 3e-6, tmp_path) == 0
    assert same(report(), garbled, 3e-6, tmp_path) == 0
