"""Flop section"""

from foldscan import compare
from foldscan.report import slopes
from foldscan.report.common import FF, PS, number
from foldscan.report.latch import (DIRECTION_TEXT, check_count, error_lines, figure_table, hidden_text, rows_text,
                                   sweep_table)
from foldscan.report.latch_plots import clear, draw_latch, draw_skew
from foldscan.report.reading import farads, load_label, skew_loads


def flop_section(cell, summary, shown, settings, out, restarts=None):
    """A flop: its master's sweeps and fits, then its slave's tau from the model and from the sweeps."""
    directions = settings["directions"]
    clear(cell, out)
    drawn = draw_latch(summary, directions, out)
    slave = slave_view(summary)
    if slave["sweeps"]:
        png = out / f"slave_{cell}.png"
        draw_skew(slave, directions, png, "the slave's tr against Delta T")
        drawn["slave"] = png.name
    names = skew_loads(summary)
    loads_text = ", ".join(f"{farads(name) * FF:g}" for name in names)
    short = compare.short(cell)
    lines = [f"## {cell}: skew study", "",
             f"From {shown}: {cell} at {summary['corner']}, a master-slave flop swept at {len(names)} "
             f"load{'s' if len(names) != 1 else ''} ({loads_text} fF) with D "
             f"{' and '.join(DIRECTION_TEXT.get(d, d) for d in directions)}. {rows_text(cell)}", ""]
    lines += figure_table(cell, summary) + [""]
    lines += error_lines(summary)
    lines += [f"### {short}: master", "",
              "The master's sweeps hold CLK high through every run, so the slave passes the master's level on and "
              "only the master resolves. They run, and are read, as the static latches' sweeps are, and rows "
              "tr_predict and tr_meas come from them alone.", ""]
    lines += sweep_table(summary, directions) + [""]
    if "skew" in drawn:
        lines += [f"![tr against Delta T, {cell} master]({drawn['skew']})", ""]
    if "checks" in drawn:
        lines += [f"![check skew errors, {cell} master]({drawn['checks']})", "", check_count(summary), ""]
    lines += [hidden_text(summary, directions), ""]
    lines += master_table(summary, directions) + [""]
    lines += slopes.loop_section(cell, summary, directions, out, " (master)", restarts)
    lines += [f"### {short}: slave", ""]
    lines += slave_lines(summary, directions) + [""]
    lines += sweep_table(slave, directions) + [""]
    if "slave" in drawn:
        lines += [f"![tr against Delta T, {cell} slave]({drawn['slave']})", ""]
    return lines


def slave_view(summary):
    """The slave's sweeps in the place of the master's, for the tables and plots of a latch."""
    return {**summary, "sweeps": summary["slave_sweeps"]}


def master_table(summary, directions):
    """The master's tau and T0 per load and D direction, and the means that the MTBF takes."""
    per_load = summary["figures"]["per_load"]
    lines = ["The master's tau (the mean of its sides) and T0 (their sum) of each sweep, and the means over D "
             "rising and falling that the MTBF below takes:", "",
             "| C_L [fF] | D | tau [ps] | T0 [ps] |", "|---|---|---|---|"]
    for name in skew_loads(summary):
        label = load_label(summary, name)
        for direction in directions:
            sweep = summary["sweeps"].get(name, {}).get(direction)
            if sweep is None:
                lines.append(f"| {label} | {direction} | failed | failed |")
                continue
            lines.append(f"| {label} | {direction} | {sweep['tau'] * PS:.4g} | {sweep['t0'] * PS:.4g} |")
        entry = per_load.get(name)
        if entry is None:
            lines.append(f"| {label} | mean | none: a sweep failed | - |")
        else:
            lines.append(f"| {label} | mean | {entry['tau'] * PS:.4g} | {entry['t0'] * PS:.4g} |")
    return lines


def slave_lines(summary, directions):
    """The slave's tau from its loop's model and from its sweeps at each load, and their difference."""
    high = summary["clock_high"]
    compared = summary["figures"]["slave"]["by_load"]
    lines = ["The slave's tau comes twice. The small-signal model of its loop in hold (CLK low), with the flop's "
             "load on Q, gives one. The other is the mean over sides and D directions of the sweeps whose CLK "
             f"falls {high * PS:g} ps after the closing edge, while the master still hangs. Row slave_tau takes the "
             "worst difference between them. The slave sweeps' check skews and .meas are shown below but judge "
             "nothing.", "",
             "| C_L [fF] | tau of the model [ps] | " + " | ".join(f"tau {d} [ps]" for d in directions) +
             " | tau of the sweeps [ps] | difference [%] |", "|---" * (len(directions) + 4) + "|"]
    for name in skew_loads(summary):
        label = load_label(summary, name)
        by_direction = summary["slave_sweeps"].get(name, {})
        taus = [f"{by_direction[d]['tau'] * PS:.4g}" if d in by_direction else "failed" for d in directions]
        entry = compared.get(name)
        if entry is None:
            lines.append(f"| {label} | {model_text(summary, name)} | " + " | ".join(taus) + " | - | - |")
            continue
        lines.append(f"| {label} | {entry['tau_model'] * PS:.4g} | " + " | ".join(taus) +
                     f" | {entry['tau_sweep'] * PS:.4g} | {entry['pct']:.2f} |")
    return lines


def model_text(summary, name):
    """The model's tau at its load, from the file, where the comparison is missing; or why there is none."""
    model = summary.get("slave_models", {}).get(name)
    if model is None:
        return "failed (above)"
    taus = [value["tau"] for value in model["loads"].values()]
    return number(taus[0] * PS if taus else None, ".4g")
