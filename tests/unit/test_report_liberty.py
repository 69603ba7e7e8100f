"""report.write with a Liberty build and signoff's reports (no ngspice)."""

import json
import shutil
from pathlib import Path

import pytest

from foldscan import report
from foldscan.report import liberty as report_liberty
from foldscan.report.latch import model_seconds, sweep_times
from foldscan.report.reading import load_skew

from tests.unit.test_report_latches import drop

CASES = Path(__file__).resolve().parents[1] / "cases"
LIBERTY = CASES / "report_liberty"
RUN = "test run"
SCHMITT, KIT, DYNAMIC = "foldscan_schmitt6", "sky130_fd_sc_hd__dlxtp_1", "foldscan_dlatchdyn"
PNG = b"\x89PNG\r\n\x1a\n"
MISSING = "is missing (signoff writes it after this report)"


def build_tree(tmp_path, signoff=True, content=None):
    """A build folder with the case's liberty.json at tt and, with signoff, both signoff reports."""
    build = tmp_path / "build"
    (build / "study" / "tt").mkdir(parents=True)
    (build / "lib" / "tt").mkdir(parents=True)
    (build / "lib" / "tt" / "liberty.json").write_text(json.dumps(content or case("liberty.json")))
    if signoff:
        for name in report_liberty.SIGNOFFS:
            (build / "signoff" / name).mkdir(parents=True)
            shutil.copy(LIBERTY / f"signoff_{name}.json", build / "signoff" / name / "report.json")
    return build


def case(name):
    return json.loads((LIBERTY / name).read_text())


def write(build, tmp_path):
    return report.write(build / "study" / "tt", tmp_path / "out", [], run=RUN, latches=[]).read_text()


def section(text, heading):
    return text.split(f"### {heading}")[1].split("\n### ")[0].split("\n## ")[0]


def test_section_renders_with_both_files(tmp_path):
    build = build_tree(tmp_path)
    shutil.copy(CASES / "report" / f"{DYNAMIC}_skew.json", build / "study" / "tt")
    text = write(build, tmp_path)
    assert "## Liberty (tt)" in text
    assert "| foldscan_kit_tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 |" in text
    assert (f"- {DYNAMIC} is left out of the library: nldm/GATE failed (MeasureError: no event measures "
            "cell_rise)") in text

    # run time beside the study's
    times = section(text, "Liberty run time")
    assert "| cell | nldm/A | nldm/D | nldm/GATE | power | Liberty total | study |" in times
    assert f"| {SCHMITT} | 20.0 | - | - | 5.0 | 25.0 | - |" in times
    assert f"| {KIT} | - | 50.0 | 110.0 | 60.0 | 220.0 | - |" in times
    skew = load_skew(build / "study" / "tt" / f"{DYNAMIC}_skew.json", DYNAMIC, ["rise", "fall"])
    study_time = sum(sweep_times(skew)) + (model_seconds(skew) or 0.0)
    assert f"| {DYNAMIC} | - | 12.0 | failed | 4.0 | 16.0 | {study_time:.1f} |" in times
    assert f"| total |  |  |  |  | 261.0 | {study_time:.1f} |" in times
    assert "took 180.5 s" in times

    # heat maps with signoff's points
    tables = section(text, "Delay and transition tables")
    assert "added to the axes and the grid run again, for at most 3 passes" in tables
    assert "signoff's independent re-simulation" in tables
    assert f"| {SCHMITT} | A | 3 x 3 | 0.610 | cell_rise | 1 | 2 | 0.250 |" in tables
    assert f"| {KIT} | D | 3 x 3 | 0.047 | cell_rise | 0 | 1 | 0.017 |" in tables
    assert f"| {KIT} | GATE | 3 x 3 | 0.047 | cell_rise | 0 | 1 | 2.222 |" in tables
    for name in (SCHMITT, KIT):
        assert f"![Midpoint errors of {name}'s tables](liberty_{name}.png)" in tables
        assert (tmp_path / "out" / f"liberty_{name}.png").read_bytes()[:8] == PNG
    assert not (tmp_path / "out" / f"liberty_{DYNAMIC}.png").exists()

    # against the kit's tables
    kit = section(text, f"{KIT} against the kit's tables")
    assert "come from extracted layouts and ours from the plain netlist; ours are the shorter in 24 of the 32" in kit
    assert "| Q/D/cell_rise | 15.0 | -30.0 | 3 of 4 |" in kit
    assert "Signoff's reference check reports 19.17 % (kit_median_error_tt_plain_pct)" in kit
    assert f"![{KIT} against the kit's tables](kit_{KIT}.png)" in kit
    assert (tmp_path / "out" / f"kit_{KIT}.png").read_bytes()[:8] == PNG

    # capacitance, leakage and attributes
    figures = section(text, "Capacitance, leakage and attributes")
    for line in (f"| {SCHMITT} | A | 7.698 | 7.733 | 7.663 |", f"| {SCHMITT} | !A | 504.8 |",
                 f"| {KIT} | D&GATE&Q | 8.383 |", "| hysteresis_vh | 1.087 | V |",
                 "| metastability_tau_max | 1702 | ps |",
                 "| n | metastability_load [fF] | metastability_tau [ps] | metastability_t0 [ps] | "
                 "metastability_window [ps] |", "| 2 | 23.41 | 41.94 | 1.445e+06 | 283.3 |"):
        assert line in figures, line

    # signoff's verdicts at tt only
    verdicts = section(text, "Signoff's arcs check")
    assert "| foldscan | pass | 1 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | 1 of 1 | - | - | - |" in verdicts
    assert "| kitcells | fail | 1 of 2 | - | - | 1 of 1 | - | - | - | - |" in verdicts
    assert "- kitcells sky130_fd_sc_hd__dlxtp_1/tt/delay/GATE-Q/fall/between (fail)" in verdicts
    assert "foldscan_schmitt6/ss" not in text


