"""Coarse setup, hold and pulse width of foldscan_dlatch, checked by a second process"""

import pytest

from foldscan import cells, kit, ngspice
from foldscan.liberty import constraint

pytestmark = pytest.mark.ngspice

PS, NS = 1e-12, 1e-9
# one GATE slew off the fast end and a fast D, a short bisection over a narrow window
GATE_SLEW, D_SLEW = 0.5 * NS, 0.01 * NS
COARSE = {"load": 0.5e-15, "lead": 0.1 * NS, "fast_slew": 10 * PS, "prepare": 0.5 * NS, "settle": 1 * NS,
          "tmax": 2 * PS, "reltol": 1e-5, "steps": 12, "resolution": 0.6 * PS, "settled": 0.1, "pushout": 0.1,
          "glitch": 0.1, "window": [-0.5 * NS, 0.5 * NS], "pulse_window": [0.0, 0.5 * NS], "far_skew": 1 * NS}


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
