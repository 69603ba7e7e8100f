"""Small-signal model section"""

import math

from foldscan import compare, study
from foldscan.report.common import FF, PS, UA, number, plain
from foldscan.report.reading import absent, loads, vins


def model_section(summary, drawn):
    """The model at each tested Vin, its checks, and how C_int compares with it."""
    cell = summary["cell"]
    lines = [f"### {cell}: small-signal model at V_M^newton", ""]
    if "model" not in summary:
        return lines + [f"No small-signal model: {absent('model', summary)}", ""]
    model = summary["model"]
    if "model" in drawn:
        lines += [f"![tau of the model against expAC and direct, {cell}]({drawn['model']})", ""]
    lines += [intro(), "", "The model at each tested Vin:", ""]
    lines += model_table({vin: model["by_vin"][vin] for vin in model["tested"]}, "Vin [V]")
    lines += ["", unseen_text(summary), ""]
    short = compare.short(cell)
    lines += check_table([slope_row(model, short), pz_row(summary, short)] +
                         ([known_row(summary, short)] if summary["multi_node"] else []))
    pz = summary.get("pz")
    at_pz = model["by_vin"].get(f"{pz['vin']:g}", {}) if pz else {}
    lines += ["", *checks_text(pz, summary.get("known"), at_pz)]
    if summary["multi_node"] and "cint" in summary:
        nodes = sorted({node for entry in model["by_vin"].values() for node in entry.get("nodes", {})})
        lines += ["", cint_finding(summary["cint"], nodes, worst=True)]
    elif summary["multi_node"]:
        lines += ["", f"The single-node C_int was not measured: {absent('cint', summary)}"]
    else:
        lines += ["", *capacitance_table(summary)]
    return lines + [""]


def intro():
    bound, band = study.settings()["model"]["residual"], study.settings()["model"]["band"]
    return (f"The output is held at V_M^newton and an AC sweep gives its admittance H(jw), fitted by N(s)/D(s) "
            f"in a band from 1/{band:g} to {band:g} times 1/tau. Each fit, of H and of every loop node's transfer "
            f"from the output, must keep its worst relative residual in the band under {bound:g} (study.toml "
            "[model] residual). The model's tau at a load C_L is 1/s of the positive root of N(s) - s C_L D(s), "
            "and a loop node's transfer is its voltage per volt at the output at s = 1/tau.")


def model_table(entries, first):
    """One row per entry ({label: model entry}): fit, H(0) against the DC slope, tau, roots, transfers."""
    good = [entry for entry in entries.values() if "error" not in entry]
    names = loads({name for entry in good for name in entry["loads"]})
    nodes = sorted({node for entry in good for node in entry["nodes"]})
    per_load = " / ".join(load_text(name) for name in names)
    head = ([first, "order", "worst residual", "band [1/s]", "H(0) [uA/V]", "DC slope [uA/V]", "H(0) error [%]"] +
            [f"tau at {load_text(name)} fF [ps]" for name in names] + [f"slowest stable root at {per_load} fF [1/s]"] +
            [f"{node} at s = 1/tau, {per_load} fF" for node in nodes])
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for label, entry in entries.items():
        if "error" in entry:
            cells = [f"failed: {plain(entry['error'])}"] + ["-"] * (len(head) - 2)
        else:
            cells = ([order_text(entry), f"{worst_residual(entry):.2g}",
                      f"{entry['band'][0]:.3g} to {entry['band'][1]:.3g}", f"{entry['h0'] * UA:.6g}",
                      f"{entry['slope_dc'] * UA:.6g}", f"{entry['slope_pct']:.2g}"] +
                     [load_value(entry, name, lambda value: f"{value['tau'] * PS:.4g}") for name in names] +
                     [" / ".join(load_value(entry, name, root_text) for name in names)] +
                     [" / ".join(load_value(entry, name, lambda value: transfer_text(value, node)) for name in names)
                      for node in nodes])
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def load_text(name):
    """A load name ("10f") as a number of fF."""
    return f"{float(name.rstrip('f')):g}"


