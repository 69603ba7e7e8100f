"""Constraints at Q loads against the written tables"""

import numpy as np
import pytest

from foldscan.liberty import constraint, qload, writer
from foldscan.measure import MeasureError

PS, FF = 1e-12, 1e-15
UNITS = writer.Units(1e-9, 1e-12, 1.0, 1e-9)
GATE, DATA, LOADS = [10 * PS, 500 * PS], [10 * PS, 500 * PS, 1500 * PS], [0.5 * FF, 23.4 * FF, 160 * FF]


def cube():
    """A 2x3x3 setup table whose every entry differs: 1 ps per GATE step, 10 ps per D step,
    100 ps per load step, plus a corner term."""
    values = np.zeros((2, 3, 3))
    for i in range(2):
        for j in range(3):
            for k in range(3):
                values[i, j, k] = (1 * i + 10 * j + 100 * k + i * j * k + 5) * PS
    return values


def lookup():
    return qload.Lookup(("related_pin_transition", "constrained_pin_transition",
                         "related_out_total_output_net_capacitance"), (GATE, DATA, LOADS), cube())


def at(gate, data, load):
    return {"related_pin_transition": gate, "constrained_pin_transition": data,
            "related_out_total_output_net_capacitance": load}


def by_hand(gate, data, load):
    """The cube's entry, trilinear by hand."""
    def axis(x, index):
        k = min(max(np.searchsorted(index, x) - 1, 0), len(index) - 2)
        return k, (x - index[k]) / (index[k + 1] - index[k])
    (i, s), (j, t), (k, u) = axis(gate, GATE), axis(data, DATA), axis(load, LOADS)
    total = 0.0
    for a, wa in ((i, 1 - s), (i + 1, s)):
        for b, wb in ((j, 1 - t), (j + 1, t)):
            for c, wc in ((k, 1 - u), (k + 1, u)):
                total += wa * wb * wc * cube()[a, b, c]
    return total


def test_a_grid_point_is_its_entry():
    assert qload.interpolate(lookup(), at(500 * PS, 500 * PS, 23.4 * FF)) == pytest.approx(cube()[1, 1, 1])


@pytest.mark.parametrize("point", [(200 * PS, 700 * PS, 100 * FF), (300 * PS, 1200 * PS, 150 * FF),
                                   (20 * PS, 100 * PS, 5 * FF)])
def test_off_the_grid_in_every_axis_and_in_the_last_interval(point):
    found = qload.interpolate(lookup(), at(*point))
    assert found == pytest.approx(by_hand(*point), rel=1e-12)


def test_the_load_axis_at_its_last_interval_by_hand():
    # 100 fF lies 0.5466 of the way from 23.4 to 160 fF: 105 + 0.5466 * 100 ps at GATE and D's first points
    share = (100 - 23.4) / (160 - 23.4)
    assert qload.interpolate(lookup(), at(10 * PS, 10 * PS, 100 * FF)) == pytest.approx((105 + share * 100) * PS)


def test_past_the_ends_the_last_interval_goes_on():
    share = (200 - 23.4) / (160 - 23.4)
    assert qload.interpolate(lookup(), at(10 * PS, 10 * PS, 200 * FF)) == pytest.approx((105 + share * 100) * PS)


def test_a_table_without_the_load_axis_ignores_the_load():
    flat = qload.Lookup(("related_pin_transition", "constrained_pin_transition"), (GATE, DATA), cube()[:, :, 0])
    assert qload.interpolate(flat, at(10 * PS, 10 * PS, 160 * FF)) == pytest.approx(5 * PS)


def test_a_point_without_an_axis_of_the_table_fails():
    with pytest.raises(MeasureError, match="related_out"):
        qload.interpolate(lookup(), {"related_pin_transition": 0, "constrained_pin_transition": 0})


@pytest.mark.parametrize("table, measured, pct", [(42 * PS, 40 * PS, 5.0), (10 * PS, 8 * PS, 5.0),
                                                  (-105 * PS, -100 * PS, -5.0), (38 * PS, 40 * PS, -5.0)])
def test_the_error_is_in_percent_of_the_value_or_of_40_ps(table, measured, pct):
    assert qload.error_pct(table, measured, 40 * PS) == pytest.approx(pct)


def test_the_error_just_past_its_bound():
    assert abs(qload.error_pct(42.1 * PS, 40 * PS, 40 * PS)) > 5
    assert abs(qload.error_pct(8 * PS, 10.1 * PS, 40 * PS)) > 5


