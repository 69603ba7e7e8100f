"""Report plots"""

import textwrap

import numpy as np
from matplotlib.colors import CenteredNorm
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from foldscan import compare
from foldscan.report.common import MV, PS, STYLE, UA
from foldscan.report.figures import save as save_figure
from foldscan.report.proof import proof_panels
from foldscan.report.reading import STEP3, good, highest_a2, inversion_offsets, loads, vins

# Plots per cell, in drawing order
PLOTS = ("map", "tau", "tauerr", "vm", "loopgain", "inversion", "model", "proof")


def draw_cell(summary, gates, out):
    """Draw the cell's plots that its sections allow; {plot: file name} of those drawn."""
    ready = {"map": "map" in summary,
             "tau": not any(step in summary["left_out"] for step in STEP3) and any(m in summary for m in STEP3),
             "tauerr": bool(gates),
             "vm": "vm_map" in summary and any(m in summary for m in compare.METHODS),
             "loopgain": "loopgain" in summary,
             "inversion": "inversion" in summary and bool(inversion_offsets(summary)),
             "model": "model" in summary and any("loads" in entry for entry in summary["model"]["by_vin"].values()),
             "proof": "vm_map" in summary}
    draw = {"map": draw_map, "tau": draw_tau, "tauerr": lambda s, path: draw_tauerr(s, gates, path),
            "vm": draw_vm, "loopgain": draw_loopgain, "inversion": draw_inversion, "model": draw_model,
            "proof": draw_proof}
    drawn = {}
    for plot in PLOTS:
        png = out / f"{plot}_{summary['cell']}.png"
        png.unlink(missing_ok=True)  # a plot left from an earlier run must not stand for this one
        if ready[plot]:
            draw[plot](summary, png)
            drawn[plot] = png.name
    return drawn


def new_figure():
    return Figure(figsize=(5, 4), dpi=80)


def save(figure, path):
    save_figure(figure, path, rect=(0, 0, 1, 1))


def title(summary, what):
    return f"{summary['cell']} ({summary['corner']}): {what}"


def draw_map(summary, path):
    """I_out over Vin x Vout with its zero contour, the stable branches, V_L, V_H and V_M^map."""
    m = summary["map"]
    vin, vout = np.asarray(m["vin"], float), np.asarray(m["vout"], float)
    current = np.asarray(m["i_out"], float).T * UA  # rows along Vout for the plot
    figure = new_figure()
    ax = figure.add_subplot()
    mesh = ax.pcolormesh(vin, vout, current, cmap="RdBu_r", norm=CenteredNorm(0), shading="nearest",
                         rasterized=True)
    figure.colorbar(mesh, ax=ax, label="I_out [uA]")
    if current.min() < 0 < current.max():
        ax.contour(vin, vout, current, levels=[0], colors="k", linewidths=0.6)
    if "hyst" in summary:
        h = summary["hyst"]
        ax.plot(*h["gamma_low"], color="tab:green", lw=2, label="gamma_low")
        ax.plot(*h["gamma_high"], color="tab:orange", lw=2, label="gamma_high")
        for name, v in (("V_L", h["v_l"]), ("V_H", h["v_h"])):
            ax.axvline(v, color="0.3", ls=":", lw=1)
            ax.annotate(name, (v, 1.0), xycoords=("data", "axes fraction"), xytext=(0, 2),
                        textcoords="offset points", ha="center", va="bottom", fontsize=8)
    if summary.get("vm_map"):
        ax.plot(*zip(*good(summary["vm_map"], "vm")), "o", ms=3, mfc="k", mec="w", mew=0.5, ls="none",
                label="V_M^map")
    pad = 0.03 * (vout[-1] - vout[0])  # the stable branches lie on the rails: keep them off the frame
    ax.set_ylim(vout[0] - pad, vout[-1] + pad)
    ax.set(xlabel="Vin [V]", ylabel="Vout [V]")
    ax.set_title(title(summary, "I_out, zero contour"), fontsize=9, pad=14)  # room for V_L, V_H above the frame
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=7, loc="center left")
    save(figure, path)


