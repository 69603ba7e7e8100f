"""Proof section"""

import math

import numpy as np

from foldscan import compare
from foldscan.report.common import MV, STYLE, number, plain
from foldscan.report.newton import newton_fallen, newton_falls
from foldscan.report.reading import absent, inversion_offsets, loads, vins
from foldscan.report.tau import gate_table
from foldscan.report.timing import method_time_table

# V_M names and pairs
VM_NAME = {"map": "V_M^map", "inversion": "V_M^inv", "newton": "V_M^newton", "expac": "V_M^expAC",
           "expdc": "V_M^expDC"}
VM_SECTION = {"map": "vm_map", "inversion": "inversion", "newton": "newton"}
VM_PAIRS = (("map", "newton"), ("inversion", "newton"), ("map", "inversion"))


def proof_section(summary, drawn, gates):
    """The methods against each other: histograms, vm_spread, the tau gates, the misses, the run time."""
    cell = summary["cell"]
    lines = [f"### {cell}: proof, the methods against each other", ""]
    if "proof" in drawn:
        lines += [f"![V_M differences between the methods, {cell}]({drawn['proof']})", ""]
    else:
        lines += [f"No proof histograms: {absent('vm_map', summary)}", ""]
    lines += proof_table(summary) + [""]
    if "vm_map" in summary:
        lines += [vm_spread_text(summary), ""]
    lines += gate_table(summary, gates) + [""]
    return lines + misses_table(summary, gates) + [""] + method_time_table(summary) + [""]


def proof_panels(summary):
    """The histograms of the proof in rows: the V_M pairs, then expAC and expDC against Newton per load."""
    values = compare.vm_values(summary) if "vm_map" in summary else {}
    pairs = [vm_panel(summary, values, first, second) for first, second in VM_PAIRS]
    return [pairs] + [release_panels(summary, values, method) for method in compare.METHODS]


def panel(label, values=(), missing=0, why=None):
    """One histogram: the differences in mV, the count of Vin without one, or why there is none at all."""
    return {"label": label, "values": list(values), "missing": missing, "why": why}


def differences(first, second):
    """(first - second in mV at each Vin of first where both have a V_M, the count of Vin where one has none)."""
    both = [(first[vin] - second[vin]) * MV for vin in first if first[vin] is not None and second.get(vin) is not None]
    return both, len(first) - len(both)


def vm_panel(summary, values, first, second):
    label = f"{VM_NAME[first]} - {VM_NAME[second]}"
    lacking = [method for method in (first, second) if method not in values]
    if lacking:
        return panel(label, why=f"{VM_NAME[lacking[0]]}: {absent(VM_SECTION[lacking[0]], summary)}")
    return panel(label, *differences(values[first], values[second]))


def release_panels(summary, values, method):
    """V_M of expAC or expDC at each load against V_M^newton at the tested Vin."""
    label = f"{VM_NAME[method]} - {VM_NAME['newton']}"
    if method not in summary:
        return [panel(label, why=f"{STYLE[method]}: {absent(method, summary)}")]
    if "newton" not in values:
        return [panel(label, why=f"{VM_NAME['newton']}: {absent('newton', summary)}")]
    if method == "expdc" and summary["multi_node"]:
        return [panel(label, why="expDC of a multi-node loop is the model's tau and gives no V_M")]
    panels = []
    for name in loads(summary[method]):
        released = {vin: value.get("vm") for vin, value in summary[method][name].items()}
        panels.append(panel(f"{label}, {name}F", *differences(released, values["newton"])))
    return panels


def proof_table(summary):
    """The spread of each histogram in numbers, next to the plot."""
    lines = ["The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values "
             "gives them):", "", "| difference | Vin compared | Vin without a value | min [mV] | median [mV] "
             "| max [mV] |", "|---|---|---|---|---|---|"]
    for item in (item for row in proof_panels(summary) for item in row):
        if item["why"]:
            lines.append(f"| {item['label']} | none: {plain(item['why'])} | - | - | - | - |")
            continue
        spread = [number(f(item["values"]) if item["values"] else None, ".4f") for f in (min, np.median, max)]
        lines.append(f"| {item['label']} | {len(item['values'])} | {item['missing']} | " + " | ".join(spread) + " |")
    return lines


