"""Dynamic latch section"""

import math

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from foldscan.latch.skew import FALLING, RISING
from foldscan.report.common import FF, PS, number, plain
from foldscan.report.latch import DIRECTION_TEXT, error_lines, figure_table, rows_text, share_text, sweeps_of
from foldscan.report.latch_plots import clear, save, title
from foldscan.report.reading import farads, load_label, skew_loads

PAPER = "Analysis of Metastable Operation in a CMOS Dynamic D-Latch"

REGION_COLOR = {1: "0.45", 2: "tab:red", 3: "tab:blue", 4: "tab:green"}
REGION_TEXT = {1: "region 1: old level kept", 2: "region 2: censored, tr beyond the run (top)",
               3: "region 3: new level taken late", 4: "region 4: normal"}


def dynamic_section(cell, summary, shown, settings, out):
    """The dynamic latch: its transfer, the region boundaries beside the RC estimate, the region-3 fits and the
    plots of tr against T and of Delta T_2 against tr."""
    directions = settings["directions"]
    clear(cell, out)
    drawn = draw_dynamic(summary, directions, out)
    names = skew_loads(summary)
    loads_text = ", ".join(f"{farads(name) * FF:g}" for name in names)
    lines = [f"## {cell}: skew study", "",
             f"From {shown}: {cell} at {summary['corner']}, a dynamic latch swept at {len(names)} "
             f"load{'s' if len(names) != 1 else ''} ({loads_text} fF) with D "
             f"{' and '.join(DIRECTION_TEXT.get(d, d) for d in directions)}. {rows_text(cell)}", ""]
    lines += figure_table(cell, summary) + [""]
    lines += transfer_lines(summary) + [""]
    lines += boundary_lines(summary, directions, settings) + [""]
    lines += fit_lines(summary, directions, settings) + [""]
    lines += error_lines(summary)
    if "regions" in drawn:
        lines += [f"![tr against T, {cell}]({drawn['regions']})", "", regions_notes(), ""]
    if "delta" in drawn:
        lines += [f"![Delta T_2 against tr, {cell}]({drawn['delta']})", "", delta_notes(), ""]
    return lines


# Transfer

def transfer_lines(summary):
    """The output inverter's unity-gain points and the switch's R_eff and C_X, or why there are none."""
    intro = (f"The latch stores D, through a buffer, as charge on its switch node, which drives the output "
             f"inverter ({PAPER}, section 3.1).")
    if "transfer" not in summary:
        return [f"{intro} Its transfer could not be measured, so no sweep ran: "
                f"{plain(summary['errors']['transfer'])}"]
    levels = summary["transfer"]
    node = levels.get("node", "x")
    lines = [f"{intro} The inverter's DC transfer from node {node} gives the unity-gain points V_TIL and V_TIH and "
             f"the levels of {node} where the output passes {RISING * 100:g} % and {FALLING * 100:g} % of VDD, with the "
             f"switch's input cut from the buffer and driven by the deck. An AC sweep into the switch, read as a "
             f"resistor in series with a capacitor, gives its R_eff and the node's C_X.", "", "| quantity | value |", "|---|---|"]
    rows = [("VDD [V]", f"{levels['vdd']:g}"),
            ("V_TIL [V]", f"{levels['v_til']:.4f}"), ("output at V_TIL [V]", f"{levels['out_at_til']:.4f}"),
            ("V_TIH [V]", f"{levels['v_tih']:.4f}"), ("output at V_TIH [V]", f"{levels['out_at_tih']:.4f}"),
            (f"{node} where the output passes {RISING * 100:g} % of VDD [V]", f"{levels['x_at_high']:.4f}"),
            (f"{node} where the output passes {FALLING * 100:g} % of VDD [V]", f"{levels['x_at_low']:.4f}"),
            ("R_eff [kOhm]", f"{levels['r_eff'] / 1e3:.4g}"), ("C_X [fF]", f"{levels['c_x'] * FF:.4g}"),
            ("R_eff C_X [ps]", f"{levels['tau_rc'] * PS:.4g}")]
    return lines + [f"| {name} | {value} |" for name, value in rows]


