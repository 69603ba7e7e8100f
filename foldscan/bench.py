"""Sign-off benches on the study's fits"""

import math

from foldscan.studyfile import StudyFileError


# figures of the study's own methods
def study_figures(summary):
    """The figures that compare the study's own methods with each other, printed as it found them;
    a missing value is inf."""
    from foldscan import compare

    figures = []
    if "map_repel" in summary:
        figures.append(("map_repel", summary["map_repel"]["count"]))
    if not summary["multi_node"]:
        figures.append(("cint_loads", summary.get("cint", {}).get("loads_pct", math.inf)))
    if "loopgain" in summary:
        figures.append(("a2_max", max(gain["a2"] for gain in summary["loopgain"].values())))
        if (product := compare.loopgain_product(summary)) is not None:
            figures.append(("loopgain_product", product))
    if "inversion" in summary:
        figures.append(("p", summary["inversion"]["p"]))
    values = compare.vm_values(summary)
    figures.append(("vm_spread", compare.vm_spread(summary)["worst"] if len(values) > 1 else math.inf))
    return figures


def parts(jobs, n_workers, label, errors):
    """Run a bench's parts, one ngspice process each; {name: result} of those that passed, and
    each failed one's reason in errors, where its figure stays unbounded."""
    from foldscan import pool

    found = {}
    for name, outcome in pool.run(jobs, n_workers, label=label):
        if isinstance(outcome, Exception):
            errors[name] = f"{type(outcome).__name__}: {outcome}"
        else:
            found[name] = outcome
    return found


def models_of(entries):
    """{vin: Model} of the study's model entries ({vin string: entry}) that hold a fit."""
    from foldscan.admittance import Model

    return {float(vin): Model.from_summary(entry) for vin, entry in entries.items() if "error" not in entry}


def slope_pct(entry, slope):
    """|H(0) of a model entry / the DC slope - 1| in %."""
    return abs(100 * (entry["h0"] / slope - 1))


def schmitt(setup, config, summary, n_workers=None):
    """A Schmitt trigger's bench: its folds, direct tau at the unseen Vin, .pz, the DC slopes and
    the known capacitor simulated here, against the study's fits. Folds other than the study's
    mean the study is of another circuit, an error."""
    from foldscan import admittance, cint, compare, expfit, hyst, study

    errors, cell = {}, setup.cell
    try:
        levels = hyst.Hysteresis.from_summary(summary["hyst"], cell.inverting)
        entries = summary["model"]["by_vin"]
        models = models_of(entries)
        newton = summary["newton"]["by_vin"]
        unseen = summary["vm_map_unseen"]
        tested = summary["model"]["tested"]
    except (KeyError, TypeError, ValueError) as error:
        errors["study"] = f"MeasureError: the study file lacks {error}"
        return study_figures(summary) + [(name, math.inf) for name in simulated(summary, config, cell)], errors
    own = config["cells"][cell.name]
    tau, check_load = config["tau"], config["model"]["check_load"]
    middle = study.middle_vin(own["tested_vin"], levels)

    # direct runs from V_M^newton at the unseen Vin
    starts = {float(vin): {**point, "vm": newton[vin]["vm"]} for vin, point in unseen.items()
              if newton.get(vin, {}).get("vm") is not None}

    def direct():
        return expfit.direct(setup, starts, levels, models, tau) if starts else {}

    def pz():
        return admittance.pz(setup, middle, entries[f"{middle:g}"], check_load, config["model"])

    def slopes():
        points = {float(vin): entries[vin]["vm"] for vin in tested if "error" not in entries.get(vin, {"error": 1})}
        return admittance.slopes(setup, points, config["model"]["slope_delta"])

    def known():
        if cell.multi_node:
            vin = middle
            return expfit.known(setup, vin, {**summary["vm_map"][f"{vin:g}"], "vm": entries[f"{vin:g}"]["vm"]},
                                levels, models[vin], check_load, config["cint"]["known"], tau)
        bare = {float(vin): value["cint"] for vin, value in summary["cint"]["by_vin"].items() if "cint" in value}
        points = {vin: summary["vm_map"][f"{vin:g}"] for vin in own["cint_vin"]}
        return cint.known_again(setup, levels, points, models, config["cint"], tau, bare)

    jobs = [("hyst", lambda: hyst.run(setup, config["hyst"]["step"])), ("direct", direct), ("pz", pz),
            ("slopes", slopes), ("known", known)]
    found = parts(jobs, n_workers, f"{cell.name} bench", errors)

    # the folds of this netlist against the study's
    if "hyst" not in found:
        raise StudyFileError(f"this netlist's folds were not found ({errors['hyst']}), so the study file can't "
                             "be matched to it")
    own_folds, study_folds = (found["hyst"].v_l, found["hyst"].v_h), (levels.v_l, levels.v_h)
    if any(abs(mine - theirs) > config["hyst"]["step"] / 2 for mine, theirs in zip(own_folds, study_folds)):
        raise StudyFileError(f"V_L and V_H of this netlist ({own_folds[0]:.4f} and {own_folds[1]:.4f} V) are not "
                             f"the study's ({levels.v_l:.4f} and {levels.v_h:.4f} V): the study file is of "
                             "another circuit")
    figures = [("v_l", own_folds[0]), ("v_h", own_folds[1])]

    # the tau gates against this bench's direct runs
    figures += study_figures(summary)
    if "direct" in found:
        measured = found["direct"]
        judged = {load: {vin: measured.get(load, {}).get(float(vin), {"error": "no V_M^newton to start from"})
                         for vin in unseen} for load in map(expfit.load_name, tau["loads"])}
        figures += [(name, gate["worst"]) for name, gate in compare.gates({**summary, "direct": judged}).items()]
    else:
        figures += [(name, math.inf) for name in simulated(summary, config, cell) if name.startswith("tau_")]

    # the second simulations
    if "slopes" in found:
        worst = [slope_pct(entries[vin], found["slopes"][float(vin)])
                 if float(vin) in found["slopes"] else math.inf for vin in tested]
        figures.append(("model_slope", max(worst, default=math.inf)))
    else:
        figures.append(("model_slope", math.inf))
    figures.append(("model_pz", abs(found["pz"]["pct"]) if "pz" in found else math.inf))
    name = "model_known" if cell.multi_node else "cint_known"
    figures.append((name, found["known"]["pct" if cell.multi_node else "known_pct"] if "known" in found else math.inf))
    return figures, errors


