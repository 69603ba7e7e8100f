"""Map and C_int tables"""

import math

from foldscan.report.common import FF, UA, plain
from foldscan.report.reading import absent, vins


def figures_table(summary):
    rows = []
    if "hyst" in summary:
        rows += [("V_L", f"{summary['hyst']['v_l']:.4f} V"), ("V_H", f"{summary['hyst']['v_h']:.4f} V")]
    else:
        rows += [("V_L, V_H", absent("hyst", summary))]
    if "cint" in summary:
        c = summary["cint"]
        finding = ", a finding that does not apply to a multi-node loop" if summary["multi_node"] else ""
        rows += [(f"cint_known (worst over Vin{finding})", worst_text(c["known_pct"])),
                 (f"cint_loads (worst over Vin{finding})", worst_text(c["loads_pct"]))]
    else:
        rows.append(("cint_known, cint_loads", absent("cint", summary)))
    if "map_repel" in summary:
        r = summary["map_repel"]
        failing = ", ".join(f"{vin:g}" for vin in r["failing_vin"]) or "none"
        rows.append(("map_repel", f"{r['count']} failing (Vin: {failing})"))
    else:
        rows.append(("map_repel", absent("map_repel", summary)))
    return ["| figure | value |", "|---|---|"] + [f"| {name} | {cell} |" for name, cell in rows]


def worst_text(pct):
    return f"{pct:.3g} %" if math.isfinite(pct) else "unbounded (a point failed)"


def cint_table(summary):
    """C_int at each Vin where it is measured: per load, cint_loads, the known capacitor recovered, cint_known."""
    if "cint" not in summary:
        return [f"No C_int: {absent('cint', summary)}"]
    by_vin = summary["cint"]["by_vin"]
    names = sorted({name for value in by_vin.values() for name in value.get("by_load", {})}, key=float)
    head = (["Vin [V]", "C_int [fF]"] + [f"at {float(name) * FF:g} fF [fF]" for name in names] +
            ["cint_loads [%]", "known recovered [fF]", "cint_known [%]"])
    use = ("C_int(Vin) is PCHIP through them" if not summary["multi_node"] else
           "a single-node figure, which this multi-node loop does not use")
    lines = [f"C_int at each Vin where it is measured ({use}):", "",
             "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for vin in vins(by_vin):
        c = by_vin[vin]
        if "error" in c:
            cells = [f"error: {plain(c['error'])}"] + ["-"] * (len(head) - 2)
        else:
            cells = ([f"{c['cint'] * FF:.4g}"] + [f"{c['by_load'][name] * FF:.4g}" for name in names] +
                     [f"{c['loads_pct']:.3g}", f"{c['known_recovered'] * FF:.4g}", f"{c['known_pct']:.3g}"])
        lines.append(f"| {float(vin):g} | " + " | ".join(cells) + " |")
    return lines


def vm_table(summary):
    if "vm_map" not in summary:
        return [f"No V_M^map: {absent('vm_map', summary)}"]
    lines = ["V_M^map at each tested Vin, the refined bracket and the slope there:", "",
             "| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |", "|---|---|---|---|---|"]
    for vin in vins(summary["vm_map"]):
        p = summary["vm_map"][vin]
        lines.append(f"| {float(vin):g} | {p['vm']:.4f} | {p['lo']:.4f} | {p['hi']:.4f} | {p['slope'] * UA:.2f} |")
    return lines
