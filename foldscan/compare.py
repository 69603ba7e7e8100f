"""Disagreement between methods"""

import math
import tomllib

from foldscan import ROOT
from foldscan.expfit import TauCurve
from foldscan.measure import MeasureError

METHODS = ("expac", "expdc")
SPEC = ROOT / "signoff" / "foldscan.toml"


def short(cell):
    return cell.removeprefix("foldscan_").removeprefix("sky130_fd_sc_hd__")


def spec_limit(row, spec=SPEC):
    """The max of a [[spec]] row of signoff/foldscan.toml, or None where there is no such row."""
    with open(spec, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [entry["max"] for entry in rows if entry["name"] == row]
    return found[0] if found else None


def curve(values):
    """The published tau(Vin): every tested point that has a tau."""
    good = sorted((float(vin), value["tau"]) for vin, value in values.items() if "error" not in value)
    return TauCurve([vin for vin, _ in good], [tau for _, tau in good])


def tau_gate(summary, method, load):
    """The worst |error| (%) of a method's published curve against the direct runs, and each unseen point's.

    The published tau(Vin) is PCHIP on ln tau through the tested points. A tested point that
    failed, or an unseen point without a value, leaves the gate unbounded."""
    tested = summary[method][load]
    failed_tested = [vin for vin, value in tested.items() if "error" in value]
    try:
        published = curve(tested)
    except MeasureError:
        published = None

    # compare at every unseen Vin
    errors = {}
    for vin, direct in summary["direct"][load].items():
        if "error" in direct or published is None:
            errors[vin] = None
            continue
        try:
            errors[vin] = 100 * (published.at(float(vin)) / direct["tau"] - 1)
        except MeasureError:
            errors[vin] = None

    worst = max((math.inf if error is None else abs(error) for error in errors.values()), default=math.inf)
    if failed_tested:
        worst = math.inf
    return {"worst": worst, "errors": errors, "failed_tested": failed_tested}


def gates(summary):
    """Every tau gate of a cell that has step 3: {row figure name: gate}."""
    return {f"tau_{method}_{load}": tau_gate(summary, method, load)
            for method in METHODS if method in summary and "direct" in summary
            for load in summary[method]}


def misses(summary, found, spec=SPEC):
    """What the run measured at each point that fails an accuracy gate or passes its limit, a line each."""
    cell, lines = short(summary["cell"]), []

    # tau gates
    for name, gate in found.items():
        row = f"{name}_{cell}"
        limit = spec_limit(row, spec)
        if limit is None:
            continue
        method, load = name.split("_")[1:3]
        for vin in gate["failed_tested"]:
            lines.append(f"{row} at tested Vin {vin}: failed: {summary[method][load][vin]['error']}")
        for vin, error in gate["errors"].items():
            if error is None:
                lines.append(f"{row} at unseen Vin {vin}: no value to compare")
            elif abs(error) > limit:
                lines.append(f"{row} at unseen Vin {vin}: {error:.2f} % against direct tau, limit {limit:g} %")

    # vm_spread
    limit = spec_limit(f"vm_spread_{cell}", spec)
    if limit is not None and "vm_map" in summary and len(vm_values(summary)) > 1:
        for vin, spread in vm_spread(summary)["by_vin"].items():
            if not math.isfinite(spread):
                lines.append(f"vm_spread_{cell} at Vin {vin}: a V_M is missing")
            elif spread > limit:
                lines.append(f"vm_spread_{cell} at Vin {vin}: {spread:.3g} mV, limit {limit:g} mV")
    return lines


# V_M spread
VM_METHODS = ("map", "inversion", "newton")


def vm_values(summary):
    """{method: {vin string: V_M or None}} of the V_M methods the summary holds."""
    values = {"map": {vin: point["vm"] for vin, point in summary.get("vm_map", {}).items()}}
    for method in VM_METHODS[1:]:
        if method in summary:
            values[method] = {vin: summary[method]["by_vin"].get(vin, {}).get("vm") for vin in values["map"]}
    return values


def vm_spread(summary):
    """The worst pairwise V_M difference (mV) of the methods over every tested Vin, a missing value unbounded."""
    values, by_vin = vm_values(summary), {}
    for vin in values["map"]:
        found = [by.get(vin) for by in values.values()]
        by_vin[vin] = math.inf if any(value is None for value in found) else (max(found) - min(found)) * 1e3
    worst = max(by_vin.values(), default=math.inf) if len(values) > 1 else math.inf
    return {"worst": worst, "by_vin": by_vin, "methods": sorted(values)}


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
