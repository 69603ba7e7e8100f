"""Timed paths of sync2, OpenSTA against ngspice, without either tool"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from foldscan import cells, paths
from foldscan.measure import MeasureError

CASES = Path(__file__).resolve().parents[1] / "cases" / "paths"
PS, NS, VDD = 1e-12, 1e-9, 1.8
LATCH = cells.cell("foldscan_dlatch")


def recorded():
    return (CASES / "sync2_1ns.txt").read_text()


def test_the_mapped_netlist_is_read():
    ports, instances = paths.read_netlist((CASES / "sync2_mapped.v").read_text())
    assert ports == {"D": "input", "CLK": "input", "CLK_N": "input", "Q": "output"}
    assert [i.name for i in instances] == ["stage1_master_latch", "stage1_slave_latch", "stage2_master_latch",
                                           "stage2_slave_latch"]
    assert instances[1].pins == {"D": "stage1_master", "GATE": "CLK", "Q": "stage1_slave"}


@pytest.mark.parametrize("old, new, match", [
    ("  wire stage1_slave;", "  assign stage1_slave = D;", "not understood"),
    ("    .GATE(CLK_N),\n    .Q(stage1_master)", "    .GATE(~CLK_N),\n    .Q(stage1_master)", "not a pin connection"),
    ("endmodule", "", "no module sync2"),
])
def test_a_netlist_line_it_does_not_know_fails(old, new, match):
    text = (CASES / "sync2_mapped.v").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=match):
        paths.read_netlist(text.replace(old, new, 1))


def test_the_recorded_paths_by_hand():
    timed, from_ports = paths.read_sta(recorded())
    assert from_ports == [("stage1_master_latch/D", "rise"), ("stage1_master_latch/D", "fall")]
    first = timed[0]
    # launched by CLK_N rising at 0.5 ns, arriving at 601.0 ps
    assert (first.endpoint, first.edge, first.start) == ("stage1_slave_latch/D", "rise", "stage1_master_latch")
    assert first.launch == pytest.approx(0.5 * NS, rel=1e-12)
    assert first.delay == pytest.approx(101.0 * PS, rel=1e-9)
    # the last stage into the load on Q, launched by CLK rising at 0
    last = timed[-1]
    assert (last.endpoint, last.edge, last.start) == ("Q", "fall", "stage2_slave_latch")
    assert last.delay == pytest.approx(78.24 * PS, rel=1e-9)
    assert len(timed) == 8


def test_a_block_without_its_path_fails():
    text = recorded()
    start = text.index("# stage2_slave_latch/D fall")
    end = text.index("# Q rise")
    with pytest.raises(MeasureError, match=r"reports 0 paths to stage2_slave_latch/D \(fall\)"):
        paths.read_sta(text[:start] + '# stage2_slave_latch/D fall\n{"checks": []}\n' + text[end:])


@pytest.mark.parametrize("garble", ["Warning: no path\n", "}\n"])
def test_an_unparsed_block_fails(garble):
    text = recorded().replace("# Q rise\n", "# Q rise\n" + garble, 1)
    with pytest.raises(MeasureError, match="not report_checks' JSON"):
        paths.read_sta(text)


def test_text_before_the_first_block_fails():
    with pytest.raises(MeasureError, match="text before the first"):
        paths.read_sta("sta 3.1\n" + recorded())


def test_the_sdc_by_hand():
    clock, data, loads = paths.read_sdc((Path(paths.ROOT) / "sta" / "sync2.sdc").read_text())
    assert clock == pytest.approx(50 * PS, rel=1e-12)
    assert data == pytest.approx(100 * PS, rel=1e-12)
    assert loads == {"Q": pytest.approx(1.5e-15, rel=1e-12)}


def test_an_sdc_with_two_clock_transitions_fails():
    text = (Path(paths.ROOT) / "sta" / "sync2.sdc").read_text() + "set_clock_transition 0.08 [get_clocks CLK]\n"
    with pytest.raises(MeasureError, match="clock transition 2 times"):
        paths.read_sdc(text)


def test_the_clocks_put_each_edge_on_the_period_grid():
    ramp = 60 * PS
    pairs = paths.clocks(1 * NS, ramp, 2)
    assert pairs["CLK"][:3] == [(0.0, 1.0), (0.5 * NS - 30 * PS, 1.0), (0.5 * NS + 30 * PS, 0.0)]
    assert pairs["CLK_N"][:3] == [(0.0, 0.0), (0.5 * NS - 30 * PS, 0.0), (0.5 * NS + 30 * PS, 1.0)]
    for wave in pairs.values():
        times = [t for t, _ in wave]
        assert times == sorted(times)
    # D moves a quarter period into cycles 2 and 6, while CLK is high and every master closed
    data = paths.data(1 * NS, ramp, 2, 6)
    assert data[2] == (2.25 * NS + 30 * PS, 1.0) and data[4] == (6.25 * NS + 30 * PS, 0.0)


def ramp(t, start, width, rising):
    level = np.clip((t - start) / width, 0, 1)
    return VDD * (level if rising else 1 - level)


def waves():
    """CLK opening the latch at 1 ns and 3 ns; its Q up 100 ps and down 80 ps after those 50 % points."""
    t = np.linspace(0, 4 * NS, 40001)
    clock = ramp(t, 0.97 * NS, 60 * PS, True) - ramp(t, 1.97 * NS, 60 * PS, True) + ramp(t, 2.97 * NS, 60 * PS, True)
    out = ramp(t, 1.08 * NS, 40 * PS, True) - ramp(t, 3.06 * NS, 40 * PS, True)
    return {"clk": (t, clock), "q": (t, out)}


def test_spice_delays_by_hand():
    instance = paths.Instance("latch", "foldscan_dlatch", {"D": "d", "GATE": "CLK", "Q": "Q"})
    found = paths.spice_delays(waves(), [instance], LATCH, VDD)
    assert found[("latch", "rise")] == pytest.approx(100 * PS, rel=1e-6)
    assert found[("latch", "fall")] == pytest.approx(80 * PS, rel=1e-6)


def test_an_output_that_never_moves_fails():
    found = waves()
    found["q"] = (found["q"][0], np.zeros_like(found["q"][0]))
    instance = paths.Instance("latch", "foldscan_dlatch", {"D": "d", "GATE": "CLK", "Q": "Q"})
    with pytest.raises(MeasureError, match="crosses 50% of VDD 0 times"):
        paths.spice_delays(found, [instance], LATCH, VDD)


def timed(*delays):
    return [paths.TimedPath(f"end{k}", "rise", f"latch{k}", 0.0, delay) for k, delay in enumerate(delays)]


@pytest.mark.parametrize("first, second", [(110 * PS, 95 * PS), (95 * PS, 110 * PS)])
def test_the_worst_path_either_way(first, second):
    spice = {("latch0", "rise"): 100 * PS, ("latch1", "rise"): 100 * PS}
    rows = paths.compare(timed(first, second), spice)
    assert paths.worst(rows) == pytest.approx(10.0, rel=1e-9)
    assert [row["pct"] for row in rows] == [pytest.approx(100 * (first / (100 * PS) - 1), rel=1e-9),
                                           pytest.approx(100 * (second / (100 * PS) - 1), rel=1e-9)]


def test_a_path_missing_in_either_tool_fails():
    with pytest.raises(MeasureError, match="ngspice gives no rise edge of latch1"):
        paths.compare(timed(100 * PS, 100 * PS), {("latch0", "rise"): 100 * PS})
    with pytest.raises(MeasureError, match=r"OpenSTA reports no path launched by latch1 \(rise\)"):
        paths.compare(timed(100 * PS), {("latch0", "rise"): 100 * PS, ("latch1", "rise"): 90 * PS})


def test_a_doubled_gate_to_q_reads_as_double_in_the_path_delay():
    # the delay counts from the launching clock pin, so a doubled arc is 100 % off, not a few %
    doubled = [paths.TimedPath("end0", "rise", "latch0", 0.5 * NS, 0.5 * NS + 202 * PS)]
    assert paths.worst(paths.compare(doubled, {("latch0", "rise"): 101 * PS})) == pytest.approx(100.0, rel=1e-9)


def test_a_path_through_a_transparent_latch_fails():
    # stage1_master's path carried on through stage1_slave's D to Q, as when time is borrowed
    text = recorded()
    start = text.index("# stage1_slave_latch/D rise")
    block = text[start:text.index("# stage1_slave_latch/D fall")]
    body = json.loads(block.split("\n", 1)[1])
    check = body["checks"][0]
    check["source_path"][-1:-1] = [
        {"instance": "stage1_slave_latch", "cell": "foldscan_dlatch", "pin": "stage1_slave_latch/D",
         "net": "stage1_master", "arrival": 6.01e-10},
        {"instance": "stage1_slave_latch", "cell": "foldscan_dlatch", "pin": "stage1_slave_latch/Q",
         "net": "stage1_slave", "arrival": 7.0e-10}]
    changed = text[:start] + "# stage1_slave_latch/D rise\n" + json.dumps(body) + "\n" + text[start + len(block):]
    with pytest.raises(MeasureError, match="through the transparent latch stage1_slave_latch"):
        paths.read_sta(changed)


def test_the_report_section_by_hand(tmp_path):
    from foldscan.report.sync import sync_section

    assert "No mapped netlist" in "\n".join(sync_section(tmp_path))
    (tmp_path / "synth").mkdir()
    (tmp_path / "synth" / "sync2_kit.stat").write_text("        4 cells\n        4   sky130_fd_sc_hd__dlxtp_1\n")
    (tmp_path / "sta" / "paths_sync2").mkdir(parents=True)
    row = {"endpoint": "Q", "edge": "fall", "start": "stage2_slave_latch", "sta": 78.24e-12, "spice": 89.78e-12,
           "pct": -12.853}
    (tmp_path / "sta" / "paths_sync2" / "paths.json").write_text(json.dumps(
        {"cell": "foldscan_dlatch", "netlist": "build/synth/sync2.v", "period": 1e-9, "paths": [row],
         "from_ports": [], "worst": 12.853}))
    text = "\n".join(sync_section(tmp_path))
    assert "build/synth/sync2_kit.v holds 4 sky130_fd_sc_hd__dlxtp_1" in text
    assert "build/synth/sync2.v on foldscan_dlatch" in text
    assert "| Q | fall | stage2_slave_latch | 78.24 | 89.78 | -12.85 |" in text
    assert "The worst error is 12.9 %" in text
