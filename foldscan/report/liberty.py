"""Liberty report"""

import hashlib
import math
import os
import re
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from foldscan import cells
from foldscan.liberty.attributes import kind_of
from foldscan.liberty.nldm import TABLES
from foldscan.measure import MeasureError
from foldscan.report.common import FF, PS, number, plain
from foldscan.report.figures import save as save_figure
from foldscan.report.latch import model_seconds, sweep_times
from foldscan.report.reading import load, load_skew, read_json

# Signoff configurations that re-simulate the libraries
SIGNOFFS = ("foldscan", "kitcells")

# Kinds of signoff's arcs items, in table order
KINDS = ("delay", "slew", "capacitance", "leakage", "energy", "setup", "hold", "pulse")

# Table of a re-simulated delay or slew, by kind and output direction
SIGNOFF_TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                  ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}

# Units in signoff's text
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}
CAPACITANCE_UNITS = {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12}
SLEW_LOAD = re.compile(r"\bslew (\S+) (fs|ps|ns)\b.*?\bload (\S+) (aF|fF|pF)\b")

# Report units of the attributes, by their kind
PW = 1e12
UNITS = {"time": (PS, "ps"), "capacitance": (FF, "fF"), "voltage": (1.0, "V")}

# Job kinds in time table order
JOB_ORDER = ("nldm", "power", "constraint")

# Plots of the section
PLOTS = ("liberty", "kit")


def liberty_section(lib_folder, signoff_folder, study_folder, config, out):
    """The Liberty of lib_folder/liberty.json with signoff's re-simulated points; [] where the file is missing."""
    lib_folder, signoff_folder = Path(lib_folder), Path(signoff_folder)
    for plot in PLOTS:
        for old in Path(out).glob(f"{plot}_*.png"):
            old.unlink()  # a plot left from an earlier run must not stand for this one
    path = lib_folder / "liberty.json"
    if not path.is_file():
        return []
    summary = read_liberty(path, lib_folder.name)
    signoffs = {name: read_signoff(signoff_folder / name / "report.json") for name in SIGNOFFS}
    marks = signoff_marks(signoffs, summary, config)
    built = {name: entry for name, entry in summary["cells"].items() if not entry["errors"]}
    lines = [f"## Liberty ({summary['corner']})", "",
             f"From {shown(path)}, written at git commit {summary['commit']}, and signoff's "
             f"{shown(signoff_folder)}/NAME/report.json for NAME in {', '.join(SIGNOFFS)}.", "",
             "| library | cells |", "|---|---|"]
    lines += [f"| {name} | {', '.join(entry['cells'])} |" for name, entry in summary["libraries"].items()]
    lines += [""] + left_out_lines(summary)
    lines += time_section(summary, study_folder, config)
    lines += table_section(summary, built, signoffs, marks, signoff_folder, lib_folder, config, out)
    lines += kit_section(summary, built, signoffs, out)
    lines += figure_section(built)
    lines += verdict_section(signoffs, summary["corner"], signoff_folder)
    return lines


def shown(path):
    return path.as_posix() if not path.is_absolute() else os.path.relpath(path)


# Reading liberty.json

