"""Synchroniser section"""

import json
from pathlib import Path


def sync_section(build):
    """sync2's mappings and their timed paths in both tools, from build/synth and build/sta/paths_*."""
    build = Path(build)
    lines = ["## Synchroniser", ""]
    stats = sorted((build / "synth").glob("*.stat"))
    if not stats:
        lines += ["No mapped netlist: `make synth` and `make synth-kit` write build/synth/sync2.v and sync2_kit.v.", ""]
    for stat in stats:
        rows = [line.split() for line in stat.read_text().splitlines() if line.strip().startswith(("4 ", "1 ", "2 "))]
        cells = [row for row in rows if len(row) == 2 and not row[1].startswith(("wire", "port", "cell"))]
        shown = ", ".join(f"{count} {name}" for count, name in cells) or "no cell"
        lines += [f"build/synth/{stat.stem}.v holds {shown} (build/synth/{stat.name}).", ""]
    found = sorted((build / "sta").glob("paths_*/paths.json"))
    if not found:
        return lines + ["No timed paths: `make paths` times each mapped netlist in OpenSTA and ngspice "
                        "(build/sta/paths_NAME/paths.json).", ""]
    for path in found:
        paths = json.loads(path.read_text())
        lines += [f"{paths['netlist']} on {paths['cell']}: each path's delay runs from its launching latch's clock "
                  f"pin to the endpoint, at a period of {paths['period'] * 1e9:g} ns "
                  f"(`make paths`, build/sta/{path.parent.name}/paths.json):", "",
                  "| endpoint | edge | launched by | OpenSTA [ps] | ngspice [ps] | error [%] |", "|---|---|---|---|---|---|"]
        for row in paths["paths"]:
            lines.append(f"| {row['endpoint']} | {row['edge']} | {row['start']} | {row['sta'] * 1e12:.2f} | "
                         f"{row['spice'] * 1e12:.2f} | {row['pct']:+.2f} |")
        lines += ["", f"The worst error is {paths['worst']:.3g} %. The paths from the input port D have no cell "
                  "delay and are not compared.", ""]
    return lines
