"""Synchroniser section"""

import json
from pathlib import Path


def sync_section(build):
    """sync2's mapping and its timed paths in both tools, from build/synth and build/sta/paths."""
    build = Path(build)
    lines = ["## Synchroniser", ""]
    stat = build / "synth" / "sync2.stat"
    if stat.is_file():
        cells = [line.split() for line in stat.read_text().splitlines() if line.strip().endswith("foldscan_dlatch")]
        count = cells[-1][0] if cells else "no"
        lines += [f"`make synth` maps synth/sync2.v onto {count} foldscan_dlatch (build/synth/sync2.stat).", ""]
    else:
        lines += ["No mapped netlist: `make synth` writes build/synth/sync2.v.", ""]
    found = build / "sta" / "paths" / "paths.json"
    if not found.is_file():
        return lines + ["No timed paths: `make paths` times the mapped netlist in OpenSTA and ngspice "
                        "(build/sta/paths/paths.json).", ""]
    paths = json.loads(found.read_text())
    lines += [f"Each path's delay runs from its launching latch's clock pin to the endpoint, at a period of "
              f"{paths['period'] * 1e9:g} ns (`make paths`, build/sta/paths/paths.json):", "",
              "| endpoint | edge | launched by | OpenSTA [ps] | ngspice [ps] | error [%] |", "|---|---|---|---|---|---|"]
    for row in paths["paths"]:
        lines.append(f"| {row['endpoint']} | {row['edge']} | {row['start']} | {row['sta'] * 1e12:.2f} | "
                     f"{row['spice'] * 1e12:.2f} | {row['pct']:+.2f} |")
    lines += ["", f"The worst error is {paths['worst']:.3g} %. The paths from the input port D have no cell delay "
              "and are not compared.", ""]
    return lines
