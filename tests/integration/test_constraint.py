"""Coarse setup, hold and pulse width of foldscan_dlatch, checked by a second process"""

import re

import pytest

from foldscan import cells, kit, ngspice
from foldscan.liberty import constraint

pytestmark = pytest.mark.ngspice

PS, NS = 1e-12, 1e-9
# one GATE slew off the fast end and a fast D, a short bisection over a narrow window
GATE_SLEW, D_SLEW = 0.5 * NS, 0.01 * NS
COARSE = {"load": 0.5e-15, "lead": 0.1 * NS, "fast_slew": 10 * PS, "prepare": 0.5 * NS, "settle": 1 * NS,
          "tmax": 2 * PS, "reltol": 1e-5, "steps": 12, "resolution": 0.6 * PS, "settled": 0.1, "pushout": 0.1,
          "glitch": 0.1, "window": [-0.5 * NS, 0.5 * NS], "pulse_window": [0.0, 0.5 * NS], "far_skew": 1 * NS,
          "coarse_steps": 7, "coarse_tmax": 10 * PS, "coarse_moves": 3}


def show(found):
    """One line a check run: what it measured, and whether it works and is disturbed."""
    unit, scale = ("", 1) if found["kind"] == "hold" else (" ps", 1e12)
    print(f"  far {found['runs']['far'] * scale:.4g}{unit}")
    for name in ("value", "above", "short"):
        run = found["runs"][name]
        print(f"  {name} {found['values'][name] * 1e12:.2f} ps: {run['measured'] * scale:.4g}{unit}, "
              f"works {run['works']}, disturbed {run['disturbed']}")


@pytest.fixture(scope="module")
def latch(tt, tmp_path_factory):
    setup = ngspice.own_setup(cells.cell("foldscan_dlatch"), tt, tmp_path_factory.mktemp("build"))
    return setup, kit.liberty_header(tt)["driver_waveform"]


@pytest.fixture(scope="module")
def setup_rise(latch):
    setup, waveform = latch
    folder = setup.folder("constraint_setup")
    print(f"setup, D rising, GATE slew {GATE_SLEW * 1e12:g} ps, D slew {D_SLEW * 1e12:g} ps")
    table = constraint.setup_hold(setup, "setup", "rise", [GATE_SLEW], [D_SLEW], COARSE, waveform, folder)
    far = constraint.printed((folder / "run.log").read_text(), "s0_0")["far"]
    print(f"setup {table.values[0][0] * 1e12:.2f} ps, far D-to-Q delay {far * 1e12:.2f} ps")
    return table, far


def test_setup_table_is_one_entry_on_the_related_and_constrained_axes(setup_rise):
    table, far = setup_rise
    assert (table.name, table.index_1_kind, table.index_2_kind) == ("rise_constraint", "related", "constrained")
    assert table.values.shape == (1, 1) and 0 < far < 1 * NS


@pytest.fixture(scope="module")
def whole_window(latch):
    setup, waveform = latch
    print("setup, D rising, with all 12 halvings at full accuracy")
    table = constraint.setup_hold(setup, "setup", "rise", [GATE_SLEW], [D_SLEW], {**COARSE, "coarse_steps": 0},
                                  waveform, setup.folder("constraint_setup_whole"))
    return float(table.values[0][0])


# coarse runs at 40 ps leave a bracket on the limit; at 400 ps one a width off it, which moves once,
# or with no move allowed sends the search back to the whole window
@pytest.mark.parametrize("coarse_tmax, moves, moved, narrowed", [(40 * PS, 3, 0, 1), (400 * PS, 3, 1, 1),
                                                                   (400 * PS, 0, 0, 0)])
