"""Study report"""

import os
from pathlib import Path

from foldscan import compare, study
from foldscan.latch import study as latch_study
from foldscan.report import slopes
from foldscan.report.common import plain, this_run
from foldscan.report.dynamic import dynamic_section
from foldscan.report.figures import deferred
from foldscan.report.flop import flop_section
from foldscan.report.hold import hold_section
from foldscan.report.latch import latch_time_table, mtbf_section, read_skew, skew_intro, skew_section
from foldscan.report.liberty import liberty_section
from foldscan.report.loop import step4_section
from foldscan.report.maps import cint_table, figures_table, vm_table
from foldscan.report.model import model_section
from foldscan.report.newton import newton_section
from foldscan.report.plots import PLOTS, draw_cell, gate_values
from foldscan.report.proof import proof_section
from foldscan.report.reading import absent, load, load_hold
from foldscan.report.sync import sync_section
from foldscan.report.tau import step3_section
from foldscan.report.timing import method_time_table, paper_ratio, timing_table

__all__ = ["PLOTS", "compare", "gate_values", "method_time_table", "paper_ratio", "write"]


def write(study_folder: Path, out: Path, cells: list[str], run: str | None = None, hold=None, latches=None,
          required_latches=(), lib_folder=None, signoff_folder=None, workers=1) -> Path:
    """Write out/report.md and each cell's PNGs; return the markdown's path.

    hold: the cell whose storage loop in hold is read from CELL_hold.json (default: study.toml).
    latches: the latches and flops whose skew study is read from CELL_skew.json (default: study.toml
    default_latches); each file's mode (static, dynamic or flop) chooses its section.
    A missing file is stated in the report, or raises for a latch in required_latches.
    lib_folder: where liberty.json is read (default: BUILD/lib/CORNER beside the study's BUILD/study/CORNER);
    signoff_folder: where signoff's NAME/report.json are read (default: BUILD/signoff).
    workers: processes that lay out and write the PNGs once every figure is drawn.
    """
    with deferred(workers):
        return write_report(study_folder, out, cells, run, hold, latches, required_latches, lib_folder,
                            signoff_folder)


def write_report(study_folder, out, cells, run, hold, latches, required_latches, lib_folder, signoff_folder):
    study_folder, out = Path(study_folder), Path(out)
    config = study.settings()
    summaries = [load(study_folder / f"{cell}.json", cell) for cell in cells]
    hold = config["storage"]["cell"] if hold is None else hold
    names = list(config["default_latches"] if latches is None else latches)
    names += [cell for cell in required_latches if cell not in names]
    directions = config["skew"]["directions"]
    skews = [read_skew(study_folder, cell, directions, cell in required_latches) for cell in names]
    hold_path = study_folder / f"{hold}_hold.json"
    held = load_hold(hold_path, hold) if hold_path.is_file() else None
    out.mkdir(parents=True, exist_ok=True)
    source = study_folder.as_posix() if not study_folder.is_absolute() else os.path.relpath(study_folder)
    lines = ["# foldscan study report", "", f"Run: {run or this_run()}.", "",
             f"From {source}/CELL.json, cells: {', '.join(cells)}.", ""]
    lines += timing_table(summaries)
    latches_found = [(cell, skew, f"{source}/{cell}_skew.json") for cell, skew in zip(names, skews)]
    lines += latch_time_table(latches_found)
    for summary in summaries:
        gates = compare.gates(summary)
        drawn = draw_cell(summary, gates, out)
        lines += cell_section(summary, drawn, gates)
    lines += hold_section(held, f"{source}/{hold_path.name}", hold)
    if latches_found:
        lines += skew_intro(config["skew"], {skew.get("mode", "static") for _, skew, _ in latches_found if skew})
    build = study_folder.parent.parent
    for cell, skew, shown in latches_found:
        restarts = slopes.read_restarts(build, skew["corner"], cell) if skew else {}
        lines += latch_section(cell, skew, shown, config, out, restarts)
    if latches_found:
        lines += mtbf_section(latches_found, out)
    lines += liberty_section(lib_folder or build / "lib" / study_folder.name, signoff_folder or build / "signoff",
                             study_folder, config, out)
    lines += sync_section(build)
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def latch_section(cell, skew, shown, config, out, restarts=None):
    """A latching cell's skew study by its mode, with the settings of its own study.toml section;
    restarts: its window_deep runs (slopes.read_restarts)."""
    settings = latch_study.settings_for(config, cell)[0] if cell in config["latches"] else config["skew"]
    if skew is None or skew.get("mode", "static") == "static":
        return skew_section(cell, skew, shown, settings, out, restarts)
    if skew["mode"] == "flop":
        return flop_section(cell, skew, shown, settings, out, restarts)
    return dynamic_section(cell, skew, shown, settings, out)


def cell_section(summary, drawn, gates):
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
    lines += model_section(summary, drawn)
    lines += proof_section(summary, drawn, gates)
    lines += ["Errors:" if errors else "Errors: none.", ""]
    lines += [f"- {step}: {plain(reason)}" for step, reason in errors.items()]
    return lines + ([""] if errors else [])
