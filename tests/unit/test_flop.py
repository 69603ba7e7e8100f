"""Flop slave loop without ngspice"""

import dataclasses
import math

import numpy as np
import pytest

from foldscan import cells, kit, loopgain, ngspice
from foldscan.admittance import Rational
from foldscan.latch import fits, study
from foldscan.measure import MeasureError

PS = 1e-12
FLOP = "sky130_fd_sc_hd__dfrtp_1"

# a keeper loop (s, t) behind a pass gate, after a look-alike subcircuit that must be left alone
TINY = """* tiny cells
.subckt keeper_lvt D CK Q VPWR VGND
X0 s CK D VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
.subckt keeper D CK Q VPWR VGND
X0 s CK D VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 t s VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 t s VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 s t VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 s t VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Q t VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 Q t VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends keeper
"""


def words(text):
    return [line.split() for line in text.splitlines() if line.strip()]


def test_promoted_net_becomes_the_last_port():
    lines = words(loopgain.promoted(TINY, "keeper", "keeper_slave", ("s", "SLAVE")))
    assert lines[0] == [".subckt", "keeper_slave", "D", "CK", "Q", "VPWR", "VGND", "SLAVE"]
    assert lines[1] == ["X0", "SLAVE", "CK", "D", "VGND", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.15"]
    assert lines[4] == ["X3", "SLAVE", "t", "VPWR", "VPWR", "sky130_fd_pr__pfet_01v8", "w=1", "l=0.15"]
    assert lines[-1] == [".ends", "keeper"]
    assert len(lines) == 9


def test_promoted_renames_a_net_everywhere():
    text = loopgain.promoted(TINY, "keeper", "keeper_slave", ("s", "SLAVE"), {"t": "slave0"})
    body = words(text)[1:-1]
    assert not any(word in ("s", "t") for line in body for word in line)
    assert sum(line.count("slave0") for line in body) == 6
    assert sum(line.count("SLAVE") for line in body) == 5
    assert body[1] == ["X1", "slave0", "SLAVE", "VPWR", "VPWR", "sky130_fd_pr__pfet_01v8", "w=1", "l=0.15"]

    # supplies and model names stay whole
    assert "VPWR" in text and "sky130_fd_pr__nfet_01v8" in text and "keeper_lvt" not in text


@pytest.mark.parametrize("port, renames, net", [
    (("Q", "SLAVE"), None, "Q"),
    (("u", "SLAVE"), None, "u"),
    (("s", "SLAVE"), {"CK": "slave0"}, "CK"),
    (("s", "SLAVE"), {"u": "slave0"}, "u"),
])
def test_promoted_port_or_absent_net_fails(port, renames, net):
    with pytest.raises(MeasureError, match=f"keeper has no internal net {net}$"):
        loopgain.promoted(TINY, "keeper", "keeper_slave", port, renames)


def test_promoted_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no subcircuit keeper_hvt"):
        loopgain.promoted(TINY, "keeper_hvt", "keeper_slave", ("s", "SLAVE"))


# the kit flop's slave loop as a cell
def flop_setup(tmp_path, **changes):
    cell = dataclasses.replace(cells.cell(FLOP), **changes)
    return ngspice.own_setup(cell, kit.corner("tt"), tmp_path)


def test_slave_setup_of_the_kit_flop(tmp_path):
    local = study.loop_setup(flop_setup(tmp_path), 3.42157e-15, "slave")
    assert local.cell.name == f"{FLOP}_slave"
    assert local.cell.ports[-1] == "SLAVE" and local.cell.output == "SLAVE"
    assert local.cell.loop_nodes == ("slave0",)
    assert local.pins == {"CLK": "0", "Q": "q"}
    assert local.study == "slave_3.42157f"

    text = local.netlist.read_text()
    assert text.startswith(f".subckt {FLOP}_slave CLK D RESET_B VGND VNB VPB VPWR Q SLAVE\n")
    assert "a_1108_47#" not in text and "a_1283_21#" not in text
    assert "\nCload Q VGND 3.42157e-15\n.ends" in text


@pytest.mark.parametrize("nodes", [(), ("a_1108_47#",)])
def test_slave_setup_without_slave_nodes_fails(tmp_path, nodes):
    with pytest.raises(MeasureError, match="names no slave loop in cells.toml"):
        study.loop_setup(flop_setup(tmp_path, slave_nodes=nodes), 3.42157e-15, "slave")


@pytest.mark.parametrize("nodes, net", [
    (("a_9999_9#", "a_1283_21#"), "a_9999_9#"),
    (("a_1108_47#", "a_9999_9#"), "a_9999_9#"),
    (("Q", "a_1283_21#"), "Q"),
])
def test_slave_node_not_in_the_netlist_fails(tmp_path, nodes, net):
    with pytest.raises(MeasureError, match=f"{FLOP} has no internal net {net}"):
        study.loop_setup(flop_setup(tmp_path, slave_nodes=nodes), 3.42157e-15, "slave")


# figures of a flop study
LOADS = [3.42157e-15, 8.950621e-15]
NAMES = [fits.load_name(load) for load in LOADS]
SETTINGS = {"directions": ["rise", "fall"]}


def model_entry(tau, conductance=1e-4, scale=1e10):
    """A single node H = g - sC, whose growth g / C is 1 / tau."""
    capacitance = conductance * tau
    rational = Rational(np.array([conductance, -capacitance * scale]), np.array([1.0]), scale)
    return {"fit": rational.as_dict(), "vm": 0.9, "band": [0.01 / tau, 100 / tau]}


def master_sweep(tau, t0, check_worst, pct):
    side = {"tau": tau, "t0": t0 / 2, "visible_from": 0.0}
    return {"fits": {"right": side, "left": side}, "tau": tau, "t0": t0, "check_worst": check_worst,
            "meas": {"pct": pct}}


def slave_sweep(tau):
    # a slave sweep's checks are no figure of the flop, however bad
    return {"tau": tau, "check_worst": 9.0, "meas": {"pct": 40.0}}


def flop_summary():
    return {
        "cell": FLOP, "mode": "flop", "loads": NAMES, "errors": {},
        "sweeps": {NAMES[0]: {"rise": master_sweep(180 * PS, 4e-9, 0.3, 0.2),
                              "fall": master_sweep(190 * PS, 5e-9, 0.6, 0.1)},
                   NAMES[1]: {"rise": master_sweep(200 * PS, 6e-9, 0.1, 0.8),
                              "fall": master_sweep(210 * PS, 7e-9, 0.2, 0.4)}},
        "slave_sweeps": {NAMES[0]: {"rise": slave_sweep(60.5 * PS), "fall": slave_sweep(61.5 * PS)},
                         NAMES[1]: {"rise": slave_sweep(75.75 * PS), "fall": slave_sweep(75.75 * PS)}},
        "slave_models": {NAMES[0]: model_entry(60 * PS), NAMES[1]: model_entry(75 * PS)},
    }


def test_checks_are_the_masters_only():
    found = study.flop_figures(flop_summary(), LOADS, SETTINGS)
    assert found["tr_predict"] == pytest.approx(0.6)
    assert found["tr_meas"] == pytest.approx(0.8)


def test_master_per_load_by_hand():
    found = study.flop_figures(flop_summary(), LOADS, SETTINGS)["per_load"]
    assert found[NAMES[0]]["tau"] == pytest.approx(185 * PS, rel=1e-12)
    assert found[NAMES[0]]["t0"] == pytest.approx(4.5e-9, rel=1e-12)
    assert found[NAMES[1]]["load"] == LOADS[1]


def test_slave_tau_against_the_model_at_the_same_load():
    # 61 ps lies 1.667 % off 60 ps and 75.75 ps 1 % off 75 ps, where the crossed pairs would be 18.7 % and 26.3 %
    found = study.flop_figures(flop_summary(), LOADS, SETTINGS)["slave"]
    assert found["by_load"][NAMES[0]]["tau_model"] == pytest.approx(60 * PS, rel=1e-9)
    assert found["by_load"][NAMES[0]]["tau_sweep"] == pytest.approx(61 * PS, rel=1e-12)
    assert found["by_load"][NAMES[1]]["pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["worst_pct"] == pytest.approx(100 / 60, rel=1e-6)
    assert ("slave_tau", found["worst_pct"]) in study.bench_figures({"figures": {"tr_predict": 0.6, "tr_meas": 0.8,
                                                                                 "slave": found}})


@pytest.mark.parametrize("key", [f"master {NAMES[0]}/rise", f"slave {NAMES[1]}/fall", f"slave model {NAMES[1]}"])
def test_an_error_anywhere_makes_the_figures_inf(key):
    summary = flop_summary()
    summary["errors"][key] = "MeasureError: failed"
    found = study.flop_figures(summary, LOADS, SETTINGS)
    assert found["tr_predict"] == found["tr_meas"] == found["slave"]["worst_pct"] == math.inf


def test_a_load_without_its_slave_model_is_inf():
    summary = flop_summary()
    del summary["slave_models"][NAMES[1]]
    found = study.flop_figures(summary, LOADS, SETTINGS)
    assert list(found["slave"]["by_load"]) == [NAMES[0]]
    assert found["slave"]["worst_pct"] == math.inf


def test_a_slave_sweep_short_of_a_direction_is_inf():
    summary = flop_summary()
    del summary["slave_sweeps"][NAMES[0]]["fall"]
    assert study.flop_figures(summary, LOADS, SETTINGS)["slave"]["worst_pct"] == math.inf