def order_text(entry):
    """The order of H, and of each loop node's transfer in parentheses."""
    nodes = ", ".join(f"{node} {value['order']}" for node, value in sorted(entry["nodes"].items()))
    return f"{entry['order']}" + (f" ({nodes})" if nodes else "")


def worst_residual(entry):
    return max([entry["residual"], *(node["residual"] for node in entry["nodes"].values())])


def load_value(entry, name, text):
    return text(entry["loads"][name]) if name in entry["loads"] else "-"


def root_text(value):
    root = value["slowest_stable"]
    if root is None:
        return "none in the band"
    real, imaginary = root
    return f"{real:.3g}" if imaginary == 0 else f"{real:.3g} +/- {imaginary:.3g}j"


def transfer_text(value, node):
    return f"{value['transfer'][node]:.3g}" if node in value["transfer"] else "-"


def unseen_text(summary):
    """The fits at the unseen Vin, which the table leaves out, and the worst figures over every Vin."""
    by_vin, tested = summary["model"]["by_vin"], set(summary["model"]["tested"])
    unseen = [vin for vin in vins(by_vin) if vin not in tested]
    good = [entry for entry in by_vin.values() if "error" not in entry]
    failed = [vin for vin in unseen if "error" in by_vin[vin]]
    use = "sized by its tau and started on its unstable eigenvector" if summary["multi_node"] else "sized by its tau"
    text = (f"The model is fitted at the {len(unseen)} unseen Vin too, where the direct runs are {use}, and "
            f"{len(failed) or 'none'} of these fits failed.")
    if good:
        text += (f" Over all {len(by_vin)} Vin the worst residual is {max(map(worst_residual, good)):.2g} and the "
                 f"worst H(0) error is {max(abs(entry['slope_pct']) for entry in good):.2g} %.")
    return text + "".join(f" At Vin {float(vin):g} the fit failed: {plain(by_vin[vin]['error'])}." for vin in failed)


def limit_text(name, suffix):
    limit = compare.spec_limit(f"{name}_{suffix}")
    return "no row" if limit is None else f"{limit:g}"


def check_table(rows):
    names = [row[0] for row in rows]
    listed = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
    return ([f"Checks of the model (rows {listed} of signoff/foldscan.toml):", "",
             "| figure | at | reference | model | error [%] | limit [%] |", "|---|---|---|---|---|---|"] +
            [f"| {' | '.join(row)} |" for row in rows])


def slope_row(model, suffix):
    """model_slope: the tested Vin whose H(0) lies farthest from the DC slope."""
    tested = [vin for vin in model["tested"] if "slope_pct" in model["by_vin"][vin]]
    failed = [f"{float(vin):g}" for vin in model["tested"] if vin not in tested]
    limit = limit_text("model_slope", suffix)
    if failed:
        return ["model_slope", "tested Vin", f"no fit at Vin {', '.join(failed)} V", "-", "unbounded", limit]
    vin = max(tested, key=lambda v: abs(model["by_vin"][v]["slope_pct"]))
    return slope_cells(model["by_vin"][vin], f"tested Vin, worst at {float(vin):g} V", limit)


def slope_cells(entry, where, limit):
    return ["model_slope", where, f"DC slope {entry['slope_dc'] * UA:.6g} uA/V", f"H(0) {entry['h0'] * UA:.6g} uA/V",
            f"{entry['slope_pct']:.2g}", limit]


def pz_row(summary, suffix):
    return pz_cells(summary["pz"] if "pz" in summary else {"error": absent("pz", summary)},
                    limit_text("model_pz", suffix))


def pz_cells(pz, limit, point=None):
    """The .pz row; point names where it ran (default: its Vin)."""
    if "error" in pz:
        return ["model_pz", f"not measured: {plain(pz['error'])}", "-", "-", "-", limit]
    point = point or f"Vin {pz['vin']:g} V"
    return ["model_pz", f"{point}, {pz['load'] * FF:g} fF", f".pz tau {pz['tau_pz'] * PS:.5g} ps",
            f"tau {pz['tau_model'] * PS:.5g} ps", f"{pz['pct']:.2g}", limit]


def known_row(summary, suffix):
    return known_cells(summary["known"] if "known" in summary else {"error": absent("known", summary)},
                       limit_text("model_known", suffix))


