"""Hold loop section of the report"""

import json
import math
import os

import pytest

from foldscan.report import slopes

PS, NS = 1e-12, 1e-9
DELTAS = [1e-12, 1e-13, 1e-14, 1e-15]


def run(side, delta, tr, region="metastable"):
    return {"side": side, "delta": delta, "kind": "sweep", "region": region, "tr": tr}


def summary():
    # right: 40 ps a natural log step; left: 50, then 44 ps
    right = [run("right", delta, 40 * PS * math.log(1e-10 / delta)) for delta in DELTAS]
    left = [run("left", 1e-12, 300 * PS), run("left", 1e-13, 300 * PS + 50 * PS * math.log(10)),
            run("left", 1e-14, 300 * PS + 94 * PS * math.log(10)), run("left", 1e-15, 0.0, "no change")]
    sweep = {"runs": right + left, "fit_limit": 1e-15,
             "fits": {"right": {"tau": 40 * PS, "t0": 1e-10}, "left": {"tau": 47 * PS, "t0": 2e-10}}}
    anchors = {"right": {"t_d": 1 * NS, "w_d": 1e-15, "s_d": 40 * PS, "tau": 41 * PS, "tau_s": 2 * NS},
               "left": {"error": "the left side has 1 metastable runs above the fit limit: no local slope"}}
    loop = {"tau": 41 * PS, "tau_s": 2 * NS, "tau_pz": 40.9 * PS, "pz_pct": 100 * (41 / 40.9 - 1), "tau_tran": 40.8 * PS,
            "tau_rising": 40.6 * PS, "tau_falling": 41.02 * PS}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt", "loads": ["0.5f"], "unseen_load": None,
            "sweeps": {"0.5f": {"rise": sweep}},
            "figures": {"loop": {"0.5f": loop}, "windows": {"0.5f": {"rise": anchors}}}}


def test_the_tables_by_hand():
    lines = slopes.loop_lines(summary(), ["rise"])
    text = "\n".join(lines)
    print(text)

    # model 41 ps against .pz 40.9 ps is +0.244 %; the saddle's 40.8 ps is 0.488 % under the model; each run
    # on its own; tau_s 2 ns
    assert "| 0.5 | 41 | 40.9 | +0.244 | 40.8 | -0.488 | 40.6, 41.02 | 2 |" in text

    # the right side: fit 40 ps is 2.44 % under the model, s_d 40 ps too; W at 2.5 ns by the anchor
    anchor = slopes.window.Anchor(1 * NS, 1e-15, 40 * PS, 41 * PS, 2 * NS)
    assert f"| 0.5 | rise | right | 40 | 40 | 41 | -2.44 | -2.44 | 1.000 | {math.exp(anchor.ln_width(2.5 * NS)):.3g}" \
        in text
    assert "| 0.5 | rise | left | 47 | no anchor: the left side has 1 metastable runs" in text


def test_a_failed_pz_and_a_windowless_side_are_written_as_such():
    found = summary()
    del found["figures"]["loop"]["0.5f"]["tau_pz"]
    found["figures"]["loop"]["0.5f"]["pz_error"] = "MeasureError: the .pz op lies at 1.2 V"
    found["figures"]["windows"]["0.5f"]["rise"]["left"] = {"window": "none"}
    text = "\n".join(slopes.loop_lines(found, ["rise"]))
    assert "failed: MeasureError: the .pz op lies at 1.2 V" in text
    assert "| 40.8 | -0.488 |" in text
    assert "| 0.5 | rise | left | no window |" in text


def test_a_failed_saddle_is_written_as_such():
    found = summary()
    for key in ("tau_tran", "tau_rising", "tau_falling"):
        del found["figures"]["loop"]["0.5f"][key]
    found["saddle"] = {"0.5f": {"error": "MeasureError: the runs stop short"}}
    text = "\n".join(slopes.loop_lines(found, ["rise"]))
    assert "| 40.9 | +0.244 | failed: MeasureError: the runs stop short | - | - | 2 |" in text


def test_a_study_without_a_model_says_so():
    found = summary()
    found["figures"] = {}
    assert "No hold loop model" in slopes.loop_lines(found, ["rise"])[0]
    assert not slopes.draw_slopes(found, ["rise"], None)


def test_local_slopes_of_the_metastable_runs_by_hand():
    found = slopes.window.local_slopes(slopes.metastable(summary()["sweeps"]["0.5f"]["rise"], "left"))
    assert [delta for delta, _, _ in found] == [1e-13, 1e-14]
    assert [slope / PS for _, _, slope in found] == [pytest.approx(50, rel=1e-9), pytest.approx(44, rel=1e-9)]


def test_the_plot_is_drawn(tmp_path):
    path = tmp_path / "slopes.png"
    assert slopes.draw_slopes(summary(), ["rise"], path)
    assert path.stat().st_size > 1000
    lines = slopes.loop_section("sky130_fd_sc_hd__dlxtp_1", summary(), ["rise"], tmp_path)
    assert "![local slopes, sky130_fd_sc_hd__dlxtp_1](slopes_sky130_fd_sc_hd__dlxtp_1.png)" in lines


# Restarted runs

