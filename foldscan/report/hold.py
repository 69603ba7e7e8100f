"""Storage loop in hold"""

from foldscan import compare
from foldscan.report.common import FF, PS, UV, plain
from foldscan.report.newton import newton_falls
from foldscan.report.reading import loads


def hold_section(hold, shown, cell):
    """The static latch's storage loop in hold (None: its file is missing, which is said)."""
    lines = [f"## {cell}: storage loop in hold", ""]
    if hold is None:
        return lines + [f"No hold study: {shown} is missing. python -m foldscan study writes it when the hold loop "
                        f"of {cell} runs and does not fail; this report has none of its figures.", ""]
    gain = hold["loopgain"]
    low, high = hold["stable"]
    lines += [f"From {shown}: {cell} at {hold['corner']} with {pins_text(hold['pins'])}, wall time "
              f"{hold['seconds']:.2f} s.", "", "| figure | value |", "|---|---|",
              f"| stable roots | {low:.4f} V and {high:.4f} V |", f"| V_M^map | {hold['map']:.6f} V |",
              f"| V_M^newton | {hold_newton_text(hold)} |", f"| A^2 | {gain['a2']:.4g} |",
              f"| product of the inverters' slopes | {product_text(gain, cell)} |",
              f"| C_int | {hold_cint_text(hold)} |"]
    expac = hold.get("expac", {})
    lines += [f"| tau (expAC) at {name}F | {hold_tau_text(expac[name])} |" for name in loads(expac)]
    if "expac" not in hold:
        lines.append(f"| tau (expAC) | not measured: {plain(hold['error'])} |")
    lines.append(f"| inversion | {hold_inversion_text(hold)} |")
    return lines + [""] + hold_misses(hold) + [""]


def pins_text(pins):
    return ", ".join(f"{pin} = {level}" for pin, level in pins.items()) or "no pins held"


def hold_newton_text(hold):
    point = hold["newton"]
    if point["vm"] is None:
        return newton_falls(point)
    text = f"{point['vm']:.6f} V, V_M^map - V_M^newton = {(hold['map'] - point['vm']) * UV:.2f} uV"
    return text + (f" ({newton_falls(point)})" if point["reseeded"] else "")


def product_text(gain, cell):
    """The slope product and its distance to A^2 as compare.loopgain_product gives it."""
    error = compare.loopgain_product({"loopgain": {"hold": gain}})
    if error is None:
        return "not measured (no loop node)"
    limit = compare.spec_limit(f"loopgain_product_{compare.short(cell)}")
    return f"{gain['product']:.4g}, {error:.3g} % from A^2 (limit: {'no row' if limit is None else f'{limit:g} %'})"


def hold_cint_text(hold):
    if "cint" not in hold:
        return f"not measured: {plain(hold['error'])}"
    c = hold["cint"]
    return f"failed: {plain(c['error'])}" if "error" in c else f"{c['cint'] * FF:.4g} fF"


def hold_tau_text(value):
    if "error" in value:
        return f"failed: {plain(value['error'])}"
    return f"{value['tau'] * PS:.4g} ps (up {value['tau_up'] * PS:.4g}, down {value['tau_down'] * PS:.4g})"


def hold_inversion_text(hold):
    if "inversion" not in hold:
        return f"not run: {plain(hold['error'])}"
    run = hold["inversion"]
    vm = f"V_M^inv {run['vm']:.6f} V" if "vm" in run else "no V_M^inv"
    if run["settled"]:
        return f"{vm}, settled, p = {run['p']:.7g}"
    return f"{vm}, unsettled (a miss): {plain(run['why'])}, p = {run['p']:.7g}"


def hold_misses(hold):
    """A Newton fall-off, an unsettled inversion, the error that stopped the loop's study."""
    found = []
    if hold["newton"]["fell"] or hold["newton"].get("fell_first"):
        found.append(f"- newton: {newton_falls(hold['newton'])}")
    if "inversion" in hold and not hold["inversion"]["settled"]:
        found.append(f"- inversion: unsettled: {plain(hold['inversion']['why'])}")
    if "error" in hold:
        found.append(f"- the study stopped before the tau of the loop: {plain(hold['error'])}")
    return ["Misses in hold:"] + found if found else ["Misses in hold: no misses."]