def draw_tau(summary, path):
    """tau(Vin) in ps, log scale: expAC up and down, expDC, direct at the unseen Vin; one panel per load."""
    names = loads({name for method in STEP3 if method in summary for name in summary[method]})
    figure = new_figure()
    axes = figure.subplots(len(names), 1, sharex=True, squeeze=False)[:, 0]
    marks = [("expac", "tau_up", dict(marker="^", ls="none", ms=4, color="tab:blue", label="expAC up")),
             ("expac", "tau_down", dict(marker="v", ls="none", ms=4, color="tab:orange", label="expAC down")),
             ("expdc", "tau", dict(marker=".", ls="-", lw=0.8, ms=3, color="tab:green", label="expDC")),
             ("direct", "tau", dict(marker="o", ls="none", ms=4, mfc="none", color="k", label="direct (unseen Vin)"))]
    for ax, name in zip(axes, names):
        for method, key, style in marks:
            points = good(summary.get(method, {}).get(name, {}), key)
            if points:
                vin, tau = np.array(points).T
                ax.plot(vin, tau * PS, **style)
        plain_log(ax)
        ax.set_ylabel("tau [ps]")
        ax.set_title(f"C_L = {name}F", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].legend(fontsize=6, ncols=2)
    axes[-1].set_xlabel("Vin [V]")
    figure.suptitle(title(summary, "tau(Vin)"), fontsize=9)
    save(figure, path)


def plain_log(ax):
    """A log y axis labelled with plain numbers at 1, 2, 5 per decade (the default labels minor ticks as a x 10^n)."""
    ax.set_yscale("log")
    ax.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    ax.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.yaxis.set_minor_formatter(NullFormatter())


def gate_values(gate):
    """The errors (%) a histogram draws, and the count of points that failed (None: no value to draw)."""
    values = [error for error in gate["errors"].values() if error is not None]
    return values, len(gate["errors"]) - len(values)


def draw_tauerr(summary, gates, path):
    """Histograms of each tau gate's errors at the unseen Vin: a row per method, a column per load."""
    methods = [m for m in compare.METHODS if any(name.startswith(f"tau_{m}_") for name in gates)]
    names = loads({name.split("_")[2] for name in gates})
    drawable = [v for gate in gates.values() for v in gate_values(gate)[0]]
    edges = np.histogram_bin_edges(drawable, bins=12) if np.ptp(drawable or [0]) > 0 else 12
    figure = new_figure()
    axes = figure.subplots(len(methods), len(names), sharex=True, sharey=True, squeeze=False)
    for row, method in enumerate(methods):
        for column, name in enumerate(names):
            ax, gate = axes[row, column], gates.get(f"tau_{method}_{name}")
            if gate is None:
                ax.set_axis_off()
                continue
            values, fails = gate_values(gate)
            ax.hist(values, bins=edges, color="tab:blue" if method == "expac" else "tab:green")
            ax.axvline(0, color="0.4", lw=0.6)
            ax.set_title(f"{STYLE[method]} {name}F: {len(values)} drawn, {fails} failed", fontsize=7)
            ax.tick_params(labelsize=7)
    for ax in axes[-1]:
        ax.set_xlabel("tau error [%]", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel("unseen Vin", fontsize=8)
    figure.suptitle(title(summary, "tau against direct at the unseen Vin"), fontsize=9)
    save(figure, path)


def draw_vm(summary, path):
    """V_M^expAC - V_M^map and V_M^expDC - V_M^map against Vin in mV, one line per method and load."""
    figure = new_figure()
    ax = figure.add_subplot()
    vm_map = dict(good(summary["vm_map"], "vm"))
    colors = {}
    for method, style in (("expac", dict(ls="-", marker="o")), ("expdc", dict(ls="--", marker="x"))):
        for name in loads(summary.get(method, {})):
            points = [(vin, (vm - vm_map[vin]) * MV) for vin, vm in good(summary[method][name], "vm") if vin in vm_map]
            if points:
                color = colors.setdefault(name, f"C{len(colors)}")
                ax.plot(*zip(*points), ms=3, lw=0.8, color=color, label=f"{STYLE[method]} {name}F", **style)
    ax.axhline(0, color="0.4", lw=0.6)
    ax.set(xlabel="Vin [V]", ylabel="V_M - V_M^map [mV]")
    ax.set_title(title(summary, "V_M of expAC and expDC against the map"), fontsize=9)
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=7)
    save(figure, path)


def draw_loopgain(summary, path):
    """A^2 against Vin along the line (log), the slope product where the cell has a loop node, the highest A^2."""
    gains = summary["loopgain"]
    order = vins(gains)
    vin = [float(v) for v in order]
    figure = new_figure()
    ax = figure.add_subplot()
    ax.plot(vin, [gains[v]["a2"] for v in order], "o-", ms=3, lw=0.8, label="A^2, loop broken at the feedback net")
    if all("product" in gains[v] for v in order):
        ax.plot(vin, [gains[v]["product"] for v in order], "x", ms=5, color="tab:red", label="product of the inverters' slopes")
    top_vin, top = highest_a2(gains)
    ax.plot(float(top_vin), top, "*", ms=12, mfc="none", mec="k", ls="none", label=f"highest A^2 = {top:.3g}")
    plain_log(ax)
    ax.set(xlabel="Vin [V]", ylabel="A^2")
    ax.set_title(title(summary, "loop gain along the line"), fontsize=9)
    ax.legend(fontsize=7)
    save(figure, path)


