"""Reading the study output"""

import json
import math

import numpy as np

from foldscan import loopgain
from foldscan.report.common import MV, plain

# Summary sections and their steps
SECTIONS = {"hyst": "hyst", "map": "map", "vm_map": "refine", "vm_map_unseen": "refine", "cint": "cint",
            "map_repel": "repel", "expac": "expac", "expdc": "expdc", "direct": "direct",
            "loopgain": "loopgain", "inversion": "inversion", "newton": "newton", "model": "admittance",
            "pz": "pz", "known": "known"}
MULTI_NODE_ONLY = {"known"}
STEP3 = ("expac", "expdc", "direct")

# Methods of the hold loop, in the order it runs them
HOLD_METHODS = ("model", "pz", "known", "expac", "direct", "expdc", "cint", "inversion")

# Keys a point must hold
SETTLED_KEYS = {"vm", "rate", "predicted_rate", "remaining", "t_run"}
NEWTON_KEYS = {"vm", "solution", "seed", "fell", "reseeded"}
MODEL_KEYS = {"order", "residual", "band", "nodes", "vm", "h0", "dh0", "slope_dc", "slope_pct", "loads"}
PZ_KEYS = {"vin", "load", "tau_pz", "tau_model", "pct", "search", "poles"}
KNOWN_KEYS = {"vin", "load", "known", "tau_bare", "tau_known", "recovered", "pct"}


def load(path, cell):
    """One cell's summary; every section it lacks must be explained by its step's error or left_out."""
    if not path.is_file():
        raise FileNotFoundError(f"no study output for {cell}: {path} is missing (run python -m foldscan study)")
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise ValueError(f"{path} holds cell {summary.get('cell')!r}, not {cell}")
    for key in ("corner", "errors", "left_out", "seconds", "ngspice_runs", "multi_node"):
        if key not in summary:
            raise ValueError(f"{path} has no {key!r}")
    for section in expected(summary):
        step = SECTIONS[section]
        if section not in summary and step not in summary["errors"] and step not in summary["left_out"]:
            raise ValueError(f"{path} has no {section!r} and no error or left_out for step {step!r}")
    if "map" in summary:
        m = summary["map"]
        shape = np.shape(m["i_out"])
        if shape != (len(m["vin"]), len(m["vout"])):
            raise ValueError(f"{path}: an I_out map of {shape} on a {len(m['vin'])} x {len(m['vout'])} grid")
    if "cint" in summary and not {"by_vin", "known_pct", "loads_pct"} <= set(summary["cint"]):
        raise ValueError(f"{path}: cint lacks by_vin, known_pct or loads_pct (a study output of an older format?)")
    for method in STEP3:
        for load_name, by_vin in summary.get(method, {}).items():
            for vin, value in by_vin.items():
                if "tau" not in value and "error" not in value:
                    raise ValueError(f"{path}: {method} {load_name} at Vin {vin} has neither tau nor error")
    if "model" in summary:
        check_model(path, summary["model"])
    for section, keys in (("pz", PZ_KEYS), ("known", KNOWN_KEYS)):
        if section in summary and not keys <= set(summary[section]):
            raise ValueError(f"{path}: {section} lacks {', '.join(sorted(keys - set(summary[section])))}")
    if "loopgain" in summary:
        check_loopgain(path, summary["loopgain"])
    if "inversion" in summary:
        check_inversion(path, summary)
    if "newton" in summary:
        check_newton(path, summary)
    return summary


def expected(summary):
    """The sections a cell's summary must hold or explain: known belongs to the multi-node loops only."""
    return [section for section in SECTIONS if summary["multi_node"] or section not in MULTI_NODE_ONLY]


def check_model(path, model):
    """A model or the reason it failed at each Vin, and one at or for every tested Vin."""
    if not {"by_vin", "tested"} <= set(model):
        raise ValueError(f"{path}: model lacks by_vin or tested")
    missing = [vin for vin in model["tested"] if vin not in model["by_vin"]]
    if missing:
        raise ValueError(f"{path}: model has no entry at the tested Vin {', '.join(missing)}")
    for vin, entry in model["by_vin"].items():
        check_model_entry(f"{path}: model at Vin {vin}", entry)