def simulated(summary, config, cell):
    """The figures of a Schmitt trigger's bench that it simulates."""
    from foldscan import compare, expfit

    names = [f"tau_{method}_{expfit.load_name(load)}" for method in compare.METHODS if method in summary
             for load in config["tau"]["loads"]]
    return names + ["model_slope", "model_pz", "model_known" if cell.multi_node else "cint_known"]


def tie_hold(found, vm, tolerance):
    """Refuse a study of another hold loop: the .pz op, started at the study's V_M, must settle
    within the study's own tolerance of it."""
    if "pz" in found and not abs(found["pz"]["op"] - vm) <= tolerance:
        raise StudyFileError(f"the hold loop's operating point on this netlist is {found['pz']['op']:.7f} V and "
                             f"the study's V_M is {vm:.7f} V: they differ by more than {tolerance:g} V, so the "
                             "study file is of another circuit")


def hold(setup, config, summary, n_workers=None):
    """The static latch's storage loop in hold: direct tau, .pz, the DC slope and the known
    capacitor simulated here, against the study's model and methods."""
    from foldscan import admittance, compare, expfit, storage

    store = config["storage"]
    if setup.cell.name != store["cell"]:
        raise StudyFileError(f"study.toml [storage] names {store['cell']}, not {setup.cell.name}")
    setup.pins, setup.study = dict(store["pins"]), "hold"
    errors = {}
    try:
        entry = summary["model"]
        if "error" in entry:
            raise KeyError(f"a model ({entry['error']})")
        model = admittance.Model.from_summary(entry)
        levels = storage.HoldLevels(*summary["stable"])
        vm = summary["newton"]["vm"]
    except (KeyError, TypeError, ValueError) as error:
        errors["study"] = f"MeasureError: the study file lacks {error}"
        return compare.hold_figures({key: value for key, value in summary.items()
                                     if key not in ("direct", "pz", "known", "model")}), errors
    tau, check_load, vin = config["tau"], config["model"]["check_load"], storage.VIN
    point = {"vm": vm}

    def pz():
        # an op away from V_M still gives the level that ties the study to this netlist
        try:
            return admittance.pz(setup, vin, entry, check_load, config["model"])
        except admittance.OpError as error:
            return {"op": error.level, "error": f"OpError: {error}"}

    jobs = [("direct", lambda: expfit.direct(setup, {vin: point}, levels, {vin: model}, tau)), ("pz", pz),
            ("slopes", lambda: admittance.slopes(setup, {vin: entry["vm"]}, config["model"]["slope_delta"])),
            ("known", lambda: expfit.known(setup, vin, point, levels, model, check_load, config["cint"]["known"],
                                           tau))]
    found = parts(jobs, n_workers, f"{setup.cell.name} hold bench", errors)
    tie_hold(found, vm, config["model"]["pz_op"])

    # the study's summary with this bench's runs in place of its own
    judged = {key: value for key, value in summary.items() if key not in ("direct", "pz", "known")}
    if "direct" in found:
        judged["direct"] = {load: by_vin[vin] for load, by_vin in found["direct"].items()}
    else:
        judged["direct"] = {expfit.load_name(load): {"error": "not run"} for load in tau["loads"]}
    for name in ("pz", "known"):
        if name in found:
            judged[name] = found[name]
    model_entry = {key: value for key, value in entry.items() if key != "slope_pct"}
    if "slopes" in found:
        model_entry["slope_pct"] = 100 * (entry["h0"] / found["slopes"][vin] - 1)
    judged["model"] = model_entry
    return compare.hold_figures(judged), errors
