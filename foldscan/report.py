"""The markdown report and its plots per cell, from the study's CELL.json files.

Per cell: the I_out map (map_CELL.png), C_int by Vin, V_M^map, and step 3: tau(Vin) of
expAC, expDC and the direct runs (tau_CELL.png), histograms of the tau gates' errors at
the unseen Vin (tauerr_CELL.png, errors as compare.gates gives them) and V_M of expAC and
expDC against V_M^map (vm_CELL.png); step 4: A^2 along the line with the slope product
and its highest point (loopgain_CELL.png), V_M^inv - V_M^map by Vin and as a histogram
(inversion_CELL.png), the inversion per Vin; step 5: V_M^newton against V_M^map at every
Vin point and its fall-offs. The proof: histograms of the V_M differences between the
methods (proof_CELL.png), vm_spread and the tau gates, the misses by Vin and method, and
the wall time of each method per Vin point beside the paper's Table I. Last, the static
latch's storage loop in hold (CELL_hold.json), or the statement that its file is missing.

A section a step did not produce must come with that step's error or the reason study.toml
leaves the step out; a section that is missing without one, or a cell file that is
missing, is an error, never a blank.
"""

import datetime
import json
import math
import os
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.colors import CenteredNorm
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from foldscan import ROOT, compare, loopgain, pending, study
from foldscan.measure import MeasureError

# Each summary section and the study step that writes it (study.CellStudy.summary).
SECTIONS = {"hyst": "hyst", "map": "map", "vm_map": "refine", "vm_map_unseen": "refine", "cint": "cint",
            "map_repel": "repel", "expac": "expac", "expdc": "expdc", "direct": "direct",
            "loopgain": "loopgain", "inversion": "inversion", "newton": "newton"}
STEP3 = ("expac", "expdc", "direct")
STEPS = [step for stage in study.STAGES for step in stage]
UA, FF, PS, MV, UV, NS, PER_US = 1e6, 1e15, 1e12, 1e3, 1e6, 1e9, 1e-6
PLOTS = ("map", "tau", "tauerr", "vm", "loopgain", "inversion", "proof")
PAPER_A2 = 700  # the loop gain of the paper's worked value (section IV-C)
SETTLED_KEYS = {"vm", "rate", "predicted_rate", "remaining", "t_run"}
STYLE = {"expac": "expAC", "expdc": "expDC", "direct": "direct"}
NEWTON_KEYS = {"vm", "solution", "seed", "fell", "reseeded"}
VM_NAME = {"map": "V_M^map", "inversion": "V_M^inv", "newton": "V_M^newton", "expac": "V_M^expAC",
           "expdc": "V_M^expDC"}
VM_SECTION = {"map": "vm_map", "inversion": "inversion", "newton": "newton"}
VM_PAIRS = (("map", "newton"), ("inversion", "newton"), ("map", "inversion"))

# Efficient Metastability Characterization for Schmitt-Triggers, section IV-A, Table I: simulation time in s
# of each method over the metastable grid points, columns std, loop, adjust (its 'static' is our Newton).
PAPER_COLUMNS = ("std", "loop", "adjust")
PAPER_GRID_POINTS = (282, 378, 125)
PAPER_TABLE_I = {"hyst": (1.825, 2.012, 1.842), "binary": (232.279, 349.224, 104.585),
                 "map": (310.826, 318.153, 362.692), "expAC": (526.149, 806.603, 233.369),
                 "expDC": (2.047, 2.481, 1.310), "inversion": (901.588, 1552.542, 447.089),
                 "static": (0.850, 0.939, 0.853)}
PAPER_COLUMN = {"foldscan_schmitt6": "std", "foldscan_schmittloop": "loop", "foldscan_schmittadj": "adjust"}
# Each method's row of the run-time table: its steps, the Vin points it runs, its row in Table I.
METHOD_TIMES = (("map + refine", ("map", "refine"), "tested and unseen", "map"),
                ("expAC", ("expac",), "tested", "expAC"),
                ("expDC", ("expdc",), "tested", "expDC"),
                ("inversion", ("inversion",), "tested, simulated", "inversion"),
                ("Newton", ("newton",), "tested and unseen", "static"),
                ("direct", ("direct",), "unseen", None))


def write(study_folder: Path, out: Path, cells: list[str], run: str | None = None, rows=None, margin=None,
          hold=None) -> Path:
    """Write out/report.md and each cell's PNGs; return the markdown's path.

    rows, margin: the signoff/pending rows and the repeat margin of the tau gates;
    hold: the cell whose storage loop in hold is read from CELL_hold.json
    (defaults: the project's list and study.toml).
    """
    study_folder, out = Path(study_folder), Path(out)
    summaries = [load(study_folder / f"{cell}.json", cell) for cell in cells]
    rows = pending.rows(pending.PATH.read_text()) if rows is None else rows
    margin = study.settings()["compare"]["repeat_margin"] if margin is None else margin
    hold = study.settings()["storage"]["cell"] if hold is None else hold
    hold_path = study_folder / f"{hold}_hold.json"
    held = load_hold(hold_path, hold) if hold_path.is_file() else None
    out.mkdir(parents=True, exist_ok=True)
    source = study_folder.as_posix() if not study_folder.is_absolute() else os.path.relpath(study_folder)
    lines = ["# foldscan study report", "", f"Run: {run or this_run()}.", "",
             f"From {source}/CELL.json, cells: {', '.join(cells)}.", ""]
    lines += timing_table(summaries)
    for summary in summaries:
        gates = compare.gates(summary, rows, margin)
        drawn = draw_cell(summary, gates, out)
        lines += cell_section(summary, drawn, gates, rows, margin)
    lines += hold_section(held, f"{source}/{hold_path.name}", hold)
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