def need(mapping, key, path, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ValueError(f"{path}: {where} has no {key!r}")
    return mapping[key]


def real(value, path, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {where} is {value!r}, not a number")
    return float(value)


def matrix(value, shape, path, where):
    """A table of numbers of the given shape (None: any two-axis shape)."""
    try:
        found = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {where} is no table of numbers") from error
    if found.ndim != 2 or (shape is not None and found.shape != shape) or not np.all(np.isfinite(found)):
        raise ValueError(f"{path}: {where} is not a finite {shape or 'two-axis'} table")
    return found


def read_liberty(path, corner):
    """liberty.json, each key the section reads checked; a cell that failed keeps its errors only."""
    summary = read_json(path)
    for key in ("corner", "commit", "cells", "libraries", "seconds"):
        need(summary, key, path, "the file")
    if summary["corner"] != corner:
        raise ValueError(f"{path} holds corner {summary['corner']!r}, not {corner}")
    real(summary["seconds"], path, "seconds")
    for name, entry in summary["libraries"].items():
        need(entry, "cells", path, f"library {name}")
    known = cells.load()
    for name, entry in summary["cells"].items():
        if name not in known:
            raise ValueError(f"{path}: cells holds {name!r}, which cells/cells.toml does not list")
        errors = need(entry, "errors", path, name)
        if "inputs" not in errors:
            for key, value in need(entry, "seconds", path, name).items():
                real(value, path, f"{name} seconds {key}")
        if not errors:
            check_cell(path, name, entry)
    return summary


def check_cell(path, name, entry):
    figures = need(entry, "figures", path, name)
    for key in ("arcs", "capacitance", "leakage"):
        need(figures, key, path, f"{name} figures")
    for related, arc in figures["arcs"].items():
        where = f"{name} arc {related}"
        slews = [real(x, path, f"{where} slews") for x in need(arc, "slews", path, where)]
        loads = [real(x, path, f"{where} loads") for x in need(arc, "loads", path, where)]
        between = need(arc, "between", path, where)
        for table in TABLES:
            matrix(need(between, table, path, f"{where} between"), (len(slews) - 1, len(loads) - 1), path,
                   f"{where} between {table}")
    for pin, values in figures["capacitance"].items():
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            real(need(values, key, path, f"{name} capacitance {pin}"), path, f"{name} {pin} {key}")
    for state in figures["leakage"]:
        if not (isinstance(state, list) and len(state) == 2):
            raise ValueError(f"{path}: {name} leakage holds {state!r}, not a state and its power")
        real(state[1], path, f"{name} leakage {state[0]}")
    for table, errors in figures.get("against_kit", {}).items():
        where = f"{name} against_kit {table}"
        for key in ("median_pct", "worst_pct"):
            real(need(errors, key, path, where), path, f"{where} {key}")
        matrix(need(errors, "errors_pct", path, where), None, path, f"{where} errors_pct")
    for key, value in need(entry, "attributes", path, name).items():
        real(value, path, f"{name} attribute {key}")
        try:
            kind_of(key)
        except MeasureError as error:
            raise ValueError(f"{path}: {name} attribute {key}: {error}") from error


def left_out_lines(summary):
    lines = []
    for name, entry in summary["cells"].items():
        lines += [f"- {name} is left out of the library: {key} failed ({plain(reason)})"
                  for key, reason in entry["errors"].items()]
    return lines + ([""] if lines else [])


# Reading signoff's reports

def read_signoff(path):
    """signoff's report.json, or None where it is missing; each arcs item needs its name, status and text."""
    if not path.is_file():
        return None
    report = read_json(path)
    checks = need(report, "checks", path, "the file")
    arcs = checks.get("arcs")
    if arcs is not None:
        need(arcs, "status", path, "checks arcs")
        for k, item in enumerate(need(arcs, "items", path, "checks arcs")):
            for key in ("name", "status", "text"):
                need(item, key, path, f"checks arcs item {k}")
    return {"path": path, "report": report}


def arc_items(signoff, corner):
    """signoff's arcs items at the corner, each with its kind; [] where the check was not run."""
    if signoff is None or "arcs" not in signoff["report"]["checks"]:
        return []
    found = []
    for item in signoff["report"]["checks"]["arcs"]["items"]:
        parts = item["name"].split("/")
        if len(parts) < 3:
            raise ValueError(f"{signoff['path']}: arcs item {item['name']!r} names no cell, corner and kind")
        if parts[1] == corner:
            found.append((parts[2], item))
    return found


def slew_and_load(text, where):
    """(slew in s, load in F) of a signoff item's text."""
    found = SLEW_LOAD.search(text)
    if found is None:
        raise ValueError(f"{where}: no slew and load in {text!r}")
    try:
        return float(found[1]) * TIME_UNITS[found[2]], float(found[3]) * CAPACITANCE_UNITS[found[4]]
    except ValueError as error:
        raise ValueError(f"{where}: no slew and load in {text!r}") from error


def furthest(table_ps, ngspice_ps):
    """The crossing further from the table's value, of signoff's first and last."""
    return max(ngspice_ps, key=lambda value: abs(value - table_ps))


def point_error(table_ps, ngspice_ps, share, least):
    """The table against ngspice as a share of the allowance, the larger of share of the run and least."""
    run = furthest(table_ps, ngspice_ps)
    return abs(table_ps - run) / max(share * abs(run), least * PS)


def signoff_marks(signoffs, summary, config):
    """{(cell, related pin, table): [(slew, load, error, between)]} of signoff's re-simulated delays and slews."""
    share, least = config["liberty"]["arc_share"], config["liberty"]["arc_least"]
    marks = {}
    for signoff in signoffs.values():
        for kind, item in arc_items(signoff, summary["corner"]):
            if kind not in ("delay", "slew"):
                continue
            where = f"{signoff['path']}: {item['name']}"
            parts = item["name"].split("/")
            if len(parts) not in (5, 6) or parts[4] not in ("rise", "fall") or "-" not in parts[3] or \
                    (len(parts) == 6 and parts[5] != "between"):
                raise ValueError(f"{where} names no arc, direction and place")
            table_ps = real(need(item, "table_ps", signoff["path"], item["name"]), signoff["path"],
                            f"{item['name']} table_ps")
            ngspice_ps = need(item, "ngspice_ps", signoff["path"], item["name"])
            if not (isinstance(ngspice_ps, list) and len(ngspice_ps) == 2):
                raise ValueError(f"{where}: ngspice_ps is {ngspice_ps!r}, not the first and last crossing")
            ngspice_ps = [real(value, signoff["path"], f"{item['name']} ngspice_ps") for value in ngspice_ps]
            slew, load_value = slew_and_load(item["text"], where)
            key = (parts[0], parts[3].split("-")[0], SIGNOFF_TABLES[(kind, parts[4])])
            marks.setdefault(key, []).append((slew, load_value, point_error(table_ps, ngspice_ps, share, least),
                                              len(parts) == 6))
    return marks


def stale_libraries(signoffs, summary, lib_folder):
    """Sentences for each library that a signoff report read in another version than the one here."""
    lines = []
    for name, signoff in signoffs.items():
        if signoff is None:
            continue
        inputs = signoff["report"].get("inputs", {})
        for library in summary["libraries"]:
            here = lib_folder / f"{library}.lib"
            read = [digest for key, digest in inputs.items() if Path(key).name == here.name]
            if read and here.is_file() and hashlib.sha256(here.read_bytes()).hexdigest() not in read:
                lines.append(f"Signoff's {name} report read another {here.name} than {shown(here)} (the SHA-256 "
                             "differs), so its points may not lie on these tables.")
    return lines


# Run time

def time_section(summary, study_folder, config):
    """Each cell's jobs beside the study's time for it."""
    jobs = sorted({column(key) for entry in summary["cells"].values() for key in entry.get("seconds", {})} |
                  {column(key) for entry in summary["cells"].values() for key in entry["errors"]
                   if key not in ("inputs", "assemble")}, key=job_rank)
    lines = ["### Liberty run time", "",
             "Wall time of each characterisation job in seconds, beside the study's time for the same cell: that "
             "of the study file its metastability attributes come from, a Schmitt trigger's steps or a latch's "
             "skew sweeps and hold model summed. The power column sums a cell's capacitance, leakage and "
             "internal power jobs, and a constraint column the jobs of that table at each Q load.", "",
             "| cell | " + " | ".join(jobs) + " | Liberty total | study |", "|---" * (len(jobs) + 3) + "|"]
    liberty_total, study_times = 0.0, []
    for name, entry in summary["cells"].items():
        seconds = entry.get("seconds", {})
        study_time = study_seconds(study_folder, name, config)
        liberty_total += sum(seconds.values())
        if study_time is not None:
            study_times.append(study_time)
        by_column = {}
        for key, value in seconds.items():
            by_column[column(key)] = by_column.get(column(key), 0.0) + value
        failed = {column(key) for key in entry["errors"]}
        row = ["failed" if key in failed else f"{by_column[key]:.1f}" if key in by_column else "-" for key in jobs]
        liberty_time = f"{sum(seconds.values()):.1f}" if seconds else "not run"
        lines.append(f"| {name} | " + " | ".join(row) + f" | {liberty_time} | {number(study_time, '.1f')} |")
    study_total = sum(study_times) if study_times else None
    lines.append("| total | " + " | ".join("" for _ in jobs) +
                 f" | {liberty_total:.1f} | {number(study_total, '.1f')} |")
    lines += ["", f"The jobs run in parallel, so their sum is the work done; the run from the first job's start to "
                  f"the last one's end took {summary['seconds']:.1f} s. A study shown as - has no file in "
                  f"{shown(Path(study_folder))}, and the total leaves it out.", ""]
    return lines


def column(key):
    """The table's column of a job: one for all of a cell's power jobs, and one for a constraint
    table's jobs at every Q load."""
    parts = key.split("/")
    if parts[0] == "power":
        return "power"
    if parts[0] == "constraint" and parts[-1].isdigit():
        return "/".join(parts[:-1])
    return key


def job_rank(key):
    kind = key.split("/")[0]
    return (JOB_ORDER.index(kind) if kind in JOB_ORDER else len(JOB_ORDER), key)


def study_seconds(study_folder, name, config):
    """Wall time of the study file a cell's attributes come from; None where there is none."""
    cell = cells.cell(name)
    if cell.kind == "schmitt":
        path = Path(study_folder) / f"{name}.json"
        return sum(load(path, name)["seconds"].values()) if path.is_file() else None
    path = Path(study_folder) / f"{name}_skew.json"
    if not path.is_file():
        return None
    skew = load_skew(path, name, config["skew"]["directions"])
    return sum(sweep_times(skew)) + (model_seconds(skew) or 0.0)


# Delay and transition tables

def table_section(summary, built, signoffs, marks, signoff_folder, lib_folder, config, out):
    """The midpoint errors of each arc's four tables as heat maps, signoff's points marked on them."""
    between, passes = config["liberty"]["between"], config["liberty"]["passes"]
    share, least = config["liberty"]["arc_share"], config["liberty"]["arc_least"]
    lines = ["### Delay and transition tables", "",
             f"Each map is one table of one arc over its slew and load grid. A grid cell's colour is our own run at "
             f"its midpoint against the table's bilinear interpolation there, as a share of the allowance, the "
             f"larger of {share * 100:g} % of the run and {least * PS:g} ps. These midpoints are the last pass's: "
             f"where a midpoint missed by more than {between:g} of the allowance, the midpoints of its two intervals "
             f"were added to the axes and the grid run again, for at most {passes} passes.", ""]
    missing = [name for name, signoff in signoffs.items() if signoff is None]
    notes = [f"Signoff's points are not shown for {name}: {shown(signoff_folder / name / 'report.json')} is "
             "missing (signoff writes it after this report)." for name in missing]
    notes += stale_libraries(signoffs, summary, lib_folder)
    if len(missing) < len(signoffs):
        notes.append("The marks are signoff's independent re-simulation of the written Liberty at a few points, "
                     "circles at grid points and diamonds between them, each labelled with the table's error "
                     "against signoff's ngspice run as a share of the same allowance; where signoff's first and last "
                     "crossings differ, the one further from the table counts.")
    for note in notes:
        lines += [note, ""]
    lines += ["| cell | arc | slews x loads | worst midpoint | in | midpoints over "
                  f"{between:g} | signoff points | worst signoff point |", "|---|---|---|---|---|---|---|---|"]
    for name, entry in built.items():
        for related, arc in entry["figures"]["arcs"].items():
            table, worst = worst_table(arc["between"])
            over = int(np.sum(np.max([np.asarray(arc["between"][t]) for t in TABLES], axis=0) > between))
            points = [mark for t in TABLES for mark in marks.get((name, related, t), [])]
            worst_mark = max((mark[2] for mark in points), default=None)
            lines.append(f"| {name} | {related} | {len(arc['slews'])} x {len(arc['loads'])} | {worst:.3f} | {table} "
                         f"| {over} | {len(points)} | {number(worst_mark, '.3f')} |")
    lines.append("")
    for name, entry in built.items():
        png = Path(out) / f"liberty_{name}.png"
        draw_tables(name, entry["figures"]["arcs"], marks, png)
        lines += [f"![Midpoint errors of {name}'s tables]({png.name})", ""]
    return lines


def worst_table(between):
    """(table, error) of the greatest midpoint error over the four tables of an arc."""
    table = max(TABLES, key=lambda t: float(np.max(between[t])))
    return table, float(np.max(between[table]))


def draw_tables(name, arcs, marks, path):
    """A row of four heat maps per arc, slew against load, signoff's points marked and labelled."""
    high = max(1.0, *(float(np.max(arc["between"][t])) for arc in arcs.values() for t in TABLES))
    figure = Figure(figsize=(10, 2.3 * len(arcs) + 0.6), dpi=80, layout="constrained")
    axes = figure.subplots(len(arcs), len(TABLES), squeeze=False)
    for row, (related, arc) in zip(axes, arcs.items()):
        slews, loads = np.asarray(arc["slews"]) * PS, np.asarray(arc["loads"]) * FF
        for ax, table in zip(row, TABLES):
            mesh = ax.pcolormesh(loads, slews, np.asarray(arc["between"][table]), cmap="viridis", vmin=0, vmax=high,
                                 shading="flat", rasterized=True)
            for slew, load_value, error, between in marks.get((name, related, table), []):
                ax.plot(load_value * FF, slew * PS, "D" if between else "o", ms=4, mfc="w", mec="k", mew=0.6,
                        clip_on=False)
                ax.annotate(f"{error:.2f}", (load_value * FF, slew * PS), xytext=(4, 3), textcoords="offset points",
                            fontsize=6, bbox={"boxstyle": "square,pad=0.1", "fc": "w", "ec": "none", "alpha": 0.8})
            ax.set_title(f"{related}: {table}", fontsize=8)
            for axis in (ax.xaxis, ax.yaxis):
                plain_log(ax, axis)
            ax.tick_params(which="both", labelsize=6)
        row[0].set_ylabel("slew [ps]", fontsize=7)
    for ax in axes[-1]:
        ax.set_xlabel("load [fF]", fontsize=7)
    figure.suptitle(f"{name}: midpoint error / allowance", fontsize=9)
    figure.legend(handles=[Line2D([], [], marker="o", ls="none", mfc="w", mec="k", label="signoff, grid point"),
                           Line2D([], [], marker="D", ls="none", mfc="w", mec="k", label="signoff, between")],
                  loc="outside upper right", ncols=2, fontsize=6)
    figure.colorbar(mesh, ax=axes.ravel().tolist(), label="share of the allowance", shrink=0.8)
    save_figure(figure, path)


def plain_log(ax, axis):
    """A log axis labelled with plain numbers at 1, 2, 5 per decade (the default labels minor ticks as a x 10^n)."""
    (ax.set_xscale if axis is ax.xaxis else ax.set_yscale)("log")
    axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


# Against the kit's tables

def kit_section(summary, built, signoffs, out):
    """Each kit cell's tables against the kit's own at the kit's index points."""
    lines = []
    corner = summary["corner"]
    for name, entry in built.items():
        against = entry["figures"].get("against_kit")
        if not against:
            continue
        errors = {table: np.asarray(values["errors_pct"], float) for table, values in against.items()}
        every = np.concatenate([values.ravel() for values in errors.values()])
        shape = next(iter(errors.values())).shape
        png = Path(out) / f"kit_{name}.png"
        draw_kit(name, against, errors, png)
        lines += [f"### {name} against the kit's tables", "",
                  f"Our tables against the kit's own at the kit's {shape[0]} x {shape[1]} index points, (ours - "
                  "kit's) / kit's. The kit's tables come from extracted layouts and ours from the plain netlist; "
                  f"ours are the shorter in {int(np.sum(every < 0))} of the {every.size} entries.", "",
                  "| table | median abs. error [%] | worst [%] | ours shorter |", "|---|---|---|---|"]
        lines += [f"| {table} | {values['median_pct']:.1f} | {values['worst_pct']:+.1f} | "
                  f"{int(np.sum(errors[table] < 0))} of {errors[table].size} |" for table, values in against.items()]
        lines += ["", f"The median abs. error over all {every.size} entries is {np.median(np.abs(every)):.2f} %."]
        reference = signoffs.get("kitcells")
        figure_name = f"kit_median_error_{corner}_plain_pct"
        if reference is None:
            lines[-1] += " Signoff's reference median is not shown, as its report is missing."
        elif figure_name in reference["report"].get("figures", {}):
            value = real(reference["report"]["figures"][figure_name], reference["path"], f"figures {figure_name}")
            lines[-1] += f" Signoff's reference check reports {value:.2f} % ({figure_name})."
        else:
            lines[-1] += f" Signoff's report gives no {figure_name}."
        lines += ["", f"![{name} against the kit's tables]({png.name})", ""]
    return lines


def draw_kit(name, against, errors, path):
    """A histogram of each table's errors against the kit's, with its median abs. error."""
    every = np.concatenate([values.ravel() for values in errors.values()])
    bins = np.linspace(min(every.min(), 0.0), max(every.max(), 0.0), 16)
    columns = 4
    rows = math.ceil(len(errors) / columns)
    figure = Figure(figsize=(2.4 * columns, 2.0 * rows + 0.4), dpi=80)
    axes = figure.subplots(rows, columns, squeeze=False, sharex=True)
    for ax, (table, values) in zip(axes.ravel(), errors.items()):
        ax.hist(values.ravel(), bins=bins, color="tab:blue")
        ax.axvline(0, color="0.3", lw=0.8, ls=":")
        ax.set_title(f"{table}\nmedian abs. {against[table]['median_pct']:.1f} %", fontsize=7)
        ax.tick_params(labelsize=6)
    for ax in axes.ravel()[len(errors):]:
        ax.set_visible(False)
    for ax in axes[-1]:
        ax.set_xlabel("ours vs kit's [%]", fontsize=7)
    figure.suptitle(f"{name}: our tables against the kit's", fontsize=9)
    save_figure(figure, path, rect=(0, 0, 1, 1))


# Capacitance, leakage and attributes

def figure_section(built):
    lines = ["### Capacitance, leakage and attributes", "",
             "| cell | pin | capacitance [fF] | rise [fF] | fall [fF] |", "|---|---|---|---|---|"]
    for name, entry in built.items():
        for pin, values in entry["figures"]["capacitance"].items():
            lines.append(f"| {name} | {pin} | {values['capacitance'] * FF:.4g} | "
                         f"{values['rise_capacitance'] * FF:.4g} | {values['fall_capacitance'] * FF:.4g} |")
    lines += ["", "Leakage by state:", "", "| cell | when | leakage [pW] |", "|---|---|---|"]
    lines += [f"| {name} | {plain(state)} | {power * PW:.4g} |"
              for name, entry in built.items() for state, power in entry["figures"]["leakage"]]
    lines += ["", "Metastability attributes, written in the library's units and shown here in ps, fF and V:", ""]
    for name, entry in built.items():
        lines += attribute_table(name, entry["attributes"]) + [""]
    return lines


def attribute_table(name, values):
    """A cell's attributes: the per-load ones in a row per load number, the others one a row."""
    single = {key: value for key, value in values.items() if not key.rsplit("_", 1)[-1].isdigit()}
    numbered = {}
    for key, value in values.items():
        if key not in single:
            stem, count = key.rsplit("_", 1)
            numbered.setdefault(int(count), {})[stem] = value
    lines = []
    if single:
        lines += [f"{name}:", "", "| attribute | value | unit |", "|---|---|---|"]
        for key, value in single.items():
            scale, unit = UNITS[kind_of(key)]
            lines.append(f"| {key} | {value * scale:.4g} | {unit} |")
    if numbered:
        stems = list(dict.fromkeys(stem for by_stem in numbered.values() for stem in by_stem))
        heads = [f"{stem} [{UNITS[kind_of(stem)][1]}]" for stem in stems]
        lines += [""] if lines else [f"{name}, by load:", ""]
        lines += ["| n | " + " | ".join(heads) + " |", "|---" * (len(stems) + 1) + "|"]
        for count in sorted(numbered):
            cells_of_row = [number(numbered[count][stem] * UNITS[kind_of(stem)][0] if stem in numbered[count]
                                   else None, ".4g") for stem in stems]
            lines.append(f"| {count} | " + " | ".join(cells_of_row) + " |")
    return lines


# Signoff's verdicts

def verdict_section(signoffs, corner, signoff_folder):
    """How many of signoff's arcs items passed, by kind, and the check's notes."""
    lines = ["### Signoff's arcs check", ""]
    found = {name: arc_items(signoff, corner) for name, signoff in signoffs.items() if signoff is not None}
    for name, signoff in signoffs.items():
        if signoff is None:
            lines.append(f"{shown(signoff_folder / name / 'report.json')} is missing (signoff writes it after this "
                         "report).")
        elif "arcs" not in signoff["report"]["checks"]:
            lines.append(f"Signoff's {name} report holds no arcs check.")
    if not any(found.values()):
        return lines + [""]
    kinds = list(KINDS) + sorted({kind for items in found.values() for kind, _ in items} - set(KINDS))
    if len(lines) > 2:
        lines.append("")
    lines += [f"Items passed of those checked at {corner}, by kind:", "",
              "| signoff | arcs check | " + " | ".join(kinds) + " |", "|---" * (len(kinds) + 2) + "|"]
    for name, items in found.items():
        status = signoffs[name]["report"]["checks"]["arcs"]["status"]
        counts = []
        for kind in kinds:
            chosen = [item for item_kind, item in items if item_kind == kind]
            passed = sum(item["status"] == "pass" for item in chosen)
            counts.append(f"{passed} of {len(chosen)}" if chosen else "-")
        lines.append(f"| {name} | {status} | " + " | ".join(counts) + " |")
    notes = [(name, note) for name in found for note in signoffs[name]["report"]["checks"]["arcs"].get("notes", [])]
    if notes:
        lines += ["", "Its notes:", ""] + [f"- {name}: {plain(note)}" for name, note in notes]
    failed = [(name, item) for name, items in found.items() for _, item in items if item["status"] != "pass"]
    if failed:
        lines += ["", "Items that did not pass:", ""]
        lines += [f"- {name} {item['name']} ({item['status']}): {plain(item['text'])}" for name, item in failed]
    return lines + [""]