def test_no_liberty_file_no_section(tmp_path):
    build = build_tree(tmp_path)
    (build / "lib" / "tt" / "liberty.json").unlink()
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / f"liberty_{SCHMITT}.png").write_bytes(PNG)
    text = write(build, tmp_path)
    assert "## Liberty" not in text
    assert not (tmp_path / "out" / f"liberty_{SCHMITT}.png").exists()


def test_missing_signoff_report_is_stated(tmp_path):
    build = build_tree(tmp_path, signoff=False)
    text = write(build, tmp_path)
    tables = section(text, "Delay and transition tables")
    assert "Signoff's points are not shown for foldscan:" in tables
    assert "Signoff's points are not shown for kitcells:" in tables
    assert tables.count(MISSING) == 2
    assert "signoff's independent re-simulation" not in tables
    assert f"| {SCHMITT} | A | 3 x 3 | 0.610 | cell_rise | 1 | 0 | - |" in tables
    assert "Signoff's reference median is not shown, as its report is missing." in text
    assert section(text, "Signoff's arcs check").count(MISSING) == 2


def test_one_missing_signoff_report_keeps_the_others_points(tmp_path):
    build = build_tree(tmp_path)
    (build / "signoff" / "kitcells" / "report.json").unlink()
    tables = section(write(build, tmp_path), "Delay and transition tables")
    assert tables.count(MISSING) == 1
    assert f"| {SCHMITT} | A | 3 x 3 | 0.610 | cell_rise | 1 | 2 | 0.250 |" in tables
    assert f"| {KIT} | GATE | 3 x 3 | 0.047 | cell_rise | 0 | 0 | - |" in tables


