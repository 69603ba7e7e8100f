"""Latch skew plots"""

import math

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

from foldscan.admittance import Model
from foldscan.latch import fits
from foldscan.measure import MeasureError
from foldscan.report.common import FF, PS
from foldscan.report.figures import save as save_figure
from foldscan.report.plots import plain_log
from foldscan.report.reading import load_label, skew_loads

# Plots per latch, in drawing order, and those of the dynamic latch and the flop
LATCH_PLOTS = ("skew", "checks", "loads")
EVERY_PLOT = LATCH_PLOTS + ("slave", "regions", "delta", "slopes")

SIDE_COLOR = {"right": "tab:blue", "left": "tab:orange"}
REGION_MARKER = {"metastable": "o", "normal": "s", "other side": "x"}
YEAR = 365.25 * 24 * 3600


def title(summary, what):
    return f"{summary['cell']} ({summary['corner']}): {what}"


def save(figure, path, top=1.0):
    save_figure(figure, path, rect=(0, 0, 1, top))


def clear(cell, out):
    """Remove every skew plot of a cell: a plot left from an earlier run must not stand for this one."""
    for plot in EVERY_PLOT:
        (out / f"{plot}_{cell}.png").unlink(missing_ok=True)


def draw_latch(summary, directions, out):
    """Draw the latch's plots its file allows; {plot: file name} of those drawn."""
    found = summary["figures"]
    ready = {"skew": bool(summary["sweeps"]),
             "checks": any(math.isfinite(check["error"]) for by in summary["sweeps"].values()
                           for sweep in by.values() for check in sweep["checks"]),
             "loads": bool(found["per_load"]) and ("unseen" in found or "model" in found)}
    draw = {"skew": lambda path: draw_skew(summary, directions, path),
            "checks": lambda path: draw_checks(summary, path),
            "loads": lambda path: draw_loads(summary, path)}
    drawn = {}
    for plot in LATCH_PLOTS:
        png = out / f"{plot}_{summary['cell']}.png"
        png.unlink(missing_ok=True)  # a plot left from an earlier run must not stand for this one
        if ready[plot]:
            draw[plot](png)
            drawn[plot] = png.name
    return drawn


def draw_skew(summary, directions, path, what="tr against Delta T"):
    """tr against Delta T (log x) on both sides: a row per load, a column per D direction."""
    names = skew_loads(summary)
    figure = Figure(figsize=(3.6 * len(directions), 2.3 * len(names) + 0.6), dpi=80)
    axes = figure.subplots(len(names), len(directions), sharex=True, squeeze=False)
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
            draw_sweep(ax, sweep)
    for ax in axes[-1]:
        ax.set_xlabel("Delta T [s]", fontsize=7)
    for ax in axes[:, 0]:
        ax.set_ylabel("tr [ps]", fontsize=7)
    height = figure.get_figheight()
    figure.legend(handles=skew_legend(), loc="upper center", ncols=4, fontsize=6, frameon=False,
                  bbox_to_anchor=(0.5, 1 - 0.22 / height))
    figure.suptitle(title(summary, what), fontsize=9, y=1 - 0.04 / height)
    save(figure, path, top=1 - 0.55 / height)


