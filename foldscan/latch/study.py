"""Latch skew study"""

import copy
import math
import time

from foldscan import ROOT, admittance, cells, loopgain, pool, storage
from foldscan.latch import dynamic, fits, saddle, skew, window
from foldscan.measure import MeasureError


def settings_for(config, cell):
    """[skew] with the cell's own keys of [latches.CELL] laid over it."""
    own = config["latches"].get(cell)
    if own is None:
        raise KeyError(f"study.toml has no [latches.{cell}]")
    skipped = ("loads", "unseen_load", "mode", "clock_high")
    return {**config["skew"], **{key: value for key, value in own.items() if key not in skipped}}, own


def sweep_job(setup, load, direction, settings):
    """One (load, direction) sweep in its own run folder; its wall time goes with it."""
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    folder = local.folder(f"skew/{fits.load_name(load)}_{direction}")
    start = time.perf_counter()
    found = skew.sweep(local, load, direction, settings, folder)
    return found | {"seconds": time.perf_counter() - start}


def model_job(setup, config, loads):
    """The hold loop's small-signal model, where the cell has loop nodes and a hold setting, with
    tau_s and .pz at each load."""
    local = copy.copy(setup)
    local.pins, local.study = {**setup.pins, **config["storage"]["pins"]}, "hold"
    start = time.perf_counter()
    entry = storage.model(local, config, loads)
    entry["loop"] = {fits.load_name(load): with_pz(local, config, entry, load) for load in loads}
    return entry | {"seconds": time.perf_counter() - start}


def run(setup, config, n_workers=None):
    """Every sweep of a latch at its loads and the unseen one, both D directions, and the figures."""
    cell = setup.cell.name
    settings, own = settings_for(config, cell)
    if own.get("mode") == "dynamic":
        return run_dynamic(setup, settings, own, n_workers)
    if setup.cell.kind == "flop":
        return run_flop(setup, config, settings, own, n_workers)
    loads, unseen = sorted(own["loads"]), own.get("unseen_load")
    every = loads + ([unseen] if unseen is not None else [])
    jobs = [(("sweep", load, direction), lambda load=load, direction=direction:
             sweep_job(setup, load, direction, settings)) for load in every for direction in settings["directions"]]
    with_model = bool(setup.cell.loop_nodes) and config["storage"]["cell"] == cell
    if with_model:
        jobs.append((("model", None, None), lambda: model_job(setup, config, every)))
    for load in loads if setup.cell.hold_nodes else ():
        jobs.append((("hold", load, None), lambda load=load: loop_model_job(setup, config, load, "hold")))
    summary = {"cell": cell, "corner": setup.corner.name, "loads": [fits.load_name(load) for load in loads],
               "unseen_load": fits.load_name(unseen) if unseen is not None else None, "sweeps": {}, "errors": {}}
    model = None
    for (part, load, direction), outcome in pool.run(jobs, n_workers, label=f"{cell} skew"):
        key = {"model": "model", "hold": f"hold model {fits.load_name(load or 0)}"}.get(
            part, f"{fits.load_name(load or 0)}/{direction}")
        if isinstance(outcome, Exception):
            summary["errors"][key] = f"{type(outcome).__name__}: {outcome}"
        elif part == "model":
            model = outcome
            summary["model"] = outcome
        elif part == "hold":
            summary.setdefault("hold_models", {})[fits.load_name(load)] = outcome
        else:
            summary["sweeps"].setdefault(fits.load_name(load), {})[direction] = outcome
    summary["figures"] = figures(summary, loads, unseen, model, settings)
    summary["saddle"] = saddle_taus(setup, config, summary, every)
    summary["figures"]["loop"], summary["figures"]["windows"] = loop_windows(summary)
    if unseen is not None:
        summary["figures"]["window_unseen"] = unseen_window(summary, unseen)
    return summary


def unseen_window(summary, unseen):
    """The window interpolated between the characterised loads against the unseen load's own
    sweeps (mtbf.window_unseen), or the reason there is none."""
    from foldscan.latch import mtbf

    try:
        sweeps = summary["sweeps"].get(fits.load_name(unseen), {})
        if not sweeps:
            raise MeasureError("the unseen load has no sweep")
        return mtbf.window_unseen(summary, unseen, sweeps)
    except MeasureError as error:
        return {"error": f"{type(error).__name__}: {error}", "worst": math.inf}