# Region boundaries

def boundary_lines(summary, directions, settings):
    """TC1 and TC2 by bisection and from the map, their agreement, and equation 3's estimate beside them."""
    share, least = settings.get("tc_share"), settings.get("tc_least")
    allowance = (f"the larger of {share * 100:g} % of TC and {least * PS:g} ps" if share is not None
                 and least is not None else "its allowance")
    lines = ["Each sweep finds TC1, where the output just leaves its old level, and TC2, where it just reaches the "
             "new one, by bisection on the output's final level. A map of runs across the four regions then gives "
             "them again, where the switch node's held level passes the levels at which the output crosses "
             f"{RISING * 100:g} % and {FALLING * 100:g} % of VDD. The agreement is the larger of the two distances "
             f"as a share of {allowance} (row tc_agree takes the worst). Equation 3 of section 3.2 estimates TC1 "
             "and TC2 from R_eff C_X for a switch that is one resistor, opens at once and sees an ideal step, so it "
             "leaves out the buffer's delay. It takes V_TIL and V_TIH, "
             "the unity-gain points, where the measured boundaries take the node levels of the output's "
             f"{RISING * 100:g} % and {FALLING * 100:g} % crossings. No row judges it, so it stands here as a "
             "figure only. Delta T_1 = TC2 - TC1 drops any offset common to both boundaries, so compare that "
             "column first.", "",
             "| C_L [fF] | D | TC1 bisection [ps] | TC1 map [ps] | TC2 bisection [ps] | TC2 map [ps] | agreement "
             "| Delta T_1 [ps] | TC1 RC [ps] | TC2 RC [ps] | Delta T_1 RC [ps] |", "|---" * 11 + "|"]
    for name, direction, sweep in sweeps_of(summary, directions):
        label = load_label(summary, name)
        if sweep is None:
            lines.append(f"| {label} | {direction} | failed (below) |" + " - |" * 8)
            continue
        estimate = summary["figures"]["per_load"][name]["directions"][direction].get("rc_estimate")
        rc = ["-"] * 3 if estimate is None else [f"{estimate['tc1'] * PS:.4g}", f"{estimate['tc2'] * PS:.4g}",
                                                 f"{(estimate['tc2'] - estimate['tc1']) * PS:.4g}"]
        cells = [f"{sweep['tc1'] * PS:.4g}", f"{sweep['tc1_node'] * PS:.4g}", f"{sweep['tc2'] * PS:.4g}",
                 f"{sweep['tc2_node'] * PS:.4g}", share_text(sweep["tc_agreement"]),
                 f"{(sweep['tc2'] - sweep['tc1']) * PS:.4g}", *rc]
        lines.append(f"| {label} | {direction} | " + " | ".join(cells) + " |")
    return lines


# Region-3 fits

def fit_lines(summary, directions, settings):
    """A row per sweep: tr0, A and tau of equation 5, the points, the worst residual and check error, .meas."""
    lines = [f"On the region-3 side, each sweep runs D at T = TC2 + Delta T_2, Delta T_2 from "
             f"{settings['delta_max']:g} s down to {settings['delta_min']:g} s ({settings['per_decade']} runs a "
             "decade), and fits Delta T_2 = A exp(-tr / tau) (section 3.2, equation 5) to the runs that end in "
             "region 3. The window is then Delta T(tr) = TC2 - TC1 + A exp(-tr / tau) (equation 6). The check "
             "skews, which no fit uses, judge the fit as for the static latches (row tr_predict), and tr0 is tr "
             f"of the normal run {settings['normal_skew'] * PS:g} ps past TC2.", "",
             "| C_L [fF] | D | tr0 [ps] | A [ps] | tau [ps] | points | worst residual [ps] | worst check error "
             "| tr against .meas [%] | time [s] |", "|---" * 10 + "|"]
    for name, direction, sweep in sweeps_of(summary, directions):
        label = load_label(summary, name)
        if sweep is None:
            lines.append(f"| {label} | {direction} | failed (below) |" + " - |" * 7)
            continue
        fit = sweep["fit"]
        residual = number(fit["worst_residual"] * PS if "worst_residual" in fit else None, ".3g")
        cells = [f"{sweep['tr0'] * PS:.4g}", f"{sweep['a'] * PS:.4g}", f"{sweep['tau'] * PS:.4g}",
                 str(fit["points"]), residual, share_text(sweep["check_worst"]), f"{sweep['meas']['pct']:.2g}",
                 f"{sweep['seconds']:.1f}"]
        lines.append(f"| {label} | {direction} | " + " | ".join(cells) + " |")
    return lines


