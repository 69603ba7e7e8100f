"""Latch skew benches"""

import copy
import json
import math
import time
from dataclasses import dataclass

from foldscan import admittance, pool, storage
from foldscan.studyfile import StudyFileError
from foldscan.latch import dynamic, fits, mtbf, skew, study
from foldscan.measure import MeasureError


@dataclass
class Bench:
    """What a latch's skew bench simulates and prints."""
    cell: str
    mode: str  # latch, dynamic or flop
    loads: list
    unseen: float | None
    directions: list
    settings: dict
    with_model: bool
    meas_only: bool
    hold_pz: dict | None = None  # the model settings where the bench runs .pz of the hold loop

    @staticmethod
    def of(cell, config, meas_only):
        settings, own = study.settings_for(config, cell.name)
        mode = "dynamic" if own.get("mode") == "dynamic" else "flop" if cell.kind == "flop" else "latch"
        unseen = own.get("unseen_load") if mode == "latch" else None
        with_model = mode == "latch" and bool(cell.loop_nodes) and config["storage"]["cell"] == cell.name
        hold_pz = config["model"] if cell.hold_nodes and not meas_only else None
        return Bench(cell.name, mode, sorted(own["loads"]), unseen, list(settings["directions"]), settings,
                     with_model, meas_only, hold_pz)

    @property
    def meas_at(self):
        """The (load, direction) of every process that carries a .meas run: the first load, each
        D direction."""
        return [(self.loads[0], direction) for direction in self.directions]

    @property
    def meas_in_checks(self):
        """The dynamic latch and the flop take tr_meas from the skew bench itself; the static
        latches have a bench of their own for it."""
        return not self.meas_only and self.mode in ("dynamic", "flop")

    @property
    def study_figures(self):
        """(figure, path in the study file) of the rows that compare two of the study's own results."""
        found = []
        if self.mode == "dynamic":
            found.append(("tc_agree", ("figures", "tc_agree")))
        if self.with_model:
            found.append(("model_tau", ("figures", "model", "worst_pct")))
        if self.mode == "latch" and len(self.loads) == 2 and self.unseen is None:
            found.append(("load_moves", ("figures", "load_moves", "ratio")))
        if self.mode == "flop":
            found.append(("slave_tau", ("figures", "slave", "worst_pct")))
        return found


# study file entries
def lookup(summary, *path):
    """summary[path[0]][path[1]]...; a missing key is an error that names it."""
    node = summary
    for k, key in enumerate(path):
        if not isinstance(node, dict) or key not in node:
            raise StudyFileError(f"the study file has no {'/'.join(path[:k + 1])}")
        node = node[key]
    return node


