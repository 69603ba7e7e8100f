"""sync2's timed paths from OpenSTA, and a doubled GATE to Q caught"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from foldscan import paths

pytestmark = pytest.mark.synth

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "paths"
SAMPLE = ROOT / "liberty" / "foldscan_dlatch_tt_025C_1v80.lib"
LIB = Path("build/lib/tt/foldscan_dlatch_tt_025C_1v80.lib")


@pytest.fixture
def project(tmp_path):
    """sta/, the mapped netlist and the committed sample, laid out as the project's root."""
    shutil.copytree(ROOT / "sta", tmp_path / "sta")
    (tmp_path / LIB.parent).mkdir(parents=True)
    shutil.copy(SAMPLE, tmp_path / LIB)
    (tmp_path / "build" / "synth").mkdir(parents=True)
    shutil.copy(CASES / "sync2_mapped.v", tmp_path / "build" / "synth" / "sync2.v")
    return tmp_path


def spice():
    """The ngspice delays of make paths at 1 GHz on commit 2311640, recorded: {(latch, edge): s}."""
    found = json.loads((CASES / "spice_delays.json").read_text())
    return {tuple(key.split()): value for key, value in found.items()}


def test_the_sample_times_every_latch_each_way(project):
    print("timing sync2 on the committed sample at 1 ns")
    timed, from_ports = paths.timed_paths(1e-9, project / "run", root=project)
    assert len(timed) == 8 and len(from_ports) == 2
    rows = paths.compare(timed, spice())
    by_start = {(row["start"], row["edge"]): row["sta"] for row in rows}
    # the sample's GATE to Q at 50 ps into the next D pin, and into Q's 1.5 fF
    assert by_start[("stage1_master_latch", "rise")] == pytest.approx(109.6e-12, abs=0.05e-12)
    assert by_start[("stage2_slave_latch", "fall")] == pytest.approx(80.5e-12, abs=0.05e-12)


def test_a_doubled_gate_to_q_is_caught(project):
    clean = paths.worst(paths.compare(paths.timed_paths(1e-9, project / "clean", root=project)[0], spice()))
    print(f"clean: sta_paths {clean:.2f} %")
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "double_gate_q.py"), str(project / LIB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    faulted = paths.compare(paths.timed_paths(1e-9, project / "faulted", root=project)[0], spice())
    print(f"faulted: sta_paths {paths.worst(faulted):.2f} %")
    # every path doubles, so each lies near 100 % over, far past the 10 % bound and the clean figure
    assert min(row["pct"] for row in faulted) > 60
    assert paths.worst(faulted) > clean + 50