# --- reading ------------------------------------------------------------------------------

def load(path, cell):
    """One cell's summary; every section it lacks must be explained by its step's error or left_out."""
    if not path.is_file():
        raise FileNotFoundError(f"no study output for {cell}: {path} is missing (run python -m foldscan study)")
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise ValueError(f"{path} holds cell {summary.get('cell')!r}, not {cell}")
    for key in ("corner", "errors", "left_out", "seconds", "ngspice_runs"):
        if key not in summary:
            raise ValueError(f"{path} has no {key!r}")
    for section, step in SECTIONS.items():
        if section not in summary and step not in summary["errors"] and step not in summary["left_out"]:
            raise ValueError(f"{path} has no {section!r} and no error or left_out for step {step!r}")
    if "map" in summary:
        m = summary["map"]
        shape = np.shape(m["i_out"])
        if shape != (len(m["vin"]), len(m["vout"])):
            raise ValueError(f"{path}: an I_out map of {shape} on a {len(m['vin'])} x {len(m['vout'])} grid")
    if "cint" in summary and not {"by_vin", "known_pct", "loads_pct"} <= set(summary["cint"]):
        raise ValueError(f"{path}: cint lacks by_vin, known_pct or loads_pct (a study output of an older format?)")
    for method in STEP3:
        for load_name, by_vin in summary.get(method, {}).items():
            for vin, value in by_vin.items():
                if "tau" not in value and "error" not in value:
                    raise ValueError(f"{path}: {method} {load_name} at Vin {vin} has neither tau nor error")
    if "loopgain" in summary:
        check_loopgain(path, summary["loopgain"])
    if "inversion" in summary:
        check_inversion(path, summary)
    if "newton" in summary:
        check_newton(path, summary)
    return summary


def check_newton(path, summary):
    """A point at each Vin of the map, each with V_M^newton or the reason it fell off."""
    by_vin = summary["newton"].get("by_vin")
    if not by_vin:
        raise ValueError(f"{path}: newton holds no Vin")
    mapped = map_points(summary)
    for vin, point in by_vin.items():
        if vin not in mapped:
            raise ValueError(f"{path}: newton at Vin {vin}, where there is no V_M^map")
        check_newton_point(f"{path}: newton at Vin {vin}", point)


def check_newton_point(where, point):
    missing = NEWTON_KEYS - set(point)
    if missing:
        raise ValueError(f"{where} lacks {', '.join(sorted(missing))}")
    if (point["vm"] is None) != bool(point["fell"]):
        raise ValueError(f"{where}: V_M^newton is {point['vm']} with the fall-off {point['fell']!r}: "
                         "a V_M comes without a fall-off, a fall-off with its reason and no V_M")
    if point["reseeded"] and not point.get("fell_first"):
        raise ValueError(f"{where} was re-seeded without the reason it fell off first")


def map_points(summary):
    """{Vin string: (tested or unseen, V_M^map)} of every Vin point the map refined."""
    return {**{vin: ("unseen", p["vm"]) for vin, p in summary.get("vm_map_unseen", {}).items()},
            **{vin: ("tested", p["vm"]) for vin, p in summary.get("vm_map", {}).items()}}


def check_loopgain(path, gains):
    if not gains:
        raise ValueError(f"{path}: loopgain holds no Vin")
    for vin, gain in gains.items():
        if not {"a2", "closes"} <= set(gain):
            raise ValueError(f"{path}: loopgain at Vin {vin} lacks a2 or closes")
    if len({"product" in gain for gain in gains.values()}) > 1:
        raise ValueError(f"{path}: loopgain has the slope product at some Vin only")


def check_inversion(path, summary):
    """Each run settled with its figures or unsettled with its reason, at a Vin of the map, with the p the loop gain gives."""
    inv = summary["inversion"]
    if not {"a2_max", "p", "p_printed", "by_vin"} <= set(inv):
        raise ValueError(f"{path}: inversion lacks a2_max, p, p_printed or by_vin")
    for vin, run in inv["by_vin"].items():
        if vin not in summary.get("vm_map", {}):
            raise ValueError(f"{path}: inversion at Vin {vin}, where there is no V_M^map")
        if not isinstance(run.get("settled"), bool):
            raise ValueError(f"{path}: inversion at Vin {vin} does not say whether it settled")
        if run["settled"] and not SETTLED_KEYS <= set(run):
            raise ValueError(f"{path}: inversion at Vin {vin} settled without {', '.join(sorted(SETTLED_KEYS - set(run)))}")
        if not run["settled"] and not run.get("why"):
            raise ValueError(f"{path}: inversion at Vin {vin} did not settle and gives no reason")
    if "loopgain" in summary:
        _, a2 = highest_a2(summary["loopgain"])
        if not (math.isclose(inv["a2_max"], a2) and math.isclose(inv["p"], loopgain.p_from(a2))):
            raise ValueError(f"{path}: the inversion ran with A^2 = {inv['a2_max']}, p = {inv['p']}, "
                             f"not the loop gain's highest A^2 = {a2}")


