"""Newton section"""

from foldscan.report.common import UV, number, plain
from foldscan.report.reading import absent, map_points, vins


def newton_section(summary):
    """V_M^newton against V_M^map at every Vin point, and the fall-offs with their reasons."""
    lines = [f"### {summary['cell']}: step 5, Newton", ""]
    if "newton" not in summary:
        return lines + [f"No Newton: {absent('newton', summary)}", ""]
    by_vin, maps = summary["newton"]["by_vin"], map_points(summary)
    lines += ["V_M^newton (ngspice op, one continuation along Vin) against V_M^map at each tested and unseen Vin:",
              "", "| Vin [V] | Vin | V_M^newton [V] | V_M^map - V_M^newton [uV] | fell / reseeded |",
              "|---|---|---|---|---|"]
    for vin in vins(by_vin):
        point, (kind, vm_map) = by_vin[vin], maps[vin]
        offset = None if point["vm"] is None else (vm_map - point["vm"]) * UV
        lines.append(f"| {float(vin):g} | {kind} | {number(point['vm'], '.6f')} | {number(offset, '.2f')} "
                     f"| {newton_status(point)} |")
    fallen = newton_fallen(by_vin)
    lines += ["", "Fall-offs (each a miss):" if fallen else "Fall-offs: none."]
    return lines + [f"- Vin {float(vin):g}: {newton_falls(by_vin[vin])}" for vin in fallen] + [""]


def newton_fallen(by_vin):
    """The Vin strings whose solution fell off the line, at first or after the re-seed."""
    return [vin for vin in vins(by_vin) if by_vin[vin]["fell"] or by_vin[vin].get("fell_first")]


def newton_status(point):
    if not point["reseeded"]:
        return "fell" if point["fell"] else "-"
    return "fell, reseeded, fell again" if point["fell"] else "fell, reseeded onto the line"


def newton_falls(point):
    """A fall-off in words: its reason, and what the re-seed from the chord gave."""
    if not point["reseeded"]:
        return f"fell off: {plain(point['fell'])} (solution {point['solution']:.4f} V, seed {point['seed']:.4f} V)"
    first = f"fell off: {plain(point['fell_first'])}; re-seeded from the chord at {point['seed']:.4f} V, "
    if point["fell"]:
        return first + f"fell off again: {plain(point['fell'])} (solution {point['solution']:.4f} V)"
    return first + f"landed on the line at {point['vm']:.6f} V"
