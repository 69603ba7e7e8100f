"""Pin capacitance, leakage and internal power"""

from pathlib import Path

import numpy as np
import pytest

from foldscan import kit, study
from foldscan.cells import Cell
from foldscan.liberty import power, stimuli
from foldscan.liberty.arcs import Event
from foldscan.liberty.stimuli import Change, State, Step
from foldscan.measure import MeasureError
from foldscan.ngspice import NgspiceError, Setup, Sweep, read_raw, run

VDD = 1.8
NS, FF = 1e-9, 1e-15
RAMP = {"name": "ramp", "slews": [0.01, 0.5, 1.5], "voltages": [0.0, 0.5, 1.0],
        "times": [[0.0, 0.0083333333, 0.016666667], [0.0, 0.41666667, 0.83333333], [0.0, 1.25, 2.5]]}
SCHMITT = Cell("schmitt_a", "schmitt", "x.spice", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), "A", "Y", "inverting")
LATCH = Cell("latch_a", "latch", "x.spice", ("D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"), "D", "Q",
             "non-inverting", clock="GATE", closing="fall")
DYNAMIC = Cell("latch_n", "latch", "x.spice", ("D", "GATE", "Q_N", "VPWR", "VGND", "VPB", "VNB"), "D", "Q_N",
               "inverting", clock="GATE", closing="fall")
BIASED = Cell("schmitt_b", "schmitt", "x.spice", ("A", "VB", "Y", "VPWR", "VGND", "VPB", "VNB"), "A", "Y", "inverting",
              bias={"VB": "vdd"})
SETTINGS = study.settings()["liberty"]["power"]


def setup_of(cell):
    return Setup(cell, kit.corner("tt"), Path("h.spice"), Path("x.spice"), Path("runs"))


# Charge and energy over a window

def test_delivered_charge_less_the_standing_current():
    print("a 2 fC pulse on a 1 uA standing current")
    t = np.linspace(0, 4 * NS, 40001)
    pulse = np.where((t >= 1 * NS) & (t < 1.1 * NS), 20e-6, 0.0)
    current = -(1e-6 + pulse)  # a supply delivers negative current in ngspice
    assert power.delivered(t, current, 0.5 * NS, 3.5 * NS) == pytest.approx(2 * FF, rel=1e-3)