def absent(section, summary):
    """Why a section is not there: the reason its step is left out, or the step's error."""
    step = SECTIONS[section]
    if step in summary["left_out"]:
        return f"left out: {plain(summary['left_out'][step])}"
    return f"step {step} gave no result ({plain(summary['errors'][step])})."


def loads(by_load):
    """Load names ("2f", "10f") in rising capacitance."""
    return sorted(by_load, key=lambda name: float(name.rstrip("f")))


def vins(by_vin):
    """Vin strings in rising order."""
    return sorted(by_vin, key=float)


def good(by_vin, key):
    """(Vin, value) of the points that have the key, in rising Vin; a failed point has none."""
    return [(float(vin), by_vin[vin][key]) for vin in vins(by_vin) if key in by_vin[vin]]


def failed(by_vin):
    return sum("error" in value for value in by_vin.values())


def highest_a2(gains):
    """(Vin string, A^2) of the highest loop gain along the line: the one the inversion uses."""
    vin = max(gains, key=lambda v: gains[v]["a2"])
    return vin, gains[vin]["a2"]


def inversion_offsets(summary):
    """(Vin, V_M^inv - V_M^map in mV, settled) of the runs that give a V_M, in rising Vin."""
    by_vin, vm_map = summary["inversion"]["by_vin"], summary["vm_map"]
    return [(float(vin), (by_vin[vin]["vm"] - vm_map[vin]["vm"]) * MV, by_vin[vin]["settled"])
            for vin in vins(by_vin) if "vm" in by_vin[vin]]


# --- run information --------------------------------------------------------------------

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


# --- markdown ---------------------------------------------------------------------------

def timing_table(summaries):
    """Wall time of each step and the ngspice runs, one row per cell."""
    lines = ["## Run time", "",
             "Wall time of each step in seconds (expdc runs no ngspice and is not timed); a step that was not "
             "run shows its error or the reason it is left out below.",
             "", "| cell | " + " | ".join(STEPS) + " | total | ngspice runs |", "|---" * (len(STEPS) + 3) + "|"]
    for s in summaries:
        lines.append(f"| {s['cell']} | " + " | ".join(step_time(s, step) for step in STEPS) +
                     f" | {sum(s['seconds'].values()):.2f} | {s['ngspice_runs']} |")
    return lines + [""]


def step_time(summary, step):
    if step in summary["seconds"]:
        return f"{summary['seconds'][step]:.2f}"
    if step in summary["left_out"]:
        return "left out"
    if step in summary["errors"]:
        return "not run" if summary["errors"][step].startswith("not run") else "failed"
    return "not timed"


def cell_section(summary, drawn, gates, rows, margin):
    errors = summary["errors"]
    lines = [f"## {summary['cell']} ({summary['corner']})", ""]
    if "map" in drawn:
        lines += [f"![I_out map of {summary['cell']}]({drawn['map']})", ""]
    else:
        lines += [f"No heat map: {absent('map', summary)}", ""]
    lines += figures_table(summary) + [""] + cint_table(summary) + [""] + vm_table(summary) + [""]
    lines += step3_section(summary, drawn)
    lines += step4_section(summary, drawn)
    lines += newton_section(summary)
    lines += proof_section(summary, drawn, gates, rows, margin)
    lines += ["Errors:" if errors else "Errors: none.", ""]
    lines += [f"- {step}: {plain(reason)}" for step, reason in errors.items()]
    return lines + ([""] if errors else [])


def figures_table(summary):
    rows = []
    if "hyst" in summary:
        rows += [("V_L", f"{summary['hyst']['v_l']:.4f} V"), ("V_H", f"{summary['hyst']['v_h']:.4f} V")]
    else:
        rows += [("V_L, V_H", absent("hyst", summary))]
    if "cint" in summary:
        c = summary["cint"]
        rows += [("cint_known (worst over Vin)", worst_text(c["known_pct"])),
                 ("cint_loads (worst over Vin)", worst_text(c["loads_pct"]))]
    else:
        rows.append(("cint_known, cint_loads", absent("cint", summary)))
    if "map_repel" in summary:
        r = summary["map_repel"]
        failing = ", ".join(f"{vin:g}" for vin in r["failing_vin"]) or "none"
        rows.append(("map_repel", f"{r['count']} failing (Vin: {failing})"))
    else:
        rows.append(("map_repel", absent("map_repel", summary)))
    return ["| figure | value |", "|---|---|"] + [f"| {name} | {cell} |" for name, cell in rows]