def draw_sweep(ax, sweep):
    """One sweep's runs by region, the fits over the runs they use, check skews, fit_limit and tr0."""
    ax.set_xscale("log")
    rug = ax.get_xaxis_transform()
    for side in fits.SIDES:
        color, fit = SIDE_COLOR[side], sweep["fits"][side]
        fill = color if side == "right" else "none"
        runs = [run for run in sweep["runs"] if run["side"] == side and run["kind"] == "sweep"]
        for region, marker in REGION_MARKER.items():
            chosen = [(run["delta"], run["tr"] * PS) for run in runs if run["region"] == region]
            if chosen:
                ax.plot(*zip(*chosen), ls="none", marker=marker, ms=3, mec=color, mfc=fill, mew=0.7)
        quiet = [run["delta"] for run in runs if run["region"] in ("no change", "censored")]
        if quiet:
            ax.plot(quiet, [0.03] * len(quiet), ls="none", marker="|", ms=5, color=color, transform=rug)
        if fit["t0"] > 0 and fit.get("used"):
            deltas = np.geomspace(max(fit["used"]), min(fit["used"]), 50)
            ax.plot(deltas, fit["tau"] * np.log(fit["t0"] / deltas) * PS, color=color, lw=0.8)
        checks = [check for check in sweep["checks"] if check["side"] == side]
        shown = [(check["delta"], check["tr"] * PS) for check in checks if math.isfinite(check["tr"])]
        if shown:
            ax.plot(*zip(*shown), ls="none", marker="*", ms=7, mec="k", mew=0.4, mfc=color)
        hidden = [check["delta"] for check in checks if not math.isfinite(check["tr"])]
        if hidden:
            ax.plot(hidden, [0.08] * len(hidden), ls="none", marker="*", ms=6, mec="k", mew=0.4, mfc=color,
                    transform=rug)
    ax.axvline(sweep["fit_limit"], color="0.5", ls=":", lw=0.8)
    ax.axhline(sweep["tr0"] * PS, color="0.5", ls=":", lw=0.8)


def skew_legend():
    gray = "0.35"
    return [Line2D([], [], ls="none", marker="o", ms=4, color=SIDE_COLOR["right"], label="right side"),
            Line2D([], [], ls="none", marker="o", ms=4, mfc="none", color=SIDE_COLOR["left"], label="left side"),
            Line2D([], [], ls="none", marker="s", ms=4, mfc="none", color=gray, label="normal"),
            Line2D([], [], ls="none", marker="x", ms=4, color=gray, label="other side"),
            Line2D([], [], ls="none", marker="|", ms=5, color=gray, label="no change or censored"),
            Line2D([], [], ls="none", marker="*", ms=7, mec="k", mew=0.4, mfc="0.8", label="check skew"),
            Line2D([], [], color=gray, lw=0.8, label="fit"),
            Line2D([], [], color="0.5", ls=":", lw=0.8, label="fit_limit, tr0")]


def draw_checks(summary, path):
    """Histogram of the check skews' errors over every sweep, as shares of the allowance, by side."""
    by_side = {side: [check["error"] for by in summary["sweeps"].values() for sweep in by.values()
                      for check in sweep["checks"] if check["side"] == side and math.isfinite(check["error"])]
               for side in fits.SIDES}
    top = max(1.0, max(max(values, default=0.0) for values in by_side.values()))
    edges = np.linspace(0.0, top * 1.0001, 21)
    figure = Figure(figsize=(5, 3.2), dpi=80)
    ax = figure.add_subplot()
    ax.hist(list(by_side.values()), bins=edges, stacked=True, color=[SIDE_COLOR[side] for side in by_side],
            label=[f"{side} side: {len(values)}" for side, values in by_side.items()])
    ax.axvline(1.0, color="0.3", ls="--", lw=0.8, label="the whole allowance")
    ax.set(xlabel="check error [share of the allowance]", ylabel="check skews")
    ax.set_title(title(summary, "check skew errors over every sweep"), fontsize=9)
    ax.legend(fontsize=7)
    save(figure, path)