def test_ringing_from_step_to_step_does_not_move_the_standing_current():
    print("the same pulse with 3 uA trapezoidal ringing on every sample")
    t = np.linspace(0, 4 * NS, 40001)
    pulse = np.where((t >= 1 * NS) & (t < 1.1 * NS), 20e-6, 0.0)
    ringing = 3e-6 * (-1.0) ** np.arange(len(t))
    current = -(1e-6 + pulse) + ringing
    assert power.delivered(t, current, 0.5 * NS, 3.5 * NS) == pytest.approx(2 * FF, rel=2e-3)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The raw file of rc.sp, run here by ngspice (no kit models, a few ms)."""
    folder = tmp_path_factory.mktemp("rc")
    run((Path(__file__).parents[1] / "cases" / "power" / "rc.sp").read_text(), folder, {})
    return folder / "rc_tran.raw"


def test_charge_of_a_known_capacitor_from_ngspice(rc_raw):
    """rc.sp: 10 fF behind 1 kohm, and 1 Mohm to ground, driven by a 0.1 ns ramp of 1.8 V. By hand:
    C V = 18 fC, less the standing 1.8 uA that the ramp draws for only half of its 0.1 ns (0.09 fC)."""
    print("charge over swing of rc_tran.raw")
    raw = read_raw(rc_raw, Sweep(["time", "v(in)", "i(vin)", "i(vdd)"], -1))
    rising = Change("A", True, 1 * NS, 4 * NS, (1, 0))
    falling = Change("A", False, 4 * NS, 7 * NS, (0, 1))
    rise = power.input_capacitance(power.delivered(raw["time"], raw["i(vin)"], 1 * NS, 4 * NS), rising, VDD)
    fall = power.input_capacitance(power.delivered(raw["time"], raw["i(vin)"], 4 * NS, 7 * NS), falling, VDD)
    assert rise == pytest.approx((18 - 0.09) / 1.8 * FF, rel=1e-3)
    assert fall == pytest.approx((18 - 0.09) / 1.8 * FF, rel=1e-3)

    # the supply's 1 Gohm only leaks
    assert power.drawn(raw, {"vdd": VDD}, 1 * NS, 4 * NS) == pytest.approx(VDD ** 2 / 1e9 * 3 * NS, rel=1e-6)
    assert abs(power.less_leakage(power.drawn(raw, {"vdd": VDD}, 1 * NS, 4 * NS), VDD ** 2 / 1e9, 1 * NS, 4 * NS)) < 1e-24


def test_charge_between_the_slew_thresholds_of_a_known_capacitor_from_ngspice(rc_raw):
    """rc.sp's rising ramp, 18 V/ns from 1 ns, passes 0.36 V at 1.02 ns and 1.44 V at 1.08 ns. By
    hand: x behind the 10 ps RC lies at 18 V/ns (t - 10 ps (1 - exp(-t / 10 ps))) from the ramp's
    start, 0.20436 V at 20 ps and 1.26006 V at 80 ps, so C1 took 10.5570 fC; the 1 Mohm took
    0.054 fC, and the standing 1.8 uA of the window's last quarter is taken off for 60 ps
    (0.108 fC): 10.5030 fC over 1.08 V, 9.7250 fF."""
    raw = read_raw(rc_raw, Sweep(["time", "v(in)", "i(vin)", "i(vdd)"], -1))
    rising = Change("A", True, 1 * NS, 4 * NS, (1, 0))
    within = power.slew_window(raw["time"], raw["v(in)"], rising, VDD, 0.2, 0.8)
    assert within == pytest.approx((1.02 * NS, 1.08 * NS), abs=1e-15)
    taken = power.delivered(raw["time"], raw["i(vin)"], 1 * NS, 4 * NS, within)
    print(f"charge from 0.36 to 1.44 V: {taken / FF:.4f} fC")
    assert power.input_capacitance(taken, rising, 0.6 * VDD) == pytest.approx(9.7250 * FF, rel=0.01)


@pytest.mark.parametrize("within", [(0.9 * NS, 1.1 * NS), (1.1 * NS, 4 * NS * (1 + 1e-9)), (1.1 * NS, 1.1 * NS)])
def test_charge_over_a_part_outside_the_window_fails(rc_raw, within):
    raw = read_raw(rc_raw, Sweep(["time", "v(in)", "i(vin)", "i(vdd)"], -1))
    with pytest.raises(MeasureError, match="outside the window"):
        power.delivered(raw["time"], raw["i(vin)"], 1 * NS, 4 * NS, within)


def test_the_slew_window_is_the_edges_own_crossings():
    print("a rise at 1 ns and a fall at 3 ns in one window: each change takes its own direction's crossings")
    t = np.linspace(0, 4 * NS, 4001)
    v = np.interp(t, [0, 1 * NS, 1.1 * NS, 3 * NS, 3.2 * NS, 4 * NS], [0, 0, VDD, VDD, 0, 0])
    rising, falling = Change("A", True, 0.5 * NS, 3.9 * NS, (1, 0)), Change("A", False, 0.5 * NS, 3.9 * NS, (0, 1))
    assert power.slew_window(t, v, rising, VDD, 0.2, 0.8) == pytest.approx((1.02 * NS, 1.08 * NS))
    assert power.slew_window(t, v, falling, VDD, 0.2, 0.8) == pytest.approx((3.04 * NS, 3.16 * NS))
    # thresholds of unequal shares, in both orders of the edge
    assert power.slew_window(t, v, rising, VDD, 0.1, 0.7) == pytest.approx((1.01 * NS, 1.07 * NS))
    assert power.slew_window(t, v, falling, VDD, 0.1, 0.7) == pytest.approx((3.06 * NS, 3.18 * NS))


def test_an_edge_that_never_reaches_its_upper_slew_threshold_fails():
    t = np.linspace(0, 4 * NS, 4001)
    v = np.interp(t, [0, 1 * NS, 1.1 * NS, 4 * NS], [0, 0, 0.79 * VDD, 0.79 * VDD])
    with pytest.raises(MeasureError, match="does not pass 1.44 V"):
        power.slew_window(t, v, Change("A", True, 0.5 * NS, 3.9 * NS, (1, 0)), VDD, 0.2, 0.8)


def test_a_raw_file_lacking_a_vector_fails(rc_raw):
    print("rc_tran.raw has no v(out)")
    with pytest.raises(NgspiceError, match="lacks v\\(out\\)"):
        read_raw(rc_raw, Sweep(["time", *stimuli.vectors(setup_of(SCHMITT))], -1))


def test_a_raw_file_without_the_cells_nodes_fails(rc_raw):
    print("rc_tran.raw holds no node inside a cell")
    with pytest.raises(NgspiceError, match="no node voltages"):
        power.final_nodes(rc_raw)


def test_energy_of_every_supply_and_bias():
    print("1 fC from vdd and 0.5 fC from vvb")
    t = np.linspace(0, 4 * NS, 4001)
    one = -np.where((t >= 1 * NS) & (t < 2 * NS), 1e-6, 0.0)
    raw = {"time": t, "i(vdd)": one, "i(vvb)": one / 2}
    sources = stimuli.supplies(setup_of(BIASED))
    assert sources == {"vdd": VDD, "vvb": VDD}
    assert power.drawn(raw, sources, 0.5 * NS, 3.5 * NS) == pytest.approx(1.5 * FF * VDD, rel=1e-3)
    assert power.less_leakage(power.drawn(raw, sources, 0.5 * NS, 3.5 * NS), 1e-7, 0.5 * NS, 3.5 * NS) == pytest.approx(1.5 * FF * VDD - 0.3 * FF, rel=1e-3)


@pytest.mark.parametrize("end, fails", [(4 * NS * (1 + 2e-9), True), (4 * NS * (1 + 0.5e-9), False)])
def test_a_window_past_the_run_fails(end, fails):
    t = np.linspace(0, 4 * NS, 401)
    current = np.zeros_like(t)
    if fails:
        with pytest.raises(MeasureError, match="outside the run"):
            power.delivered(t, current, 1 * NS, end)
    else:
        power.delivered(t, current, 1 * NS, end)


# Output levels at the window's ends

@pytest.mark.parametrize("off, fails", [(1.01, True), (1.0, False), (0.99, False)])
def test_an_output_off_its_level_by_the_settled_share_fails(off, fails):
    t = np.linspace(0, 4 * NS, 401)
    settled = 1e-3
    v_out = np.where(t < 2 * NS, VDD, off * settled * VDD)
    change = Change("A", True, 1 * NS, 3 * NS, (1, 0))
    if fails:
        with pytest.raises(MeasureError, match="window's end"):
            power.check_output(t, v_out, change, VDD, settled)
    else:
        power.check_output(t, v_out, change, VDD, settled)


def test_a_quiet_change_must_leave_the_output_still():
    t = np.linspace(0, 4 * NS, 401)
    v_out = np.where(t < 2 * NS, 0.0, VDD)
    with pytest.raises(MeasureError):
        power.check_output(t, v_out, Change("D", True, 1 * NS, 3 * NS, (0, 0)), VDD, 1e-3)


# Capacitance

@pytest.mark.parametrize("charge, rising, farads", [(1.8 * FF, True, 1 * FF), (-1.8 * FF, False, 1 * FF)])
def test_charge_over_swing(charge, rising, farads):
    change = Change("A", rising, 0.0, 1.0, (0, 1))
    assert power.input_capacitance(charge, change, VDD) == pytest.approx(farads)


@pytest.mark.parametrize("charge", [-1e-24, 0.0])
def test_a_rise_that_returns_charge_fails(charge):
    with pytest.raises(MeasureError, match="no capacitance"):
        power.input_capacitance(charge, Change("A", True, 0.0, 1.0, (0, 1)), VDD)


@pytest.mark.parametrize("rises", [[0.25 * FF, 1.5 * FF, 4 * FF], [4 * FF, 1.5 * FF, 0.25 * FF]])
def test_rise_and_fall_capacitance_are_the_geometric_mean_of_the_ends(rises):
    print(f"rises {[round(r / FF, 2) for r in rises]}")
    found = power.pin_capacitance(rises, [2 * FF, 8 * FF])
    assert found["rise_capacitance"] == pytest.approx(1 * FF)
    assert found["fall_capacitance"] == pytest.approx(4 * FF)
    assert found["capacitance"] == pytest.approx(2.5 * FF)

    # every figure sits inside the spread of the changes
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert 0.25 * FF <= found[key] <= 8 * FF


def test_a_pin_without_falls_fails():
    with pytest.raises(MeasureError, match="needs both"):
        power.pin_capacitance([1 * FF], [])


# Leakage states

def test_states_of_a_schmitt_trigger_and_of_the_latches():
    assert stimuli.states(SCHMITT) == ["A", "!A"]
    assert stimuli.states(LATCH) == ["D&GATE&Q", "D&!GATE&Q", "D&!GATE&!Q", "!D&GATE&!Q", "!D&!GATE&Q", "!D&!GATE&!Q"]
    assert stimuli.states(DYNAMIC) == ["D&GATE&!Q_N", "D&!GATE&Q_N", "D&!GATE&!Q_N", "!D&GATE&Q_N", "!D&!GATE&Q_N",
                                     "!D&!GATE&!Q_N"]


@pytest.mark.parametrize("cell, when, levels, stored, output", [
    (SCHMITT, "A", {"A": 1}, None, 0),
    (SCHMITT, "!A & Y", {"A": 0}, None, 1),
    (LATCH, "!D&!GATE&Q", {"D": 0, "GATE": 0}, 1, 1),
    (LATCH, "D&GATE", {"D": 1, "GATE": 1}, 1, 1),
    (LATCH, "D&!GATE&!IQ", {"D": 1, "GATE": 0}, 0, 0),
    (DYNAMIC, "D&!GATE&Q_N", {"D": 1, "GATE": 0}, 0, 1),
])
def test_a_state_from_its_when(cell, when, levels, stored, output):
    assert stimuli.parse_when(cell, when) == State(when, levels, stored, output)


@pytest.mark.parametrize("cell, when, match", [
    (LATCH, "D&GATE&QB", "names QB, which is no pin"),
    (SCHMITT, "B", "names B, which is no pin"),
    (LATCH, "D|GATE", "garbled"),
    (LATCH, "D&&GATE", "garbled"),
    (LATCH, "GATE&Q", "leaves D open"),
    (LATCH, "D&!D&GATE", "both ways"),
    (LATCH, "D&GATE&!Q", "cannot be reached"),
    (SCHMITT, "A&Y", "cannot be reached"),
    (LATCH, "D&!GATE", "names no stored level"),
    (LATCH, "D&!GATE&Q&!IQ", "names both stored levels"),
])
def test_a_wrong_state_fails(cell, when, match):
    with pytest.raises(MeasureError, match=match):
        stimuli.parse_when(cell, when)


def test_steps_that_reach_each_state():
    assert stimuli.reach(LATCH, stimuli.parse_when(LATCH, "!D&!GATE&Q")) == [Step("D", 1), Step("GATE", 0), Step("D", 0)]
    assert stimuli.reach(LATCH, stimuli.parse_when(LATCH, "!D&GATE&!Q")) == []
    assert stimuli.reach(SCHMITT, stimuli.parse_when(SCHMITT, "A")) == [Step("A", 1)]


@pytest.mark.parametrize("powers, fails", [
    ((1e-9 + 1.01 * 1.5e-9, 1e-9), True),  # the drift just past 1 nW plus half the lesser power
    ((1e-9 + 0.99 * 1.5e-9, 1e-9), False),
    ((3e-10, 2.9e-10), False),
    ((3e-10, -1e-13), True),
])
def test_a_state_whose_power_hangs_on_gmin_fails(powers, fails):
    state = State("A", {"A": 1}, None, 0)
    if fails:
        with pytest.raises(MeasureError):
            power.standing_power(state, 0.0, powers, VDD, SETTINGS)
    else:
        assert power.standing_power(state, 0.0, powers, VDD, SETTINGS) == powers[1]


@pytest.mark.parametrize("volts, fails", [(1.01e-3 * VDD, True), (SETTINGS["settled"] * VDD, False),
                                           (0.99e-3 * VDD, False)])
def test_an_operating_point_that_loses_its_state_fails(volts, fails):
    state = State("A", {"A": 1}, None, 0)
    if fails:
        with pytest.raises(MeasureError, match="not at the level"):
            power.standing_power(state, volts, (3e-10, 3e-10), VDD, SETTINGS)
    else:
        power.standing_power(state, volts, (3e-10, 3e-10), VDD, SETTINGS)


def test_the_leakage_of_the_state_a_change_leaves():
    leaks = [("D&GATE&Q", 9e-10), ("!D&!GATE&Q", 5e-10), ("!D&!GATE&!Q", 4e-10)]
    held = Change("D", False, 0.0, 1.0, (1, 1), {"D": 0, "GATE": 0}, 1)
    assert power.leakage_of(LATCH, leaks, held) == 5e-10
    assert power.leakage_of(LATCH, leaks[::-1], held) == 5e-10
    with pytest.raises(MeasureError, match="no leakage state"):
        power.leakage_of(LATCH, leaks, Change("D", True, 0.0, 1.0, (0, 0), {"D": 1, "GATE": 0}, 0))


def test_after_an_arc_event_the_latch_is_open_with_d_at_the_output():
    assert power.after_event(LATCH, Event(0.0, True, True, 1.0)) == ({"D": 1, "GATE": 1}, 1)
    assert power.after_event(DYNAMIC, Event(0.0, True, False, 1.0)) == ({"D": 1, "GATE": 1}, 1)
    assert power.after_event(SCHMITT, Event(0.0, True, False, 1.0)) == ({"A": 1}, None)


# Changes and stimuli

def test_every_change_of_a_latch_input_in_every_state():
    # (level the pin moves to, the output's level before) of the quiet changes; (level, after) of the others
    moving = {"D": [(0, 0), (1, 1)], "GATE": [(1, 0), (1, 1)]}
    for pin in ("D", "GATE"):
        walked = stimuli.walk(LATCH, stimuli.steps(LATCH, pin))
        measured = [(step.level, before, after) for step, before, after, _, _ in walked if step.measured]
        print(pin, "changes (level, output before, after)", measured)
        assert sorted((level, before) for level, before, after in measured if before == after) == \
            [(0, 0), (0, 1), (1, 0), (1, 1)]
        assert sorted((level, after) for level, before, after in measured if before != after) == moving[pin]


def test_only_latch_inputs_leave_the_output_still():
    assert stimuli.quiet_pins(SCHMITT) == []
    assert stimuli.quiet_pins(LATCH) == ["D", "GATE"]
    assert stimuli.quiet_pins(DYNAMIC) == ["D", "GATE"]


def test_a_step_that_moves_nothing_fails():
    with pytest.raises(MeasureError, match="moves no input"):
        stimuli.walk(LATCH, [Step("GATE", 1)])
    with pytest.raises(MeasureError, match="no input"):
        stimuli.steps(LATCH, "Q")


def test_sequence_by_hand():
    pwl, changes, end = stimuli.sequence(SCHMITT, stimuli.steps(SCHMITT, "A"), 0.6 * NS, 0.006 * NS, 2 * NS, VDD, RAMP)

    # full ramps of 1 ns; each edge is followed by 2 ns
    assert [change.start for change in changes] == pytest.approx([2 * NS, 5 * NS])
    assert [change.end for change in changes] == pytest.approx([5 * NS, 8 * NS])
    assert [(change.rising, change.output) for change in changes] == [(True, (1, 0)), (False, (0, 1))]
    assert end == pytest.approx(8 * NS)
    assert pwl["in"][:3] == [(0.0, 0.0), (2 * NS, 0.0), pytest.approx((3 * NS, VDD))]


def test_a_latch_sequence_drives_the_clock_on_its_own_node():
    pwl, changes, end = stimuli.sequence(LATCH, stimuli.steps(LATCH, "GATE"), 0.6 * NS, 0.006 * NS, 1 * NS, VDD, RAMP)
    assert set(pwl) == {"in", "clk"}
    assert all(change.pin == "GATE" for change in changes) and len(changes) == 6
    for points in pwl.values():
        times = [t for t, _ in points]
        assert times == sorted(times) and times[-1] == pytest.approx(end)


# Kit grids and states

KIT_CELL = """
    cell ("kit_a") {
        leakage_power () {
            value : 0.5;
            when : "D&GATE&Q";
        }
        pin ("D") {
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.1, 0.2, 0.3");
                }
            }
        }
        pin ("Q") {
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.16");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, %s");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
"""
HEADER = {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"], "voltage_unit": "1V", "leakage_power_unit": "1nW",
          "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
          "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0}


def kit_cell(text):
    return kit.kit_cell(kit.corner("tt"), "kit_a", text=text)


def test_kit_index_in_si():
    group = kit_cell(KIT_CELL % "0.16")
    slews, loads = stimuli.kit_index(group, "power_outputs_1", HEADER)
    assert slews == pytest.approx([0.01 * NS, 1.5 * NS]) and loads == pytest.approx([0.5 * FF, 160 * FF])
    slews, loads = stimuli.kit_index(group, "power_inputs_1", HEADER)
    assert slews == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS]) and loads == []
    assert stimuli.kit_states(group) == ["D&GATE&Q"]


def test_kit_tables_on_two_grids_fail():
    with pytest.raises(MeasureError, match="2 index grids"):
        stimuli.kit_index(kit_cell(KIT_CELL % "0.17"), "power_outputs_1", HEADER)
    with pytest.raises(MeasureError, match="0 index grids"):
        stimuli.kit_index(kit_cell(KIT_CELL % "0.16"), "power_other", HEADER)


def test_a_kit_cell_without_leakage_fails():
    text = KIT_CELL.replace('when : "D&GATE&Q";', "").replace("value : 0.5;", "")
    with pytest.raises(MeasureError, match="states no leakage"):
        stimuli.kit_states(kit_cell(text % "0.16"))


def test_energy_by_hand_is_c_v_squared():
    """A load of 10 fF charged from the supply through any resistance: C V^2 = 32.4 fJ."""
    t = np.linspace(0, 4 * NS, 40001)
    tau = 0.05 * NS
    current = -np.where(t >= 1 * NS, 10 * FF * VDD / tau * np.exp(-(t - 1 * NS) / tau), 0.0)
    found = power.drawn({"time": t, "i(vdd)": current}, {"vdd": VDD}, 0.5 * NS, 3.9 * NS)

    # the trapezoid over the current's step at 1 ns adds half a sample, dt / (2 tau) = 1e-3
    assert found == pytest.approx(10 * FF * VDD ** 2 * (1 + 0.1e-12 / (2 * tau)), rel=1e-5)


# Tables from the jobs' supply energies

def drawn_change(rising, i, j=0, edge="", levels=None, stored=None, joules=10 * FF):
    """An energy over a 2 ns window of D, by default one that leaves the open latch with D at Q."""
    level = int(rising)
    change = Change("D", rising, 1 * NS, 3 * NS, (1 - level, level), levels or {"D": level, "GATE": 1},
                    level if stored is None else stored)
    return power.Drawn(change, joules, i, j, edge)


OPEN_LEAKS = [("D&GATE&Q", 1e-9), ("!D&GATE&!Q", 2e-9)]


def test_output_tables_take_out_leakage_and_the_loads_charge():
    print("rise_power less 1 nW over 2 ns and C VDD^2; fall_power less 2 nW over 2 ns")
    loads = [1 * FF, 2 * FF]
    energies = [drawn_change(rising, 0, j, "rise" if rising else "fall", joules=(j + 10) * FF)
                for j in range(2) for rising in (True, False)]
    rise, fall = power.output_power(LATCH, [1 * NS], loads, energies, OPEN_LEAKS, VDD)
    assert (rise.name, fall.name) == ("rise_power", "fall_power")
    expected = [(j + 10) * FF - 1e-9 * 2 * NS - loads[j] * VDD ** 2 for j in range(2)]
    assert rise.values[0] == pytest.approx(expected, rel=1e-12)
    assert fall.values[0] == pytest.approx([(j + 10) * FF - 2e-9 * 2 * NS for j in range(2)], rel=1e-12)


def test_an_output_table_with_an_entry_missing_fails():
    energies = [drawn_change(True, 0, 0, "rise"), drawn_change(False, 0, 0, "fall"), drawn_change(True, 0, 1, "rise")]
    with pytest.raises(MeasureError, match="fall_power was not measured"):
        power.output_power(LATCH, [1 * NS], [1 * FF, 2 * FF], energies, OPEN_LEAKS, VDD)


def test_an_energy_whose_state_has_no_leakage_fails():
    energies = [drawn_change(True, 0, 0, "rise"), drawn_change(False, 0, 0, "fall")]
    with pytest.raises(MeasureError, match="no leakage state"):
        power.output_power(LATCH, [1 * NS], [1 * FF], energies, OPEN_LEAKS[:1], VDD)


def test_input_tables_take_the_mean_over_the_states():
    print("D rising and falling while GATE is low, with Q at either level")
    leaks = [("D&!GATE&Q", 1e-9), ("D&!GATE&!Q", 3e-9), ("!D&!GATE&Q", 0.0), ("!D&!GATE&!Q", 0.0)]
    closed = [drawn_change(rising, 0, levels={"D": int(rising), "GATE": 0}, stored=stored, joules=joules)
              for rising, stored, joules in ((True, 1, 4 * FF), (True, 0, 8 * FF), (False, 1, -2 * FF), (False, 0, 0.0))]
    rise, fall = power.input_power(LATCH, "D", [1 * NS], closed, leaks)
    assert rise.values == pytest.approx([(4 * FF - 2e-18 + 8 * FF - 6e-18) / 2], rel=1e-12)
    assert fall.values == pytest.approx([-1 * FF], rel=1e-12)
    rise_only = drawn_change(True, 1, levels={"D": 1, "GATE": 0}, stored=1)
    with pytest.raises(MeasureError, match="D has no fall at slew 2 ns"):
        power.input_power(LATCH, "D", [1 * NS, 2 * NS], closed + [rise_only], leaks)


def test_the_power_jobs_of_a_latch():
    header = {**HEADER, "driver_waveform": RAMP}
    keys = [key for key, _ in power.jobs(setup_of(LATCH), kit_cell(KIT_CELL % "0.16"), header, SETTINGS)]
    assert keys == [("capacitance",), ("leakage",), ("Q", "D"), ("Q", "GATE"), ("D",), ("GATE",)]
    keys = [key for key, _ in power.jobs(setup_of(SCHMITT), kit_cell(KIT_CELL % "0.16"), header, SETTINGS)]
    assert keys == [("capacitance",), ("leakage",), ("Y", "A")]


def test_only_a_leakage_transient_whose_current_is_the_figure_takes_the_finer_step(monkeypatch):
    print("the dynamic latch's closed states at leakage_tmax, every other state at tmax_least")
    planned = {}

    def capture(setup, points, folder, title, settings):
        planned.update({point["raw"]: float(point["tmax"]) for point in points})
        raise RuntimeError("captured")

    monkeypatch.setattr(power, "transients", capture)
    settings = {**SETTINGS, "tmax_least": 20e-12, "leakage_tmax": 1e-12}
    whens = ["D&GATE&!Q_N", "D&!GATE&Q_N", "!D&!GATE&!Q_N"]
    for dynamic, closed_step in ((True, 1e-12), (False, 20e-12)):
        planned.clear()
        with pytest.raises(RuntimeError, match="captured"):
            power.leakage(setup_of(DYNAMIC), whens, settings, RAMP, Path("unused"), dynamic)
        assert planned == {"state0.raw": 20e-12, "state1.raw": closed_step, "state2.raw": closed_step}


@pytest.mark.parametrize("off, fails", [(1.01, True), (1.0, False)])
def test_a_leakage_transient_off_its_level_by_the_settled_share_fails(monkeypatch, off, fails):
    print("the dynamic latch's two closed states, Q_N low ending off its rail by off of the settled share")
    time = np.linspace(0, 2 * SETTINGS["leakage_settle"], 11)

    def settled(setup, points, folder, title, settings):
        ends = {"state0.raw": VDD, "state1.raw": off * SETTINGS["settled"] * VDD}
        return {point["raw"]: {"time": time, "v(out)": np.full(len(time), ends[point["raw"]]),
                               "i(vdd)": np.full(len(time), -1e-9)} for point in points}

    monkeypatch.setattr(power, "transients", settled)
    whens = ["D&!GATE&Q_N", "!D&!GATE&!Q_N"]
    if fails:
        with pytest.raises(MeasureError, match="state !D&!GATE&!Q_N: the transient leaves the output"):
            power.leakage(setup_of(DYNAMIC), whens, SETTINGS, RAMP, Path("unused"), dynamic=True)
    else:
        found = power.leakage(setup_of(DYNAMIC), whens, SETTINGS, RAMP, Path("unused"), dynamic=True)
        assert [when for when, _ in found] == whens
        assert [watts for _, watts in found] == pytest.approx([1e-9 * VDD] * 2)
