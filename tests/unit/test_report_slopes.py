"""Hold loop section of the report"""

import math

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
    loop = {"tau": 41 * PS, "tau_s": 2 * NS, "tau_pz": 40.9 * PS, "pz_pct": 100 * (41 / 40.9 - 1), "tau_tran": 40.8 * PS}
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt", "loads": ["0.5f"], "unseen_load": None,
            "sweeps": {"0.5f": {"rise": sweep}},
            "figures": {"loop": {"0.5f": loop}, "windows": {"0.5f": {"rise": anchors}}}}


def test_the_tables_by_hand():
    lines = slopes.loop_lines(summary(), ["rise"])
    text = "\n".join(lines)
    print(text)

    # model 41 ps against .pz 40.9 ps is +0.244 %; the saddle's 40.8 ps is 0.488 % under the model; tau_s 2 ns
    assert "| 0.5 | 41 | 40.9 | +0.244 | 40.8 | -0.488 | 2 |" in text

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
    del found["figures"]["loop"]["0.5f"]["tau_tran"]
    found["saddle"] = {"0.5f": {"error": "MeasureError: the runs stop short"}}
    text = "\n".join(slopes.loop_lines(found, ["rise"]))
    assert "| 40.9 | +0.244 | failed: MeasureError: the runs stop short | - | 2 |" in text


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