@pytest.mark.parametrize("first, second", [(-7.0, -3.0), (-3.0, -7.0)])
def test_the_worst_takes_the_table_furthest_under_in_either_order(first, second):
    rows = [{"kind": "setup", "pct": first}, {"kind": "setup", "pct": second}, {"kind": "setup", "pct": 40.0},
            {"kind": "hold", "pct": -50.0}]
    assert qload.worst(rows, "setup") == 7.0


def test_a_table_on_the_safe_side_everywhere_counts_nothing():
    rows = [{"kind": "pulse", "pct": 12.0}, {"kind": "pulse", "pct": 0.0}]
    assert qload.worst(rows, "pulse") == 0.0
    assert qload.safest(rows, "pulse")["pct"] == 12.0


def test_a_table_just_under_its_bound():
    assert qload.worst([{"kind": "hold", "pct": qload.error_pct(37.9 * PS, 40 * PS, 40 * PS)}], "hold") > 5
    assert qload.worst([{"kind": "hold", "pct": qload.error_pct(38.1 * PS, 40 * PS, 40 * PS)}], "hold") < 5


def test_no_point_of_a_kind_fails():
    with pytest.raises(MeasureError, match="no pulse"):
        qload.worst([{"kind": "setup", "pct": 1.0}], "pulse")


def constraint_table(name, values):
    return writer.Table(name, "time", GATE, DATA, values, index_1_kind="related", index_2_kind="constrained")


def library(drop="", cell=None):
    """A written Liberty of one latch (default: setup and hold on the slews, pulse width on GATE's
    slew)."""
    flat = cube()[:, :, 0]
    pin_d = writer.Pin("D", "input", timings=[
        writer.Timing("GATE", "setup_falling", [constraint_table("rise_constraint", flat),
                                                constraint_table("fall_constraint", flat + 1 * PS)]),
        writer.Timing("GATE", "hold_falling", [constraint_table("rise_constraint", -flat),
                                               constraint_table("fall_constraint", -flat - 1 * PS)])])
    pulse = writer.Table("rise_constraint", "time", GATE, [], np.array([44 * PS, 460 * PS]), index_1_kind="related")
    pin_gate = writer.Pin("GATE", "input", timings=[writer.Timing("GATE", "min_pulse_width", [pulse])])
    pin_q = writer.Pin("Q", "output", function="IQ", max_capacitance=160.227 * FF)
    cell = cell or writer.LibCell("foldscan_dlatch", 1.0, [pin_d, pin_gate, pin_q], [])
    header = {"capacitive_load_unit": (1.0, "pf"), "time_unit": "1ns", "voltage_unit": "1V",
              "leakage_power_unit": "1nW", "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
              "delay_model": "table_lookup", "nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8,
              "default_operating_conditions": "tt", "operating_conditions": {"process": 1.0}, "voltage_map": {}}
    header.update({key: 50.0 for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                                         "output_threshold_pct_rise", "output_threshold_pct_fall",
                                         "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                                         "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                                         "slew_derate_from_library", "default_max_transition")})
    text = writer.library("test", header, [cell], ["test"])
    return text.replace(drop, "") if drop else text


def test_the_written_tables_read_back_and_ignore_the_load():
    tables, max_load = qload.read_tables(library(), "foldscan_dlatch")
    assert max_load == pytest.approx(160.227 * FF)
    assert qload.interpolate(tables[("setup", "fall")], at(200 * PS, 700 * PS, 100 * FF)) == \
        pytest.approx(by_hand(200 * PS, 700 * PS, 0.5 * FF) + 1 * PS, rel=1e-9)
    assert qload.interpolate(tables[("hold", "rise")], at(10 * PS, 10 * PS, 160 * FF)) == pytest.approx(-5 * PS)
    pulse = tables[("pulse", "high")]
    assert pulse.variables == ("related_pin_transition",)
    assert qload.interpolate(pulse, at(255 * PS, 0, 100 * FF)) == pytest.approx(252 * PS)


def test_a_missing_table_fails():
    text = library(drop='timing_type : "hold_falling";')
    with pytest.raises(MeasureError, match="hold"):
        qload.read_tables(text, "foldscan_dlatch")


def test_an_unknown_axis_fails():
    text = library().replace('variable_2 : "constrained_pin_transition";',
                             'variable_2 : "total_output_net_capacitance";')
    with pytest.raises(MeasureError, match="total_output_net_capacitance is none of"):
        qload.read_tables(text, "foldscan_dlatch")


