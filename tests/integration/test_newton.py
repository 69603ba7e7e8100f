"""Newton and the hold loop with ngspice"""

import itertools
import json
import shutil
from pathlib import Path

import pytest

from foldscan import cells, cint, cli, hyst, newton, ngspice, study
from foldscan import map as dcmap
from foldscan.map import slope_at
from foldscan.measure import MeasureError
from foldscan.storage import VIN as HOLD_VIN

# Built from the product's own steps: hyst at study.toml's step, a coarse map at 10 mV Vout steps
# (one row at the Vin of a single-point run; Vin steps of 20 mV for the continuation), the refined
# windows, then newton.run with study.toml's [newton].

pytestmark = pytest.mark.ngspice

SETTINGS = study.settings()
NEWTON = SETTINGS["newton"]
REFINE_STEP = SETTINGS["map"]["refine_step"]
# On the 20 mV grid, unequal steps: ratios (0.9 - 0.86) / (0.86 - 0.84) = 2 and (0.96 - 0.9) / 0.04 = 1.5.
# Steps of 50 mV from 0.75 V were run first: seeded at V_M(0.75) = 0.3896 V, the point at 0.8 V
# (V_M^map 0.6503 V) fell onto a stable branch and the rest followed it, so all were re-seeded.
CONTINUATION = [0.84, 0.86, 0.9, 0.96]
SIX_DIGITS = 5e-6  # seeds pass through ngspice control variables, which keep six digits (1.2062 for 1.206196)


def recording(patch):
    """Patch ngspice.read_raw to keep, by (folder, raw name), the Sweep each file is checked against."""
    seen, read = {}, ngspice.read_raw

    def record(path, sweep, deck="the deck"):
        seen[Path(path).parent.name, Path(path).name] = sweep
        return read(path, sweep, deck)
    patch.setattr(ngspice, "read_raw", record)
    return seen


def seeds_on_gamma_low(patch, calls):
    """Patch Hysteresis.seed: its first `calls` calls return gamma_low's level, later ones the chord."""
    real, count = hyst.Hysteresis.seed, itertools.count()

    def seed(self, vin, offset):
        return self.branch_level(self.gamma_low, vin) if next(count) < calls else real(self, vin, offset)
    patch.setattr(hyst.Hysteresis, "seed", seed)


def at_vin(setup, h, vin):
    """One map row, the refined point and Newton's result at one Vin."""
    table = dcmap.coarse_row(setup, vin, 0.01)
    point = dcmap.refine(setup, dcmap.coarse_brackets(table, h, [vin]), h, REFINE_STEP)[vin]
    return {"hyst": h, "table": table, "point": point, "found": newton.run(setup, {vin: point}, h, table, NEWTON)[vin]}


# an inverting and a non-inverting cell, each at a middle Vin and at the tested Vin 30 mV inside V_L,
# where the chord of the other sense starts near the wrong branch.
ONE_VIN = [("foldscan_schmitt6", 0.89), ("foldscan_schmitt6", 0.718),
           ("foldscan_schmittloop", 0.75), ("foldscan_schmittloop", 0.376)]


