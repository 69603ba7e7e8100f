"""Cell table"""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from foldscan import ROOT

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    netlist: str
    ports: tuple
    input: str
    output: str
    sense: str
    clock: str = ""
    probes: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    loop_nodes: tuple = ()  # slow nodes besides the output: a multi-node loop
    closing: str = ""  # the clock edge that closes a latch or flop: rise or fall
    slave_nodes: tuple = ()  # a flop's slave loop: the node to force, then its other loop nodes
    slave_hold: dict = field(default_factory=dict)  # pins that hold the slave closed
    hold_nodes: tuple = ()  # a kit latch's (or a flop master's) hold loop: the node to force, then the others
    hold_pins: dict = field(default_factory=dict)  # pins that hold that loop closed
    dont_use: bool = False
    output_in_loop: bool = False  # the output is a loop node, so its load moves the constraints

    @property
    def multi_node(self):
        return bool(self.loop_nodes)

    @property
    def inverting(self):
        return self.sense == "inverting"

    def netlist_path(self):
        return Path(os.path.expandvars(str(ROOT / self.netlist) if not self.netlist.startswith("$") else self.netlist))

    def instance(self, nodes):
        """An X line: supplies on vdd and 0, bias pins on their own nodes, the rest from nodes."""
        wired = []
        for port in self.ports:
            if port in nodes:
                wired.append(nodes[port])
            elif port in SUPPLIES:
                wired.append(SUPPLIES[port])
            elif port in self.bias:
                wired.append(port.lower())
            else:
                raise ValueError(f"{self.name}: port {port} has no node")
        return f"xdut {' '.join(wired)} {self.name}"

    def bias_levels(self, vdd):
        """Bias port -> volts; 'vdd' means the corner's supply."""
        return {port: vdd if level == "vdd" else float(level) for port, level in self.bias.items()}


def load(path=ROOT / "cells/cells.toml"):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    cells = {}
    for name, entry in table.items():
        entry = dict(entry)
        try:
            entry["ports"] = tuple(entry["ports"])
            entry["loop_nodes"] = tuple(entry.get("loop_nodes", ()))
            entry["slave_nodes"] = tuple(entry.get("slave_nodes", ()))
            entry["hold_nodes"] = tuple(entry.get("hold_nodes", ()))
            cells[name] = Cell(name=name, **entry)
        except (KeyError, TypeError) as error:
            raise ValueError(f"{path}: {name}: {error}") from None
        if cells[name].sense not in ("inverting", "non-inverting"):
            raise ValueError(f"{path}: {name}: sense must be inverting or non-inverting")
    return cells


def cell(name):
    table = load()
    if name not in table:
        raise KeyError(f"no cell {name!r} in cells/cells.toml")
    return table[name]