def check_model_entry(where, entry):
    if "error" in entry:
        return
    missing = MODEL_KEYS - set(entry)
    if missing:
        raise ValueError(f"{where} lacks {', '.join(sorted(missing))} and gives no error")
    for name, value in entry["loads"].items():
        if "tau" not in value:
            raise ValueError(f"{where} has no tau at {name}F")


def check_newton(path, summary):
    """A point at each Vin of the map, each with V_M^newton or the reason it fell off."""
    by_vin = summary["newton"].get("by_vin")
    if not by_vin:
        raise ValueError(f"{path}: newton holds no Vin")
    mapped = map_points(summary)
    for vin, point in by_vin.items():
        if vin not in mapped:
            raise ValueError(f"{path}: newton at Vin {vin}, where there is no V_M^map")
        check_newton_point(f"{path}: newton at Vin {vin}", point)


def check_newton_point(where, point):
    missing = NEWTON_KEYS - set(point)
    if missing:
        raise ValueError(f"{where} lacks {', '.join(sorted(missing))}")
    if (point["vm"] is None) != bool(point["fell"]):
        raise ValueError(f"{where}: V_M^newton is {point['vm']} with the fall-off {point['fell']!r}: "
                         "a V_M comes without a fall-off, a fall-off with its reason and no V_M")
    if point["reseeded"] and not point.get("fell_first"):
        raise ValueError(f"{where} was re-seeded without the reason it fell off first")


def map_points(summary):
    """{Vin string: (tested or unseen, V_M^map)} of every Vin point the map refined."""
    return {**{vin: ("unseen", p["vm"]) for vin, p in summary.get("vm_map_unseen", {}).items()},
            **{vin: ("tested", p["vm"]) for vin, p in summary.get("vm_map", {}).items()}}


def check_loopgain(path, gains):
    if not gains:
        raise ValueError(f"{path}: loopgain holds no Vin")
    for vin, gain in gains.items():
        if not {"a2", "closes"} <= set(gain):
            raise ValueError(f"{path}: loopgain at Vin {vin} lacks a2 or closes")
    if len({"product" in gain for gain in gains.values()}) > 1:
        raise ValueError(f"{path}: loopgain has the slope product at some Vin only")


def check_inversion(path, summary):
    """Each run settled with its figures or unsettled with its reason, at a Vin of the map, with the p the loop gain gives."""
    inv = summary["inversion"]
    if not {"a2_max", "p", "p_printed", "by_vin"} <= set(inv):
        raise ValueError(f"{path}: inversion lacks a2_max, p, p_printed or by_vin")
    for vin, run in inv["by_vin"].items():
        if vin not in summary.get("vm_map", {}):
            raise ValueError(f"{path}: inversion at Vin {vin}, where there is no V_M^map")
        if not isinstance(run.get("settled"), bool):
            raise ValueError(f"{path}: inversion at Vin {vin} does not say whether it settled")
        if run["settled"] and not SETTLED_KEYS <= set(run):
            raise ValueError(f"{path}: inversion at Vin {vin} settled without {', '.join(sorted(SETTLED_KEYS - set(run)))}")
        if not run["settled"] and not run.get("why"):
            raise ValueError(f"{path}: inversion at Vin {vin} did not settle and gives no reason")
    if "loopgain" in summary:
        _, a2 = highest_a2(summary["loopgain"])
        if not (math.isclose(inv["a2_max"], a2) and math.isclose(inv["p"], loopgain.p_from(a2))):
            raise ValueError(f"{path}: the inversion ran with A^2 = {inv['a2_max']}, p = {inv['p']}, "
                             f"not the loop gain's highest A^2 = {a2}")


def absent(section, summary):
    """Why a section is not there: the reason its step is left out, or the step's error."""
    step = SECTIONS[section]
    if step in summary["left_out"]:
        return f"left out: {plain(summary['left_out'][step])}"
    return f"step {step} gave no result ({plain(summary['errors'][step])})."


