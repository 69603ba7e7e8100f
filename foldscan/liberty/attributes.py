"""Metastability attributes"""

import math
import re

from foldscan.latch import window
from foldscan.measure import MeasureError

# every attribute is a define()d cell float; kind says which library unit it is written in
KINDS = {"metastability_tau": "time", "metastability_t0": "time", "metastability_window": "time",
         "metastability_tc1": "time", "metastability_tc2": "time", "metastability_load": "capacitance",
         "metastability_tau_min": "time", "metastability_tau_max": "time", "metastability_tau_s": "time",
         "metastability_settle": "time", "hysteresis_vl": "voltage", "hysteresis_vh": "voltage"}
# the asymptote T0 exp(-t / tau) holds within this share of the window from metastability_settle on
ASYMPTOTE_SHARE = 0.01


def kind_of(name):
    """The unit kind of an attribute, a per-load one (metastability_tau_2) as its stem's."""
    stem = name.rsplit("_", 1)[0] if name.rsplit("_", 1)[-1].isdigit() else name
    if stem not in KINDS:
        raise MeasureError(f"{name} is no metastability attribute")
    return KINDS[stem]


def finite(values, what):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{what}: {name} is {value!r}, not a positive number")
    return values


def schmitt(summary, load):
    """V_L and V_H, and the least and greatest tau over the tested Vin at one of the study's loads
    (expAC, or expDC, the small-signal model's tau, where expAC is left out)."""
    cell = summary.get("cell")
    name = f"{load * 1e15:g}f"
    method = "expac" if summary.get("expac", {}).get(name) else "expdc"
    taus = [entry["tau"] for entry in summary.get(method, {}).get(name, {}).values() if entry.get("tau")]
    if not taus:
        raise MeasureError(f"{cell} has no tau at {load * 1e15:g} fF from expac or expdc")
    hyst = summary.get("hyst") or {}
    return finite({"hysteresis_vl": hyst.get("v_l"), "hysteresis_vh": hyst.get("v_h"),
                   "metastability_load": load, "metastability_tau_min": min(taus),
                   "metastability_tau_max": max(taus)}, cell)


def tr0(summary, name):
    """The normal delay at a load: the mean over D directions of the sweeps' tr0."""
    sweeps = summary.get("sweeps", {}).get(name, {})
    values = [sweep["tr0"] for sweep in sweeps.values() if "tr0" in sweep]
    if not values or len(values) != len(sweeps):
        raise MeasureError(f"{summary.get('cell')} has no tr0 at {name}")
    return sum(values) / len(values)


def static_latch(summary):
    """Per characterised load, numbered from the least: the hold loop model's tau and tau_s, the
    T0 of the window's asymptote T0 exp(-t / tau) past the deepest runs and the settling time
    from which it holds within 1 %, and the swept window at tr0 from the side fits (Analysis of
    Metastable Operation in a CMOS Dynamic D-Latch, equation 1). Sides whose output shows no
    window are not counted."""
    cell = summary.get("cell")
    figures = summary.get("figures", {})
    per_load, loops, anchors = (figures.get(key, {}) for key in ("per_load", "loop", "windows"))
    names = summary.get("loads") or []
    if not names or any(name not in per_load for name in names):
        raise MeasureError(f"{cell} lacks the fits of some characterised load")
    found = {}
    for k, name in enumerate(sorted(names, key=lambda name: per_load[name]["load"]), start=1):
        entry = per_load[name]
        if name not in loops or name not in anchors:
            raise MeasureError(f"{cell} has no hold loop model or no anchors at {name}")
        t0, settle = window.asymptote(anchors[name], ASYMPTOTE_SHARE)
        found[f"metastability_load_{k}"] = entry["load"]
        found[f"metastability_tau_{k}"] = loops[name]["tau"]
        found[f"metastability_tau_s_{k}"] = loops[name]["tau_s"]
        found[f"metastability_t0_{k}"] = t0
        found[f"metastability_settle_{k}"] = settle
        found[f"metastability_window_{k}"] = entry["t0"] * math.exp(-tr0(summary, name) / entry["tau"])
    return finite(found, cell)


PAST_THE_SWEEP = re.compile(r"^metastability_(tau|tau_s|t0|settle)_\d+$")


def without_window(found):
    """A latch's attributes less those of its window past the deepest run (tau, tau_s, T0 and
    settle per load), for a cell whose window missed row window_deep; its loads and its swept
    window at tr0 stay."""
    return {key: value for key, value in found.items() if not PAST_THE_SWEEP.match(key)}


def dynamic_latch(summary):
    """TC1, TC2, A (as metastability_t0) and tau, each the mean over D directions, and the window
    at tr0, Delta T_1 + A exp(-tr0 / tau) (same paper, equation 6), at the one characterised load."""
    cell = summary.get("cell")
    per_load = summary.get("figures", {}).get("per_load", {})
    if len(per_load) != 1:
        raise MeasureError(f"{cell} has {len(per_load)} characterised loads, not one")
    (name, entry), = per_load.items()
    directions = list(entry["directions"].values())
    if len(directions) != 2:
        raise MeasureError(f"{cell} has fits of {len(directions)} D directions at {name}, not two")

    def mean(key):
        return sum(direction[key] for direction in directions) / len(directions)

    window = mean("dt1") + mean("a") * math.exp(-tr0(summary, name) / mean("tau"))
    return finite({"metastability_load": entry["load"], "metastability_tc1": mean("tc1"),
                   "metastability_tc2": mean("tc2"), "metastability_t0": mean("a"),
                   "metastability_tau": mean("tau"), "metastability_window": window}, cell)