def worst_text(pct):
    return f"{pct:.3g} %" if math.isfinite(pct) else "unbounded (a point failed)"


def pct_text(pct):
    return f"{pct:.2f}" if math.isfinite(pct) else "unbounded (a point failed)"


def cint_table(summary):
    """C_int at each Vin where it is measured: per load, cint_loads, the known capacitor recovered, cint_known."""
    if "cint" not in summary:
        return [f"No C_int: {absent('cint', summary)}"]
    by_vin = summary["cint"]["by_vin"]
    names = sorted({name for value in by_vin.values() for name in value.get("by_load", {})}, key=float)
    head = (["Vin [V]", "C_int [fF]"] + [f"at {float(name) * FF:g} fF [fF]" for name in names] +
            ["cint_loads [%]", "known recovered [fF]", "cint_known [%]"])
    lines = ["C_int at each Vin where it is measured (C_int(Vin) is PCHIP through them):", "",
             "| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for vin in vins(by_vin):
        c = by_vin[vin]
        if "error" in c:
            cells = [f"error: {plain(c['error'])}"] + ["-"] * (len(head) - 2)
        else:
            cells = ([f"{c['cint'] * FF:.4g}"] + [f"{c['by_load'][name] * FF:.4g}" for name in names] +
                     [f"{c['loads_pct']:.3g}", f"{c['known_recovered'] * FF:.4g}", f"{c['known_pct']:.3g}"])
        lines.append(f"| {float(vin):g} | " + " | ".join(cells) + " |")
    return lines


def vm_table(summary):
    if "vm_map" not in summary:
        return [f"No V_M^map: {absent('vm_map', summary)}"]
    lines = ["V_M^map at each tested Vin, the refined bracket and the slope there:", "",
             "| Vin [V] | V_M [V] | bracket lo [V] | bracket hi [V] | dI_out/dVout [uA/V] |", "|---|---|---|---|---|"]
    for vin in vins(summary["vm_map"]):
        p = summary["vm_map"][vin]
        lines.append(f"| {float(vin):g} | {p['vm']:.4f} | {p['lo']:.4f} | {p['hi']:.4f} | {p['slope'] * UA:.2f} |")
    return lines


def step3_section(summary, drawn):
    cell = summary["cell"]
    lines = [f"### {cell}: step 3, tau and V_M (expAC, expDC, direct)", ""]
    left = [step for step in STEP3 if step in summary["left_out"]]
    lines += [f"- {step}: left out: {plain(summary['left_out'][step])}" for step in left]
    if len(left) == len(STEP3):
        return lines + [""]
    if left:
        lines += ["", "No tau plot: a step of step 3 is left out for this cell."]
    if "tau" in drawn:
        lines += [f"![tau of {cell}]({drawn['tau']})", "",
                  f"Points that failed (not drawn): {failed_text(summary)}.", ""]
    if "tauerr" in drawn:
        lines += [f"![tau errors of {cell} at the unseen Vin]({drawn['tauerr']})", "",
                  "The tau gates and their misses are in the proof section below.", ""]
    if "vm" in drawn:
        lines += [f"![V_M of expAC and expDC against V_M^map, {cell}]({drawn['vm']})", ""]
    return lines


def failed_text(summary):
    counts = [f"{method} {name}: {failed(summary[method][name])}"
              for method in STEP3 if method in summary for name in loads(summary[method])]
    return ", ".join(counts)


def gate_table(summary, gates, rows, margin):
    """Each tau gate: its worst error, its limit, and how its unseen and tested points were counted."""
    lines = ["Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs "
             "at the unseen Vin.", "",
             "| figure | worst error [%] | limit [%] | unseen judged | unseen failed | unseen named, excused "
             "| tested named, left out | tested failed |", "|---|---|---|---|---|---|---|---|"]
    for method in compare.METHODS:
        if method not in summary:
            lines.append(f"| tau_{method} | {absent(method, summary)} |")
            continue
        if "direct" not in summary:
            lines.append(f"| tau_{method} | not judged, direct: {absent('direct', summary)} |")
            continue
        for name in loads(summary[method]):
            figure = f"tau_{method}_{name}"
            gate = gates[figure]
            errors = gate["errors"]
            excused = gate["excused"]
            limit = compare.spec_limit(f"{figure}_{compare.short(summary['cell'])}")
            lines.append(f"| {figure} | {pct_text(gate['worst'])} | {'no row' if limit is None else f'{limit:g}'} "
                         f"| {len(errors) - len(excused)} | {sum(e is None for e in errors.values())} "
                         f"| {len(excused)} | {len(gate['left_out'])} | {len(gate['failed_tested'])} |")
    return lines


def map_per_point(summary):
    """The map's wall time per Vin point: map and refine over the tested and unseen Vin, as step 3 counts it."""
    return per_point(summary, ("map", "refine"), len(summary.get("vm_map", {})) + len(summary.get("vm_map_unseen", {})))


def per_point(summary, steps, count):
    """Wall time of the steps over count points; None where a step has no time or there is no point."""
    seconds = summary["seconds"]
    if not count or not all(step in seconds for step in steps):
        return None
    return sum(seconds[step] for step in steps) / count


def wall_text(summary, steps):
    if all(step in summary["seconds"] for step in steps):
        return f"{sum(summary['seconds'][step] for step in steps):.2f}"
    return " / ".join(step_time(summary, step) for step in steps)


def number(value, spec):
    return "-" if value is None else format(value, spec)


def step4_section(summary, drawn):
    cell = summary["cell"]
    lines = [f"### {cell}: step 4, loop gain and inversion", ""]
    return lines + loopgain_text(summary, drawn) + [""] + inversion_text(summary, drawn) + [""]


def newton_section(summary):
    """V_M^newton against V_M^map at every Vin point, and the fall-offs with their reasons."""
    lines = [f"### {summary['cell']}: step 5, Newton", ""]
    if "newton" not in summary:
        return lines + [f"No Newton: {absent('newton', summary)}", ""]
    by_vin, maps = summary["newton"]["by_vin"], map_points(summary)
    lines += ["V_M^newton (ngspice op, one continuation along Vin) against V_M^map at each tested and unseen Vin:",
              "", "| Vin [V] | Vin | V_M^newton [V] | V_M^map - V_M^newton [uV] | fell / reseeded |",
              "|---|---|---|---|---|"]
    for vin in vins(by_vin):
        point, (kind, vm_map) = by_vin[vin], maps[vin]
        offset = None if point["vm"] is None else (vm_map - point["vm"]) * UV
        lines.append(f"| {float(vin):g} | {kind} | {number(point['vm'], '.6f')} | {number(offset, '.2f')} "
                     f"| {newton_status(point)} |")
    fallen = newton_fallen(by_vin)
    lines += ["", "Fall-offs (each a miss):" if fallen else "Fall-offs: none."]
    return lines + [f"- Vin {float(vin):g}: {newton_falls(by_vin[vin])}" for vin in fallen] + [""]


def newton_fallen(by_vin):
    """The Vin strings whose solution fell off the line, at first or after the re-seed."""
    return [vin for vin in vins(by_vin) if by_vin[vin]["fell"] or by_vin[vin].get("fell_first")]


def newton_status(point):
    if not point["reseeded"]:
        return "fell" if point["fell"] else "-"
    return "fell, reseeded, fell again" if point["fell"] else "fell, reseeded onto the line"


def newton_falls(point):
    """A fall-off in words: its reason, and what the re-seed from the chord gave."""
    if not point["reseeded"]:
        return f"fell off: {plain(point['fell'])} (solution {point['solution']:.4f} V, seed {point['seed']:.4f} V)"
    first = f"fell off: {plain(point['fell_first'])}; re-seeded from the chord at {point['seed']:.4f} V, "
    if point["fell"]:
        return first + f"fell off again: {plain(point['fell'])} (solution {point['solution']:.4f} V)"
    return first + f"landed on the line at {point['vm']:.6f} V"


# --- proof --------------------------------------------------------------------------------

def proof_section(summary, drawn, gates, rows, margin):
    """The methods against each other: histograms, vm_spread, the tau gates, the misses, the run time."""
    cell = summary["cell"]
    lines = [f"### {cell}: proof, the methods against each other", ""]
    if "proof" in drawn:
        lines += [f"![V_M differences between the methods, {cell}]({drawn['proof']})", ""]
    else:
        lines += [f"No proof histograms: {absent('vm_map', summary)}", ""]
    lines += proof_table(summary) + [""]
    if "vm_map" in summary:
        lines += [vm_spread_text(summary, rows, margin), ""]
    lines += gate_table(summary, gates, rows, margin)
    lines += ["", f"Points of {cell} named on signoff/pending: {len(compare.named_points(rows, cell))} tau, "
                  f"{len(compare.named_vm(rows, cell))} V_M.", ""]
    return lines + misses_table(summary, gates, rows, margin) + [""] + method_time_table(summary) + [""]


def proof_panels(summary):
    """The histograms of the proof in rows: the V_M pairs, then expAC and expDC against Newton per load."""
    values = compare.vm_values(summary) if "vm_map" in summary else {}
    pairs = [vm_panel(summary, values, first, second) for first, second in VM_PAIRS]
    return [pairs] + [release_panels(summary, values, method) for method in compare.METHODS]


def panel(label, values=(), missing=0, why=None):
    """One histogram: the differences in mV, the count of Vin without one, or why there is none at all."""
    return {"label": label, "values": list(values), "missing": missing, "why": why}


def differences(first, second):
    """(first - second in mV at each Vin of first where both have a V_M, the count of Vin where one has none)."""
    both = [(first[vin] - second[vin]) * MV for vin in first if first[vin] is not None and second.get(vin) is not None]
    return both, len(first) - len(both)


def vm_panel(summary, values, first, second):
    label = f"{VM_NAME[first]} - {VM_NAME[second]}"
    lacking = [method for method in (first, second) if method not in values]
    if lacking:
        return panel(label, why=f"{VM_NAME[lacking[0]]}: {absent(VM_SECTION[lacking[0]], summary)}")
    return panel(label, *differences(values[first], values[second]))


def release_panels(summary, values, method):
    """V_M of expAC or expDC at each load against V_M^newton at the tested Vin."""
    label = f"{VM_NAME[method]} - {VM_NAME['newton']}"
    if method not in summary:
        return [panel(label, why=f"{STYLE[method]}: {absent(method, summary)}")]
    if "newton" not in values:
        return [panel(label, why=f"{VM_NAME['newton']}: {absent('newton', summary)}")]
    panels = []
    for name in loads(summary[method]):
        released = {vin: value.get("vm") for vin, value in summary[method][name].items()}
        panels.append(panel(f"{label}, {name}F", *differences(released, values["newton"])))
    return panels


def proof_table(summary):
    """The spread of each histogram in numbers, next to the plot."""
    lines = ["The histograms in numbers (tested Vin; V_M of the map, inversion and Newton as compare.vm_values "
             "gives them):", "", "| difference | Vin compared | Vin without a value | min [mV] | median [mV] "
             "| max [mV] |", "|---|---|---|---|---|---|"]
    for item in (item for row in proof_panels(summary) for item in row):
        if item["why"]:
            lines.append(f"| {item['label']} | none: {plain(item['why'])} | - | - | - | - |")
            continue
        spread = [number(f(item["values"]) if item["values"] else None, ".4f") for f in (min, np.median, max)]
        lines.append(f"| {item['label']} | {len(item['values'])} | {item['missing']} | " + " | ".join(spread) + " |")
    return lines


def misses_table(summary, gates, rows, margin):
    """Every miss of the cell by Vin and method, with its measured figure."""
    found = (tau_misses(summary, gates) + spread_misses(summary, rows, margin) + newton_misses(summary) +
             inversion_misses(summary) + named_misses(summary, rows))
    if not found:
        return [f"Misses of {summary['cell']}: no misses."]
    lines = [f"Misses of {summary['cell']} (tau gate points past their row's limit or failed, vm_spread past its "
             "limit, Newton fall-offs, unsettled inversions, points named on signoff/pending):", "",
             "| Vin [V] | method | measured |", "|---|---|---|"]
    for vin, method, figure in sorted(found, key=lambda miss: (float(miss[0]), miss[1])):
        lines.append(f"| {float(vin):g} | {method} | {figure} |")
    return lines


def tau_misses(summary, gates):
    """(Vin, gate, figure) of each tau gate point whose error passes its row's limit, or that failed."""
    found = []
    for name, gate in gates.items():
        limit = compare.spec_limit(f"{name}_{compare.short(summary['cell'])}")
        method, load = name.split("_")[1:3]
        found += [(vin, f"{name} (tested)", f"failed: {plain(summary[method][load][vin]['error'])}")
                  for vin in gate["failed_tested"]]
        for vin, error in gate["errors"].items():
            named = " (named on signoff/pending)" if vin in gate["excused"] else ""
            if error is None:
                why = summary["direct"][load][vin].get("error", "no published tau curve")
                found.append((vin, name, f"failed: {plain(why)}{named}"))
            elif limit is not None and abs(error) > limit:
                found.append((vin, name, f"{error:.2f} % against direct tau, limit {limit:g} %{named}"))
    return found


def spread_misses(summary, rows, margin):
    """(Vin, vm_spread, figure) of each tested Vin whose spread passes the row's limit."""
    values = compare.vm_values(summary)
    limit = compare.spec_limit(f"vm_spread_{compare.short(summary['cell'])}")
    if "vm_map" not in summary or len(values) < 2 or limit is None:
        return []
    found = []
    for vin, spread in compare.vm_spread(summary, rows, margin)["by_vin"].items():
        if spread > limit:
            lacking = ", ".join(VM_NAME[method] for method, by_vin in values.items() if by_vin.get(vin) is None)
            figure = f"{spread:.3f} mV, limit {limit:g} mV" if math.isfinite(spread) else f"unbounded: no {lacking}"
            found.append((vin, "vm_spread", figure))
    return found


def newton_misses(summary):
    by_vin = summary.get("newton", {}).get("by_vin", {})
    return [(vin, "newton", newton_falls(by_vin[vin])) for vin in newton_fallen(by_vin)]


def inversion_misses(summary):
    by_vin = summary.get("inversion", {}).get("by_vin", {})
    offsets = {f"{vin:g}": offset for vin, offset, _ in inversion_offsets(summary)} if by_vin else {}
    return [(vin, "inversion", f"unsettled: {plain(by_vin[vin]['why'])}" +
             (f"; end value {offsets[vin]:.3f} mV from V_M^map" if vin in offsets else ""))
            for vin in vins(by_vin) if not by_vin[vin]["settled"]]


def named_misses(summary, rows):
    cell = summary["cell"]
    tau = [(vin, f"tau_{method}_{load}", f"named on signoff/pending: {plain(reason)}")
           for (method, load, vin), reason in compare.named_points(rows, cell).items()]
    return tau + [(vin, f"vm_{method}", f"named on signoff/pending: {plain(reason)}")
                  for (method, vin), reason in compare.named_vm(rows, cell).items()]


def paper_ratio(method, column):
    """A method's time over the map's in one column of the paper's Table I."""
    k = PAPER_COLUMNS.index(column)
    return PAPER_TABLE_I[method][k] / PAPER_TABLE_I["map"][k]


def point_count(summary, kind):
    """The Vin points a method runs: tested, unseen, both, or the inversion runs that were simulated."""
    tested, unseen = len(summary.get("vm_map", {})), len(summary.get("vm_map_unseen", {}))
    if kind == "tested, simulated":
        return sum("t_run" in run for run in summary.get("inversion", {}).get("by_vin", {}).values())
    return {"tested": tested, "unseen": unseen, "tested and unseen": tested + unseen}[kind]


def method_time_table(summary):
    """Wall time per Vin point of each method on our decks and its ratio to the map's, beside the paper's ratio."""
    column = PAPER_COLUMN.get(summary["cell"])
    mapped = map_per_point(summary)
    paper = f"Table I ({column}) / map" if column else "Table I / map"
    lines = ["Run time of each method per Vin point on our decks (a step runs its points in one ngspice process, "
             "Newton's re-seeds in a second) and its ratio to the map's, beside the same ratio in Table I of "
             "Efficient Metastability Characterization for Schmitt-Triggers (section IV-A; its 'static' is our "
             "Newton):", "",
             f"| method | wall time [s] | Vin points | per point [s] | / map | {paper} |", "|---|---|---|---|---|---|"]
    for label, steps, kind, row in METHOD_TIMES:
        theirs = f"{paper_ratio(row, column):.3g}" if column and row else "-"
        lines.append(f"| {label} | " + " | ".join(our_time(summary, steps, kind, mapped)) + f" | {theirs} |")
    if column is None:
        return lines + ["", f"{summary['cell']} has no column in the paper's Table I."]
    k = PAPER_COLUMNS.index(column)
    return lines + ["", f"Table I's times are totals over its {PAPER_GRID_POINTS[k]} metastable grid points, each "
                        f"method approaching V_M within 10 uV; the map's is {PAPER_TABLE_I['map'][k]:g} s. Our map "
                        "is a coarse grid with a refined window per Vin (study.toml [map]), so the two maps do not do "
                        "the same work."]


def our_time(summary, steps, kind, mapped):
    """Wall time, Vin points, time per point and its ratio to the map's, of one method on our decks."""
    if any(step in summary["left_out"] for step in steps):
        return ["left out", "-", "-", "-"]
    count = point_count(summary, kind)
    if steps == ("expdc",):
        return ["failed" if "expdc" in summary["errors"] else "no ngspice run", f"{count} {kind}", "-", "-"]
    each = per_point(summary, steps, count)
    ratio = each / mapped if each is not None and mapped else None
    return [wall_text(summary, steps), f"{count} {kind}", number(each, ".3f"), number(ratio, ".3g")]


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
    lines += [f"Inversion at each tested Vin (p = {summary['inversion']['p']:.7g}):", "",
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


def vm_spread_text(summary, rows, margin):
    """Row vm_spread as compare.vm_spread gives it: the worst pairwise V_M difference over the tested Vin."""
    spread = compare.vm_spread(summary, rows, margin)
    methods = ", ".join(spread["methods"])
    if len(spread["methods"]) < 2:
        return f"vm_spread (compare.vm_spread): not judged, one V_M method only ({methods})."
    limit = compare.spec_limit(f"vm_spread_{compare.short(summary['cell'])}")
    excused = ", ".join(f"{method} at Vin {vin}" for method, vin in spread["excused"]) or "none"
    worst = f"{spread['worst']:.3f} mV" if math.isfinite(spread["worst"]) else "unbounded (a V_M is missing)"
    return (f"vm_spread (compare.vm_spread, worst pairwise V_M difference over the tested Vin): {worst}, "
            f"limit {'no row' if limit is None else f'{limit:g} mV'}; methods compared: {methods}; "
            f"points excused: {excused}.")


def hold_section(hold, shown, cell):
    """The static latch's storage loop in hold (None: its file is missing, which is said)."""
    lines = [f"## {cell}: storage loop in hold", ""]
    if hold is None:
        return lines + [f"No hold study: {shown} is missing. python -m foldscan study writes it when the hold loop "
                        f"of {cell} runs and does not fail; this report has none of its figures.", ""]
    gain = hold["loopgain"]
    low, high = hold["stable"]
    lines += [f"From {shown}: {cell} at {hold['corner']} with {pins_text(hold['pins'])}, wall time "
              f"{hold['seconds']:.2f} s.", "", "| figure | value |", "|---|---|",
              f"| stable roots | {low:.4f} V and {high:.4f} V |", f"| V_M^map | {hold['map']:.6f} V |",
              f"| V_M^newton | {hold_newton_text(hold)} |", f"| A^2 | {gain['a2']:.4g} |",
              f"| product of the inverters' slopes | {product_text(gain, cell)} |",
              f"| C_int | {hold_cint_text(hold)} |"]
    expac = hold.get("expac", {})
    lines += [f"| tau (expAC) at {name}F | {hold_tau_text(expac[name])} |" for name in loads(expac)]
    if "expac" not in hold:
        lines.append(f"| tau (expAC) | not measured: {plain(hold['error'])} |")
    lines.append(f"| inversion | {hold_inversion_text(hold)} |")
    return lines + [""] + hold_misses(hold) + [""]


def load_hold(path, cell):
    """The hold loop's file; each of C_int, expAC and the inversion measured or its error given."""
    hold = json.loads(path.read_text())
    if hold.get("cell") != cell or hold.get("study") != "hold":
        raise ValueError(f"{path} holds {hold.get('cell')!r}, study {hold.get('study')!r}, not {cell} in hold")
    for key in ("corner", "pins", "seconds", "stable", "map", "newton", "loopgain"):
        if key not in hold:
            raise ValueError(f"{path} has no {key!r}")
    if len(hold["stable"]) != 2 or not {"a2", "closes"} <= set(hold["loopgain"]):
        raise ValueError(f"{path}: stable holds {len(hold['stable'])} roots, not 2, or loopgain lacks a2 or closes")
    check_newton_point(f"{path}: newton", hold["newton"])
    for key in ("cint", "expac", "inversion"):
        if key not in hold and "error" not in hold:
            raise ValueError(f"{path} has no {key!r} and no error that says why")
    return hold


def pins_text(pins):
    return ", ".join(f"{pin} = {level}" for pin, level in pins.items()) or "no pins held"


def hold_newton_text(hold):
    point = hold["newton"]
    if point["vm"] is None:
        return newton_falls(point)
    text = f"{point['vm']:.6f} V, V_M^map - V_M^newton = {(hold['map'] - point['vm']) * UV:.2f} uV"
    return text + (f" ({newton_falls(point)})" if point["reseeded"] else "")


def product_text(gain, cell):
    """The slope product and its distance to A^2 as compare.loopgain_product gives it."""
    error = compare.loopgain_product({"loopgain": {"hold": gain}})
    if error is None:
        return "not measured (no loop node)"
    limit = compare.spec_limit(f"loopgain_product_{compare.short(cell)}")
    return f"{gain['product']:.4g}, {error:.3g} % from A^2 (limit: {'no row' if limit is None else f'{limit:g} %'})"


def hold_cint_text(hold):
    if "cint" not in hold:
        return f"not measured: {plain(hold['error'])}"
    c = hold["cint"]
    return f"failed: {plain(c['error'])}" if "error" in c else f"{c['cint'] * FF:.4g} fF"


def hold_tau_text(value):
    if "error" in value:
        return f"failed: {plain(value['error'])}"
    return f"{value['tau'] * PS:.4g} ps (up {value['tau_up'] * PS:.4g}, down {value['tau_down'] * PS:.4g})"


def hold_inversion_text(hold):
    if "inversion" not in hold:
        return f"not run: {plain(hold['error'])}"
    run = hold["inversion"]
    vm = f"V_M^inv {run['vm']:.6f} V" if "vm" in run else "no V_M^inv"
    if run["settled"]:
        return f"{vm}, settled, p = {run['p']:.7g}"
    return f"{vm}, unsettled (a miss): {plain(run['why'])}, p = {run['p']:.7g}"


def hold_misses(hold):
    """A Newton fall-off, an unsettled inversion, the error that stopped the loop's study."""
    found = []
    if hold["newton"]["fell"] or hold["newton"].get("fell_first"):
        found.append(f"- newton: {newton_falls(hold['newton'])}")
    if "inversion" in hold and not hold["inversion"]["settled"]:
        found.append(f"- inversion: unsettled: {plain(hold['inversion']['why'])}")
    if "error" in hold:
        found.append(f"- the study stopped before the tau of the loop: {plain(hold['error'])}")
    return ["Misses in hold:"] + found if found else ["Misses in hold: no misses."]


def plain(text):
    """A message on one markdown line, its pipes escaped (|V'out| stays readable): both would break a table."""
    return " ".join(str(text).split()).replace("|", "\\|")


# --- plots ------------------------------------------------------------------------------

def draw_cell(summary, gates, out):
    """Draw the cell's plots that its sections allow; {plot: file name} of those drawn."""
    ready = {"map": "map" in summary,
             "tau": not any(step in summary["left_out"] for step in STEP3) and any(m in summary for m in STEP3),
             "tauerr": bool(gates),
             "vm": "vm_map" in summary and any(m in summary for m in compare.METHODS),
             "loopgain": "loopgain" in summary,
             "inversion": "inversion" in summary and bool(inversion_offsets(summary)),
             "proof": "vm_map" in summary}
    draw = {"map": draw_map, "tau": draw_tau, "tauerr": lambda s, path: draw_tauerr(s, gates, path),
            "vm": draw_vm, "loopgain": draw_loopgain, "inversion": draw_inversion, "proof": draw_proof}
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
    figure.tight_layout()
    figure.savefig(path)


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
