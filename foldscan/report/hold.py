"""Storage loop in hold"""

import math

from foldscan import compare, study
from foldscan.report.common import FF, MV, PER_US, PS, UV, STYLE, number, plain
from foldscan.report.model import (check_table, checks_text, cint_finding, known_cells, limit_text, model_table,
                                   pz_cells, slope_cells)
from foldscan.report.newton import newton_falls
from foldscan.report.reading import STEP3, loads

# Units of the hold figures that are not in %
FIGURE_UNITS = {"vm_spread": "mV"}


def hold_section(hold, shown, cell):
    """The static latch's storage loop in hold (None: its file is missing, which is said)."""
    lines = [f"## {cell}: storage loop in hold", ""]
    if hold is None:
        return lines + [f"No hold study: {shown} is missing. python -m foldscan study writes it when the hold loop "
                        f"of {cell} runs and does not fail; this report has none of its figures.", ""]
    # signoff names the hold bench after the cell's short name, so its rows end in dlatchhold
    suffix = f"{compare.short(cell)}hold"
    gain = hold["loopgain"]
    low, high = hold["stable"]
    lines += [f"From {shown}: {cell} at {hold['corner']} with {pins_text(hold['pins'])}, wall time "
              f"{hold['seconds']:.2f} s. Its figures are judged by the rows NAME_{suffix} of signoff/foldscan.toml.",
              "", "| figure | value |", "|---|---|",
              f"| stable roots | {low:.4f} V and {high:.4f} V |", f"| V_M^map | {hold['map']:.6f} V |",
              f"| V_M^newton | {hold_newton_text(hold)} |", f"| A^2 | {gain['a2']:.4g} |",
              f"| product of the inverters' slopes | {product_text(gain, suffix)} |", ""]
    if "error" in hold:
        lines += [f"The study of the loop stopped early: {plain(hold['error'])}", ""]
    lines += model_lines(hold, suffix)
    lines += tau_lines(hold, suffix)
    lines += inversion_lines(hold, suffix)
    if "cint" in hold:
        lines += [hold_cint_text(hold), ""]
    return lines + hold_misses(hold, suffix) + [""]


def pins_text(pins):
    return ", ".join(f"{pin} = {level}" for pin, level in pins.items()) or "no pins held"


def hold_newton_text(hold):
    point = hold["newton"]
    if point["vm"] is None:
        return newton_falls(point)
    text = f"{point['vm']:.6f} V, V_M^map - V_M^newton = {(hold['map'] - point['vm']) * UV:.2f} uV"
    return text + (f" ({newton_falls(point)})" if point["reseeded"] else "")


def limit_of(name, suffix):
    return compare.spec_limit(f"{name}_{suffix}")


def product_text(gain, suffix):
    """The slope product and its distance to A^2 as compare.loopgain_product gives it."""
    error = compare.loopgain_product({"loopgain": {"hold": gain}})
    if error is None:
        return "not measured (no loop node)"
    limit = limit_of("loopgain_product", suffix)
    return f"{gain['product']:.4g}, {error:.3g} % from A^2 (limit: {'no row' if limit is None else f'{limit:g} %'})"


def model_lines(hold, suffix):
    """The model at V_M^newton and its checks, or why there is none."""
    if "model" not in hold:
        return ["Small-signal model: not measured, because the study stopped before it.", ""]
    entry = hold["model"]
    if "error" in entry:
        return [f"Small-signal model: failed: {plain(entry['error'])}", ""]
    lines = ["The small-signal model at V_M^newton:", ""]
    lines += model_table({f"{entry['vm']:.6f}": entry}, "V_M [V]") + [""]
    pz = hold.get("pz", {"error": "the study stopped before the .pz run"})
    known = hold.get("known", {"error": "the study stopped before the known capacitor's runs"})
    lines += check_table([slope_cells(entry, "V_M^newton", limit_text("model_slope", suffix)),
                          pz_cells(pz, limit_text("model_pz", suffix), "V_M^newton"),
                          known_cells(known, limit_text("model_known", suffix), "V_M^newton")])
    return lines + ["", *checks_text(pz, known, entry), ""]


def tau_value(hold, method, name):
    """A method's tau at one load in ps, or its reason in words; and the tau itself (None without one)."""
    if method not in hold:
        return "not measured", None
    value = hold[method].get(name, {"error": "not run at this load"})
    if "error" in value:
        return f"failed: {plain(value['error'])}", None
    return f"{value['tau'] * PS:.5g}", value["tau"]