def test_coarse_runs_leave_the_value_of_a_whole_window_bisection(latch, whole_window, coarse_tmax, moves, moved,
                                                                   narrowed):
    setup, waveform = latch
    folder = setup.folder(f"constraint_setup_coarse_{coarse_tmax * 1e12:g}_{moves}")
    settings = {**COARSE, "coarse_steps": 10, "coarse_tmax": coarse_tmax, "coarse_moves": moves}
    table = constraint.setup_hold(setup, "setup", "rise", [GATE_SLEW], [D_SLEW], settings, waveform, folder)
    log = (folder / "run.log").read_text()
    found = {key: float(value) for key, value in re.findall(r"^s0_0_(moves|narrowed) = (\S+)", log, re.M)}
    print(f"coarse step limit {coarse_tmax * 1e12:g} ps: moved {found['moves']:g} times, narrowed {found['narrowed']:g}; "
          f"{table.values[0][0] * 1e12:.4f} ps against {whole_window * 1e12:.4f} ps")
    assert (found["moves"], found["narrowed"]) == (moved, narrowed)
    assert float(table.values[0][0]) == whole_window


def test_setup_works_at_its_value_and_is_disturbed_short_of_it(latch, setup_rise):
    setup, waveform = latch
    table, far = setup_rise
    found = constraint.check(setup, "setup", "rise", GATE_SLEW, D_SLEW, float(table.values[0][0]), far, COARSE,
                             waveform, setup.folder("constraint_setup_check"))
    show(found)
    assert found["works_at_value"] and found["works_above"] and found["disturbed_short"]


def test_hold_works_at_its_value_and_is_disturbed_short_of_it(latch, setup_rise):
    setup, waveform = latch
    _, far = setup_rise
    folder = setup.folder("constraint_hold")
    print("hold, D falling")
    table = constraint.setup_hold(setup, "hold", "fall", [GATE_SLEW], [D_SLEW], COARSE, waveform, folder)
    value = float(table.values[0][0])
    print(f"hold {value * 1e12:.2f} ps")
    found = constraint.check(setup, "hold", "fall", GATE_SLEW, D_SLEW, value, far, COARSE, waveform,
                             setup.folder("constraint_hold_check"))
    show(found)
    assert found["works_at_value"] and found["works_above"] and found["disturbed_short"]


def test_pulse_width_serves_both_d_levels(latch, setup_rise):
    setup, waveform = latch
    _, far = setup_rise
    print("pulse width, both D directions")
    table = constraint.pulse_width(setup, [D_SLEW], COARSE, waveform, setup.folder("constraint_pulse"))
    value = float(table.values[0])
    print(f"pulse {value * 1e12:.2f} ps")
    disturbed = []
    for direction in ("rise", "fall"):
        found = constraint.check(setup, "pulse", direction, D_SLEW, D_SLEW, value, far, COARSE, waveform,
                                 setup.folder(f"constraint_pulse_check_{direction}"))
        print(f"D {direction}")
        show(found)
        assert found["works_at_value"] and found["works_above"]
        disturbed.append(found["disturbed_short"])

    # the direction that sets the width is disturbed short of it; the other may not be
    assert any(disturbed)


def test_a_kit_inverter_on_q_loads_it_as_its_capacitance_does(latch, tt):
    from foldscan.liberty import qload

    setup, waveform = latch
    capacitance, fixture = qload.kit_load(tt, "sky130_fd_sc_hd__inv_1")
    found = {}
    flat = {**COARSE, "settle_per_farad": 0, "tmax_per_farad": 0, "coarse_tmax_per_farad": 0}
    for name, settings in (("inv_1", qload.run_settings(flat, capacitance, fixture)),
                           ("capacitor", {**COARSE, "load": capacitance}),
                           ("bare", {**COARSE, "load": 0.0})):
        table = constraint.setup_hold(setup, "setup", "rise", [0.01 * NS], [D_SLEW], settings, waveform,
                                      setup.folder(f"constraint_qload_{name}"))
        found[name] = float(table.values[0][0])
        print(f"setup with {name} on Q: {found[name] * 1e12:.2f} ps")

    # the inverter's input is the capacitance its Liberty gives, and it is on Q
    assert abs(found["inv_1"] - found["capacitor"]) < 1 * PS
    assert found["inv_1"] - found["bare"] > 2 * PS
