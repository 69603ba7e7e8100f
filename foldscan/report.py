"""The markdown report and one I_out map per cell, from the study's CELL.json files.

A section a step did not produce must come with that step's error; a section that is
missing without one, or a cell file that is missing, is an error, never a blank.
"""

import datetime
import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
from matplotlib.colors import CenteredNorm
from matplotlib.figure import Figure

from foldscan import ROOT

# Each summary section and the study step that writes it (study.CellStudy.summary).
SECTIONS = {"hyst": "hyst", "map": "map", "vm_map": "refine", "cint": "cint", "map_repel": "repel"}
UA, FF = 1e6, 1e15


def write(study_folder: Path, out: Path, cells: list[str], run: str | None = None) -> Path:
    """Write out/report.md and out/map_CELL.png for each cell; return the markdown's path."""
    study_folder, out = Path(study_folder), Path(out)
    summaries = [load(study_folder / f"{cell}.json", cell) for cell in cells]
    out.mkdir(parents=True, exist_ok=True)
    source = study_folder.as_posix() if not study_folder.is_absolute() else os.path.relpath(study_folder)
    lines = ["# foldscan study report", "", f"Run: {run or this_run()}.", "",
             f"From {source}/CELL.json, cells: {', '.join(cells)}.", ""]
    lines += timing_table(summaries)
    for summary in summaries:
        png = out / f"map_{summary['cell']}.png"
        png.unlink(missing_ok=True)  # a map left from an earlier run must not stand for this one
        if "map" in summary:
            draw_map(summary, png)
        lines += cell_section(summary, png.name)
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def load(path, cell):
    """One cell's summary; every section it lacks must be explained by its step's error."""
    if not path.is_file():
        raise FileNotFoundError(f"no study output for {cell}: {path} is missing (run python -m foldscan study)")
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise ValueError(f"{path} holds cell {summary.get('cell')!r}, not {cell}")
    for key in ("corner", "errors", "seconds", "ngspice_runs"):
        if key not in summary:
            raise ValueError(f"{path} has no {key!r}")
    for section, step in SECTIONS.items():
        if section not in summary and step not in summary["errors"]:
            raise ValueError(f"{path} has no {section!r} and no error for step {step!r}")
    if "map" in summary:
        m = summary["map"]
        shape = np.shape(m["i_out"])
        if shape != (len(m["vin"]), len(m["vout"])):
            raise ValueError(f"{path}: an I_out map of {shape} on a {len(m['vin'])} x {len(m['vout'])} grid")
    return summary


def this_run():
    """The command, the commit of the repository (or why there is none) and the date."""
    return f"`{command()}`, {commit()}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"


def command():
    program = Path(sys.argv[0])
    args = " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    if program.name == "__main__.py" and program.parent.name == "foldscan":
        return f"python -m foldscan {args}"
    if program.name == "foldscan":
        return f"foldscan {args}"
    return f"foldscan.report.write from {program.name}"


def commit():
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        return f"git commit unknown (git unavailable: {error})"
    return f"git commit {head}" + (" with uncommitted changes" if dirty else "")


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def timing_table(summaries):
    """Wall time of each step and the ngspice runs, one row per cell."""
    steps = list(dict.fromkeys(step for s in summaries for step in (*s["seconds"], *s["errors"])))
    lines = ["## Run time", "", "Wall time of each step in seconds; a step that was not run shows its error below.",
             "", "| cell | " + " | ".join(steps) + " | total | ngspice runs |",
             "|---" * (len(steps) + 3) + "|"]
    for s in summaries:
        times = [f"{s['seconds'][step]:.2f}" if step in s["seconds"] else "not run" for step in steps]
        lines.append(f"| {s['cell']} | " + " | ".join(times) +
                     f" | {sum(s['seconds'].values()):.2f} | {s['ngspice_runs']} |")
    return lines + [""]


