"""Run time tables"""

from foldscan import study
from foldscan.report.common import number

# Steps in study order
STEPS = [step for stage in study.STAGES for step in stage]

# Efficient Metastability Characterization for Schmitt-Triggers, section IV-A, Table I.
# Simulation time in s of each method over the metastable grid points, in the columns
# std, loop and adjust. The paper's 'static' method is our Newton.
PAPER_COLUMNS = ("std", "loop", "adjust")
PAPER_GRID_POINTS = (282, 378, 125)
PAPER_TABLE_I = {"hyst": (1.825, 2.012, 1.842), "binary": (232.279, 349.224, 104.585),
                 "map": (310.826, 318.153, 362.692), "expAC": (526.149, 806.603, 233.369),
                 "expDC": (2.047, 2.481, 1.310), "inversion": (901.588, 1552.542, 447.089),
                 "static": (0.850, 0.939, 0.853)}
PAPER_COLUMN = {"foldscan_schmitt6": "std", "foldscan_schmittloop": "loop", "foldscan_schmittadj": "adjust"}

# Method rows (label, steps, Vin points, Table I row)
METHOD_TIMES = (("map + refine", ("map", "refine"), "tested and unseen", "map"),
                ("expAC", ("expac",), "tested", "expAC"),
                ("expDC", ("expdc",), "tested", "expDC"),
                ("inversion", ("inversion",), "tested, simulated", "inversion"),
                ("Newton", ("newton",), "tested and unseen", "static"),
                ("small-signal model", ("admittance",), "tested and unseen", None),
                ("direct", ("direct",), "unseen", None))


def timing_table(summaries):
    """Wall time of each step and the ngspice runs, one row per cell."""
    lines = ["## Run time", "",
             "Wall time of each step in seconds (expdc runs no ngspice and is not timed); a step that was not "
             "run shows its error or the reason it is left out below. The small-signal model is the admittance "
             "step, checked by pz and, on the multi-node loops, by known.",
             "", "| cell | " + " | ".join(STEPS) + " | total | ngspice runs |", "|---" * (len(STEPS) + 3) + "|"]
    for s in summaries:
        lines.append(f"| {s['cell']} | " + " | ".join(step_time(s, step) for step in STEPS) +
                     f" | {sum(s['seconds'].values()):.2f} | {s['ngspice_runs']} |")
    lines += ["", *(f"Step {step} runs on the multi-node loops only, so it shows - for the single-node cells."
                    for step in study.ONLY)]
    return lines + [""]


def step_time(summary, step):
    if step in summary["seconds"]:
        return f"{summary['seconds'][step]:.2f}"
    if step in study.ONLY and not summary["multi_node"]:
        return "-"
    if step in summary["left_out"]:
        return "left out"
    if step in summary["errors"]:
        return "not run" if summary["errors"][step].startswith("not run") else "failed"
    return "not timed"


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