def known_cells(known, limit, point=None):
    if "error" in known:
        return ["model_known", f"not measured: {plain(known['error'])}", "-", "-", "-", limit]
    point = point or f"Vin {known['vin']:g} V"
    return ["model_known", f"{point}, {known['load'] * FF:g} fF", f"added {known['known'] * FF:g} fF",
            f"recovered {known['recovered'] * FF:.4f} fF", f"{known['pct']:.2g}", limit]


def checks_text(pz, known, entry):
    """How the .pz search ended, its slowest stable pole against the model's (entry: the model at its Vin),
    and the known capacitor's runs."""
    lines = []
    if pz and "error" not in pz:
        if pz["search"] == "complete":
            lines.append("The .pz pole search was complete.")
        else:
            lines.append(f"The .pz pole search gave up before it was complete (ngspice: \"{plain(pz['search'])}\"), "
                         "so its list of stable poles may be short. The one positive pole is what is judged.")
        value = entry.get("loads", {}).get(f"{pz['load'] * FF:g}f")
        stable = [pole for pole in pz["poles"] if pole[0] < 0]
        if value and value["slowest_stable"] and stable:
            slowest = max(stable, key=lambda pole: pole[0])
            lines.append(f"Its slowest stable pole lies at {slowest[0]:.4g} 1/s, and the model's at "
                         f"{value['slowest_stable'][0]:.4g} 1/s.")
    if known and "error" not in known:
        lines.append(f"The direct runs of the known capacitor give a tau of {known['tau_bare'] * PS:.4g} ps bare and "
                     f"{known['tau_known'] * PS:.4g} ps with it. The model's tau(C_L) converts each tau to a load, "
                     "and the two loads differ by the recovered capacitance.")
    return [" ".join(lines)] if lines else []


def cint_finding(cint, nodes, worst):
    """The single-node C_int on a multi-node loop, where it does not apply (worst: figures over several Vin)."""
    known = study.settings()["cint"]["known"] * FF
    if len(nodes) == 1:
        lagging = f"the loop node {nodes[0]} lags"
    else:
        lagging = f"the loop nodes {' and '.join(nodes)} lag" if nodes else "the loop's own nodes lag"
    return (f"The single-node C_int is still measured here, as a finding that no gate uses. An added {known:g} fF "
            f"comes back with an error of {amount(cint['known_pct'], worst)} (cint_known), and the C_int values of "
            f"the two loads differ by {amount(cint['loads_pct'], worst)} (cint_loads), because {lagging} the output "
            "and no one output capacitance describes the loop.")


def amount(pct, worst):
    if not math.isfinite(pct):
        return "an unbounded figure, because a point failed"
    return f"{'up to ' if worst else ''}{pct:.3g} %"


def capacitance_table(summary):
    """-dH/ds at 0 against C_int where C_int is measured: on a single node the two are one capacitance."""
    if "cint" not in summary:
        return [f"No C_int to compare -dH/ds(0) with: {absent('cint', summary)}"]
    by_vin, cint = summary["model"]["by_vin"], summary["cint"]["by_vin"]
    lines = ["On a single-node cell the output's capacitance near DC, -dH/ds at s = 0, is the C_int that the "
             "transients measure. The two at each Vin where C_int is measured:", "",
             "| Vin [V] | -dH/ds(0) [fF] | C_int [fF] | ratio |", "|---|---|---|---|"]
    for vin in vins(cint):
        entry, measured = by_vin.get(vin, {"error": "no model at this Vin"}), cint[vin]
        dh0 = -entry["dh0"] if "dh0" in entry else None
        value = measured.get("cint")
        ratio = dh0 / value if dh0 is not None and value else None
        why = "; ".join(f"{name} failed: {plain(item['error'])}"
                        for name, item in (("model", entry), ("C_int", measured)) if "error" in item)
        lines.append(f"| {float(vin):g} | {number(scaled(dh0), '.4g')} | {number(scaled(value), '.4g')} "
                     f"| {number(ratio, '.4f')}{f' ({why})' if why else ''} |")
    return lines


def scaled(value):
    return None if value is None else value * FF