def tau_lines(hold, suffix):
    """expAC, the model's tau (expDC) and direct at each load, the first two against direct."""
    names = loads({name for method in STEP3 for name in hold.get(method, {})})
    if not names:
        return []
    start = ", every run started on the model's unstable eigenvector" if hold.get("model", {}).get("nodes") else ""
    lines = ["tau at each load, from expAC (released at the refined bracket's ends), expDC (the model's tau) and "
             f"the direct runs from V_M^newton{start}:", "",
             "| C_L [fF] | expAC [ps] | expDC [ps] | direct [ps] | expAC error [%] | expDC error [%] |",
             "|---|---|---|---|---|---|"]
    limits = set()
    for name in names:
        texts, taus = zip(*(tau_value(hold, method, name) for method in STEP3))
        direct = taus[2]
        errors = [number(None if tau is None or direct is None else 100 * (tau / direct - 1), ".3g")
                  for tau in taus[:2]]
        limits |= {limit_of(f"tau_{method}_{name}", suffix) for method in compare.METHODS}
        lines.append(f"| {float(name.rstrip('f')):g} | " + " | ".join([*texts, *errors]) + " |")
    if None in limits:
        bound = "Not every one of them has a row in signoff/foldscan.toml."
    else:
        bound = f"Rows tau_expac_LOAD_{suffix} and tau_expdc_LOAD_{suffix} limit them to " + \
                " or ".join(f"{limit:g} %" for limit in sorted(limits)) + "."
    return lines + ["", f"The errors are against direct. {bound}", ""]


def inversion_lines(hold, suffix):
    """The inversion with p from the loop gain: V_M^inv against the map and Newton, settled or why not."""
    if "inversion" not in hold:
        return ["Inversion: not run, because the study stopped before it.", ""]
    run = hold["inversion"]
    if "error" in run:
        return [f"Inversion: failed: {plain(run['error'])}", ""]
    newton = hold["newton"]["vm"]
    vm = run.get("vm")
    settled = "yes" if run["settled"] else f"no: {plain(run['why'])}"
    cells = [f"{run['p']:.7g}", number(vm, ".6f"), number(None if vm is None else (vm - hold["map"]) * UV, ".1f"),
             number(None if vm is None or newton is None else (vm - newton) * UV, ".1f"), settled,
             number(scaled(run, "remaining", MV), ".3f"), number(scaled(run, "rate", PER_US), ".4g"),
             number(scaled(run, "predicted_rate", PER_US), ".4g")]
    config = study.settings()
    load = study.inversion_settings(config, config["cells"].get(hold["cell"], {}))["load"]
    lines = [f"The inversion, with p from A^2 and C_L = {load * FF:g} fF:", "",
             "| p | V_M^inv [V] | V_M^inv - V_M^map [uV] | V_M^inv - V_M^newton [uV] | settled | remaining [mV] "
             "| rate [1/us] | predicted rate [1/us] |", "|---|---|---|---|---|---|---|---|",
             "| " + " | ".join(cells) + " |", ""]
    spread = dict(compare.hold_figures(hold))["vm_spread"]
    if math.isfinite(spread):
        limit = limit_of("vm_spread", suffix)
        lines += [f"vm_spread, the widest gap between V_M^map, V_M^newton and V_M^inv, is {spread:.4f} mV "
                  f"(limit: {'no row' if limit is None else f'{limit:g} mV'}).", ""]
    return lines


def scaled(run, key, unit):
    return run[key] * unit if key in run else None


def hold_cint_text(hold):
    """The single-node C_int as a finding, with its value at each load."""
    cint = hold["cint"]
    if "error" in cint:
        return f"The single-node C_int, measured here as a finding, failed: {plain(cint['error'])}"
    nodes = sorted(hold.get("model", {}).get("nodes", {}))
    by_load = sorted(cint.get("by_load", {}).items(), key=lambda item: float(item[0]))
    loads_text = " and ".join(f"{value * FF:.3g} fF with the {float(name) * FF:g} fF load" for name, value in by_load)
    text = cint_finding(cint, nodes, worst=False) if {"known_pct", "loads_pct"} <= set(cint) else \
        "The single-node C_int is still measured here, as a finding that no gate uses."
    return text + (f" Its value is {loads_text}." if loads_text else f" Its value is {cint['cint'] * FF:.3g} fF.")


def hold_misses(hold, suffix):
    """Gated figures past their rows, a Newton fall-off, an unsettled inversion, the methods that failed."""
    found = []
    for name, value in compare.hold_figures(hold):
        limit = limit_of(name, suffix)
        if limit is not None and not value <= limit:
            unit = FIGURE_UNITS.get(name, "%")
            shown = f"{value:.3g} {unit}" if math.isfinite(value) else "unbounded (not measured)"
            found.append(f"- {name}_{suffix}: {shown}, limit {limit:g} {unit}")
    if hold["newton"]["fell"] or hold["newton"].get("fell_first"):
        found.append(f"- newton: {newton_falls(hold['newton'])}")
    for method in ("model", "pz", "known", "cint", "inversion"):
        if "error" in hold.get(method, {}):
            found.append(f"- {method}: failed: {plain(hold[method]['error'])}")
    for method in STEP3:
        for name in loads(hold.get(method, {})):
            if "error" in hold[method][name]:
                found.append(f"- {STYLE[method]} at {name}F: failed: {plain(hold[method][name]['error'])}")
    inversion = hold.get("inversion", {})
    if "error" not in inversion and inversion.get("settled") is False:
        found.append(f"- inversion: unsettled: {plain(inversion['why'])}")
    if "error" in hold:
        found.append(f"- the study stopped early: {plain(hold['error'])}")
    return ["Misses in hold:"] + found if found else ["Misses in hold: no misses."]
