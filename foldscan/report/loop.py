"""Loop gain and inversion"""

from foldscan import loopgain, study
from foldscan.measure import MeasureError
from foldscan.report.common import FF, MV, NS, PER_US, UV, number, plain
from foldscan.report.reading import absent, highest_a2, inversion_offsets, vins

# Worked A^2 of Efficient Metastability Characterization for Schmitt-Triggers, section IV-C
PAPER_A2 = 700


def step4_section(summary, drawn):
    cell = summary["cell"]
    lines = [f"### {cell}: step 4, loop gain and inversion", ""]
    return lines + loopgain_text(summary, drawn) + [""] + inversion_text(summary, drawn) + [""]


def loopgain_text(summary, drawn):
    if "loopgain" not in summary:
        return [f"No loop gain: {absent('loopgain', summary)}"]
    cell, gains = summary["cell"], summary["loopgain"]
    vin, a2 = highest_a2(gains)
    closes = max(abs(gain["closes"]) for gain in gains.values()) * UV
    lines = [f"![A^2 of {cell} along the line]({drawn['loopgain']})", "",
             f"A^2 max = {a2:.4g} (Vin {float(vin):g} V); p from it = {p_text(a2)}; the printed '+' form of "
             f"equation 7 gives {loopgain.p_printed(a2):.4g} at the same A^2. The report uses "
             f"p = 2A^2(1 - sqrt(1 - 1/A^2)) because it reproduces the paper's worked value: "
             f"p({PAPER_A2}) = {loopgain.p_from(PAPER_A2):.7g}, where the printed form gives "
             f"{loopgain.p_printed(PAPER_A2):.0f}.",
             "", f"The loop closes at V_M: |V(out) - V_M| at Vfb = V_M is at most {closes:.3g} uV over the Vin."]
    if not any("product" in gain for gain in gains.values()):
        lines += ["", f"{cell} has no loop node: equation 7 of the paper is derived for the inverter loop; "
                      "A^2 is still measured and used for this cell."]
    return lines


def p_text(a2):
    try:
        return f"{loopgain.p_from(a2):.7g}"
    except MeasureError as error:
        return f"none ({plain(error)})"


def inversion_text(summary, drawn):
    """The inversion per Vin, the reasons of the runs that did not settle, its settle and wall times."""
    if "inversion" not in summary:
        return [f"Inversion: {absent('inversion', summary)}"]
    cell, by_vin = summary["cell"], summary["inversion"]["by_vin"]
    lines = [f"![V_M^inv - V_M^map of {cell}]({drawn['inversion']})", ""] if "inversion" in drawn else []
    offsets = {f"{vin:g}": offset for vin, offset, _ in inversion_offsets(summary)}
    config = study.settings()
    load = study.inversion_settings(config, config["cells"].get(cell, {}))["load"]
    lines += [f"Inversion at each tested Vin with p = {summary['inversion']['p']:.7g} and C_L = {load * FF:g} fF "
              "(study.toml). The predicted rate is that of the model's slowest root of (1 - p) N(s) - s C_L D(s).",
              "",
              "| Vin [V] | V_M^inv [V] | V_M^inv - V_M^map [mV] | settled | remaining [mV] | rate [1/us] "
              "| predicted rate [1/us] | t_run [ns] |", "|---|---|---|---|---|---|---|---|"]
    for vin in vins(by_vin):
        run = by_vin[vin]
        cells = [number(run.get("vm"), ".4f"), number(offsets.get(vin), ".3f"), "yes" if run["settled"] else "no",
                 number(scaled(run, "remaining", MV), ".3f"), number(scaled(run, "rate", PER_US), ".4g"),
                 number(scaled(run, "predicted_rate", PER_US), ".4g"), number(scaled(run, "t_run", NS), ".1f")]
        lines.append(f"| {float(vin):g} | " + " | ".join(cells) + " |")
    unsettled = [vin for vin in vins(by_vin) if not by_vin[vin]["settled"]]
    lines += ["", "Unsettled runs (each a miss):" if unsettled else "Unsettled runs: none."]
    lines += [f"- Vin {float(vin):g}: {plain(by_vin[vin]['why'])}" for vin in unsettled]
    return lines + [""] + settle_times(by_vin)


def scaled(run, key, unit):
    return run[key] * unit if key in run else None


def settle_times(by_vin):
    """t_run: each run lasts, by step count, the time it is sized to settle from its seed."""
    times = [(by_vin[vin]["t_run"] * NS, vin) for vin in vins(by_vin) if "t_run" in by_vin[vin]]
    if not times:
        return ["Settle times: no run was simulated."]
    (low, low_vin), (high, high_vin) = min(times), max(times)
    return [f"Settle times (t_run, each run sized to settle from its seed): {low:.1f} ns (Vin {float(low_vin):g} V) "
            f"to {high:.1f} ns (Vin {float(high_vin):g} V), {len(times)} runs."]
