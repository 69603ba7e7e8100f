"""The synchroniser mapped by Yosys and timed by OpenSTA"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = pytest.mark.synth

ROOT = Path(__file__).resolve().parents[2]
# the committed sample holds foldscan_dlatch alone, so the test needs no make study
SAMPLE = ROOT / "liberty" / "foldscan_dlatch_tt_025C_1v80.lib"
LIB = "build/lib/tt/foldscan_dlatch_tt_025C_1v80.lib"


def copy_flow(folder):
    """The Makefile, synth/ and sta/ in a folder of their own, with the sample under build/lib."""
    folder.mkdir(exist_ok=True)
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "synth", folder / "synth")
    shutil.copytree(ROOT / "sta", folder / "sta")
    (folder / "build" / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE, folder / LIB)
    return folder


def make(folder, *targets):
    print(f"make {' '.join(targets)} in {folder}")
    done = subprocess.run(["make", *targets], cwd=folder, capture_output=True, text=True, timeout=120)
    print(done.stdout[-2000:])
    return done


def cells(netlist):
    return re.findall(r"^\s*(\S+)\s+\S+\s*\(\s*$", netlist, re.MULTILINE)


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    folder = copy_flow(tmp_path_factory.mktemp("sync2"))
    for target in ("synth", "sta"):
        done = make(folder, target, f"LIB={LIB}")
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_four_latches_and_no_other_cell(flow):
    netlist = (flow / "build" / "synth" / "sync2.v").read_text()
    assert sorted(cells(netlist)) == ["foldscan_dlatch"] * 4
    assert "4   foldscan_dlatch" in (flow / "build" / "synth" / "sync2.stat").read_text()


@pytest.mark.parametrize("period", ["5ns", "1ns"])
def test_report_holds_a_path_from_gate_to_q(flow, period):
    report = (flow / "build" / "sta" / f"sync2_{period}.rpt").read_text()
    assert (flow / "build" / "sta" / f"sync2_{period}.sdf").stat().st_size > 0
    for delay in ("max", "min"):
        assert f"Path Type: {delay}" in report
    # a latch's GATE pin followed, on the next line, by its Q pin
    assert re.search(r"(\w+)/GATE \(foldscan_dlatch\)\n.*\1/Q \(foldscan_dlatch\)", report), report
    endpoints = set(re.findall(r"^Endpoint: (\w+)", report, re.MULTILINE))
    assert endpoints == {"stage1_master_latch", "stage1_slave_latch", "stage2_master_latch", "stage2_slave_latch", "Q"}


def test_synth_fails_without_the_latch(tmp_path):
    folder = copy_flow(tmp_path / "flow")
    text = SAMPLE.read_text()
    start = text.index('    cell ("foldscan_dlatch")')
    end = text.rindex("}")
    (tmp_path / "nolatch.lib").write_text(text[:start] + text[end:])
    done = make(folder, "synth", f"LIB={tmp_path / 'nolatch.lib'}")
    assert done.returncode != 0
    assert "$_DLATCH_P_" in done.stdout + done.stderr
    assert not (folder / "build" / "synth" / "sync2.v").exists()


def test_check_fails_on_another_cell(flow, tmp_path):
    for name in ("sync2.log", "sync2.stat", "sync2.v"):
        shutil.copy(flow / "build" / "synth" / name, tmp_path)
    netlist = (tmp_path / "sync2.v").read_text()
    extra = "  foldscan_schmitt6 clock_inverter (\n    .A(CLK),\n    .Y(spare)\n  );\nendmodule"
    (tmp_path / "sync2.v").write_text(netlist.replace("endmodule", extra))
    print("synth/check.py on a netlist with a Schmitt trigger added")
    done = subprocess.run([sys.executable, str(ROOT / "synth" / "check.py"), str(tmp_path)], capture_output=True,
                          text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 1
    assert "1 foldscan_schmitt6" in done.stdout
