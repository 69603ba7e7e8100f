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


def load_skew(path, cell, directions):
    """A latch's skew study; each load and direction has its sweep or the error that stopped it."""
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise ValueError(f"{path} holds cell {summary.get('cell')!r}, not {cell}")
    for key in ("corner", "loads", "unseen_load", "sweeps", "errors", "figures"):
        if key not in summary:
            raise ValueError(f"{path} has no {key!r}")
    for name in skew_loads(summary):
        for direction in directions:
            sweep = summary["sweeps"].get(name, {}).get(direction)
            if sweep is None:
                if f"{name}/{direction}" not in summary["errors"]:
                    raise ValueError(f"{path} has no sweep {name}/{direction} and no error that says why")
                continue
            missing = SWEEP_KEYS - set(sweep)
            if missing:
                raise ValueError(f"{path}: sweep {name}/{direction} lacks {', '.join(sorted(missing))}")
            for side in ("right", "left"):
                lacking = FIT_KEYS - set(sweep["fits"].get(side, {}))
                if lacking:
                    raise ValueError(f"{path}: sweep {name}/{direction}, {side} side, lacks "
                                     f"{', '.join(sorted(lacking))}")
    return summary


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