def loop_table(summary):
    """{load name: tau, tau_s and .pz of the hold loop, and tau_tran where the saddle runs gave it}
    from whichever model the study holds."""
    if "model" in summary:
        table = {name: dict(entry) for name, entry in summary["model"].get("loop", {}).items()}
    else:
        table = {name: dict(entry["loop"]) for name, entry in summary.get("hold_models", {}).items() if "loop" in entry}
    for name, entry in table.items():
        found = summary.get("saddle", {}).get(name, {})
        if "tau" in found:
            entry["tau_tran"] = found["tau"]
            entry["tran_pct"] = 100 * (found["tau"] / entry["tau"] - 1)
        for key in ("tau_rising", "tau_falling"):
            if key in found:
                entry[key] = found[key]
    return table


def loop_vm(summary, name):
    """V_M of the hold loop's forced node at a load, from whichever model the study holds."""
    entry = summary["model"] if "model" in summary else summary.get("hold_models", {}).get(name)
    if entry is None or "vm" not in entry:
        raise MeasureError(f"the study has no hold loop model at {name}")
    return entry["vm"]


def saddle_taus(setup, config, summary, loads):
    """tau_tran at each load with a hold loop model: the growth of two transients started at V_M
    +- delta (foldscan/latch/saddle.py), held against the model's tau."""
    found, table = {}, loop_table(summary)
    for load in loads:
        name = fits.load_name(load)
        if name not in table:
            continue
        try:
            local = copy.copy(setup)
            local.pins = dict(setup.pins)
            found[name] = saddle.run(local, load, loop_vm(summary, name), config)
        except MeasureError as error:
            found[name] = {"error": f"{type(error).__name__}: {error}"}
    return found


def loop_windows(summary):
    """The hold loop's figures per load and, for each sweep at a load with a model, each side's
    anchor past its deepest run (or the reason there is none)."""
    table = loop_table(summary)
    anchors = {}
    for name, loop in table.items():
        for direction, sweep in summary["sweeps"].get(name, {}).items():
            for side in fits.SIDES:
                entry = anchors.setdefault(name, {}).setdefault(direction, {})
                if sweep["fits"][side]["t0"] == 0.0:
                    entry[side] = {"window": "none"}
                    continue
                try:
                    entry[side] = window.anchor(sweep["runs"], side, sweep["fit_limit"], loop["tau"],
                                                loop["tau_s"]).as_dict()
                except MeasureError as error:
                    entry[side] = {"error": str(error)}
    return table, anchors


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


def bench_figures(summary):
    """The figures of a latch's skew study, named as the [[spec]] rows read them; a missing value is inf."""
    found = summary["figures"]
    figures = [("tr_predict", found["tr_predict"]), ("tr_meas", found["tr_meas"])]
    if "tc_agree" in found:
        figures.append(("tc_agree", found["tc_agree"]))
    if "unseen" in found:
        figures.append(("load_predict", found["unseen"]["worst"]))
    if "window_unseen" in found:
        figures.append(("window_unseen", found["window_unseen"]["worst"]))
    if "model" in found:
        figures.append(("model_tau", found["model"]["worst_pct"]))
    if "load_moves" in found:
        figures.append(("load_moves", found["load_moves"]["ratio"]))
    if "slave" in found:
        figures.append(("slave_tau", found["slave"]["worst_pct"]))
    return figures


def spec_file(cell):
    """The sign-off configuration that holds a cell's rows: the kit's cells have their own."""
    return ROOT / "signoff" / ("kitcells.toml" if cell.startswith("sky130_fd_sc_") else "foldscan.toml")


def run_dynamic(setup, settings, own, n_workers=None):
    """The dynamic latch: its output inverter's thresholds, then a sweep per load and D direction."""
    cell, loads = setup.cell.name, sorted(own["loads"])
    summary = {"cell": cell, "corner": setup.corner.name, "mode": "dynamic",
               "loads": [fits.load_name(load) for load in loads], "sweeps": {}, "errors": {}}
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    try:
        levels = dynamic.transfer(local, settings)
    except MeasureError as error:
        summary["errors"]["transfer"] = f"MeasureError: {error}"
        summary["figures"] = dynamic_figures(summary, settings, loads)
        return summary
    summary["transfer"] = levels

    def job(load, direction):
        own_setup = copy.copy(setup)
        own_setup.pins = dict(setup.pins)
        start = time.perf_counter()
        found = dynamic.sweep(own_setup, load, direction, levels, settings,
                              own_setup.folder(f"skew/{fits.load_name(load)}_{direction}"))
        return found | {"seconds": time.perf_counter() - start}

    jobs = [((load, direction), lambda load=load, direction=direction: job(load, direction))
            for load in loads for direction in settings["directions"]]
    for (load, direction), outcome in pool.run(jobs, n_workers, label=f"{cell} skew"):
        if isinstance(outcome, Exception):
            summary["errors"][f"{fits.load_name(load)}/{direction}"] = f"{type(outcome).__name__}: {outcome}"
        else:
            summary["sweeps"].setdefault(fits.load_name(load), {})[direction] = outcome
    summary["figures"] = dynamic_figures(summary, settings, loads)
    return summary


