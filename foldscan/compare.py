"""Disagreement between methods"""

import math
import re
import tomllib

from foldscan import ROOT
from foldscan.expfit import TauCurve
from foldscan.measure import MeasureError

METHODS = ("expac", "expdc")
SPEC = ROOT / "signoff" / "foldscan.toml"
_RECORDED = re.compile(r"measured (-?[\d.]+(?:e-?\d+)?) (?:%|mV)")


def short(cell):
    return cell.removeprefix("foldscan_")


def spec_limit(row, spec=SPEC):
    """The max of a [[spec]] row of signoff/foldscan.toml, or None where there is no such row."""
    with open(spec, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [entry["max"] for entry in rows if entry["name"] == row]
    return found[0] if found else None


def point_key(method, load, cell, vin):
    return f"points:tau_{method}_{load}:{cell}/{vin}"


def named_points(rows, cell):
    """{(method, load, vin string): reason} of the pending rows that name points of this cell."""
    named = {}
    for row in rows:
        match = re.fullmatch(rf"points:tau_(\w+?)_(\w+):{re.escape(cell)}/(\S+)", row.key)
        if match:
            named[(match[1], match[2], match[3])] = row.reason
    return named


def excused(reason, error, margin):
    """Whether a named point still misses as recorded (error None: it failed outright)."""
    recorded = _RECORDED.search(reason)
    if error is None:
        return recorded is None
    if recorded is None:
        return False
    return abs(error) <= abs(float(recorded[1])) + margin


def curve(values, leave_out):
    """The published tau(Vin): the tested points that have a tau and are not left out."""
    good = sorted((float(vin), value["tau"]) for vin, value in values.items() if "error" not in value and vin not in leave_out)
    return TauCurve([vin for vin, _ in good], [tau for _, tau in good])


def tau_gate(summary, method, load, named, margin):
    """The worst error (%) of a method's published curve against the direct runs, and each point's.

    The published tau(Vin) is PCHIP on ln tau through the tested points; its gate is the worst
    relative error against the direct runs over every unseen Vin, a missing value unbounded. A
    point named on signoff/pending (points:tau_METHOD_LOAD:CELL/VIN) is left out for that method
    and load only, and only while it misses by no more than its recorded figure plus margin."""
    tested = summary[method][load]
    # a named tested point leaves the curve while it still fails; with a value it is used, and its row is stale
    leave = {vin for (m, l, vin) in named if m == method and l == load and vin in tested and "error" in tested[vin]}
    failed_tested = [vin for vin, value in tested.items() if "error" in value and vin not in leave]
    errors = {}
    try:
        published = curve(tested, leave)
    except MeasureError:
        published = None
    for vin, direct in summary["direct"][load].items():
        try:
            if "error" in direct or published is None:
                raise MeasureError(direct.get("error", "no published curve"))
            errors[vin] = 100 * (published.at(float(vin)) / direct["tau"] - 1)
        except MeasureError:
            errors[vin] = None
    excused_vins = [vin for vin, error in errors.items()
                    if (method, load, vin) in named and excused(named[(method, load, vin)], error, margin)]
    judged = [error for vin, error in errors.items() if vin not in excused_vins]
    worst = max((math.inf if error is None else abs(error) for error in judged), default=math.inf)
    if failed_tested:
        worst = math.inf  # a tested point that failed and is not named leaves the curve unjudged
    return {"worst": worst, "errors": errors, "excused": excused_vins, "left_out": sorted(leave),
            "failed_tested": failed_tested}


def gates(summary, rows, margin):
    """Every tau gate of a cell that has step 3: {row figure name: gate}."""
    named = named_points(rows, summary["cell"])
    return {f"tau_{method}_{load}": tau_gate(summary, method, load, named, margin)
            for method in METHODS if method in summary and "direct" in summary
            for load in summary[method]}


def needed_rows(summary, found, spec=SPEC):
    """The pending rows this run needs: each point whose error passes its row's limit, or that failed."""
    cell, needed = summary["cell"], []
    for name, gate in found.items():
        limit = spec_limit(f"{name}_{short(cell)}", spec)
        if limit is None:
            continue
        method, load = name.split("_")[1:3]
        for vin in gate["failed_tested"]:
            needed.append(f"{point_key(method, load, cell, vin)}  the tested point failed: {summary[method][load][vin]['error']}")
        for vin, error in gate["errors"].items():
            if error is None:
                needed.append(f"{point_key(method, load, cell, vin)}  the point failed: no value to compare")
            elif abs(error) > limit:
                needed.append(f"{point_key(method, load, cell, vin)}  measured {error:.2f} % against direct tau")
    return needed


def stale_rows(summary, rows, margin, spec=SPEC):
    """The points rows of this cell under which nothing misses (the point has a value within its limit)."""
    named = named_points(rows, summary["cell"])
    found = gates(summary, rows, margin)
    stale = []
    for method, load, vin in named:
        gate = found.get(f"tau_{method}_{load}")
        tested = summary[method][load].get(vin) if gate is not None else None
        if tested is not None:
            misses = "error" in tested
        elif gate is not None and vin in gate["errors"]:
            limit, error = spec_limit(f"tau_{method}_{load}_{short(summary['cell'])}", spec), gate["errors"][vin]
            misses = error is None or limit is None or abs(error) > limit
        else:
            misses = False
        if not misses:
            stale.append((method, load, vin))
    return stale


# V_M spread
VM_METHODS = ("map", "inversion", "newton")


def vm_values(summary):
    """{method: {vin string: V_M or None}} of the V_M methods the summary holds."""
    values = {"map": {vin: point["vm"] for vin, point in summary.get("vm_map", {}).items()}}
    for method in VM_METHODS[1:]:
        if method in summary:
            values[method] = {vin: summary[method]["by_vin"].get(vin, {}).get("vm") for vin in values["map"]}
    return values


def named_vm(rows, cell):
    """{(method, vin string): reason} of the pending rows points:vm_METHOD:CELL/VIN."""
    named = {}
    for row in rows:
        match = re.fullmatch(rf"points:vm_(\w+):{re.escape(cell)}/(\S+)", row.key)
        if match:
            named[(match[1], match[2])] = row.reason
    return named


def method_error(values, method, vin):
    """A method's V_M distance (mV) to the farthest other method at a Vin; None where a value is missing."""
    own = values[method].get(vin)
    others = [by_vin.get(vin) for name, by_vin in values.items() if name != method]
    if own is None or any(other is None for other in others):
        return None
    return max(abs(own - other) for other in others) * 1e3


def vm_spread(summary, rows, margin):
    """The worst pairwise V_M difference (mV) over the tested Vin, each listed method's value left out
    only at its own Vin and only while its error stays within its recorded figure plus margin (mV)."""
    values, named = vm_values(summary), named_vm(rows, summary["cell"])
    excused_points, by_vin = [], {}
    for vin in values["map"]:
        kept = []
        for method, by in values.items():
            reason = named.get((method, vin))
            if reason is not None and excused(reason, method_error(values, method, vin), margin):
                excused_points.append((method, vin))
            else:
                kept.append(by.get(vin))
        if any(value is None for value in kept):
            by_vin[vin] = math.inf
        else:
            by_vin[vin] = (max(kept) - min(kept)) * 1e3 if len(kept) > 1 else 0.0
    worst = max(by_vin.values(), default=math.inf) if len(values) > 1 else math.inf
    return {"worst": worst, "by_vin": by_vin, "excused": excused_points, "methods": sorted(values)}


def stale_vm(summary, rows, limit):
    """The vm points rows of this cell under which nothing misses: the method's error within the limit (mV)."""
    values, stale = vm_values(summary), []
    for method, vin in named_vm(rows, summary["cell"]):
        error = method_error(values, method, vin) if method in values else 0.0
        if error is not None and error <= limit:
            stale.append((method, vin))
    return stale


def model_slope(summary):
    """The worst |H(0) / DC slope - 1| (%) over the tested Vin; a Vin without a model is unbounded."""
    model = summary["model"]
    return max(((abs(model["by_vin"][vin]["slope_pct"]) if "slope_pct" in model["by_vin"].get(vin, {}) else math.inf)
                for vin in model["tested"]), default=math.inf)


def model_pz(summary):
    """|tau of the model / tau of .pz - 1| (%) at the one Vin of the .pz run."""
    return abs(summary["pz"]["pct"]) if "pct" in summary.get("pz", {}) else math.inf


def model_known(summary):
    """|recovered - known| / known (%) of the capacitor added at the output."""
    return summary["known"]["pct"] if "pct" in summary.get("known", {}) else math.inf


def loopgain_product(summary):
    """The worst |product / A^2 - 1| (%) over the tested Vin (row loopgain_product); None without a loop node."""
    gains = summary["loopgain"].values()
    if not all("product" in gain for gain in gains):
        return None
    return max(100 * abs(gain["product"] / gain["a2"] - 1) for gain in gains)


def hold_figures(hold):
    """The storage loop's figures, named as its [[spec]] rows read them; a missing value is inf."""
    def pct(value, reference):
        return abs(100 * (value / reference - 1))

    def tau_of(section, load):
        value = hold.get(section, {}).get(load, {})
        return value.get("tau", math.nan) if "error" not in value else math.nan

    figures = []
    model = hold.get("model", {})
    figures.append(("model_slope", abs(model["slope_pct"]) if "slope_pct" in model else math.inf))
    figures.append(("model_pz", abs(hold["pz"]["pct"]) if "pct" in hold.get("pz", {}) else math.inf))
    figures.append(("model_known", hold["known"]["pct"] if "pct" in hold.get("known", {}) else math.inf))
    for load in sorted(hold.get("direct", {})):
        direct = tau_of("direct", load)
        for method in METHODS:
            error = pct(tau_of(method, load), direct)
            figures.append((f"tau_{method}_{load}", error if math.isfinite(error) else math.inf))
    values = [hold.get("map"), hold.get("newton", {}).get("vm"), hold.get("inversion", {}).get("vm")]
    spread = (max(values) - min(values)) * 1e3 if all(v is not None for v in values) else math.inf
    figures.append(("vm_spread", spread))
    gains = hold.get("loopgain", {})
    figures.append(("loopgain_product", pct(gains["product"], gains["a2"]) if "product" in gains else math.inf))
    return figures