def test_a_garbled_liberty_fails():
    with pytest.raises(Exception, match="parse"):
        qload.read_tables(library()[:-40], "foldscan_dlatch")


def test_another_cell_is_not_read():
    with pytest.raises(MeasureError, match="no cell nokit_latch"):
        qload.read_tables(library(), "nokit_latch")


SETTINGS = {"settle": 0.75e-9, "settle_per_farad": 10e3, "tmax": 2e-12, "tmax_per_farad": 100,
            "coarse_tmax": 10e-12, "coarse_tmax_per_farad": 500, "glitch": 0.1}


def test_the_tables_settle_and_step_limits_grow_with_the_load():
    found = constraint.at_load(SETTINGS, 160e-15)
    assert found["settle"] == pytest.approx(2.35e-9) and found["tmax"] == pytest.approx(18e-12)
    assert found["coarse_tmax"] == pytest.approx(90e-12) and found["load"] == 160e-15 and found["glitch"] == 0.1
    assert SETTINGS["tmax"] == 2e-12


def test_the_bench_keeps_the_settle_but_not_the_step_limits():
    found = qload.run_settings(SETTINGS, 160e-15, "")
    assert found["settle"] == pytest.approx(2.35e-9) and found["load"] == 160e-15
    assert (found["tmax"], found["coarse_tmax"]) == (2e-12, 10e-12)


def test_a_kit_cell_on_q_leaves_no_capacitor():
    found = qload.run_settings(SETTINGS, 2.3e-15, "xqload out ...")
    assert found["load"] == 0.0 and found["fixture"] == "xqload out ..."
    assert found["settle"] == pytest.approx(0.773e-9)


def test_the_kit_inverter_hangs_on_q(tt):
    load, fixture = qload.kit_load(tt, "sky130_fd_sc_hd__inv_1")
    assert 1 * FF < load < 5 * FF
    assert fixture.splitlines()[1] == "xqload out 0 0 vdd vdd qload_out sky130_fd_sc_hd__inv_1"


def test_a_kit_cell_of_two_inputs_is_refused(tt):
    with pytest.raises(MeasureError, match="one input"):
        qload.kit_load(tt, "sky130_fd_sc_hd__nand2_1")


def test_a_pulse_runs_each_gate_slew_once():
    slews = [(10 * PS, 10 * PS), (500 * PS, 10 * PS), (500 * PS, 500 * PS)]
    assert qload.pairs_for("pulse", slews) == [(10 * PS, 10 * PS), (500 * PS, 500 * PS)]
    assert qload.pairs_for("setup", slews) == slews


# the written tables with Q's load as an axis

def setup_table(values=None, name="rise_constraint"):
    return writer.Table(name, "time", GATE, DATA, cube() if values is None else values, index_1_kind="related",
                        index_2_kind="constrained", index_3=LOADS)


def pulse_table():
    values = np.array([[44 * PS, 100 * PS, 730 * PS], [460 * PS, 520 * PS, 1100 * PS]])
    return writer.Table("rise_constraint", "time", GATE, LOADS, values, index_1_kind="related",
                        index_2_kind="related_out")


def test_a_three_axis_table_is_written_index_by_index():
    lines = writer.table_lines(setup_table(), UNITS, 0)
    assert lines[0] == 'rise_constraint ("related_constrained_related_out_2x3x3") {'
    assert lines[3] == '    index_3("0.0005000000, 0.0234000000, 0.1600000000");'
    body = "\n".join(lines[4:])
    assert body.count('"') == 2 * 6
    # the second string is GATE 10 ps, D 500 ps, over the loads
    assert '"0.0150000000, 0.1150000000, 0.2150000000"' in body.splitlines()[1]


def test_a_table_whose_values_miss_its_indices_fails():
    with pytest.raises(MeasureError, match="2x3x2"):
        writer.table_lines(setup_table(cube()[:, :, :2]), UNITS, 0)


def test_an_index_3_without_index_2_fails():
    table = writer.Table("rise_constraint", "time", GATE, [], np.zeros(2), index_1_kind="related", index_3=LOADS)
    with pytest.raises(MeasureError, match="no index_2"):
        writer.table_lines(table, UNITS, 0)


