"""foldscan command line"""

import argparse
import json
import os
import sys
from pathlib import Path

from foldscan import bench, cells, compare, kit, ngspice, pending, pool, study, studyfile
from foldscan.measure import MeasureError

USAGE = """foldscan study | liberty | attrs | bench | report | pending | mtbf

study   the Schmitt triggers' study on the default cells (study.toml) at a corner, the
        static latch's storage loop in hold and the latches' skew sweeps; writes
        build/study/CORNER/*.json and the report, and exits 1 if any step failed.
bench   one cell's fits from its study file judged under a signoff [[bench]] (--hold: the
        latch's storage loop, --skew: the latch's sweeps, --skew --deep: its window past the
        deepest run against restarted runs) on $SIGNOFF_HEADER and
        $SIGNOFF_NETLIST; prints every figure as 'name = value'.
liberty the Liberty of the own cells and of the kit's latch at a corner, from the study's files
        in build/study/CORNER and its own runs: build/lib/CORNER/*.lib and the Verilog models;
        exits 1 if a cell failed (it is left out of the library).
attrs   a written Liberty's metastability attributes against the study's files; prints
        liberty_attrs, the worst difference in %.
report  the markdown report and PNG maps from build/study.
pending print signoff/pending; exit 1 if an accuracy gate stands on it.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="foldscan", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="steps 1 to 5 on the default cells")
    run.add_argument("--cells", nargs="*", help="cells of study.toml (default: all it lists)")
    run.add_argument("--corner", default=None)
    run.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores)")
    run.add_argument("--build", default="build")
    run.add_argument("--files-only", action="store_true",
                     help="write the study files alone, no report, and exit 0 once they are written, even where "
                          "a step failed (a fault's build)")
    run.add_argument("--no-report", action="store_true",
                     help="leave the report to a later foldscan report (make study writes it after the Liberty)")
    judge = commands.add_parser("bench", help="one cell's fits judged under signoff")
    judge.add_argument("--cell", required=True)
    judge.add_argument("--study", required=True, help="the study file that make study wrote (build/study/CORNER/...)")
    judge.add_argument("--hold", action="store_true", help="the latch's storage loop in hold (study.toml [storage])")
    judge.add_argument("--skew", action="store_true", help="the latch's skew study (study.toml [latches.CELL])")
    judge.add_argument("--meas", action="store_true", help="with --skew: the .meas run alone, for tr_meas")
    judge.add_argument("--deep", action="store_true",
                       help="with --skew: the window past the deepest run against restarted runs, for window_deep")
    judge.add_argument("-j", "--jobs", type=int, default=2)
    lib = commands.add_parser("liberty", help="the Liberty files at a corner")
    lib.add_argument("--corner", default="tt")
    lib.add_argument("--cells", nargs="*", help="cells of study.toml [liberty] (default: all it lists)")
    lib.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores)")
    lib.add_argument("--build", default="build")
    attrs = commands.add_parser("attrs", help="a Liberty's metastability attributes against the study")
    attrs.add_argument("libs", nargs="+", help="written Liberty files")
    attrs.add_argument("--corner", default="tt")
    attrs.add_argument("--build", default="build")
    report = commands.add_parser("report", help="the report from build/study")
    report.add_argument("--build", default="build")
    report.add_argument("--out", default=None, help="folder (default: BUILD/report)")
    report.add_argument("--corner", default=None)
    report.add_argument("-j", "--jobs", type=int, default=None, help="processes writing the PNGs (default: the cores)")
    commands.add_parser("pending", help="print signoff/pending; fail on an accuracy row")
    rate = commands.add_parser("mtbf", help="MTBF of a characterised latch at a load")
    rate.add_argument("--cell", required=True)
    rate.add_argument("--fclk", type=float, required=True, help="clock frequency, Hz")
    rate.add_argument("--fdata", type=float, required=True, help="data transition rate, Hz")
    rate.add_argument("--tsetup", type=float, required=True, help="setup time, s")
    rate.add_argument("--load", type=float, required=True, help="load on the output, F")
    rate.add_argument("--build", default="build")
    rate.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    return {"study": run_study, "liberty": run_liberty, "bench": run_bench, "report": run_report,
            "pending": run_pending, "mtbf": run_mtbf, "attrs": run_attrs}[args.command](args)


def run_attrs(args):
    """Prints liberty_attrs, the worst relative difference in % of any written attribute from the
    study's files, and each cell's worst; exits 1 if a file is missing or an attribute differs."""
    from foldscan.liberty import check

    worst = 0.0
    for path in args.libs:
        try:
            found = check.compare(path, Path(args.build) / "study" / args.corner, study.settings())
        except (MeasureError, OSError, KeyError, ValueError) as error:
            print(f"foldscan: {path}: {error}", file=sys.stderr)
            return 1
        for name, values in found.items():
            cell_worst = max(values.values(), default=0.0)
            print(f"liberty_attrs_{compare.short(name)} = {cell_worst:.6g}")
            worst = max(worst, cell_worst)
    print(f"liberty_attrs = {worst:.6g}")
    return 0


def run_liberty(args):
    from foldscan.liberty import build

    config = study.settings()
    listed = config["liberty"]["own_cells"] + config["liberty"]["kit_cells"]
    unknown = [name for name in args.cells or [] if name not in listed]
    if unknown:
        print(f"foldscan: study.toml [liberty] lists no {', '.join(unknown)}", file=sys.stderr)
        return 2
    summary = build.run(args.corner, args.cells or listed, args.build, args.jobs, config)
    for name, entry in summary["libraries"].items():
        print(f"{name}: {entry['path']} ({', '.join(entry['cells'])})")
    failed = 0
    for name, entry in summary["cells"].items():
        for table, errors in entry.get("figures", {}).get("against_kit", {}).items():
            print(f"  {name} {table} against the kit's: median {errors['median_pct']:.1f} %, "
                  f"worst {errors['worst_pct']:+.1f} %")
        for key, reason in entry["errors"].items():
            print(f"  {name} left out, {key} failed: {reason}", file=sys.stderr)
            failed += 1
    summed = sum(sum(entry.get("seconds", {}).values()) for entry in summary["cells"].values())
    print(f"liberty: {summary['seconds']:.1f} s wall, {summed:.1f} s summed over its jobs")
    return 1 if failed else 0


def run_study(args):
    config = study.settings()
    corner = kit.corner(args.corner or config["corner"])
    hold = config["storage"]
    table = cells.load()
    known = {*config["cells"], *config["latches"], hold["cell"]}
    unknown = [name for name in args.cells or [] if name not in table or name not in known]
    if unknown:
        print(f"foldscan: no study settings for {', '.join(unknown)}", file=sys.stderr)
        return 2
    names = [name for name in args.cells or config["default_cells"] if name in config["cells"]]
    studies = [study.CellStudy(ngspice.own_setup(table[name], corner, args.build), config) for name in names]
    failed = 0
    for summary in study.run(studies, args.jobs):
        path = studyfile.write(summary, args.build)
        print(f"{summary['cell']}: {path}")
        print_needed(summary)
        for step, reason in summary["errors"].items():
            print(f"  {step} failed: {reason}", file=sys.stderr)
            failed += 1
    if not args.cells or hold["cell"] in args.cells:
        failed += run_hold(table[hold["cell"]], hold, corner, config, args.build)
    else:  # a hold summary left from an earlier run must not stand in this run's report
        (Path(args.build) / "study" / corner.name / f"{hold['cell']}_hold.json").unlink(missing_ok=True)
    latches = [name for name in config["default_latches"] if not args.cells or name in args.cells]
    for name in config["default_latches"]:
        if name not in latches:  # a skew summary left from an earlier run must not stand in this run's report
            (Path(args.build) / "study" / corner.name / f"{name}_skew.json").unlink(missing_ok=True)
    for name, summary in skew_studies([table[name] for name in latches], corner, config, args.build, args.jobs):
        failed += write_skew(table[name], summary, args.build)
    if args.files_only:
        return 0
    if args.no_report:
        return 1 if failed else 0
    from foldscan import report

    studied = [name for name in config["default_latches"] if not args.cells or name in args.cells]
    print(report.write(Path(args.build) / "study" / corner.name, Path(args.build) / "report", names,
                       required_latches=studied))
    return 1 if failed else 0


def skew_studies(latches, corner, config, build, jobs):
    """The latches' skew studies (study.toml [latches.CELL]) side by side on one set of workers,
    so that no worker idles at the end of one cell's sweeps; [(cell name, summary)] in order."""
    from concurrent.futures import ThreadPoolExecutor

    from foldscan import pool
    from foldscan.latch import study as latch_study

    # the longest jobs first: a flop's master and slave sweeps, then the kit's latches
    first = sorted(latches, key=lambda cell: (cell.kind != "flop", not cell.netlist.startswith("$PDK_ROOT")))
    with pool.shared(jobs), ThreadPoolExecutor(max(1, len(first))) as cells:
        futures = {cell.name: cells.submit(latch_study.run, ngspice.own_setup(cell, corner, build), config, jobs)
                   for cell in first}
        return [(cell.name, futures[cell.name].result()) for cell in latches]