def cell_section(summary, png_name):
    errors = summary["errors"]
    lines = [f"## {summary['cell']} ({summary['corner']})", ""]
    if "map" in summary:
        lines += [f"![I_out map of {summary['cell']}]({png_name})", ""]
    else:
        lines += [f"No heat map: {missing('map', errors)}", ""]
    lines += figures_table(summary) + [""] + vm_table(summary) + [""]
    lines += ["Errors:" if errors else "Errors: none.", ""]
    lines += [f"- {step}: {plain(reason)}" for step, reason in errors.items()]
    return lines + ([""] if errors else [])


def figures_table(summary):
    errors = summary["errors"]
    rows = []
    if "hyst" in summary:
        rows += [("V_L", f"{summary['hyst']['v_l']:.4f} V"), ("V_H", f"{summary['hyst']['v_h']:.4f} V")]
    else:
        rows += [("V_L, V_H", missing("hyst", errors))]
    if "cint" in summary:
        c = summary["cint"]
        rows.append(("C_int", f"{c['cint'] * FF:.4g} fF"))
        rows += [(f"C_int at load {float(load) * FF:g} fF", f"{value * FF:.4g} fF") for load, value in c["by_load"].items()]
        rows += [("cint_loads (spread between loads)", f"{c['loads_pct']:.3g} %"),
                 ("known capacitor recovered", f"{c['known_recovered'] * FF:.4g} fF"),
                 ("cint_known (error of the recovered capacitor)", f"{c['known_pct']:.3g} %")]
    else:
        rows.append(("C_int", missing("cint", errors)))
    if "map_repel" in summary:
        r = summary["map_repel"]
        failing = ", ".join(f"{vin:g}" for vin in r["failing_vin"]) or "none"
        rows.append(("map_repel", f"{r['count']} failing (Vin: {failing})"))
    else:
        rows.append(("map_repel", missing("map_repel", errors)))
    return ["| figure | value |", "|---|---|"] + [f"| {name} | {cell} |" for name, cell in rows]


def vm_table(summary):
    if "vm_map" not in summary:
        return [f"No V_M^map: {missing('vm_map', summary['errors'])}"]
    lines = ["V_M^map at each tested Vin, the refined bracket and the slope there:", "",
             "| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |", "|---|---|---|---|---|"]
    for vin, p in sorted(summary["vm_map"].items(), key=lambda item: float(item[0])):
        lines.append(f"| {float(vin):g} | {p['vm']:.4f} | {p['lo']:.4f} | {p['hi']:.4f} | {p['slope'] * UA:.2f} |")
    return lines


def missing(section, errors):
    step = SECTIONS[section]
    return f"step {step} gave no result ({plain(errors[step])})."


def plain(text):
    """An error message on one markdown line: table pipes and line breaks would break the layout."""
    return " ".join(str(text).split()).replace("|", "/")


def draw_map(summary, path):
    """I_out over Vin x Vout with its zero contour, the stable branches, V_L, V_H and V_M^map."""
    m = summary["map"]
    vin, vout = np.asarray(m["vin"], float), np.asarray(m["vout"], float)
    current = np.asarray(m["i_out"], float).T * UA  # rows along Vout for the plot
    figure = Figure(figsize=(5, 4), dpi=80)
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
    if "vm_map" in summary:
        points = summary["vm_map"]
        ax.plot([float(v) for v in points], [p["vm"] for p in points.values()], "o", ms=3, mfc="k", mec="w",
                mew=0.5, ls="none", label="V_M^map")
    pad = 0.03 * (vout[-1] - vout[0])  # the stable branches lie on the rails: keep them off the frame
    ax.set_ylim(vout[0] - pad, vout[-1] + pad)
    ax.set(xlabel="Vin [V]", ylabel="Vout [V]", title=f"{summary['cell']} ({summary['corner']}): I_out, zero contour")
    ax.set_title(ax.get_title(), fontsize=9, pad=14)  # room for the V_L, V_H labels above the frame
    if ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(path)