def dynamic_figures(summary, settings, loads):
    """TC1, TC2, A and tau per load and direction, the RC estimate, and the rows' figures."""
    everything = [s for by in summary["sweeps"].values() for s in by.values()]
    failed = bool(summary["errors"])
    out = {"tr_predict": math.inf if failed else fits.worst(s["check_worst"] for s in everything),
           "tr_meas": math.inf if failed else fits.worst(s["meas"]["pct"] for s in everything),
           "tc_agree": math.inf if failed else fits.worst(s["tc_agreement"] for s in everything), "per_load": {}}
    levels = summary.get("transfer")
    for name, by_direction in summary["sweeps"].items():
        # skip a load with a failed direction: D rises and falls equally often
        if len(by_direction) != len(settings["directions"]):
            continue
        entry = {}
        for direction, sweep in by_direction.items():
            entry[direction] = {"tc1": sweep["tc1"], "tc2": sweep["tc2"], "dt1": sweep["tc2"] - sweep["tc1"],
                                "a": sweep["a"], "tau": sweep["tau"]}
            if levels is not None:
                estimate = dynamic.rc_estimate(levels["tau_rc"], levels["v_til"], levels["v_tih"], levels["vdd"],
                                               direction)
                entry[direction]["rc_estimate"] = {"tc1": estimate[0], "tc2": estimate[1]}
        out["per_load"][name] = {"directions": entry,
                                 "load": next(load for load in loads if fits.load_name(load) == name)}
    return out


def loop_setup(setup, load, part):
    """A latching cell's loop as a cell of its own: the kit's subcircuit with the loop's storage
    node made a port and its other loop nodes renamed, its output loaded with load (the output
    stage's Miller capacitance on the loop depends on it), held closed by cells.toml's pins.
    part: hold (a latch's loop, or a flop's master) or slave (a flop's slave)."""
    cell = setup.cell
    nodes, pins = (cell.slave_nodes, cell.slave_hold) if part == "slave" else (cell.hold_nodes, cell.hold_pins)
    if len(nodes) < 2:
        raise MeasureError(f"{cell.name} names no {part} loop in cells.toml ({part}_nodes: the node to force, "
                           "then the loop's other nodes)")
    forced, *others = nodes
    port, renames = part.upper(), {node: f"{part}{k}" for k, node in enumerate(others)}
    name = f"{cell.name}_{part}"
    text = loopgain.promoted(loopgain.netlist_text(setup.netlist), cell.name, name, (forced, port), renames)
    text = text.replace("\n.ends", f"\nCload {cell.output} VGND {load!r}\n.ends", 1)
    folder = setup.folder(f"{part}_{fits.load_name(load)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{part}.spice").write_text(text)
    loop = cells.Cell(name=name, kind="latch", netlist=str(folder / f"{part}.spice"), ports=(*cell.ports, port),
                      input=cell.input, output=port, sense=cell.sense, clock=cell.clock, closing=cell.closing,
                      loop_nodes=tuple(renames.values()), bias=dict(cell.bias))
    local = copy.copy(setup)
    local.cell, local.netlist, local.study = loop, folder / f"{part}.spice", f"{part}_{fits.load_name(load)}"
    local.pins = {**pins, cell.output: "q"}
    return local


def loop_figures(entry, cl):
    """tau and the slowest stable pole's time constant tau_s of a model entry at load cl."""
    model = admittance.Model.from_summary(entry)
    slowest = model.slowest_stable(cl)
    if slowest is None:
        raise MeasureError(f"the model has no stable root in its band at {cl * 1e15:g} fF, so no tau_s")
    return {"tau": model.tau(cl), "tau_s": -1 / slowest[0]}


def with_pz(local, config, entry, cl):
    """The model's tau and tau_s at cl, and .pz of the loaded cell there (its error if it fails)."""
    found = loop_figures(entry, cl)
    try:
        pz = admittance.pz(local, storage.VIN, entry, cl, config["model"])
        found |= {"tau_pz": pz["tau_pz"], "pz_pct": pz["pct"]}
    except MeasureError as error:
        found["pz_error"] = f"{type(error).__name__}: {error}"
    return found