def loads(by_load):
    """Load names ("2f", "10f") in rising capacitance."""
    return sorted(by_load, key=lambda name: float(name.rstrip("f")))


def vins(by_vin):
    """Vin strings in rising order."""
    return sorted(by_vin, key=float)


def good(by_vin, key):
    """(Vin, value) of the points that have the key, in rising Vin; a failed point has none."""
    return [(float(vin), by_vin[vin][key]) for vin in vins(by_vin) if key in by_vin[vin]]


def failed(by_vin):
    return sum("error" in value for value in by_vin.values())


def highest_a2(gains):
    """(Vin string, A^2) of the highest loop gain along the line: the one the inversion uses."""
    vin = max(gains, key=lambda v: gains[v]["a2"])
    return vin, gains[vin]["a2"]


def inversion_offsets(summary):
    """(Vin, V_M^inv - V_M^map in mV, settled) of the runs that give a V_M, in rising Vin."""
    by_vin, vm_map = summary["inversion"]["by_vin"], summary["vm_map"]
    return [(float(vin), (by_vin[vin]["vm"] - vm_map[vin]["vm"]) * MV, by_vin[vin]["settled"])
            for vin in vins(by_vin) if "vm" in by_vin[vin]]


def load_hold(path, cell):
    """The hold loop's file; each method measured, its entry's error given, or the error that stopped the study."""
    hold = json.loads(path.read_text())
    if hold.get("cell") != cell or hold.get("study") != "hold":
        raise ValueError(f"{path} holds {hold.get('cell')!r}, study {hold.get('study')!r}, not {cell} in hold")
    for key in ("corner", "pins", "seconds", "stable", "map", "newton", "loopgain"):
        if key not in hold:
            raise ValueError(f"{path} has no {key!r}")
    if len(hold["stable"]) != 2 or not {"a2", "closes"} <= set(hold["loopgain"]):
        raise ValueError(f"{path}: stable holds {len(hold['stable'])} roots, not 2, or loopgain lacks a2 or closes")
    check_newton_point(f"{path}: newton", hold["newton"])
    for key in HOLD_METHODS:
        if key not in hold and "error" not in hold:
            raise ValueError(f"{path} has no {key!r} and no error that says why")
    if "model" in hold:
        check_model_entry(f"{path}: model", hold["model"])
    for key, keys in (("pz", PZ_KEYS), ("known", KNOWN_KEYS), ("cint", {"cint"}), ("inversion", {"p", "settled"})):
        entry = hold.get(key, {"error": ""})
        if "error" not in entry and not keys <= set(entry):
            raise ValueError(f"{path}: {key} lacks {', '.join(sorted(keys - set(entry)))} and gives no error")
    for method in STEP3:
        for name, value in hold.get(method, {}).items():
            if "tau" not in value and "error" not in value:
                raise ValueError(f"{path}: {method} at {name}F has neither tau nor error")
    inversion = hold.get("inversion", {})
    if "error" not in inversion and inversion.get("settled") is False and not inversion.get("why"):
        raise ValueError(f"{path}: the inversion did not settle and gives no reason")
    return hold


# Keys a latch sweep and each side's fit must hold
SWEEP_KEYS = {"tc", "tr0", "floor", "fit_limit", "fits", "tau", "t0", "checks", "check_worst", "meas", "runs",
              "seconds"}
FIT_KEYS = {"tau", "t0", "points", "visible_from"}

# Keys of the dynamic latch: its output inverter's transfer, a sweep, its fit, runs, checks and figures
TRANSFER_KEYS = {"v_til", "v_tih", "out_at_til", "out_at_tih", "r_eff", "c_x", "tau_rc", "vdd", "x_at_high",
                 "x_at_low"}
DYNAMIC_KEYS = {"tc1", "tc2", "tc1_node", "tc2_node", "tc_agreement", "tr0", "fit_limit", "fit", "a", "tau", "checks",
                "check_worst", "meas", "node_levels", "runs", "seconds"}