def draw_inversion(summary, path):
    """V_M^inv - V_M^map against Vin and its histogram; unsettled runs drawn apart from settled ones."""
    vin, offset, settled = (np.array(column) for column in zip(*inversion_offsets(summary)))
    kinds = ((settled, dict(marker="o", color="tab:blue"), "settled"),
             (~settled, dict(marker="x", color="tab:red"), "unsettled (a miss)"))
    figure = new_figure()
    line, histogram = figure.subplots(2, 1)
    line.plot(vin, offset, color="0.6", lw=0.8)
    for chosen, style, name in kinds:
        line.plot(vin[chosen], offset[chosen], ls="none", ms=4, label=f"{name}: {chosen.sum()}", **style)
    line.axhline(0, color="0.4", lw=0.6)
    line.set(xlabel="Vin [V]", ylabel="V_M^inv - V_M^map [mV]")
    line.legend(fontsize=7)
    edges = np.histogram_bin_edges(offset, bins=12)
    histogram.hist([offset[chosen] for chosen, _, _ in kinds], bins=edges, stacked=True,
                   color=[style["color"] for _, style, _ in kinds], label=[name for _, _, name in kinds])
    histogram.set(xlabel="V_M^inv - V_M^map [mV]", ylabel="tested Vin")
    for ax in (line, histogram):
        ax.tick_params(labelsize=7)
        ax.xaxis.label.set_size(8)
        ax.yaxis.label.set_size(8)
    figure.suptitle(title(summary, "V_M of the inversion against the map"), fontsize=9)
    save(figure, path)


def draw_model(summary, path):
    """The model's tau against Vin at each of its loads, with expAC at the tested and direct at the unseen Vin."""
    by_vin = summary["model"]["by_vin"]
    names = loads({name for entry in by_vin.values() for name in entry.get("loads", {})})
    figure = new_figure()
    ax = figure.add_subplot()
    for k, name in enumerate(names):
        color = f"C{k}"
        line = [(float(vin), by_vin[vin]["loads"][name]["tau"] * PS) for vin in vins(by_vin)
                if name in by_vin[vin].get("loads", {})]
        ax.plot(*zip(*line), lw=0.8, color=color, label=f"model {name}F")
        for method, style in (("expac", dict(marker="^", mfc="none")), ("direct", dict(marker="o", mfc="none"))):
            points = good(summary.get(method, {}).get(name, {}), "tau")
            if points:
                vin, tau = np.array(points).T
                ax.plot(vin, tau * PS, ls="none", ms=4, color=color, label=f"{STYLE[method]} {name}F", **style)
    plain_log(ax)
    ax.set(xlabel="Vin [V]", ylabel="tau [ps]")
    ax.set_title(title(summary, "tau of the small-signal model"), fontsize=9)
    ax.legend(fontsize=6, ncols=2)
    save(figure, path)


def draw_proof(summary, path):
    """A grid of histograms of the V_M differences in mV: the map, inversion and Newton pairwise, then expAC
    and expDC against Newton per load; a panel without values names why instead."""
    panels = proof_panels(summary)
    columns = max(len(row) for row in panels)
    figure = Figure(figsize=(2.6 * columns, 2.1 * len(panels)), dpi=80)
    axes = figure.subplots(len(panels), columns, squeeze=False)
    for row, items in enumerate(panels):
        for column, ax in enumerate(axes[row]):
            if column < len(items):
                draw_panel(ax, items[column])
            else:
                ax.set_axis_off()
    figure.suptitle(title(summary, "V_M differences between the methods at the tested Vin"), fontsize=9)
    save(figure, path)


def draw_panel(ax, item):
    ax.set_title(item["label"], fontsize=7)
    if item["why"] or not item["values"]:
        ax.set_axis_off()
        ax.text(0.5, 0.5, textwrap.fill(item["why"] or "no Vin where both have a V_M", 34), fontsize=6.5,
                ha="center", va="center", transform=ax.transAxes, color="0.3")
        return
    ax.hist(item["values"], bins=10, color="tab:blue")
    ax.axvline(0, color="0.4", lw=0.6)
    ax.set_xlabel(f"mV ({len(item['values'])} Vin, {item['missing']} without a value)", fontsize=6.5)
    ax.tick_params(labelsize=6)
    ax.xaxis.get_offset_text().set_fontsize(6)