def misses_table(summary, gates):
    """Every miss of the cell by Vin and method, with its measured figure."""
    found = tau_misses(summary, gates) + spread_misses(summary) + newton_misses(summary) + inversion_misses(summary)
    if not found:
        return [f"Misses of {summary['cell']}: no misses."]
    lines = [f"Misses of {summary['cell']} (tau gate points past their row's limit or failed, vm_spread past its "
             "limit, Newton fall-offs, unsettled inversions):", "",
             "| Vin [V] | method | measured |", "|---|---|---|"]
    for vin, method, figure in sorted(found, key=lambda miss: (float(miss[0]), miss[1])):
        lines.append(f"| {float(vin):g} | {method} | {figure} |")
    return lines


def tau_misses(summary, gates):
    """(Vin, gate, figure) of each tau gate point whose error passes its row's limit, or that failed."""
    found = []
    for name, gate in gates.items():
        limit = compare.spec_limit(f"{name}_{compare.short(summary['cell'])}")
        method, load = name.split("_")[1:3]
        found += [(vin, f"{name} (tested)", f"failed: {plain(summary[method][load][vin]['error'])}")
                  for vin in gate["failed_tested"]]
        for vin, error in gate["errors"].items():
            if error is None:
                why = summary["direct"][load][vin].get("error", "no published tau curve")
                found.append((vin, name, f"failed: {plain(why)}"))
            elif limit is not None and abs(error) > limit:
                found.append((vin, name, f"{error:.2f} % against direct tau, limit {limit:g} %"))
    return found


def spread_misses(summary):
    """(Vin, vm_spread, figure) of each tested Vin whose spread passes the row's limit."""
    values = compare.vm_values(summary)
    limit = compare.spec_limit(f"vm_spread_{compare.short(summary['cell'])}")
    if "vm_map" not in summary or len(values) < 2 or limit is None:
        return []
    found = []
    for vin, spread in compare.vm_spread(summary)["by_vin"].items():
        if spread > limit:
            lacking = ", ".join(VM_NAME[method] for method, by_vin in values.items() if by_vin.get(vin) is None)
            figure = f"{spread:.3f} mV, limit {limit:g} mV" if math.isfinite(spread) else f"unbounded: no {lacking}"
            found.append((vin, "vm_spread", figure))
    return found


def newton_misses(summary):
    by_vin = summary.get("newton", {}).get("by_vin", {})
    return [(vin, "newton", newton_falls(by_vin[vin])) for vin in newton_fallen(by_vin)]


def inversion_misses(summary):
    by_vin = summary.get("inversion", {}).get("by_vin", {})
    offsets = {f"{vin:g}": offset for vin, offset, _ in inversion_offsets(summary)} if by_vin else {}
    return [(vin, "inversion", f"unsettled: {plain(by_vin[vin]['why'])}" +
             (f"; end value {offsets[vin]:.3f} mV from V_M^map" if vin in offsets else ""))
            for vin in vins(by_vin) if not by_vin[vin]["settled"]]


def vm_spread_text(summary):
    """Row vm_spread as compare.vm_spread gives it: the worst pairwise V_M difference over the tested Vin."""
    spread = compare.vm_spread(summary)
    methods = ", ".join(spread["methods"])
    if len(spread["methods"]) < 2:
        return f"vm_spread (compare.vm_spread): not judged, one V_M method only ({methods})."
    limit = compare.spec_limit(f"vm_spread_{compare.short(summary['cell'])}")
    worst = f"{spread['worst']:.3f} mV" if math.isfinite(spread["worst"]) else "unbounded (a V_M is missing)"
    return (f"vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): {worst}, "
            f"limit {'no row' if limit is None else f'{limit:g} mV'}; methods compared: {methods}.")