def test_another_library_read_by_signoff_is_stated(tmp_path):
    build = build_tree(tmp_path)
    (build / "lib" / "tt" / "foldscan_tt_025C_1v80.lib").write_text("library (foldscan_tt_025C_1v80) {}\n")
    text = write(build, tmp_path)
    assert "Signoff's foldscan report read another foldscan_tt_025C_1v80.lib" in text
    assert "foldscan_kit_tt_025C_1v80.lib than" not in text


# parsing signoff's items

def test_slew_and_load_of_an_item():
    text = "the table gives 436.9 ps at slew 466.5 ps (a straight ramp), load 46.66 fF; ngspice 436.7 ps"
    slew, load = report_liberty.slew_and_load(text, "item")
    assert slew == pytest.approx(466.5e-12, rel=1e-12)
    assert load == pytest.approx(46.66e-15, rel=1e-12)
    slew, load = report_liberty.slew_and_load("the table gives 1.2 ns at slew 1.5 ns, load 0.1812 pF; ngspice 1.2 ns",
                                              "item")
    assert (slew, load) == (pytest.approx(1.5e-9), pytest.approx(181.2e-15))
    with pytest.raises(ValueError, match="item: no slew and load"):
        report_liberty.slew_and_load("capacitance is 7.698 fF", "item")


def test_an_item_error_is_a_share_of_the_allowance():
    # 5 % of 101 ps is above 2 ps; 5 % of 30.5 ps is below it
    assert report_liberty.point_error(100.0, [101.0, 101.0], 0.05, 2e-12) == pytest.approx(1 / 5.05)
    assert report_liberty.point_error(30.0, [30.5, 30.5], 0.05, 2e-12) == pytest.approx(0.25)


@pytest.mark.parametrize("crossings", [[101.0, 104.0], [104.0, 101.0]])
def test_the_crossing_further_from_the_table_counts(crossings):
    assert report_liberty.furthest(100.0, crossings) == 104.0
    assert report_liberty.point_error(100.0, crossings, 0.05, 2e-12) == pytest.approx(4 / 5.2)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_table_is_the_greatest(first, second):
    between = {"cell_rise": [[0.1, first]], "cell_fall": [[second, 0.0]], "rise_transition": [[0.0, 0.0]],
               "fall_transition": [[0.05, 0.0]]}
    assert report_liberty.worst_table(between) == (("cell_rise", 0.3) if first > second else ("cell_fall", 0.3))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_signoff_point_of_an_arc_is_the_greatest(tmp_path, order):
    build = build_tree(tmp_path)
    path = build / "signoff" / "foldscan" / "report.json"
    content = json.loads(path.read_text())
    items = content["checks"]["arcs"]["items"]
    delays = [item for item in items if "/delay/A-Y/" in item["name"] and "/tt/" in item["name"]]
    extra = dict(delays[0], name="foldscan_schmitt6/tt/delay/A-Y/fall", table_ps=100.0, ngspice_ps=[110.0, 110.0])
    pair = [delays[0], extra]
    content["checks"]["arcs"]["items"] = [item for item in items if item not in delays] + [pair[k] for k in order]
    path.write_text(json.dumps(content))
    tables = section(write(build, tmp_path), "Delay and transition tables")
    assert f"| {SCHMITT} | A | 3 x 3 | 0.610 | cell_rise | 1 | 3 | {10 / 5.5:.3f} |" in tables


# strictness of the files

@pytest.mark.parametrize("keys, match", [
    (("seconds",), "the file has no 'seconds'"),
    (("cells", SCHMITT, "seconds"), f"{SCHMITT} has no 'seconds'"),
    (("cells", SCHMITT, "figures", "arcs", "A", "between", "cell_fall"), f"{SCHMITT} arc A between has no 'cell_fall'"),
    (("cells", SCHMITT, "figures", "leakage"), f"{SCHMITT} figures has no 'leakage'"),
    (("cells", SCHMITT, "attributes"), f"{SCHMITT} has no 'attributes'"),
    (("cells", KIT, "figures", "against_kit", "Q/D/cell_rise", "errors_pct"),
     f"{KIT} against_kit Q/D/cell_rise has no 'errors_pct'"),
    (("cells", KIT, "figures", "capacitance", "GATE", "fall_capacitance"),
     f"{KIT} capacitance GATE has no 'fall_capacitance'"),
])
def test_a_missing_key_names_the_file_and_the_key(tmp_path, keys, match):
    build = build_tree(tmp_path, content=drop(case("liberty.json"), *keys))
    with pytest.raises(ValueError, match=match) as raised:
        write(build, tmp_path)
    assert "liberty.json" in str(raised.value)


