"""Tau sections"""

import math

from foldscan import compare
from foldscan.report.common import plain
from foldscan.report.reading import STEP3, absent, failed, loads


def pct_text(pct):
    return f"{pct:.2f}" if math.isfinite(pct) else "unbounded (a point failed)"


def step3_section(summary, drawn):
    cell = summary["cell"]
    lines = [f"### {cell}: step 3, tau and V_M (expAC, expDC, direct)", ""]
    left = [step for step in STEP3 if step in summary["left_out"]]
    lines += [f"- {step}: left out: {plain(summary['left_out'][step])}" for step in left]
    if len(left) == len(STEP3):
        return lines + [""]
    if summary["multi_node"]:
        lines += [f"{cell} is a multi-node loop. Its expDC is the small-signal model's tau at V_M^newton, which "
                  "needs no C_int and gives no V_M, and its expAC and direct runs start every loop node on the "
                  "model's unstable eigenvector.", ""]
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


def gate_table(summary, gates):
    """Each tau gate: its worst error, its limit, and how its unseen and tested points were counted."""
    lines = ["Tau gates (compare.gates): the error of each method's published tau(Vin) against the direct runs "
             "at the unseen Vin.", "",
             "| figure | worst error [%] | limit [%] | unseen judged | unseen failed | tested failed |",
             "|---|---|---|---|---|---|"]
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
            limit = compare.spec_limit(f"{figure}_{compare.short(summary['cell'])}")
            lines.append(f"| {figure} | {pct_text(gate['worst'])} | {'no row' if limit is None else f'{limit:g}'} "
                         f"| {len(errors)} | {sum(e is None for e in errors.values())} "
                         f"| {len(gate['failed_tested'])} |")
    return lines