@pytest.fixture(scope="module")
def schmittloop(tt, tmp_path_factory):
    return ngspice.own_setup(cells.cell("foldscan_schmittloop"), tt, tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def at_one_vin(schmitt6, schmittloop):
    runs = {}
    for setup in (schmitt6, schmittloop):
        h = hyst.run(setup, SETTINGS["hyst"]["step"])
        for name, vin in ONE_VIN:
            if name == setup.cell.name:
                runs[name, vin] = at_vin(setup, h, vin)
    return runs


def test_one_vin_cases_are_tested_vin():
    for name, vin in ONE_VIN:
        assert vin in SETTINGS["cells"][name]["tested_vin"]


@pytest.mark.parametrize("name, vin", ONE_VIN)
def test_newton_against_the_map_at_one_vin(at_one_vin, name, vin):
    run = at_one_vin[name, vin]
    found = run["found"]
    assert found["fell"] == "" and found["reseeded"] is False
    assert abs(found["vm"] - run["point"]["vm"]) < 1e-3
    assert slope_at(run["table"], run["point"], vin, found["vm"]) > 0  # a metastable root


def chord_by_sense(h, vin, inverting, offset):
    """Architecture step 5 by the cell's sense: from (V_L, gamma_low) to (V_H, gamma_high) when inverting,
    from (V_L, gamma_high) to (V_H, gamma_low) when not; each end moved offset toward the other branch."""
    low, high = h.gamma_low[1][-1] + offset, h.gamma_high[1][-1] - offset
    at_l, at_h = (low, high) if inverting else (high, low)
    return at_l + (at_h - at_l) * (vin - h.v_l) / (h.v_h - h.v_l)


@pytest.mark.parametrize("name, vin", ONE_VIN)
def test_the_first_seed_is_the_chord_of_the_cells_sense(at_one_vin, name, vin):
    run = at_one_vin[name, vin]
    hand = chord_by_sense(run["hyst"], vin, cells.cell(name).inverting, NEWTON["offset"])
    assert run["found"]["seed"] == pytest.approx(hand, abs=SIX_DIGITS)


@pytest.fixture(scope="module")
def line(schmitt6, tmp_path_factory):
    """foldscan_schmitt6 along CONTINUATION: its map points, and a plain run whose raw files and
    Sweeps are kept (ngspice.run deletes a folder's raw files before its next run there)."""
    h = hyst.run(schmitt6, SETTINGS["hyst"]["step"])
    table = dcmap.coarse(schmitt6, 0.02, 0.01)
    points = dcmap.refine(schmitt6, dcmap.coarse_brackets(table, h, CONTINUATION), h, REFINE_STEP)
    kept = tmp_path_factory.mktemp("newton_raws")
    with pytest.MonkeyPatch.context() as patch:
        sweeps = recording(patch)
        found = newton.run(schmitt6, points, h, table, NEWTON)
    sweeps = {name: sweep for (folder, name), sweep in sweeps.items() if folder == "newton"}
    for name in sweeps:
        shutil.copy(schmitt6.folder("newton") / name, kept / name)
    return {"setup": schmitt6, "hyst": h, "table": table, "points": points, "found": found,
            "sweeps": sweeps, "kept": kept}


def run_with_seeds_on_gamma_low(line, calls):
    with pytest.MonkeyPatch.context() as patch:
        seeds_on_gamma_low(patch, calls)
        return newton.run(line["setup"], line["points"], line["hyst"], line["table"], NEWTON)


def test_the_continuation_lands_on_the_map(line):
    for vin in CONTINUATION:
        found = line["found"][vin]
        assert found["fell"] == "" and found["reseeded"] is False
        assert abs(found["vm"] - line["points"][vin]["vm"]) < 1e-3


def test_the_continuation_extrapolates_by_hand(line):
    v = [line["found"][vin]["solution"] for vin in CONTINUATION]
    seeds = [line["found"][vin]["seed"] for vin in CONTINUATION]
    assert seeds[1] == pytest.approx(v[0], abs=SIX_DIGITS)
    assert seeds[2] == pytest.approx(v[1] + (v[1] - v[0]) * 2, abs=SIX_DIGITS)
    assert seeds[3] == pytest.approx(v[2] + (v[2] - v[1]) * 1.5, abs=SIX_DIGITS)


@pytest.fixture(scope="module")
def first_on_branch(line):
    return run_with_seeds_on_gamma_low(line, calls=1)


def test_a_first_seed_on_a_branch_falls_off(first_on_branch):
    first = first_on_branch[CONTINUATION[0]]
    assert first["reseeded"] is True
    assert first["fell_first"].endswith("mV from a stable branch")


def test_the_reseed_is_the_chord_and_lands_on_the_map(first_on_branch, line):
    h = line["hyst"]
    for vin, found in first_on_branch.items():
        assert found["fell"] == ""
        assert abs(found["vm"] - line["points"][vin]["vm"]) < 1e-3
        if found["reseeded"]:
            assert found["seed"] == pytest.approx(chord_by_sense(h, vin, True, NEWTON["offset"]), abs=SIX_DIGITS)


def test_seeds_on_a_branch_twice_stay_a_miss(line):
    for found in run_with_seeds_on_gamma_low(line, calls=float("inf")).values():
        assert found["vm"] is None and found["reseeded"] is True
        assert found["fell"].endswith("mV from a stable branch")
        assert found["fell_first"].endswith("mV from a stable branch")


def test_newton_sweeps_name_each_point(line):
    for k, vin in enumerate(CONTINUATION):
        sweep = line["sweeps"][f"p{k}.raw"]
        assert (sweep.vectors, sweep.points, sweep.expect) == (["v(out)", "v(in)", "seed"], 1, {"v(in)": [vin]})


def garble(path, how):
    data = path.read_bytes()
    head, body = data.split(b"Binary:\n")
    if how == "missing":
        path.unlink()
    elif how == "no points":
        path.write_bytes(head.replace(b"No. Points: 1", b"No. Points: 0") + b"Binary:\n")
    elif how == "cut short":
        path.write_bytes(head + b"Binary:\n" + body[: len(body) // 2])


@pytest.mark.parametrize("how, message", [("missing", "is missing"), ("no points", "can't be read"),
                                          ("cut short", "can't be read")])
def test_a_garbled_newton_raw_fails(line, tmp_path, how, message):
    raw = tmp_path / "p1.raw"
    shutil.copy(line["kept"] / "p1.raw", raw)
    assert ngspice.read_raw(raw, line["sweeps"]["p1.raw"])["v(in)"][0] == CONTINUATION[1]
    garble(raw, how)
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_raw(raw, line["sweeps"]["p1.raw"])


def test_a_newton_raw_of_another_vin_fails(line):
    with pytest.raises(ngspice.NgspiceError, match="sweep order"):
        ngspice.read_raw(line["kept"] / "p1.raw", line["sweeps"]["p2.raw"])


def test_solve_with_a_raw_deleted_after_the_run_fails(line, monkeypatch):
    read = ngspice.read_raw

    def delete_p1_first(path, sweep, deck="the deck"):
        if Path(path).name == "p1.raw":
            Path(path).unlink()
        return read(path, sweep, deck)
    monkeypatch.setattr(ngspice, "read_raw", delete_p1_first)
    points = newton.continuation(CONTINUATION[:2], line["hyst"].seed(CONTINUATION[0], NEWTON["offset"]))
    with pytest.raises(ngspice.NgspiceError, match="p1.raw is missing"):
        newton.solve(line["setup"], points, "newton_garbled", NEWTON)


# The static latch's storage loop in hold (foldscan/storage.py, study.toml [storage]).
HOLD = SETTINGS["storage"]


def hold_setup(tt, build):
    setup = ngspice.own_setup(cells.cell(HOLD["cell"]), tt, build)
    setup.pins, setup.study = dict(HOLD["pins"]), "hold"
    return setup


def planted_cint_failure(*args):
    return {"by_vin": {HOLD_VIN: {"error": "planted"}}, "known_pct": float("inf"), "loads_pct": float("inf")}


@pytest.fixture(scope="module")
def hold(tt, tmp_path_factory):
    """The loop's summary as it stands, and one whose C_int run returns a planted failure."""
    setup = hold_setup(tt, tmp_path_factory.mktemp("build"))
    as_built = study.hold_loop(setup, SETTINGS)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cint, "run", planted_cint_failure)
        planted = study.hold_loop(setup, SETTINGS)
    return {"built": as_built, "planted": planted}


def test_hold_settings_are_the_plans():
    assert (HOLD["cell"], HOLD["pins"]) == ("foldscan_dlatch", {"GATE": "0"})


@pytest.mark.parametrize("run", ["built", "planted"])
def test_hold_newton_against_the_map(hold, run):
    summary = hold[run]
    assert summary["newton"]["fell"] == "" and summary["newton"]["reseeded"] is False
    assert abs(summary["newton"]["vm"] - summary["map"]) < 1e-3
    low, high = summary["stable"]
    assert low + NEWTON["falloff"] < summary["map"] < high - NEWTON["falloff"]


def test_a_failed_cint_is_a_finding_only(hold):
    summary = hold["planted"]
    assert summary["cint"] == {"error": "planted"}
    assert "error" not in summary
    assert summary["expac"]["10f"]["tau"] == pytest.approx(hold["built"]["expac"]["10f"]["tau"], rel=1e-9)


def test_hold_loop_reaches_expac_direct_and_the_inversion(hold):
    summary = hold["built"]
    assert "error" not in summary, summary.get("error")
    for load in ("2f", "10f"):
        assert summary["expac"][load]["tau"] == pytest.approx(summary["direct"][load]["tau"], rel=0.05)
        assert summary["expdc"][load]["tau"] == pytest.approx(summary["direct"][load]["tau"], rel=0.05)
    assert summary["inversion"]["settled"], summary["inversion"]["why"]
    assert abs(summary["inversion"]["vm"] - summary["newton"]["vm"]) < 1e-3


def test_hold_model_against_pz(hold):
    pz = hold["built"]["pz"]
    assert pz["tau_model"] == pytest.approx(pz["tau_pz"], rel=0.01)


def test_run_hold_writes_the_summary(hold, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "hold_loop", lambda setup, config: hold["planted"])
    (tmp_path / "study" / tt.name).mkdir(parents=True)  # as run_study's study.write leaves it
    assert cli.run_hold(cells.cell(HOLD["cell"]), HOLD, tt, SETTINGS, tmp_path) == 0
    written = json.loads((tmp_path / "study" / tt.name / f"{HOLD['cell']}_hold.json").read_text())
    assert written["cint"] == hold["planted"]["cint"]
    assert written["newton"]["vm"] == hold["planted"]["newton"]["vm"]


def test_run_hold_in_a_new_build_writes_the_summary(hold, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "hold_loop", lambda setup, config: hold["planted"])
    assert cli.run_hold(cells.cell(HOLD["cell"]), HOLD, tt, SETTINGS, tmp_path) == 0
    assert (tmp_path / "study" / tt.name / f"{HOLD['cell']}_hold.json").is_file()


def test_run_hold_that_fails_writes_nothing(tt, tmp_path, monkeypatch, capsys):
    def fails(setup, config):
        raise MeasureError("planted")
    monkeypatch.setattr(study, "hold_loop", fails)
    (tmp_path / "study" / tt.name).mkdir(parents=True)
    assert cli.run_hold(cells.cell(HOLD["cell"]), HOLD, tt, SETTINGS, tmp_path) == 1
    assert "MeasureError: planted" in capsys.readouterr().err
    assert not any((tmp_path / "study" / tt.name).iterdir())
