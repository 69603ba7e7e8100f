"""A switch cut from its driver, without ngspice"""

import pytest

from foldscan import cells, kit, loopgain, ngspice
from foldscan.latch import dynamic
from foldscan.measure import MeasureError

# a buffer (b) driving a pass gate into x, after a look-alike subcircuit that must be left alone
TINY = """* tiny cells
.subckt passer_lvt D G Y VPWR VGND
X0 b G x VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
.subckt passer D G Y VPWR VGND w=1
X0 b D VPWR VPWR sky130_fd_pr__pfet_01v8 w={w} l=0.15
X1 b D VGND VGND sky130_fd_pr__nfet_01v8 w={w} l=0.15
X2 b G x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x Gn b VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 Y x VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y x VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends passer
"""


def words(text):
    return [line.split() for line in text.splitlines() if line.strip()]


def test_cut_moves_the_switch_alone_onto_the_new_port():
    lines = words(loopgain.cut(TINY, "passer", "passer_cut", "b", "x", "S"))
    assert lines[0] == [".subckt", "passer_cut", "D", "G", "Y", "VPWR", "VGND", "S", "w=1"]
    # the buffer keeps b; the pass gate's drain and source in either order leave it
    assert lines[1][:2] == ["X0", "b"] and lines[2][:2] == ["X1", "b"]
    assert lines[3] == ["X2", "S", "G", "x", "VGND", "sky130_fd_pr__nfet_01v8", "w=0.42", "l=0.15"]
    assert lines[4] == ["X3", "x", "Gn", "S", "VPWR", "sky130_fd_pr__pfet_01v8", "w=0.42", "l=0.15"]
    assert lines[5:7] == words(TINY)[-3:-1]
    assert len(lines) == 8


def test_cut_with_no_fet_between_the_nets_fails():
    with pytest.raises(MeasureError, match="no fet of passer joins b to Y"):
        loopgain.cut(TINY, "passer", "passer_cut", "b", "Y", "S")


def test_cut_of_a_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no subcircuit passer_hvt"):
        loopgain.cut(TINY, "passer_hvt", "passer_cut", "b", "x", "S")


def test_the_dynamic_latch_cut_drives_its_switch_from_the_data_source(tmp_path):
    cell = cells.cell("foldscan_dlatchdyn")
    local = dynamic.cut_switch(ngspice.own_setup(cell, kit.corner("tt"), tmp_path))
    text = local.netlist.read_text()
    assert "xmnt S GATE x" in text and "xmpt S gn x" in text and "xmnb db dn" in text
    assert local.cell.instance(local.nodes()) == "xdut 0 clk out vdd 0 vdd 0 in foldscan_dlatchdyn_cut"


def test_a_cell_naming_no_switch_input_fails(tmp_path):
    cell = cells.cell("foldscan_dlatchdyn")
    bare = cells.Cell(**{**cell.__dict__, "probes": {"storage": "x"}})
    with pytest.raises(MeasureError, match="names no switch_in"):
        dynamic.cut_switch(ngspice.own_setup(bare, kit.corner("tt"), tmp_path))