def restart_rows():
    # stage 0: 42 ps a natural log step, stage 1: 41 ps; a taken run and a censored one are left out
    rows = [{"stage": 0, "delta_equiv": d, "tr_total": 1 * NS + 42 * PS * math.log(1e-20 / d), "region": "kept"}
            for d in (1e-20, 1e-21, 1e-22)]
    rows += [{"stage": 1, "delta_equiv": d, "tr_total": 2 * NS + 41 * PS * math.log(1e-30 / d), "region": "kept"}
             for d in (1e-30, 1e-31)]
    rows += [{"stage": 1, "delta_equiv": 1e-32, "tr_total": 3 * NS, "region": "taken"},
             {"stage": 1, "delta_equiv": 1e-33, "tr_total": math.nan, "region": "kept"}]
    # at the floor of stage 1 (r = 1e-12, both runs alike) and within 100 times it
    rows += [{"stage": 1, "delta_equiv": 1e-41, "tr_total": 2.6 * NS, "region": "kept", "r": 1e-12}] * 2
    rows += [{"stage": 1, "delta_equiv": 1e-40, "tr_total": 2.59 * NS, "region": "kept", "r": 1e-11}]
    for row in rows:
        row.setdefault("r", 1e-2)
    return {"side": "left", "own": "kept", "runs": rows, "slope": 41.5 * PS, "W": {repr(2.5e-9): 2e-36},
            "restart_floor": {"0": None, "1": 1e-12}, "floor_margin": 100}


def write_restart(folder, found):
    folder.mkdir(parents=True)
    (folder / "restart.json").write_text(json.dumps(found))
    return folder / "restart.json"


def test_restarted_points_keep_the_own_level_by_stage():
    points = slopes.restarted_points(restart_rows())
    assert sorted(points) == [0, 1]
    assert [d for d, _ in points[0]] == [1e-22, 1e-21, 1e-20]
    assert [d for d, _ in points[1]] == [1e-31, 1e-30]
    marks = slopes.window.local_slopes(points[1])
    assert marks[0][2] / PS == pytest.approx(41, rel=1e-9)


def test_the_anchored_window_over_the_restarted_by_hand():
    entry = {"t_d": 1 * NS, "w_d": 1e-15, "s_d": 40 * PS, "tau": 41 * PS, "tau_s": 2 * NS}
    anchor = slopes.window.Anchor(1 * NS, 1e-15, 40 * PS, 41 * PS, 2 * NS)
    expected = 100 * (math.exp(anchor.ln_width(2.5 * NS)) / 2e-36 - 1)
    restarts = {("0.5f", "rise", "left"): (None, restart_rows())}
    assert slopes.restarted_cells(restarts, "0.5f", "rise", "left", entry) == f"41.5 | {expected:+.2f}"
    assert slopes.restarted_cells(restarts, "0.5f", "rise", "right", entry) == "- | -"


def test_a_failed_restart_is_written_as_such():
    restarts = {("0.5f", "rise", "left"): (None, {"error": "MeasureError: no separatrix to bisect"})}
    cells = slopes.restarted_cells(restarts, "0.5f", "rise", "left", {})
    assert cells == "failed: MeasureError: no separatrix to bisect | -"


def test_the_newest_restart_of_each_side_is_read(tmp_path):
    own = tmp_path / "runs/tt/cell/skew/deep/0.5f_rise_left"
    older = write_restart(own, {"slope": 1.0})
    signoff = tmp_path / "signoff/kitcells/spec/celldeep/tt/runs/tt/cell/deep/0.5f_rise_left"
    newer = write_restart(signoff, {"slope": 2.0})
    os.utime(older, (1e9, 1e9))
    found = slopes.read_restarts(tmp_path, "tt", "cell")
    assert found[("0.5f", "rise", "left")] == (newer, {"slope": 2.0})

    # the other order
    os.utime(newer, (1e8, 1e8))
    found = slopes.read_restarts(tmp_path, "tt", "cell")
    assert found[("0.5f", "rise", "left")] == (older, {"slope": 1.0})


def test_a_garbled_restart_file_stands_as_its_error(tmp_path):
    folder = tmp_path / "runs/tt/cell/skew/deep/8.95062f_fall_right"
    folder.mkdir(parents=True)
    (folder / "restart.json").write_text("{not json")
    (_, found), = slopes.read_restarts(tmp_path, "tt", "cell").values()
    assert "can't be read" in found["error"]
    assert slopes.restarted_cells({("8.95062f", "fall", "right"): (None, found)}, "8.95062f", "fall", "right",
                                  {}).startswith("failed: restart.json can't be read")


def test_the_section_names_where_the_restarts_were_read(tmp_path):
    path = write_restart(tmp_path / "deep/0.5f_rise_left", restart_rows())
    lines = slopes.loop_section("sky130_fd_sc_hd__dlxtp_1", summary(), ["rise"], tmp_path,
                                restarts={("0.5f", "rise", "left"): (path, restart_rows())})
    text = "\n".join(lines)
    assert "The restarted runs (row window_deep) are read from" in text
    assert "| 0.5 | rise | left | 47 | no anchor" in text and "| 41.5 | - |" in text
    assert (tmp_path / "slopes_sky130_fd_sc_hd__dlxtp_1.png").stat().st_size > 1000
    without = "\n".join(slopes.loop_lines(summary(), ["rise"]))
    assert "No restarted runs of this cell were found" in without