def draw_loads(summary, path):
    """Each side's tau and T0 against load, the ln-load curves, the unseen sweep and the hold model's tau."""
    per_load = summary["figures"]["per_load"]
    known = {per_load[name]["load"]: per_load[name] for name in summary["loads"] if name in per_load}
    unseen = per_load.get(summary.get("unseen_load") or "")
    every = [entry["load"] for entry in per_load.values()]
    span = np.geomspace(min(every), max(every), 80)
    try:
        curves = fits.curves(known)
    except MeasureError:
        curves = {}
    figure = Figure(figsize=(8, 3.6), dpi=80)
    tau_ax, t0_ax = figure.subplots(1, 2)
    series = [(direction, side) for direction in next(iter(known.values()))["directions"] for side in fits.SIDES] \
        if known else []
    for k, (direction, side) in enumerate(series):
        color, marker = f"C{k}", "o" if direction == "rise" else "s"
        points = [(load * FF, entry["directions"][direction]["sides"][side]) for load, entry in sorted(known.items())]
        label = f"D {direction}, {side}"
        tau_ax.plot([x for x, s in points if s["tau"]], [s["tau"] * PS for _, s in points if s["tau"]],
                    ls="none", marker=marker, ms=4, color=color, label=label)
        t0_ax.plot([x for x, s in points if s["t0"] > 0], [s["t0"] * PS for _, s in points if s["t0"] > 0],
                   ls="none", marker=marker, ms=4, color=color, label=label)
        curve = curves.get((direction, side))
        inside = span[(span >= min(known)) & (span <= max(known))]
        if curve is not None and not curve.windowless:
            tau_ax.plot(inside * FF, [curve.tau(load) * PS for load in inside], color=color, lw=0.7)
            t0_ax.plot(inside * FF, [curve.t0(load) * PS for load in inside], color=color, lw=0.7)
        if unseen is not None and direction in unseen["directions"]:
            side_value = unseen["directions"][direction]["sides"][side]
            if side_value["t0"] > 0:
                style = dict(ls="none", marker="D", ms=6, mfc="none", mec=color, mew=1.0)
                tau_ax.plot(unseen["load"] * FF, side_value["tau"] * PS, **style)
                t0_ax.plot(unseen["load"] * FF, side_value["t0"] * PS, **style)
    if "model" in summary:
        model = Model.from_summary(summary["model"])
        try:
            tau_ax.plot(span * FF, [model.tau(load) * PS for load in span], color="k", lw=1.0, ls="--",
                        label="hold loop's model")
        except MeasureError:
            pass  # the model table below gives the model's tau at each swept load
    if unseen is not None:
        tau_ax.plot([], [], ls="none", marker="D", ms=6, mfc="none", mec="0.3",
                    label=f"{unseen['load'] * FF:g} fF sweep (unseen)")
    for ax, what in ((tau_ax, "tau [ps]"), (t0_ax, "T0 [ps]")):
        ax.set_xscale("log")
        ax.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        plain_log(ax)
        ax.set(xlabel="C_L [fF]", ylabel=what)
        ax.tick_params(labelsize=7)
    tau_ax.legend(fontsize=6)
    figure.suptitle(title(summary, "tau and T0 of each side against load"), fontsize=9)
    save(figure, path)


def draw_mtbf(found, conditions, path):
    """MTBF against clock frequency (log y) of each (cell, label, MTBF at a clock), a colour a cell and the
    paper's latches (cell None) black; False where there is nothing to draw."""
    path.unlink(missing_ok=True)  # a plot left from an earlier run must not stand for this one
    if not found:
        return False
    clocks = np.linspace(20e6, 400e6, 200)
    figure = Figure(figsize=(6, 4.2), dpi=80)
    ax = figure.add_subplot()
    colors, counts, references = {}, {}, 0
    for cell, label, at in found:
        if cell is None:
            style = dict(color="k", ls=("--", ":")[references % 2], lw=1.2)
            references += 1
        else:
            color = colors.setdefault(cell, f"C{len(colors)}")
            counts[cell] = counts.get(cell, -1) + 1
            style = dict(color=color, ls=("-", "-.", ":")[counts[cell] % 3], lw=1.1)
        # Clip far above the frame, where a log axis that autoscales near 1e308 overflows
        ax.plot(clocks / 1e6, np.minimum(mtbf_values(at, clocks), 1e100), label=label, **style)
    ax.axhline(YEAR, color="0.6", lw=0.6)
    ax.annotate("1 year", (400, YEAR), xytext=(-2, 2), textcoords="offset points", ha="right", fontsize=7,
                color="0.4")
    ax.set_yscale("log")
    ax.set_ylim(1e-8, 1e40)
    ax.set_xlim(20, 400)
    ax.set(xlabel="f_CK [MHz]", ylabel="MTBF [s]")
    ax.set_title(f"MTBF of the latches and flops ({conditions})", fontsize=9)
    ax.legend(fontsize=6)
    save(figure, path)
    return True


def mtbf_values(at, clocks):
    """MTBF at each clock; NaN where the formula gives none or the value lies beyond a float, far above the
    frame either way."""
    values = []
    for fclk in clocks:
        try:
            value = at(fclk)
        except (MeasureError, OverflowError):
            value = math.nan
        values.append(value if math.isfinite(value) else math.nan)
    return np.array(values)