def test_the_templates_name_each_variable_and_the_timing_its_output():
    pins = [writer.Pin("D", "input", timings=[writer.Timing("GATE", "setup_falling", [setup_table()],
                                                            related_output_pin="Q")]),
            writer.Pin("GATE", "input", timings=[writer.Timing("GATE", "min_pulse_width", [pulse_table()],
                                                               related_output_pin="Q")])]
    found = writer.templates([writer.LibCell("c", 1.0, pins, [])])
    assert found[("lu_table_template", "related_constrained_related_out_2x3x3")][2] == \
        '    variable_3 : "related_out_total_output_net_capacitance";'
    assert found[("lu_table_template", "related_related_out_2x3")][1] == \
        '    variable_2 : "related_out_total_output_net_capacitance";'
    lines = writer.pin_lines(pins[0], UNITS)
    start = lines.index("            timing () {")
    assert lines[start + 1:start + 3] == ['                related_pin : "GATE";', '                related_output_pin : "Q";']


def library_with_loads():
    """The latch of library() with Q's load as an axis of every constraint."""
    pin_d = writer.Pin("D", "input", timings=[
        writer.Timing("GATE", "setup_falling", [setup_table(), setup_table(name="fall_constraint")],
                      related_output_pin="Q"),
        writer.Timing("GATE", "hold_falling", [setup_table(-cube()), setup_table(-cube(), "fall_constraint")],
                      related_output_pin="Q")])
    pin_gate = writer.Pin("GATE", "input", timings=[writer.Timing("GATE", "min_pulse_width", [pulse_table()],
                                                                  related_output_pin="Q")])
    pin_q = writer.Pin("Q", "output", function="IQ", max_capacitance=160.227 * FF)
    return library(cell=writer.LibCell("foldscan_dlatch", 1.0, [pin_d, pin_gate, pin_q], []))


def test_a_written_three_axis_table_reads_back_off_the_grid():
    tables, _ = qload.read_tables(library_with_loads(), "foldscan_dlatch")
    point = (300 * PS, 1200 * PS, 150 * FF)
    assert tables[("setup", "rise")].variables[2] == "related_out_total_output_net_capacitance"
    assert qload.interpolate(tables[("setup", "rise")], at(*point)) == pytest.approx(by_hand(*point), rel=1e-9)
    assert qload.interpolate(tables[("hold", "fall")], at(*point)) == pytest.approx(-by_hand(*point), rel=1e-9)
    share = (100 - 23.4) / (160 - 23.4)
    assert qload.interpolate(tables[("pulse", "high")], at(10 * PS, 0, 100 * FF)) == \
        pytest.approx((100 + share * 630) * PS)


def test_a_table_without_the_index_its_template_names_fails():
    text = library_with_loads()
    cut = text.index("index_3(", text.index("cell ("))
    text = text[:cut] + text[text.index("\n", cut) + 1:]
    with pytest.raises(MeasureError, match="no index_3"):
        qload.read_tables(text, "foldscan_dlatch")


def slice_at(offset):
    return writer.Table("rise_constraint", "time", GATE, DATA, cube()[:, :, 0] + offset, index_1_kind="related",
                        index_2_kind="constrained")


def test_tables_at_each_load_stack_on_a_third_axis():
    found = constraint.by_load([(0.5 * FF, slice_at(0)), (23.4 * FF, slice_at(1 * PS)), (160 * FF, slice_at(9 * PS))])
    assert found.index_3 == [0.5 * FF, 23.4 * FF, 160 * FF] and found.values.shape == (2, 3, 3)
    assert found.values[1, 2, 2] == pytest.approx(cube()[1, 2, 0] + 9 * PS)
    assert found.values[1, 2, 1] == pytest.approx(cube()[1, 2, 0] + 1 * PS)


def test_a_pulse_width_at_each_load_takes_the_load_as_its_second_axis():
    pulse = [(load, writer.Table("rise_constraint", "time", GATE, [], np.array([k, 10 + k]) * PS,
                                 index_1_kind="related")) for k, load in enumerate(LOADS)]
    found = constraint.by_load(pulse)
    assert (found.index_2, found.index_2_kind) == (LOADS, "related_out")
    assert found.values[1].tolist() == pytest.approx([10 * PS, 11 * PS, 12 * PS])


def test_one_load_keeps_the_table():
    table = slice_at(0)
    assert constraint.by_load([(0.5 * FF, table)]) is table


@pytest.mark.parametrize("loads", [[23.4 * FF, 0.5 * FF], [0.5 * FF, 0.5 * FF], []])
def test_loads_that_do_not_rise_fail(loads):
    with pytest.raises(MeasureError):
        constraint.by_load([(load, slice_at(0)) for load in loads])
