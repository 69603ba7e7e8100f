"""Check Yosys's log, stat and netlist for sync2"""

import re
import sys
from pathlib import Path

COUNT = 4


def stat_cells(text):
    """Cell types and counts from the stat table."""
    cells = {}
    for count, name in re.findall(r"^\s+(\d+)\s{3}(\S+)\s*$", text, re.MULTILINE):
        cells[name] = int(count)
    return cells


def netlist_cells(text):
    """Cell types instantiated in the written netlist."""
    module = re.search(r"^module sync2\b.*?^endmodule", text, re.MULTILINE | re.DOTALL)
    if not module:
        return None
    return re.findall(r"^\s*\\?([^\s(]+)\s+\\?[^\s(]+\s*\(\s*$", module.group(0), re.MULTILINE)


def main(folder, name="sync2", cell="foldscan_dlatch"):
    folder = Path(folder)
    problems = []

    # read what Yosys wrote
    try:
        log = (folder / f"{name}.log").read_text()
        stat = (folder / f"{name}.stat").read_text()
        netlist = (folder / f"{name}.v").read_text()
    except OSError as error:
        print(f"synth check: {error}")
        return 1

    # look for warnings and errors
    for line in log.splitlines():
        if re.search(r"warning|error", line, re.IGNORECASE):
            problems.append(f"log: {line.strip()}")

    # count the cells in stat
    cells = stat_cells(stat)
    print(f"synth check: stat lists {cells or 'no cells'}")
    if cells.get(cell) != COUNT:
        problems.append(f"stat: {cells.get(cell, 0)} {cell}, not {COUNT}")
    for name in cells:
        if name != cell:
            problems.append(f"stat: {cells[name]} {name}")

    # count the cells in the netlist
    instances = netlist_cells(netlist)
    if instances is None:
        problems.append("netlist: no module sync2")
    else:
        print(f"synth check: the netlist instantiates {len(instances)} cells")
        if instances.count(cell) != COUNT:
            problems.append(f"netlist: {instances.count(cell)} {cell}, not {COUNT}")
        for name in sorted(set(instances) - {cell}):
            problems.append(f"netlist: {instances.count(name)} {name}")

    for problem in problems:
        print(f"synth check: {problem}")
    print("synth check: " + ("FAILED" if problems else f"{COUNT} {cell} and no other cell"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:] or ["build/synth"])))