def number(summary, *path, finite=False):
    """A number of the study file; inf is kept unless finite is asked, anything else is an error."""
    value = lookup(summary, *path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise StudyFileError(f"the study file's {'/'.join(path)} is {value!r}, not a number")
    if finite and not math.isfinite(value):
        raise StudyFileError(f"the study file's {'/'.join(path)} is {value!r}, not a finite number")
    return float(value)


def study_key(bench, name, direction):
    return f"master {name}/{direction}" if bench.mode == "flop" else f"{name}/{direction}"


def reference(bench, summary, name, direction):
    """The study's sweep of a load and direction, with what the judgement of its check runs needs."""
    failed = lookup(summary, "errors")
    if not isinstance(failed, dict):
        raise StudyFileError("the study file's errors is no table")
    key = study_key(bench, name, direction)
    if key in failed:
        raise StudyFileError(f"the study file records its sweep {key} as failed, so it has no fits to judge")
    path = ("sweeps", name, direction)
    found = {entry: number(summary, *path, entry, finite=True) for entry in ("fit_limit", "tr0", "tau_guess")}
    found["tc"] = lookup(summary, *path).get("tc2" if bench.mode == "dynamic" else "tc")
    if bench.mode == "dynamic":
        found["a"] = number(summary, *path, "a", finite=True)
        found["tau"] = number(summary, *path, "tau", finite=True)
        return found
    found["fits"] = {}
    for side in fits.SIDES:
        t0 = number(summary, *path, "fits", side, "t0", finite=True)
        if t0 == 0.0:
            found["fits"][side] = {"tau": None, "t0": 0.0, "visible_from": math.inf}
        else:
            found["fits"][side] = {"tau": number(summary, *path, "fits", side, "tau", finite=True), "t0": t0,
                                   "visible_from": number(summary, *path, "fits", side, "visible_from")}
    return found


def nearest_skew(bench, summary, name, direction):
    """The least |T - Tc| of the runs that the study's fits of a sweep used."""
    path = ("sweeps", name, direction)
    lists = [lookup(summary, *path, "fit", "used")] if bench.mode == "dynamic" else \
        [lookup(summary, *path, "fits", side, "used") for side in fits.SIDES]
    if not all(isinstance(used, list) for used in lists) or not any(lists):
        raise StudyFileError(f"the study file's {'/'.join(path)} names no fitted skews")
    used = [delta for listed in lists for delta in listed]
    if any(isinstance(delta, bool) or not isinstance(delta, (int, float)) or not delta > 0 for delta in used):
        raise StudyFileError(f"the study file's {'/'.join(path)} has a fitted skew that is not a positive number")
    return float(min(used))


def tie(bench, summary, results, errors):
    """Refuse a study file made on another netlist or load: the bench's own Tc must lie within the
    nearest fitted skew of the study's, so that every fitted point stays on its side."""
    for (kind, load, direction), result in results.items():
        if kind not in ("check", "meas") or not isinstance(result, dict):
            continue
        name = fits.load_name(load)
        try:
            ref = reference(bench, summary, name, direction)
            bound = nearest_skew(bench, summary, name, direction)
        except StudyFileError as error:
            errors[f"tie {process_name(load, direction)}"] = f"Tc not compared with the study's: {error}"
            continue
        own, theirs = result["tc"], ref["tc"]
        if not isinstance(theirs, (int, float)) or not math.isfinite(theirs):
            raise StudyFileError(f"the study file's Tc at {name}/{direction} is {theirs!r}, not a number")
        if not abs(own - theirs) <= bound:
            raise StudyFileError(f"Tc of this netlist at {name}/{direction} is {own!r} s and the study's is "
                                 f"{theirs!r} s: they differ by more than the nearest fitted skew ({bound:g} s), "
                                 "so the study file is of another load or circuit")


def characterised(bench, summary):
    """{load: per_load(...)} of the study's sweeps at the characterised loads, for the load curves."""
    found = {}
    for load in bench.loads:
        name, sweeps = fits.load_name(load), {}
        for direction in bench.directions:
            ref = reference(bench, summary, name, direction)
            sweeps[direction] = {"fits": ref["fits"], "tau": number(summary, "sweeps", name, direction, "tau"),
                                 "t0": number(summary, "sweeps", name, direction, "t0")}
        found[load] = fits.per_load(sweeps) | {"load": load}
    return found


# processes
def check_process(bench, setup, load, direction, checks=True, meas=False):
    """One ngspice process: the bisection for Tc (TC1 and TC2) exactly as in the study, then the
    plan's check skews and, where asked, its .meas run; the runs and their outcomes."""
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    folder = local.folder(f"skew_bench/{fits.load_name(load)}_{direction}")
    start = time.perf_counter()
    vdd, settings = local.corner.vdd, bench.settings
    out = skew.output_direction(local.cell, direction)
    wanted = lambda run: (checks and run.kind == "check") or (meas and run.meas)
    if bench.mode == "dynamic":
        runs = [run for run in dynamic.plan(settings) if wanted(run)]
        runs, data, log = dynamic.simulate(local, load, direction, settings, folder, runs)
        dynamic.check_bisections(data, vdd, out, settings)
        found = dynamic.outcomes(runs, data, vdd, out, local.cell.closing)
        tc = skew.printed(log, "tc2")
    else:
        runs = [run for run in skew.plan(settings) if wanted(run)]
        runs, data, log = skew.simulate(local, load, direction, settings, folder, runs)
        skew.check_window(data, vdd, out, settings)
        found = skew.outcomes(runs, data, vdd, out, skew.reference_edge(local.cell, settings), settings)
        tc = skew.printed(log, "tc")
    return {"tc": tc, "runs": runs, "found": found, "log": log, "seconds": time.perf_counter() - start}


def judgeable(bench, summary, load, direction):
    try:
        reference(bench, summary, fits.load_name(load), direction)
    except StudyFileError:
        return False
    return True


def jobs(bench, setup, summary):
    """(key, job) of every process: a check process per characterised load and direction whose
    study sweep can be judged, the .meas run in the first one's process, and the whole sweeps at
    the unseen load."""
    found = []
    if bench.meas_only:
        return [(("meas", load, direction), lambda load=load, direction=direction:
                 check_process(bench, setup, load, direction, False, True)) for load, direction in bench.meas_at]
    for load in bench.loads:
        for direction in bench.directions:
            checks = judgeable(bench, summary, load, direction)
            meas = bench.meas_in_checks and (load, direction) in bench.meas_at
            if checks or meas:
                found.append((("check", load, direction), lambda load=load, direction=direction, checks=checks,
                              meas=meas: check_process(bench, setup, load, direction, checks, meas)))
    if bench.unseen is not None:
        for direction in bench.directions:
            found.append((("unseen", bench.unseen, direction), lambda direction=direction:
                          study.sweep_job(setup, bench.unseen, direction, bench.settings)))
    if bench.hold_pz is not None:
        found.append((("pz", bench.loads[0], None), lambda: hold_pz(bench, setup, summary)))
    return found


def hold_pz(bench, setup, summary):
    """.pz of the hold loop at the first load, on this bench's netlist, against the study's model there."""
    entry = lookup(summary, "hold_models", fits.load_name(bench.loads[0]))
    local = study.loop_setup(setup, bench.loads[0], "hold")
    return admittance.pz(local, storage.VIN, entry, 0.0, bench.hold_pz)


# figures
def reason(error):
    return f"{type(error).__name__}: {error}"


def process_name(load, direction):
    return f"{fits.load_name(load)}/{direction}"


def tr_meas(bench, results, errors, details):
    """tr of each .meas run against the deck's .meas, in %; the worst of the D directions."""
    worst = []
    for load, direction in bench.meas_at:
        name = process_name(load, direction)
        result = results.get(("meas" if bench.meas_only else "check", load, direction))
        if result is None:
            errors[f"tr_meas {name}"] = "MeasureError: the process of the .meas run did not run"
        if result is None or isinstance(result, Exception):
            worst.append(math.inf)
            continue
        try:
            found = skew.meas_check(result["runs"], result["found"], result["log"])
        except MeasureError as error:
            errors[f"tr_meas {name}"] = reason(error)
            worst.append(math.inf)
            continue
        details.setdefault("meas", {})[name] = found
        worst.append(found["pct"])
    return fits.worst(worst)


def tr_predict(bench, summary, results, errors, details):
    """The worst check over every characterised load, direction and side, judged against the
    study's sweep, and over the unseen load's own sweeps."""
    worst = []
    judge = dynamic.judge_checks if bench.mode == "dynamic" else skew.judge_checks
    for load in bench.loads:
        for direction in bench.directions:
            name = process_name(load, direction)
            try:
                ref = reference(bench, summary, fits.load_name(load), direction)
            except StudyFileError as error:
                errors[f"study {name}"] = reason(error)
                worst.append(math.inf)
                continue
            result = results.get(("check", load, direction))
            if result is None:
                errors[name] = "MeasureError: its check process did not run"
            if result is None or isinstance(result, Exception):
                worst.append(math.inf)
                continue
            try:
                checks = judge(result["runs"], result["found"], ref, bench.settings)
            except MeasureError as error:
                errors[name] = reason(error)
                worst.append(math.inf)
                continue
            details[name] = {"tc": result["tc"], "tc_study": ref["tc"], "seconds": result["seconds"],
                             "checks": checks, "check_worst": fits.worst(check["error"] for check in checks)}
            worst.append(details[name]["check_worst"])
    for direction in bench.directions if bench.unseen is not None else ():
        result = results.get(("unseen", bench.unseen, direction))
        if result is None:
            errors[process_name(bench.unseen, direction)] = "MeasureError: its sweep did not run"
        if result is None or isinstance(result, Exception):
            worst.append(math.inf)
            continue
        worst.append(result["check_worst"])
    return fits.worst(worst)


def load_predict(bench, summary, results, errors, details):
    """The study's load curves at the unseen load, judged at the check skews of its sweeps."""
    sweeps = {direction: results.get(("unseen", bench.unseen, direction)) for direction in bench.directions}
    if any(sweep is None or isinstance(sweep, Exception) for sweep in sweeps.values()):
        return math.inf
    try:
        found = fits.at_unseen(characterised(bench, summary), bench.unseen, sweeps, bench.settings["check_share"],
                               bench.settings["check_least"])
    except (StudyFileError, MeasureError) as error:
        errors["load_predict"] = reason(error)
        return math.inf
    details["unseen"] = found
    return found["worst"]


def window_unseen(bench, summary, results, errors, details):
    """The study's window interpolated to the unseen load against this bench's own sweeps there."""
    sweeps = {direction: results.get(("unseen", bench.unseen, direction)) for direction in bench.directions}
    if any(sweep is None or isinstance(sweep, Exception) for sweep in sweeps.values()):
        return math.inf
    try:
        found = mtbf.window_unseen(summary, bench.unseen, sweeps)
    except (StudyFileError, MeasureError, KeyError) as error:
        errors["window_unseen"] = reason(error)
        return math.inf
    details["window_unseen"] = found
    return found["worst"]


def assemble(bench, summary, results):
    """The figures the rows read, the errors and the details, from the study file and the
    processes' results ({(kind, load, direction): result or exception}); a value that is
    missing or failed is inf. A study file of another netlist is refused."""
    errors, details = {}, {}
    for (kind, load, direction), result in results.items():
        if isinstance(result, Exception):
            errors["model_pz" if kind == "pz" else process_name(load, direction)] = reason(result)
    tie(bench, summary, results, errors)
    if bench.meas_only:
        return [("tr_meas", tr_meas(bench, results, errors, details))], errors, details

    figures = [("tr_predict", tr_predict(bench, summary, results, errors, details))]
    if bench.meas_in_checks:
        figures.append(("tr_meas", tr_meas(bench, results, errors, details)))
    if bench.unseen is not None:
        figures.append(("load_predict", load_predict(bench, summary, results, errors, details)))
        figures.append(("window_unseen", window_unseen(bench, summary, results, errors, details)))
    if bench.hold_pz is not None:
        found = results.get(("pz", bench.loads[0], None))
        if found is None:
            errors["model_pz"] = "MeasureError: its .pz run did not run"
        figures.append(("model_pz", abs(found["pct"]) if isinstance(found, dict) else math.inf))
        if isinstance(found, dict):
            details["model_pz"] = found

    # rows that compare two of the study's own results
    for name, path in bench.study_figures:
        try:
            figures.append((name, number(summary, *path)))
        except StudyFileError as error:
            errors[f"study {'/'.join(path)}"] = reason(error)
            figures.append((name, math.inf))
    return figures, errors, details


def run(setup, config, summary, n_workers, meas_only):
    """A latch's skew bench on the bench's header and netlist: its check runs judged against the
    study's fits; returns (figures, errors)."""
    bench = Bench.of(setup.cell, config, meas_only)
    found = pool.run(jobs(bench, setup, summary), n_workers, label=f"{bench.cell} skew bench")
    figures, errors, details = assemble(bench, summary, dict(found))

    # the judged checks, for a failed row's reader
    folder = setup.folder("skew_bench")
    folder.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"figures": figures, "errors": errors, "details": details}, indent=1, default=str)
    (folder / "bench.json").write_text(text)
    return figures, errors
