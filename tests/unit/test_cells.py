"""foldscan.cells: cells/cells.toml against the netlists, and the instance line."""

import pytest

from foldscan import cells

OWN = ["foldscan_schmitt6", "foldscan_schmittloop", "foldscan_schmittadj", "foldscan_dlatch", "foldscan_dlatchdyn"]
KIT = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfrtp_1"]


def subckt_ports(path, name):
    """The port list of .subckt name, with '+' continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise AssertionError(f"{path} has no .subckt {name}")


def test_the_seven_cells():
    assert sorted(cells.load()) == sorted(OWN + KIT)


@pytest.mark.parametrize("name", OWN + KIT)
def test_netlist_port_order(name):
    cell = cells.cell(name)
    assert cell.netlist_path().is_file()
    assert subckt_ports(cell.netlist_path(), name) == cell.ports


def test_instance_line():
    assert cells.cell("foldscan_schmitt6").instance({"A": "in", "Y": "out"}) == "xdut in out vdd 0 vdd 0 foldscan_schmitt6"
    assert cells.cell("foldscan_schmittadj").instance({"A": "in", "Y": "out"}) == "xdut in vb out vdd 0 vdd 0 foldscan_schmittadj"


def test_signal_port_without_node_fails():
    with pytest.raises(ValueError, match="port Y"):
        cells.cell("foldscan_schmitt6").instance({"A": "in"})


def test_unknown_cell_fails():
    with pytest.raises(KeyError, match="nokit_cell"):
        cells.cell("nokit_cell")


def test_wrong_sense_in_the_table_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[c]\nkind = "schmitt"\nnetlist = "c.spice"\nports = ["A", "Y"]\ninput = "A"\n'
                     'output = "Y"\nsense = "inverted"\n')
    with pytest.raises(ValueError, match="sense"):
        cells.load(table)
