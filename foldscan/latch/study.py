"""Latch skew study"""

import copy
import math
import time

from foldscan import ROOT, admittance, pool, storage
from foldscan.latch import fits, skew
from foldscan.measure import MeasureError


def settings_for(config, cell):
    """[skew] with the cell's own keys of [latches.CELL] laid over it."""
    own = config["latches"].get(cell)
    if own is None:
        raise KeyError(f"study.toml has no [latches.{cell}]")
    return {**config["skew"], **{key: value for key, value in own.items() if key not in ("loads", "unseen_load")}}, own


def sweep_job(setup, load, direction, settings):
    """One (load, direction) sweep in its own run folder; its wall time goes with it."""
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    folder = local.folder(f"skew/{fits.load_name(load)}_{direction}")
    start = time.perf_counter()
    found = skew.sweep(local, load, direction, settings, folder)
    return found | {"seconds": time.perf_counter() - start}


def model_job(setup, config, loads):
    """The hold loop's small-signal model, where the cell has loop nodes and a hold setting."""
    local = copy.copy(setup)
    local.pins, local.study = {**setup.pins, **config["storage"]["pins"]}, "hold"
    start = time.perf_counter()
    return storage.model(local, config, loads) | {"seconds": time.perf_counter() - start}


def run(setup, config, n_workers=None):
    """Every sweep of a latch at its loads and the unseen one, both D directions, and the figures."""
    cell = setup.cell.name
    settings, own = settings_for(config, cell)
    loads, unseen = sorted(own["loads"]), own.get("unseen_load")
    every = loads + ([unseen] if unseen is not None else [])
    jobs = [((load, direction), lambda load=load, direction=direction: sweep_job(setup, load, direction, settings))
            for load in every for direction in settings["directions"]]
    with_model = bool(setup.cell.loop_nodes) and config["storage"]["cell"] == cell
    if with_model:
        jobs.append((("model", ""), lambda: model_job(setup, config, every)))
    summary = {"cell": cell, "corner": setup.corner.name, "loads": [fits.load_name(load) for load in loads],
               "unseen_load": fits.load_name(unseen) if unseen is not None else None, "sweeps": {}, "errors": {}}
    model = None
    for (load, direction), outcome in pool.run(jobs, n_workers, label=f"{cell} skew"):
        if isinstance(outcome, Exception):
            key = "model" if load == "model" else f"{fits.load_name(load)}/{direction}"
            summary["errors"][key] = f"{type(outcome).__name__}: {outcome}"
        elif load == "model":
            model = outcome
            summary["model"] = outcome
        else:
            summary["sweeps"].setdefault(fits.load_name(load), {})[direction] = outcome
    summary["figures"] = figures(summary, loads, unseen, model, settings)
    return summary


def figures(summary, loads, unseen, model, settings):
    """Per load tau and T0, the load curves at the unseen load, the model's tau, and the rows' figures."""
    sweeps = summary["sweeps"]
    complete = lambda name: len(sweeps.get(name, {})) == len(settings["directions"])
    everything = [s for by in sweeps.values() for s in by.values()]
    out = {"per_load": {}, "tr_predict": fits.worst(s["check_worst"] for s in everything),
           "tr_meas": fits.worst(s["meas"]["pct"] for s in everything)}
    if summary["errors"]:
        out["tr_predict"] = out["tr_meas"] = math.inf
    for load in every_load(loads, unseen):
        if complete(fits.load_name(load)):
            out["per_load"][fits.load_name(load)] = fits.per_load(sweeps[fits.load_name(load)]) | {"load": load}
    characterised = {load: out["per_load"][fits.load_name(load)] for load in loads
                     if fits.load_name(load) in out["per_load"]}
    if unseen is not None:
        try:
            if len(characterised) != len(loads) or not complete(fits.load_name(unseen)):
                raise MeasureError("a sweep failed, so the load curves can't be judged")
            out["unseen"] = fits.at_unseen(characterised, unseen, sweeps[fits.load_name(unseen)],
                                           settings["check_share"], settings["check_least"])
        except MeasureError as error:
            out["unseen"] = {"error": str(error), "worst": math.inf}
    if model is not None:
        entry = admittance.Model.from_summary(model)
        compared = {}
        for name, value in out["per_load"].items():
            tau_model = entry.tau(value["load"])
            compared[name] = {"tau_skew": value["tau"], "tau_model": tau_model, "pct": fits.pct(value["tau"], tau_model)}
        complete_set = len(compared) == len(every_load(loads, unseen))
        out["model"] = {"by_load": compared,
                        "worst_pct": fits.worst(c["pct"] for c in compared.values()) if complete_set else math.inf}
    if len(loads) == 2 and unseen is None:
        out["load_moves"] = load_moves(sweeps, loads)
    return out


def every_load(loads, unseen):
    return list(loads) + ([unseen] if unseen is not None else [])


def spread(sweep):
    """How far apart a sweep's two sides put tau; a side with no window leaves only the fit's residual."""
    taus = [fit["tau"] for fit in sweep["fits"].values() if fit["tau"] is not None]
    if len(taus) == 2:
        return abs(taus[0] - taus[1])
    return max(fit.get("worst_residual", 0.0) for fit in sweep["fits"].values())


def load_moves(sweeps, loads):
    """How far tau moves between two loads, against the spread of the fits (the left and right
    sides' tau apart, the larger of the two loads); a failed sweep is unbounded."""
    try:
        taus, spreads = [], []
        for load in loads:
            by_direction = sweeps[fits.load_name(load)]
            if len(by_direction) < 2:
                raise KeyError(load)
            taus.append(sum(s["tau"] for s in by_direction.values()) / len(by_direction))
            spreads.append(max(spread(s) for s in by_direction.values()))
    except KeyError:
        return {"ratio": math.inf}
    moved, widest = abs(taus[1] - taus[0]), max(spreads)
    ratio = moved / widest if widest > 0 else (0.0 if moved == 0 else math.inf)
    return {"taus": taus, "moved": moved, "spread": widest, "ratio": ratio}


def meas_only(setup, config):
    """The first load's first sweep alone: tr by skew.py against the deck's .meas."""
    settings, own = settings_for(config, setup.cell.name)
    load, direction = sorted(own["loads"])[0], settings["directions"][0]
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    return skew.meas_only(local, load, direction, settings, local.folder(f"skew/{fits.load_name(load)}_{direction}"))


def bench_figures(summary):
    """The figures of a latch's skew study, named as the [[spec]] rows read them; a missing value is inf."""
    found = summary["figures"]
    figures = [("tr_predict", found["tr_predict"]), ("tr_meas", found["tr_meas"])]
    if "unseen" in found:
        figures.append(("load_predict", found["unseen"]["worst"]))
    if "model" in found:
        figures.append(("model_tau", found["model"]["worst_pct"]))
    if "load_moves" in found:
        figures.append(("load_moves", found["load_moves"]["ratio"]))
    return figures


def spec_file(cell):
    """The sign-off configuration that holds a cell's rows: the kit's cells have their own."""
    return ROOT / "signoff" / ("kitcells.toml" if cell.startswith("sky130_fd_sc_") else "foldscan.toml")