DYNAMIC_FIT_KEYS = {"tau", "t0", "points", "used"}
DYNAMIC_RUN_KEYS = {"kind", "skew", "offset", "region", "outcome", "tr"}
DYNAMIC_CHECK_KEYS = {"delta", "region", "tr", "error"}
DYNAMIC_FIGURE_KEYS = {"tc1", "tc2", "dt1", "a", "tau"}

# Keys a file must hold, by the mode it gives (a static latch gives none)
SKEW_KEYS = {"static": ("corner", "loads", "unseen_load", "sweeps", "errors", "figures"),
             "dynamic": ("corner", "loads", "sweeps", "errors", "figures"),
             "flop": ("corner", "loads", "clock_high", "sweeps", "slave_sweeps", "errors", "figures")}
FIGURE_KEYS = {"static": ("per_load", "tr_predict", "tr_meas"),
               "dynamic": ("per_load", "tr_predict", "tr_meas", "tc_agree"),
               "flop": ("per_load", "tr_predict", "tr_meas", "slave")}


def read_json(path):
    """A summary file's content: a JSON object, or an error naming the file."""
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a JSON file: {error}") from error
    if not isinstance(content, dict):
        raise ValueError(f"{path} holds no summary")
    return content


def load_skew(path, cell, directions):
    """A latching cell's skew study, checked by its mode: each load and direction has its sweep or
    the error that stopped it."""
    summary = read_json(path)
    if summary.get("cell") != cell:
        raise ValueError(f"{path} holds cell {summary.get('cell')!r}, not {cell}")
    mode = summary.get("mode", "static")
    if mode not in SKEW_KEYS:
        raise ValueError(f"{path} gives the mode {mode!r}, which the report does not know")
    for key in SKEW_KEYS[mode]:
        if key not in summary:
            raise ValueError(f"{path} has no {key!r}")
    for key in FIGURE_KEYS[mode]:
        if key not in summary["figures"]:
            raise ValueError(f"{path}: figures has no {key!r}")
    if mode == "dynamic":
        check_dynamic(path, summary, directions)
    elif mode == "flop":
        check_flop(path, summary, directions)
    else:
        for name, direction, sweep in present_sweeps(path, summary, "sweeps", directions,
                                                     lambda name, d: f"{name}/{d}"):
            check_sweep(f"{path}: sweep {name}/{direction}", sweep)
        check_per_load(path, summary, directions)
    return summary


def check_per_load(path, summary, directions):
    """The fits of every load whose sweeps all ran, as the MTBF reads them."""
    for name in skew_loads(summary):
        if len(summary["sweeps"].get(name, {})) < len(directions):
            continue
        entry = summary["figures"]["per_load"].get(name)
        if entry is None:
            raise ValueError(f"{path}: figures has no per_load {name}, where every sweep ran")
        missing = {"directions", "tau", "t0", "load"} - set(entry)
        if missing:
            raise ValueError(f"{path}: figures per_load {name} lacks {', '.join(sorted(missing))}")


def present_sweeps(path, summary, table, directions, key, stopped=()):
    """(load, direction, sweep) of each sweep in the table; a missing one needs its error under key(load,
    direction) or one of the errors in stopped, which end the whole study."""
    found = []
    for name in skew_loads(summary):
        for direction in directions:
            sweep = summary[table].get(name, {}).get(direction)
            if sweep is not None:
                found.append((name, direction, sweep))
            elif key(name, direction) not in summary["errors"] and not any(s in summary["errors"] for s in stopped):
                raise ValueError(f"{path} has no sweep {key(name, direction)} and no error that says why")
    return found


def check_sweep(where, sweep):
    missing = SWEEP_KEYS - set(sweep)
    if missing:
        raise ValueError(f"{where} lacks {', '.join(sorted(missing))}")
    for side in ("right", "left"):
        lacking = FIT_KEYS - set(sweep["fits"].get(side, {}))
        if lacking:
            raise ValueError(f"{where}, {side} side, lacks {', '.join(sorted(lacking))}")


