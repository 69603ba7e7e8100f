"""Latch windows past the deepest run, against restarted runs"""

import argparse
import copy
import json
import math
import sys

from foldscan import pool
from foldscan.latch import fits, restart
from foldscan.latch.window import Anchor
from foldscan.measure import MeasureError


def judged_load(summary):
    """The load window_deep judges: the least characterised load."""
    loads = summary.get("figures", {}).get("per_load", {})
    named = [(loads[name]["load"], name) for name in summary.get("loads") or [] if name in loads]
    if not named:
        raise MeasureError(f"{summary.get('cell')} has no characterised load")
    return min(named)


def sides(summary, name):
    """[(direction, side, anchor entry)] of every side with a window at load name; a side with a
    window and no anchor is an error."""
    windows = summary.get("figures", {}).get("windows", {}).get(name)
    if not windows:
        raise MeasureError(f"{summary.get('cell')} has no anchors at {name}")
    found = []
    for direction in sorted(windows):
        for side in fits.SIDES:
            entry = windows[direction].get(side)
            if entry is None or "error" in entry:
                reason = entry["error"] if entry else "none was recorded"
                raise MeasureError(f"the {direction} {side} side at {name} has no anchor: {reason}")
            if entry.get("window") != "none":
                found.append((direction, side, entry))
    if not found:
        raise MeasureError(f"no side at {name} has a window")
    return found


def error_pct(entry, restarted, t):
    """The anchored window at t over the restarted runs' window there, less 1, in %."""
    if not (isinstance(restarted, (int, float)) and restarted > 0):
        raise MeasureError(f"the restarted runs give no window at {t:.4g} s: {restarted}")
    return 100 * (math.exp(Anchor.from_dict(entry).ln_width(t)) / restarted - 1)


def decided(found, tau, share):
    """A restart judges a side only if every stage's separatrix lies within share of where its two
    states put it (the ratio agreement), and its first stage's window matches the sweep's within
    share where the two overlap (tau: the side's, to turn that tr into a window)."""
    ratios = [stage["ratio_agreement"] for stage in found["stages"]]
    if not ratios or max(ratios) > share:
        raise MeasureError(f"a restarted stage's separatrix lies {max(ratios, default=math.inf):.2%} from its "
                           f"prediction, more than {share:.0%}")
    gap = found.get("sweep_overlap")
    if gap is None:
        raise MeasureError("no restarted run falls among the sweep's, so nothing ties the restart to it")
    if math.expm1(abs(gap) / tau) > share:
        raise MeasureError(f"the restarted runs lie {gap * 1e12:+.2f} ps off the sweep's, more than {share:.0%} "
                           "in the window")


def figure(found, errors):
    """window_deep: the largest error in size over the judged sides; a side that was not judged,
    or none judged, is unbounded."""
    return math.inf if errors else fits.worst(abs(pct) for pct in found)


def run(setup, config, summary, n_workers=None):
    """window_deep: every side with a window at the judged load, restarted past the floor
    (foldscan/latch/restart.py) on this setup's netlist, against the study's anchors at [restart]
    deep_at; the figure is the largest error in size, in %."""
    t = config["restart"]["deep_at"]
    try:
        if t not in config["restart"]["w_at"]:
            raise MeasureError(f"study.toml [restart] w_at does not hold deep_at ({t:g} s)")
        load, name = judged_load(summary)
        judged = sides(summary, name)
    except MeasureError as error:
        return [("window_deep", math.inf)], {"window_deep": f"MeasureError: {error}"}

    def job(direction, side):
        local = copy.copy(setup)
        local.pins = dict(setup.pins)
        sweep = summary["sweeps"][name][direction]
        folder = local.folder(f"deep/{name}_{direction}_{side}")
        try:
            found = restart.side(local, load, direction, side, sweep, config, folder)
        except Exception as error:  # kept with the side's runs for the report, then raised again
            write(folder, {"side": side, "error": f"{type(error).__name__}: {error}"})
            raise
        write(folder, found)
        return found

    jobs = [((direction, side), lambda direction=direction, side=side: job(direction, side))
            for direction, side, _ in judged]
    results = dict(pool.run(jobs, n_workers, label=f"{setup.cell.name} window_deep"))
    errors, found = {}, []
    for direction, side, entry in judged:
        outcome = results[(direction, side)]
        key = f"window_deep {name} {direction} {side}"
        try:
            if isinstance(outcome, Exception):
                raise outcome
            decided(outcome, summary["sweeps"][name][direction]["fits"][side]["tau"], config["restart"]["decided_within"])
            pct = error_pct(entry, outcome["W"].get(repr(t)), t)
            found.append(pct)
            print(f"{key}: {pct:+.2f} % (ratio agreement {max(s['ratio_agreement'] for s in outcome['stages']):.2%}, "
                  f"against the sweep {sweep_text(outcome.get('sweep_overlap'))})")
        except (MeasureError, KeyError, TypeError) as error:
            errors[key] = f"{type(error).__name__}: {error}"
    return [("window_deep", figure(found, errors))], errors


def write(folder, found):
    """restart.json in a side's folder, which the report reads."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "restart.json").write_text(json.dumps(found, indent=1, default=str))


def sweep_text(gap):
    return "no overlap" if gap is None else f"{gap * 1e12:+.2f} ps"


def main(argv=None):
    from foldscan import cells, kit, ngspice, studyfile
    from foldscan.study import settings

    parser = argparse.ArgumentParser(description="window_deep of a latching cell on foldscan's own header")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--study", required=True, help="build/study/CORNER/CELL_skew.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        summary = studyfile.read_study(args.study, args.cell, args.corner)
    except studyfile.StudyFileError as error:
        print(f"foldscan.latch.deep: {error}", file=sys.stderr)
        return 2
    setup = ngspice.own_setup(cells.cell(args.cell), kit.corner(summary["corner"]), args.build)
    setup.study = "skew"
    figures, errors = run(setup, settings(), summary, args.jobs)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for key, reason in errors.items():
        print(f"foldscan.latch.deep: {key} failed: {reason}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
