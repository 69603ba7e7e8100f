"""Restarted runs past the floor, without ngspice"""

import json
import math

import numpy as np
import pytest

from foldscan.latch import restart
from foldscan.measure import MeasureError
from foldscan.ngspice import NgspiceError

VDD = 1.8
T_H = 1.7e-9
LOOP = "xdut.a_560_47#"


def write_raw(path, vectors):
    """An ngspice binary raw file of a transient: {name: values}, time first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: today", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    head = ("\n".join(lines) + "\nBinary:\n").encode()
    body = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    path.write_bytes(head + body)
    return path


def hang_raw(path, loop=LOOP):
    t = np.linspace(0, T_H, 5)
    vectors = {"time": t, "v(out)": np.full(5, 1.5), "v(in)": np.zeros(5), f"v({loop})": np.linspace(1.8, 0.8123, 5),
               "v(m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt#body)": np.full(5, 1.8)}
    return write_raw(path, vectors)


# the saved state


def test_state_reads_every_node_but_the_devices_own(tmp_path):
    state = restart.read_state(hang_raw(tmp_path / "hang0.raw"), T_H, LOOP)
    assert state == {"out": 1.5, "in": 0.0, LOOP: 0.8123}


def test_state_without_the_loop_node_fails(tmp_path):
    with pytest.raises(MeasureError, match="no loop node"):
        restart.read_state(hang_raw(tmp_path / "hang0.raw", loop="xdut.other"), T_H, LOOP)


def test_state_of_a_missing_raw_fails(tmp_path):
    with pytest.raises(NgspiceError, match="missing"):
        restart.read_state(tmp_path / "none.raw", T_H, LOOP)


@pytest.mark.parametrize("garble", ["cut", "header"])
def test_state_of_a_garbled_raw_fails(tmp_path, garble):
    path = hang_raw(tmp_path / "hang0.raw")
    data = path.read_bytes()
    path.write_bytes(data[:-12] if garble == "cut" else data.replace(b"No. Points: 5", b"No. Points: x"))
    with pytest.raises(NgspiceError):
        restart.read_state(path, T_H, LOOP)


def test_state_cut_at_another_time_fails(tmp_path):
    with pytest.raises(NgspiceError, match="does not end"):
        restart.read_state(hang_raw(tmp_path / "hang0.raw"), 1.9e-9, LOOP)


# the offset bisection


def test_bisection_whose_ends_decide_alike_fails():
    with pytest.raises(MeasureError, match="alike"):
        restart.separatrix([(True, True), (True, True)], (0.01, 0.01000001), 0.05)


@pytest.mark.parametrize("bracket", [(-0.05, -0.05 + 1e-18), (0.05 - 1e-18, 0.05)])
def test_bisection_that_reaches_its_step_count_without_a_crossing_fails(bracket):
    # the ends decide apart, but every step decided like one end: the bracket closed on the other
    with pytest.raises(MeasureError, match="never crossed"):
        restart.separatrix([(False, False), (True, True)], bracket, 0.05)


@pytest.mark.parametrize("ends, in_phase", [([(False, False), (True, True)], True),
                                            ([(True, False), (False, True)], False)])
def test_bisection_gives_the_output_phase(ends, in_phase):
    assert restart.separatrix(ends, (-3.9e-4, -3.9e-4 + 1e-18), 0.05) is in_phase


def test_output_against_the_loop_node_at_one_end_only_fails():
    with pytest.raises(MeasureError, match="against"):
        restart.separatrix([(False, False), (True, False)], (1e-4, 1e-4 + 1e-18), 0.05)


# Delta T_equiv, the neighbours' ratios and W(t)


def test_equivalent_delta_by_hand():
    # 1e-6 V from the separatrix at 4e-4 V, the run's Delta T 3e-20 s: 3e-20 / 400 = 7.5e-23 s
    assert restart.equivalent(-4.01e-4, -4e-4, 3e-20) == pytest.approx(7.5e-23, rel=1e-9)
    assert restart.equivalent(-3.99e-4, -4e-4, 3e-20) == pytest.approx(7.5e-23, rel=1e-9)
    assert restart.equivalent(0.0, -4e-4, 3e-20) == pytest.approx(3e-20, rel=1e-12)


def test_equivalent_on_the_separatrix_fails():
    with pytest.raises(MeasureError, match="separatrix"):
        restart.equivalent(1e-6, 0.0, 3e-20)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_ratios_show(order):
    # 4e-4 V at 3e-20 s, 1.3e-3 V at 1e-19 s: 1.3e16 over 1.3333e16 V/s, 2.5 % apart; the other
    # order gives 1 / 0.975 - 1
    pairs = [(3e-20, 4e-4), (1e-19, 1.3e-3)][::order]
    expected = 0.025 if order == 1 else 1 / 0.975 - 1
    assert restart.ratio_agreement(*pairs) == pytest.approx(expected, rel=1e-9)


def test_equal_ratios_agree():
    assert restart.ratio_agreement((3e-20, 4e-4), (1e-19, 4e-4 / 0.3)) == pytest.approx(0.0, abs=1e-12)


def test_ratios_of_opposite_sign_fail():
    with pytest.raises(MeasureError, match="sign"):
        restart.ratio_agreement((3e-20, 4e-4), (1e-19, -1.3e-3))


# tr_total = 0.5 ns + 50 ps ln(1e-20 / Delta T_equiv)
PS = 1e-12
POINTS = [(delta, 500 * PS + 50 * PS * math.log(1e-20 / delta)) for delta in (1e-21, 1e-23, 1e-24, 1e-26)]


def test_window_off_the_points_by_hand():
    # 1 ns lies between tr(1e-24) = 960.5 ps and tr(1e-26) = 1190.8 ps, the last interval
    t = 1.0e-9
    # ln W = ln 1e-24 + (ln 1e-26 - ln 1e-24) (1000 - 960.517) / (1190.776 - 960.517)
    low, high = 500 + 50 * math.log(1e4), 500 + 50 * math.log(1e6)
    expected = math.exp(math.log(1e-24) + (math.log(1e-26) - math.log(1e-24)) * (1000 - low) / (high - low))
    assert restart.window_at(t, POINTS) == pytest.approx(expected, rel=1e-9)
    # on the law itself: exp(-(1000 - 500) / 50) 1e-20
    assert restart.window_at(t, POINTS) == pytest.approx(1e-20 * math.exp(-10), rel=1e-9)


def test_window_in_the_first_interval_by_hand():
    # between 1e-21 (615.1 ps) and 1e-23 (845.4 ps): 700 ps is exp(-4) 1e-20
    assert restart.window_at(700 * PS, POINTS) == pytest.approx(1e-20 * math.exp(-4), rel=1e-9)


def test_window_on_a_point_and_at_the_last():
    assert restart.window_at(POINTS[1][1], POINTS) == pytest.approx(1e-23, rel=1e-9)
    assert restart.window_at(POINTS[-1][1], POINTS) == pytest.approx(1e-26, rel=1e-9)


@pytest.mark.parametrize("t", [POINTS[0][1] * (1 - 1e-9), POINTS[-1][1] * (1 + 1e-9), 2.5e-9])
def test_window_outside_the_runs_fails(t):
    with pytest.raises(MeasureError, match="outside"):
        restart.window_at(t, POINTS)


def test_window_of_unsorted_points_by_hand():
    assert restart.window_at(700 * PS, POINTS[::-1]) == pytest.approx(1e-20 * math.exp(-4), rel=1e-9)


def test_window_of_a_tr_that_does_not_grow_fails():
    with pytest.raises(MeasureError, match="grow"):
        restart.window_at(700 * PS, [(1e-21, 800 * PS), (1e-23, 800 * PS), (1e-24, 900 * PS)])


# the restart's own floor and a side's summary


def rows_of(pairs, own="taken"):
    other = "kept" if own == "taken" else "taken"
    rows = []
    for r, (first, second) in pairs:
        for decision in (first, second):
            delta = r * 1e-20
            tr = 500 * PS + 50 * PS * math.log(1e-20 / delta) + (0 if decision == own else -60 * PS)
            rows.append({"r": r, "dv": 0.0, "delta_equiv": delta, "decision": decision, "region": decision,
                         "loop_end": 0.0, "tr_total": tr})
    return rows


def test_floor_is_the_first_pair_decided_alike():
    rows = rows_of([(1e-1, ("taken", "kept")), (1e-2, ("taken", "kept")), (1e-3, ("kept", "kept")),
                    (1e-4, ("taken", "kept"))])
    assert restart.restart_floor(rows, "taken", 0.8) == {0: 1e-3}
    found = restart.summarise(rows, "right", [700 * PS], margin=1.0)
    assert found["tr_range"] == pytest.approx([500 * PS + 50 * PS * math.log(10), 500 * PS + 50 * PS * math.log(100)])
    assert found["slope"] == pytest.approx(50 * PS, rel=1e-9)
    # 700 ps lies between r = 0.1 (615.1 ps) and 0.01 (730.3 ps): exp(-4) 1e-20
    assert found["W"][repr(700 * PS)] == pytest.approx(1e-20 * math.exp(-4), rel=1e-9)


def test_hidden_runs_are_decided_on_the_loop_node():
    rows = rows_of([(1e-1, ("taken", "kept")), (1e-2, ("taken", "kept")), (1e-3, ("taken", "kept"))], own="kept")
    rows[1]["region"] = "hidden"
    rows[1]["tr_total"] = math.nan
    found = restart.summarise(rows, "left", [], margin=1.0)
    assert found["hidden"] == [1e-21]
    # the kept run at r = 0.1 is hidden; the next, at r = 0.01, crosses at 730.3 ps
    assert found["visible_from"] == pytest.approx(500 * PS + 50 * PS * math.log(100))


# a restarted run's outcome: Q rises to 1.8 V at 0.3 ns after t_h, the loop node with it


def test_judge_of_a_taken_run():
    t = np.array([0, 0.2e-9, 0.3e-9, 1e-9])
    run = restart.judge(restart.Restart(1e-6), t, np.array([0.9, 1.0, 1.8, 1.8]), np.array([0.8, 0.9, 1.8, 1.8]),
                        VDD, "rise", True)
    assert (run.decision, run.region) == ("taken", "taken")
    # 1.62 V lies 0.62 / 0.8 of the way from 0.2 to 0.3 ns
    assert run.tr_own == pytest.approx(0.2775e-9, rel=1e-9)


def test_judge_of_a_hidden_run():
    # D fell: the kept side holds Q high; Q dips to 1.7 V, never under 90 %
    t = np.array([0, 0.5e-9, 1e-9])
    run = restart.judge(restart.Restart(1e-6), t, np.array([1.75, 1.7, 1.8]), np.array([0.8, 1.2, 1.8]), VDD,
                        "fall", True)
    assert (run.decision, run.region) == ("kept", "hidden")
    assert math.isnan(run.tr_own)


def test_a_later_stage_takes_over_below_its_largest_delta():
    # stage 0 down to 1e-24 (r = 1e-4), stage 1 from 1e-23 to 1e-26 and 1 ps later than the law:
    # stage 0's runs at 1e-23 and 1e-24 fall in stage 1's range and give the overlap, -1 ps
    first = rows_of([(r, ("taken", "kept")) for r in (1e-1, 1e-2, 1e-3, 1e-4)])
    second = rows_of([(r, ("taken", "kept")) for r in (1e-3, 1e-4, 1e-5, 1e-6)])
    for row in second:
        row["stage"] = 1
        row["tr_total"] += 1 * PS
    found = restart.summarise(first + second, "right", [], margin=1.0)
    assert found["tr_range"] == pytest.approx([500 * PS + 50 * PS * math.log(10),
                                               501 * PS + 50 * PS * math.log(1e6)])
    assert found["overlap"] == pytest.approx(-1 * PS, rel=1e-6)
    assert found["slope"] == pytest.approx(50 * PS, rel=0.01)


def test_runs_under_the_margin_over_the_floor_leave():
    rows = rows_of([(r, ("taken", "kept")) for r in (1e-1, 1e-2, 1e-3, 1e-4, 1e-5)] + [(1e-6, ("kept", "kept"))])
    found = restart.summarise(rows, "right", [], margin=100.0)
    assert found["restart_floor"] == {0: 1e-6}
    # r = 1e-5 lies under 100 times the floor
    assert found["tr_range"][1] == pytest.approx(500 * PS + 50 * PS * math.log(1e4))


def test_floor_where_the_gain_falls():
    # the law's 115.1 ps a decade down to r = 1e-5, then 50 ps: under 0.8 of the median
    rows = rows_of([(r, ("taken", "kept")) for r in (1e-1, 1e-2, 1e-3, 1e-4, 1e-5, 1e-6)])
    for row in rows:
        if row["r"] == 1e-6 and row["decision"] == "taken":
            row["tr_total"] -= 65.1 * PS
    assert restart.restart_floor(rows, "taken", 0.8) == {0: 1e-6}
    assert restart.restart_floor(rows, "kept", 0.8) == {0: None}


# the blended restart: every node moved along the step between neighbouring runs
@pytest.mark.parametrize("bracket", [(-2.0, -2.0 + 1e-17), (1.0 - 1e-17, 1.0)])
def test_a_blend_bisection_closing_on_an_end_of_its_window_fails(bracket):
    with pytest.raises(MeasureError, match="never crossed"):
        restart.separatrix([(False, False), (True, True)], bracket, (-2.0, 1.0))
    assert restart.separatrix([(False, False), (True, True)], (-0.46, -0.46 + 1e-17), (-2.0, 1.0))


def test_blend_equivalent_by_hand():
    # a* -0.4612 between 3.162e-20 and 1e-19 s: a run 1e-3 past it is 1e-3 * 6.838e-20 = 6.838e-23 s from Tc
    assert restart.blend_equivalent(-0.4622, -0.4612, 3.162e-20, 1e-19) == pytest.approx(6.838e-23, rel=1e-9)
    assert restart.blend_equivalent(-0.4602, -0.4612, 1e-19, 3.162e-20) == pytest.approx(6.838e-23, rel=1e-9)


def test_a_blend_of_states_with_other_nodes_fails(tmp_path):
    settings = {"loop": LOOP, "perturb": "blend"}
    pair = [(3.162e-20, {LOOP: 0.88, "xdut.y": 0.9}), (1e-19, {LOOP: 0.881})]
    with pytest.raises(MeasureError, match="same nodes"):
        restart.blend_stage(None, 8.95e-15, "rise", pair, settings, tmp_path, None)


# the base run and t_h


def sweep_of(deltas, limit=1e-20, t0=1e-10):
    return {"fit_limit": limit, "fits": {"right": {"t0": t0, "tau": 50e-12}},
            "runs": [{"side": "right", "delta": delta, "kind": "sweep", "region": "metastable", "tr": 1e-9}
                     for delta in deltas]}


def test_base_run_is_the_deepest_at_above_times_the_limit():
    base, neighbour = restart.pick(sweep_of([3.16e-18, 1e-17, 3.16e-17, 1e-16]), "right", 1000)
    assert (base["delta"], neighbour["delta"]) == (1e-17, 3.16e-17)


def test_a_run_just_under_above_times_the_limit_is_left():
    base, _ = restart.pick(sweep_of([0.999e-17, 3.16e-17, 1e-16]), "right", 1000)
    assert base["delta"] == 3.16e-17


def test_fewer_than_two_runs_over_the_limit_fail():
    with pytest.raises(MeasureError, match="needs 2"):
        restart.pick(sweep_of([1e-18, 1e-17]), "right", 1000)


SKEW = {"tclose": 1e-9, "clock_edge": 20e-12}


def test_t_h_lies_remaining_tau_before_the_escape_by_hand():
    # 1.91e-9 - 10 * 50e-12
    assert restart.hang_time(1.91e-9, SKEW, 10, 50e-12) == pytest.approx(1.41e-9, rel=1e-12)


def test_t_h_inside_the_closing_edge_fails():
    # the clock's 50 % point at 1.01 ns, its edge ends 10 ps later
    assert restart.hang_time(1.515e-9, SKEW, 10, 49.4e-12) == pytest.approx(1.021e-9, rel=1e-12)
    with pytest.raises(MeasureError, match="inside its edge"):
        restart.hang_time(1.515e-9, SKEW, 10, 49.6e-12)


def escape_wave(level=0.8, t_esc=1.5e-9, rising=True):
    t = np.linspace(0, 3e-9, 3001)
    away = np.where(t > t_esc, (t - t_esc) * 1e9, 0.0) * (1 if rising else -1)
    return t, level + away


@pytest.mark.parametrize("rising", [True, False])
def test_escape_is_where_the_loop_node_lies_share_of_vdd_from_its_hang_level(rising):
    t, loop = escape_wave(rising=rising)
    # 0.1 * 1.8 V at 1 V/ns: 180 ps after 1.5 ns, on the first point past it
    assert restart.escape_time(t, loop, 1.8, 1e-9, 0.1) == pytest.approx(1.681e-9, abs=1.1e-12)


def test_a_loop_node_that_stays_in_its_hang_fails():
    t, loop = escape_wave(t_esc=2.9e-9)
    with pytest.raises(MeasureError, match="never leaves"):
        restart.escape_time(t, loop, 1.8, 1e-9, 0.1)


def test_a_run_that_ends_before_the_middle_of_its_hang_fails():
    t, loop = escape_wave()
    with pytest.raises(MeasureError, match="ends before"):
        restart.escape_time(t, loop, 1.8, 3.5e-9, 0.1)


# the restart against the sweep


SWEEP_RUNS = {"fit_limit": 1e-21, "runs": [
    {"side": "right", "kind": "sweep", "region": "metastable", "delta": delta, "tr": tr}
    for delta, tr in ((1e-17, 900e-12), (1e-18, 1020e-12), (1e-19, 1150e-12), (1e-21, 1400e-12))]}


def row(delta, tr, stage=0, region="taken"):
    return {"stage": stage, "region": region, "delta_equiv": delta, "tr_total": tr}


def test_overlap_off_the_sweeps_runs_by_hand():
    # halfway in ln Delta T between 1e-18 (1020 ps) and 1e-19 (1150 ps): 1085 ps
    gap = restart.sweep_overlap([row(10 ** -18.5, 1086e-12)], SWEEP_RUNS, "right")
    assert gap == pytest.approx(1e-12, rel=1e-6)


def test_overlap_in_the_last_interval_by_hand():
    # a quarter of the way from 1e-19 (1150 ps) to the deepest, 1e-21 (1400 ps): 1212.5 ps
    gap = restart.sweep_overlap([row(10 ** -19.5, 1210e-12)], SWEEP_RUNS, "right")
    assert gap == pytest.approx(-2.5e-12, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_is_the_largest_gap_either_way(order):
    rows = [row(1e-18, 1021e-12), row(1e-19, 1147e-12)][::order]
    assert restart.sweep_overlap(rows, SWEEP_RUNS, "right") == pytest.approx(-3e-12, rel=1e-6)


def test_overlap_leaves_runs_past_the_sweep_later_stages_and_the_other_level():
    rows = [row(1e-23, 2000e-12), row(1e-18, 1030e-12, stage=1), row(1e-18, 1030e-12, region="kept")]
    assert restart.sweep_overlap(rows, SWEEP_RUNS, "right") is None


def test_sweep_runs_under_the_fit_limit_are_left():
    # with fit_limit 1e-19 the deepest sweep run counted is 1e-19
    assert restart.sweep_overlap([row(10 ** -19.5, 1210e-12)], dict(SWEEP_RUNS, fit_limit=1e-19), "right") is None


def test_a_stage_reaches_past_the_settling_times_only_on_its_own_level():
    rows = [{"stage": 1, "r": 1e-2, "decision": "kept", "region": "kept", "tr_total": 2.5e-9 * (1 - 1e-9)},
            {"stage": 1, "r": 1e-2, "decision": "taken", "region": "taken", "tr_total": 3e-9},
            {"stage": 0, "r": 1e-2, "decision": "kept", "region": "kept", "tr_total": 3e-9},
            {"stage": 1, "r": 1e-3, "decision": "kept", "region": "kept", "tr_total": math.nan}]
    assert not restart.reached(rows, 1, "kept", [2.0e-9, 2.5e-9])
    rows.append({"stage": 1, "r": 1e-3, "decision": "taken", "region": "taken", "tr_total": 2.4e-9})
    rows.append({"stage": 1, "r": 1e-4, "decision": "kept", "region": "kept", "tr_total": 2.5e-9})
    rows.append({"stage": 1, "r": 1e-4, "decision": "taken", "region": "taken", "tr_total": 2.5e-9})
    assert restart.reached(rows, 1, "kept", [2.5e-9, 2.0e-9])
    assert not restart.reached(rows, 2, "kept", [2.5e-9])


def test_runs_near_the_floor_do_not_reach():
    # the pair at r = 1e-6 decides alike: the floor, so runs count from r = 1e-4 up
    rows = [{"stage": 0, "r": r, "decision": decision, "region": decision, "tr_total": tr}
            for r, tr in ((1e-2, 1.9e-9), (1e-3, 2.0e-9), (1e-4, 2.1e-9), (1e-5, 2.4e-9))
            for decision in ("kept", "taken")]
    rows += [{"stage": 0, "r": 1e-6, "decision": "kept", "region": "kept", "tr_total": 2.6e-9}] * 2
    assert not restart.reached(rows, 0, "kept", [2.5e-9])
    assert restart.reached(rows, 0, "kept", [2.1e-9])


def test_the_report_reads_a_floor_back_from_restart_json(capsys):
    found = {"side": "left", "t_h_after_clock": 241e-12, "full": [],
             "stages": [{"delta": [3e-18, 1e-17], "dstar": [-0.46], "loop_start": [0.881], "ratio_agreement": 0.004,
                         "t_start_after_clock": 241e-12}],
             "restart_floor": {"0": 1e-10}, "runs": [], "hidden": [], "own": "kept", "visible_from": 6e-10,
             "tr_range": [6e-10, 1.3e-9], "overlap": None, "slope": 31e-12, "slope_last": 31.2e-12,
             "sweep_overlap": -0.2e-12, "W": {"2.5e-09": "outside"}, "seconds": {"hang": 1.5}}
    restart.report(json.loads(json.dumps(found)))
    assert "restart floor at r = 1e-10" in capsys.readouterr().out