def regions_notes():
    return ("Each panel is one sweep, every run drawn at its T and coloured by its region (section 3.2). Region-1 "
            "runs whose output never left its old level are drawn at tr = 0, as the paper's figure 13 draws them. "
            "A region-2 run ends between the output's thresholds, so tr is longer than the run and is not known. "
            "It is drawn as a triangle along the top of the panel, and the shaded band spans TC1 to TC2 of the "
            "bisections. Solid vertical lines are TC1 and TC2 by bisection and dashed ones the same from the map. "
            "Stars are the check skews. The region-3 runs crowd within a picosecond above TC2, where tr rises "
            "steeply, and the next plot spreads them out.")


def delta_notes():
    return ("Delta T_2 = T - TC2 of the region-3 list against its tr, like the paper's figure 14a, a panel per load. "
            "Filled markers are the runs of the fit and open ones runs it leaves out. The lines are A exp(-tr / tau) "
            "over the fitted runs and the stars the check skews.")


# Plots

def draw_dynamic(summary, directions, out):
    """Draw the plots the sweeps allow; {plot: file name} of those drawn."""
    if not summary["sweeps"]:
        return {}
    drawn = {}
    for plot, draw in (("regions", draw_regions), ("delta", draw_delta)):
        png = out / f"{plot}_{summary['cell']}.png"
        draw(summary, directions, png)
        drawn[plot] = png.name
    return drawn


def draw_regions(summary, directions, path):
    """tr against T across the four regions: a row per load, a column per D direction."""
    names = skew_loads(summary)
    figure = Figure(figsize=(3.8 * len(directions), 3.0 * len(names) + 0.7), dpi=80)
    axes = figure.subplots(len(names), len(directions), squeeze=False)
    for row, name in enumerate(names):
        for column, direction in enumerate(directions):
            ax = axes[row, column]
            sweep = summary["sweeps"].get(name, {}).get(direction)
            ax.set_title(f"C_L = {load_label(summary, name)} fF, D {direction}", fontsize=7)
            ax.tick_params(labelsize=6)
            if sweep is None:
                ax.text(0.5, 0.5, "sweep failed", ha="center", va="center", transform=ax.transAxes, fontsize=7,
                        color="0.3")
                continue
            draw_map(ax, sweep)
    for ax in axes[-1]:
        ax.set_xlabel("T [ps]", fontsize=7)
    for ax in axes[:, 0]:
        ax.set_ylabel("tr [ps]", fontsize=7)
    height = figure.get_figheight()
    figure.legend(handles=region_legend(), loc="upper center", ncols=3, fontsize=6, frameon=False,
                  bbox_to_anchor=(0.5, 1 - 0.22 / height))
    figure.suptitle(title(summary, "tr against T across the four regions"), fontsize=9, y=1 - 0.04 / height)
    save(figure, path, top=1 - 0.45 / height)


def region_tr(run):
    """tr to draw a run at: 0 for a region-1 run with no change at the output, None where it is not known."""
    if run["region"] == 1 and not math.isfinite(run["tr"]):
        return 0.0
    return run["tr"] if math.isfinite(run["tr"]) else None