def write_skew(cell, summary, build):
    """Write a latch's skew study and say what misses; returns 1 if a sweep failed or a figure misses."""
    from foldscan.latch import study as latch_study

    path = studyfile.write(summary, build, f"{cell.name}_skew")
    print(f"{cell.name} (skew): {path}")
    for key, reason in summary["errors"].items():
        print(f"  sweep {key} failed: {reason}", file=sys.stderr)
    for name, value in latch_study.bench_figures(summary):
        limit = compare.spec_limit(f"{name}_{compare.short(cell.name)}", latch_study.spec_file(cell.name))
        if limit is not None and not value <= limit:
            print(f"  misses: {name}_{compare.short(cell.name)} measured {value:.4g}, limit {limit:g}")
    return 1 if summary["errors"] else 0


def run_hold(cell, hold, corner, config, build):
    """The static latch's storage loop in hold (study.toml [storage]); returns 1 if it failed."""
    setup = ngspice.own_setup(cell, corner, build)
    setup.pins, setup.study = dict(hold["pins"]), "hold"
    try:
        summary = study.hold_loop(setup, config)
    except Exception as error:  # reported, never a default
        print(f"{cell.name} (hold) failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    path = studyfile.write(summary, build, f"{cell.name}_hold")
    print(f"{cell.name} (hold): {path}")
    return 0


def run_bench(args):
    config = study.settings()
    cell = cells.cell(args.cell)
    setup = ngspice.signoff_setup(cell, os.environ)
    try:
        summary = studyfile.read_study(args.study, cell.name, setup.corner.name)
    except studyfile.StudyFileError as error:
        print(f"foldscan bench: {error}", file=sys.stderr)
        return 2
    try:
        if args.skew and args.deep:
            from foldscan.latch import deep

            figures, errors = deep.run(setup, config, summary, args.jobs)
        elif args.skew:
            from foldscan.latch import bench as latch_bench

            figures, errors = latch_bench.run(setup, config, summary, args.jobs, args.meas)
        elif args.hold:
            figures, errors = bench.hold(setup, config, summary, args.jobs)
        else:
            figures, errors = bench.schmitt(setup, config, summary, args.jobs)
    except studyfile.StudyFileError as error:
        print(f"foldscan bench: {args.study}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for key, reason in errors.items():
        print(f"foldscan: {key} failed: {reason}", file=sys.stderr)

    # a failed measurement leaves its figure out, which fails its row; a failed simulation
    # fails the bench
    return 1 if any("NgspiceError" in reason for reason in errors.values()) else 0


def bench_figures(summary):
    """The figures of one cell's study, named as the [[spec]] rows read them; a missing value is inf."""
    figures = []
    if "hyst" in summary:
        figures += [("v_l", summary["hyst"]["v_l"]), ("v_h", summary["hyst"]["v_h"])]
    if "cint" in summary and not summary["multi_node"]:
        figures.append(("cint_known", summary["cint"]["known_pct"]))
    if "model" in summary:
        figures += [("model_slope", compare.model_slope(summary)), ("model_pz", compare.model_pz(summary))]
    if summary["multi_node"]:
        figures.append(("model_known", compare.model_known(summary)))
    figures += [(name, gate["worst"]) for name, gate in compare.gates(summary).items()]
    return figures + bench.study_figures(summary)


def print_needed(summary):
    """Print what the run misses: accuracy gates as plain lines, other rows as the pending row they need."""
    cell = compare.short(summary["cell"])
    for name, value in bench_figures(summary):
        row = f"{name}_{cell}"
        limit = compare.spec_limit(row)
        if limit is None or value <= limit:
            continue
        if pending.ACCURACY.match(f"foldscan:spec:{row}"):
            print(f"  misses: {row}  measured {value:.4g}, limit {limit:g}")
        else:
            print(f"  needs on signoff/pending: foldscan:spec:{row}  measured {value:.4g}")
    for line in compare.misses(summary, compare.gates(summary)):
        print(f"  misses: {line}")


def run_report(args):
    from foldscan import report

    config = study.settings()
    corner = args.corner or config["corner"]
    out = Path(args.out or Path(args.build) / "report")
    path = report.write(Path(args.build) / "study" / corner, out, config["default_cells"], workers=pool.workers(args.jobs))
    print(path)
    return 0


def run_mtbf(args):
    from foldscan.latch import mtbf

    config = study.settings()
    corner = args.corner or config["corner"]
    cell = cells.cell(args.cell)
    path = Path(args.build) / "study" / corner / f"{cell.name}_skew.json"
    try:
        value = mtbf.from_study(path, cell.name, cell.kind, args.load, args.fclk, args.fdata, args.tsetup)
        summary = json.loads(path.read_text())
        note = (mtbf.source(summary, args.load, mtbf.resolving_time(args.fclk, args.tsetup))
                if summary.get("mode", "static") == "static" else None)
    except MeasureError as error:
        print(f"foldscan mtbf: {error}", file=sys.stderr)
        return 2
    print(f"MTBF = {value:.6g} s")
    if note:
        print(f"window {note}")
    return 0


def run_pending(args):
    standing = pending.check()
    for row in standing:
        print(f"foldscan: the accuracy gate {row.key} stands on signoff/pending, where it never may", file=sys.stderr)
    return 1 if standing else 0