def check_dynamic(path, summary, directions):
    """The transfer or its error, then each sweep with its fit, runs, checks and figures."""
    if "transfer" in summary:
        missing = TRANSFER_KEYS - set(summary["transfer"])
        if missing:
            raise ValueError(f"{path}: transfer lacks {', '.join(sorted(missing))}")
    elif "transfer" not in summary["errors"]:
        raise ValueError(f"{path} has no 'transfer' and no error that says why")
    per_load = summary["figures"]["per_load"]
    sweeps = present_sweeps(path, summary, "sweeps", directions, lambda name, d: f"{name}/{d}", stopped=("transfer",))
    for name, direction, sweep in sweeps:
        where = f"{path}: sweep {name}/{direction}"
        for keys, value, what in ((DYNAMIC_KEYS, sweep, ""), (DYNAMIC_FIT_KEYS, sweep.get("fit", {}), " fit")):
            missing = keys - set(value)
            if missing:
                raise ValueError(f"{where}{what} lacks {', '.join(sorted(missing))}")
        for keys, entries, what in ((DYNAMIC_RUN_KEYS, sweep["runs"], "run"), (DYNAMIC_CHECK_KEYS, sweep["checks"],
                                                                                 "check")):
            for k, entry in enumerate(entries):
                missing = keys - set(entry)
                if missing:
                    raise ValueError(f"{where}: {what} {k} lacks {', '.join(sorted(missing))}")
        figure = per_load.get(name, {}).get("directions", {}).get(direction)
        if figure is None:
            raise ValueError(f"{path}: figures has no per_load {name}/{direction} for its sweep")
        wanted = DYNAMIC_FIGURE_KEYS | ({"rc_estimate"} if "transfer" in summary else set())
        missing = wanted - set(figure)
        if missing:
            raise ValueError(f"{path}: figures per_load {name}/{direction} lacks {', '.join(sorted(missing))}")


def check_flop(path, summary, directions):
    """The master's and the slave's sweeps and the slave's model at each load, or the errors that
    say why not, and the slave's comparison."""
    for table, part in (("sweeps", "master"), ("slave_sweeps", "slave")):
        for name, direction, sweep in present_sweeps(path, summary, table, directions,
                                                     lambda name, d, part=part: f"{part} {name}/{d}"):
            check_sweep(f"{path}: {part} sweep {name}/{direction}", sweep)
    models = summary.get("slave_models", {})
    for name in skew_loads(summary):
        if name in models:
            check_model_entry(f"{path}: slave model {name}", models[name])
            if "error" not in models[name] and "fit" not in models[name]:
                raise ValueError(f"{path}: slave model {name} lacks fit")
        elif f"slave model {name}" not in summary["errors"]:
            raise ValueError(f"{path} has no slave model {name} and no error that says why")
    check_per_load(path, summary, directions)
    slave = summary["figures"]["slave"]
    if not {"by_load", "worst_pct"} <= set(slave):
        raise ValueError(f"{path}: figures slave lacks by_load or worst_pct")
    for name, entry in slave["by_load"].items():
        missing = {"tau_sweep", "tau_model", "pct"} - set(entry)
        if missing:
            raise ValueError(f"{path}: figures slave {name} lacks {', '.join(sorted(missing))}")


def sweep_errors(summary):
    """The errors of failed sweeps, whose keys name a load and a direction (LOAD/DIRECTION, for a flop
    with master or slave before it), apart from a model's or the transfer's."""
    return [key for key in summary["errors"] if "/" in key]


def skew_loads(summary):
    """Load names of a latch's characterised loads and its unseen one, in rising capacitance."""
    names = list(summary["loads"]) + ([summary["unseen_load"]] if summary.get("unseen_load") else [])
    return sorted(names, key=farads)


def farads(name):
    """A load name ("23.4143f") in F."""
    return float(name.rstrip("f")) * 1e-15


def load_label(summary, name):
    """A latch load in fF for a table or a panel, the unseen one marked."""
    return f"{farads(name) * 1e15:g}" + (" (unseen)" if name == summary.get("unseen_load") else "")
