"""Hold loop and local slopes"""

import json
import math
import os
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from foldscan.latch import fits, window
from foldscan.report.common import NS, PS
from foldscan.report.latch_plots import SIDE_COLOR, save, title
from foldscan.report.reading import load_label


def metastable(sweep, side):
    """(Delta T, tr) of a side's metastable sweep runs."""
    return [(run["delta"], run["tr"]) for run in sweep["runs"]
            if run["side"] == side and run["kind"] == "sweep" and run["region"] == "metastable"]


def read_restarts(build, corner, cell):
    """{(load, direction, side): (path, restart.json)} of the window_deep runs of a cell, its own
    (python -m foldscan.latch.deep) and signoff's, the newest file of each side; a file that can't
    be read stands as its error."""
    build = Path(build)
    paths = [*build.glob(f"runs/{corner}/{cell}/**/deep/*/restart.json"),
             *build.glob(f"signoff/*/spec/*/{corner}/runs/{corner}/{cell}/**/deep/*/restart.json")]
    found = {}
    for path in sorted(paths, key=lambda path: path.stat().st_mtime):
        key = tuple(path.parent.name.rsplit("_", 2))
        try:
            found[key] = (path, json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            found[key] = (path, {"error": f"{path.name} can't be read: {error}"})
    return found


def restarted_points(found):
    """{stage: [(Delta T_equiv, tr_total)]} of a side's restarted runs on its own level, from
    floor_margin times the stage's floor up, one run a Delta T_equiv."""
    floors, margin = found.get("restart_floor", {}), found.get("floor_margin", 1.0)
    points = {}
    for row in found.get("runs", []):
        stage = row.get("stage", 0)
        floor = floors.get(stage, floors.get(str(stage)))
        if (row["region"] == found.get("own") and math.isfinite(row["tr_total"])
                and (floor is None or row["r"] >= margin * floor * (1 - 1e-9))):
            points.setdefault(stage, {}).setdefault(row["delta_equiv"], row["tr_total"])
    return {stage: sorted(kept.items()) for stage, kept in points.items()}


def restarted_cells(restarts, name, direction, side, entry):
    """The restarted runs' slope over all stages, and the anchored window at 2.5 ns over theirs."""
    path, found = restarts.get((name, direction, side), (None, None))
    if found is None:
        return "- | -"
    if "error" in found:
        return f"failed: {found['error']} | -"
    slope = found.get("slope")
    slope = f"{slope * PS:.4g}" if isinstance(slope, (int, float)) else f"none: {slope}"
    width = found.get("W", {}).get(repr(2.5e-9))
    if not isinstance(width, (int, float)) or "t_d" not in entry:
        return f"{slope} | -"
    anchored = math.exp(window.Anchor.from_dict(entry).ln_width(2.5e-9))
    return f"{slope} | {100 * (anchored / width - 1):+.2f}"


def loop_lines(summary, directions, restarts=None):
    """The hold loop model against .pz, and each side's fitted tau and deepest slope against the
    model's tau, per load; restarts: read_restarts of the cell."""
    restarts = restarts or {}
    found = summary.get("figures", {})
    loops, anchors = found.get("loop", {}), found.get("windows", {})
    if not loops:
        return ["No hold loop model is in this study file, so the window past the deepest run is not carried "
                "toward a model's tau here.", ""]
    lines = ["The hold loop's small-signal model at each load gives tau and tau_s (its slowest stable root), "
             "and ngspice's `.pz` of the loaded cell gives tau again. Two transients of the whole cell started "
             "at V_M +- 0.1 uV part at the saddle tau, and each run fitted on its own gives the growth with "
             "the forced node rising and falling; where those two differ, the loop's growth depends on its "
             "direction and no single tau describes both sides. Past the deepest metastable run above the fit limit, a "
             "side's window is carried from its last local slope s_d toward the model's tau at the rate of "
             "tau_s; W is that window at the settling time named.", "",
             "| load (fF) | model tau (ps) | .pz tau (ps) | model - .pz (%) | saddle tau (ps) | saddle - model (%) "
             "| node rising, falling (ps) | tau_s (ns) |", "|---" * 8 + "|"]
    for name in sorted(loops, key=lambda name: float(name.rstrip("f"))):
        loop = loops[name]
        pz = (f"{loop['tau_pz'] * PS:.4g} | {100 * (loop['tau'] / loop['tau_pz'] - 1):+.3f}" if "tau_pz" in loop
              else f"failed: {loop.get('pz_error', 'not run')} | -")
        tran = (f"{loop['tau_tran'] * PS:.5g} | {100 * (loop['tau_tran'] / loop['tau'] - 1):+.3f}" if "tau_tran" in loop
                else f"failed: {summary.get('saddle', {}).get(name, {}).get('error', 'not run')} | -")
        each = (f"{loop['tau_rising'] * PS:.5g}, {loop['tau_falling'] * PS:.5g}" if "tau_rising" in loop else "-")
        lines.append(f"| {load_label(summary, name)} | {loop['tau'] * PS:.5g} | {pz} | {tran} | {each} | "
                     f"{loop['tau_s'] * NS:.4g} |")
    lines += ["", "| load (fF) | D | side | fitted tau (ps) | s_d (ps) | model tau (ps) | fit - model (%) | "
              "s_d - model (%) | t_d (ns) | W at 2.5 ns (s) | W at 5 ns (s) | restarted slope (ps) | "
              "W at 2.5 ns, anchored over restarted (%) |", "|---" * 13 + "|"]
    for name in sorted(anchors, key=lambda name: float(name.rstrip("f"))):
        for direction in directions:
            sweep = summary["sweeps"].get(name, {}).get(direction)
            for side in fits.SIDES:
                entry = anchors[name].get(direction, {}).get(side)
                if sweep is None or entry is None:
                    continue
                lines.append(f"| {load_label(summary, name)} | {direction} | {side} | "
                             + side_cells(sweep["fits"][side], entry, loops[name]["tau"]) + " | "
                             + restarted_cells(restarts, name, direction, side, entry) + " |")
    lines.append("")
    if restarts:
        shown = sorted({os.path.relpath(path.parent.parent) for path, _ in restarts.values()})
        lines += [f"The restarted runs (row window_deep) are read from {', '.join(shown)}. Their slope is "
                  "-d tr / d ln Delta T over every stage's runs on the side's own level.", ""]
    else:
        lines += ["No restarted runs of this cell were found in the build, so the last two columns are empty. "
                  "`python -m foldscan.latch.deep --cell CELL --study STUDY` writes them, as does row window_deep "
                  "under signoff.", ""]
    return lines


def side_cells(fit, entry, tau):
    if entry.get("window") == "none":
        return f"no window | - | {tau * PS:.5g} | - | - | - | - | -"
    if "error" in entry:
        return f"{fit['tau'] * PS:.4g} | no anchor: {entry['error']} | {tau * PS:.5g} | - | - | - | - | -"
    anchor = window.Anchor.from_dict(entry)
    widths = [math.exp(anchor.ln_width(max(t, anchor.t_d))) for t in (2.5e-9, 5e-9)]
    return (f"{fit['tau'] * PS:.4g} | {anchor.s_d * PS:.4g} | {anchor.tau * PS:.5g} | "
            f"{100 * (fit['tau'] / anchor.tau - 1):+.2f} | {100 * (anchor.s_d / anchor.tau - 1):+.2f} | "
            f"{anchor.t_d * NS:.3f} | {widths[0]:.3g} | {widths[1]:.3g}")


def draw_slopes(summary, directions, path, restarts=None):
    """Each side's local slope -d tr / d ln Delta T against Delta T, with the model's and the saddle's
    tau and the restarted runs' slopes: a row per load with a model, a column per D direction. False
    where there is nothing to draw."""
    restarts = restarts or {}
    loops = summary.get("figures", {}).get("loop", {})
    names = [name for name in sorted(loops, key=lambda name: float(name.rstrip("f"))) if name in summary["sweeps"]]
    if not names:
        return False
    figure = Figure(figsize=(3.6 * len(directions), 2.1 * len(names) + 0.6), dpi=80)
    axes = figure.subplots(len(names), len(directions), sharex=True, squeeze=False)
    for row, name in enumerate(names):
        for column, direction in enumerate(directions):
            ax = axes[row, column]
            ax.set_title(f"C_L = {load_label(summary, name)} fF, D {direction}", fontsize=7)
            ax.tick_params(labelsize=6)
            ax.set_xscale("log")
            sweep = summary["sweeps"][name].get(direction)
            if sweep is None:
                ax.text(0.5, 0.5, "sweep failed", ha="center", va="center", transform=ax.transAxes, fontsize=7)
                continue
            for side in fits.SIDES:
                slopes = window.local_slopes(metastable(sweep, side))
                if slopes:
                    fill = SIDE_COLOR[side] if side == "right" else "none"
                    ax.plot([deep for deep, _, _ in slopes], [slope * PS for _, _, slope in slopes], marker="o",
                            ms=3, lw=0.6, color=SIDE_COLOR[side], mfc=fill)
                _, found = restarts.get((name, direction, side), (None, {}))
                for stage in restarted_points(found).values():
                    marks = window.local_slopes(stage)
                    ax.plot([deep for deep, _, _ in marks], [slope * PS for _, _, slope in marks], "x", ms=3,
                            color=SIDE_COLOR[side])
            ax.axhline(loops[name]["tau"] * PS, color="k", lw=0.8)
            if "tau_tran" in loops[name]:
                ax.axhline(loops[name]["tau_tran"] * PS, color="k", ls="--", lw=0.8)
            ax.axvline(sweep["fit_limit"], color="0.5", ls=":", lw=0.8)
    for ax in axes[-1]:
        ax.set_xlabel("Delta T [s]", fontsize=7)
    for ax in axes[:, 0]:
        ax.set_ylabel("local slope [ps]", fontsize=7)
    legend = [Line2D([], [], marker="o", ms=4, lw=0.6, color=SIDE_COLOR["right"], label="right side"),
              Line2D([], [], marker="o", ms=4, lw=0.6, mfc="none", color=SIDE_COLOR["left"], label="left side"),
              Line2D([], [], color="k", lw=0.8, label="model tau"),
              Line2D([], [], color="k", ls="--", lw=0.8, label="saddle tau"),
              Line2D([], [], color="0.5", ls=":", lw=0.8, label="fit_limit"),
              Line2D([], [], marker="x", ms=4, lw=0, color="k", label="restarted runs")]
    height = figure.get_figheight()
    figure.legend(handles=legend, loc="upper center", ncols=6, fontsize=6, frameon=False,
                  bbox_to_anchor=(0.5, 1 - 0.22 / height))
    figure.suptitle(title(summary, "local slope of tr against ln Delta T"), fontsize=9, y=1 - 0.04 / height)
    save(figure, path, top=1 - 0.55 / height)
    return True


def loop_section(cell, summary, directions, out, what="", restarts=None):
    """The hold loop subsection of a latch or a flop's master; restarts: read_restarts of the cell."""
    png = out / f"slopes_{cell}.png"
    png.unlink(missing_ok=True)  # a plot left from an earlier run must not stand for this one
    lines = [f"### {cell}: hold loop{what}", ""] + loop_lines(summary, directions, restarts)
    if draw_slopes(summary, directions, png, restarts):
        lines += [f"![local slopes, {cell}]({png.name})", "",
                  "Each point is the slope between a metastable run and the next one above it, placed at the "
                  "deeper run. Where a side's points still climb or fall at the fit limit, its fit is not the "
                  "loop's tau, and the window past the deepest run bends toward the model's line. A cross is "
                  "the slope between two neighbouring restarted runs of one stage, at Delta T_equiv.", ""]
    return lines