def loop_model_job(setup, config, load, part):
    """A loop's small-signal model in hold at an output load, nothing added at its storage
    node; for the hold loop, with tau_s and .pz at that load."""
    start = time.perf_counter()
    local = loop_setup(setup, load, part)
    entry = storage.model(local, config, [0.0])
    if part == "hold":
        entry["loop"] = with_pz(local, config, entry, 0.0)
    return entry | {"seconds": time.perf_counter() - start}


def run_flop(setup, config, settings, own, n_workers=None):
    """A flop: its master by sweeps that hold the clock high, its slave by the small-signal model of
    its loop in hold and by sweeps whose clock falls while the master still hangs."""
    cell, loads = setup.cell.name, sorted(own["loads"])
    slave_settings = {**settings, "clock_high": own["clock_high"]}
    jobs = []
    for load in loads:
        for direction in settings["directions"]:
            jobs.append((("master", load, direction),
                         lambda load=load, direction=direction: sweep_job(setup, load, direction, settings)))
            jobs.append((("slave", load, direction),
                         lambda load=load, direction=direction: slave_sweep_job(setup, load, direction,
                                                                                slave_settings)))
    for load in loads:
        jobs.append((("model", load, None), lambda load=load: loop_model_job(setup, config, load, "slave")))
        jobs.append((("hold", load, None), lambda load=load: loop_model_job(setup, config, load, "hold")))
    summary = {"cell": cell, "corner": setup.corner.name, "mode": "flop", "loads": [fits.load_name(l) for l in loads],
               "clock_high": own["clock_high"], "sweeps": {}, "slave_sweeps": {}, "errors": {}}
    for (part, load, direction), outcome in pool.run(jobs, n_workers, label=f"{cell} skew"):
        key = {"model": f"slave model {fits.load_name(load)}", "hold": f"hold model {fits.load_name(load)}"}.get(
            part, f"{part} {fits.load_name(load)}/{direction}")
        if isinstance(outcome, Exception):
            summary["errors"][key] = f"{type(outcome).__name__}: {outcome}"
        elif part == "model":
            summary.setdefault("slave_models", {})[fits.load_name(load)] = outcome
        elif part == "hold":
            summary.setdefault("hold_models", {})[fits.load_name(load)] = outcome
        else:
            table = summary["sweeps"] if part == "master" else summary["slave_sweeps"]
            table.setdefault(fits.load_name(load), {})[direction] = outcome
    summary["figures"] = flop_figures(summary, loads, settings)
    summary["saddle"] = saddle_taus(setup, config, summary, loads)
    summary["figures"]["loop"], summary["figures"]["windows"] = loop_windows(summary)
    return summary


def slave_sweep_job(setup, load, direction, settings):
    local = copy.copy(setup)
    local.pins = dict(setup.pins)
    start = time.perf_counter()
    found = skew.sweep(local, load, direction, settings, local.folder(f"skew/slave_{fits.load_name(load)}_{direction}"))
    return found | {"seconds": time.perf_counter() - start}


def flop_figures(summary, loads, settings):
    """The master's tau and T0 per load, the slave's tau from the model and from its sweeps, and
    the rows' figures."""
    everything = [s for by in summary["sweeps"].values() for s in by.values()]  # the master's sweeps
    failed = bool(summary["errors"])
    out = {"tr_predict": math.inf if failed else fits.worst(s["check_worst"] for s in everything),
           "tr_meas": math.inf if failed else fits.worst(s["meas"]["pct"] for s in everything), "per_load": {}}
    for load in loads:
        name = fits.load_name(load)
        if len(summary["sweeps"].get(name, {})) == len(settings["directions"]):
            out["per_load"][name] = fits.per_load(summary["sweeps"][name]) | {"load": load}
    models = summary.get("slave_models", {})
    compared = {}
    for name, by_direction in summary["slave_sweeps"].items():
        if len(by_direction) == len(settings["directions"]) and name in models:
            tau_model = admittance.Model.from_summary(models[name]).tau(0.0)
            tau_sweep = sum(s["tau"] for s in by_direction.values()) / len(by_direction)
            compared[name] = {"tau_sweep": tau_sweep, "tau_model": tau_model, "pct": fits.pct(tau_sweep, tau_model)}
    out["slave"] = {"by_load": compared,
                    "worst_pct": fits.worst(c["pct"] for c in compared.values())
                    if len(compared) == len(loads) and not failed else math.inf}
    return out