def test_a_garbled_value_is_never_zero(tmp_path):
    content = case("liberty.json")
    content["cells"][SCHMITT]["figures"]["arcs"]["A"]["between"]["cell_rise"][0][0] = None
    with pytest.raises(ValueError, match="liberty.json: foldscan_schmitt6 arc A between cell_rise is not a finite"):
        write(build_tree(tmp_path, content=content), tmp_path)
    content = case("liberty.json")
    content["cells"][SCHMITT]["figures"]["leakage"][0][1] = "0"
    with pytest.raises(ValueError, match="leakage A is '0', not a number"):
        write(build_tree(tmp_path / "again", content=content), tmp_path)


def test_a_garbled_file_is_named(tmp_path):
    build = build_tree(tmp_path)
    (build / "lib" / "tt" / "liberty.json").write_text('{"corner": "tt", ')
    with pytest.raises(ValueError, match="liberty.json is not a JSON file"):
        write(build, tmp_path)


def test_a_signoff_item_without_its_numbers_is_named(tmp_path):
    build = build_tree(tmp_path)
    path = build / "signoff" / "kitcells" / "report.json"
    content = json.loads(path.read_text())
    del content["checks"]["arcs"]["items"][1]["ngspice_ps"]
    path.write_text(json.dumps(content))
    with pytest.raises(ValueError, match="kitcells/report.json: sky130_fd_sc_hd__dlxtp_1/tt/delay/D-Q/rise has no "
                                         "'ngspice_ps'"):
        write(build, tmp_path)


@pytest.mark.parametrize("failed", [None, "power/leakage"])
def test_power_jobs_share_one_column(tmp_path, failed):
    print("a cell's power jobs summed into one column of the run-time table")
    content = case("liberty.json")
    entry = content["cells"][SCHMITT]
    entry["seconds"] = {key: value for key, value in entry["seconds"].items() if not key.startswith("power")}
    entry["seconds"] |= {"power/Y/A": 10.0, "power/capacitance": 2.5, "power/leakage": 1.25}
    if failed:
        entry["errors"] = {failed: "NgspiceError: the deck failed"}
    text = section(write(build_tree(tmp_path, content=content), tmp_path), "Liberty run time")
    header = next(line for line in text.splitlines() if line.startswith("| cell |"))
    assert header.count("power") == 1 and "power/" not in header
    row = next(line for line in text.splitlines() if line.startswith(f"| {SCHMITT} |")).split(" | ")
    power = row[header.split(" | ").index("power")]
    assert power == ("failed" if failed else "13.8")


def test_a_constraint_tables_jobs_at_each_load_share_one_column(tmp_path):
    print("a latch's setup jobs at three Q loads summed into one column")
    content = case("liberty.json")
    name = "foldscan_dlatchdyn"
    entry = content["cells"][name]
    entry["seconds"] |= {"constraint/setup/rise/0": 1.5, "constraint/setup/rise/1": 2.0, "constraint/setup/rise/2": 4.0}
    text = section(write(build_tree(tmp_path, content=content), tmp_path), "Liberty run time")
    header = next(line for line in text.splitlines() if line.startswith("| cell |"))
    assert "constraint/setup/rise |" in header and "constraint/setup/rise/" not in header
    row = next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")
    assert row[header.split(" | ").index("constraint/setup/rise")] == "7.5"