def draw_map(ax, sweep):
    """One sweep's runs by region, the censored ones along the top, TC1 and TC2 both ways, region 2 shaded."""
    top = ax.get_xaxis_transform()
    ax.axvspan(sweep["tc1"] * PS, sweep["tc2"] * PS, color=REGION_COLOR[2], alpha=0.12, lw=0)
    for key, style in (("tc1", "-"), ("tc2", "-"), ("tc1_node", "--"), ("tc2_node", "--")):
        ax.axvline(sweep[key] * PS, color="0.4", ls=style, lw=0.7)
    for region, color in REGION_COLOR.items():
        runs = [run for run in sweep["runs"] if run["region"] == region]
        for kind, marker, size in (("map", "o", 3.5), ("sweep", "o", 3.5), ("normal", "s", 4), ("check", "*", 7)):
            chosen = [run for run in runs if run["kind"] == kind]
            shown = [(run["skew"] * PS, region_tr(run) * PS) for run in chosen if region_tr(run) is not None]
            if shown:
                ax.plot(*zip(*shown), ls="none", marker=marker, ms=size, color=color, mec="k" if kind == "check"
                        else color, mew=0.4)
            hidden = [run["skew"] * PS for run in chosen if region_tr(run) is None]
            if hidden:
                ax.plot(hidden, [0.96] * len(hidden), ls="none", marker="^", ms=4, color=color, transform=top)
    ax.margins(y=0.12)


def region_legend():
    handles = [Line2D([], [], ls="none", marker="^" if region == 2 else "o", ms=4, color=color,
                      label=REGION_TEXT[region]) for region, color in REGION_COLOR.items()]
    return handles + [Line2D([], [], ls="none", marker="*", ms=7, mec="k", mew=0.4, color="0.8", label="check skew"),
                      Line2D([], [], color="0.4", lw=0.7, label="TC1, TC2 by bisection"),
                      Line2D([], [], color="0.4", ls="--", lw=0.7, label="TC1, TC2 from the map"),
                      Patch(color=REGION_COLOR[2], alpha=0.12, label="TC1 to TC2")]


def draw_delta(summary, directions, path):
    """Delta T_2 (log) against tr on the region-3 side with the fit A exp(-tr / tau): a panel per load."""
    names = [name for name in skew_loads(summary) if summary["sweeps"].get(name)]
    figure = Figure(figsize=(5, 3.4 * len(names)), dpi=80)
    axes = figure.subplots(len(names), 1, squeeze=False)[:, 0]
    for ax, name in zip(axes, names):
        for k, direction in enumerate(directions):
            sweep = summary["sweeps"][name].get(direction)
            if sweep is not None:
                draw_law(ax, sweep, f"C{k}", f"D {direction}")
        ax.set_yscale("log")
        ax.set(xlabel="tr [ps]", ylabel="Delta T_2 = T - TC2 [s]")
        ax.set_title(f"C_L = {load_label(summary, name)} fF", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    figure.suptitle(title(summary, "Delta T_2 against tr in region 3"), fontsize=9)
    save(figure, path)


def draw_law(ax, sweep, color, label):
    """A sweep's list, its fitted runs filled, its fit and its check skews."""
    used = sweep["fit"]["used"]
    runs = [run for run in sweep["runs"] if run["kind"] == "sweep" and math.isfinite(run["tr"])]
    fitted = [any(math.isclose(run["offset"], delta, rel_tol=1e-9) for delta in used) for run in runs]
    for chosen, fill in ((True, color), (False, "none")):
        points = [(run["tr"] * PS, run["offset"]) for run, inside in zip(runs, fitted) if inside == chosen]
        if points:
            ax.plot(*zip(*points), ls="none", marker="o", ms=4, mec=color, mfc=fill)
    trs = [run["tr"] for run, inside in zip(runs, fitted) if inside]
    if trs and sweep["tau"] and sweep["a"] > 0:
        span = np.linspace(min(trs), max(trs), 50)
        ax.plot(span * PS, sweep["a"] * np.exp(-span / sweep["tau"]), color=color, lw=0.9,
                label=f"{label}: A = {sweep['a'] * PS:.3g} ps, tau = {sweep['tau'] * PS:.3g} ps")
    checks = [(check["tr"] * PS, check["delta"]) for check in sweep["checks"] if math.isfinite(check["tr"])]
    if checks:
        ax.plot(*zip(*checks), ls="none", marker="*", ms=7, mec="k", mew=0.4, mfc=color)

