"""Deliberate test bug: GATE to Q doubled in a written Liberty"""

import re
import sys
from pathlib import Path


def doubled(text, cell="foldscan_dlatch"):
    """The Liberty text with every cell_rise and cell_fall value of the cell's rising_edge arc from
    GATE doubled, so that the timed paths' check can be shown to catch it."""
    lines, inside_cell, arc, table, changed = text.splitlines(keepends=True), False, False, False, 0
    for k, line in enumerate(lines):
        if re.match(r'\s*cell \("', line):
            inside_cell = f'cell ("{cell}")' in line
        if not inside_cell:
            continue
        if 'related_pin : "GATE"' in line:
            arc = True
        elif re.match(r"\s*timing \(\)", line):
            arc = False
        if arc and re.match(r'\s*timing_type : "(?!rising_edge)', line):
            arc = False
        if arc and re.match(r"\s*cell_(rise|fall) \(", line):
            table = True
        elif table and re.match(r"\s*(rise|fall)_transition \(", line):
            table = False
        if table and ("values(" in line or line.lstrip().startswith('"')):
            lines[k] = re.sub(r"-?\d+\.\d+", lambda m: f"{2 * float(m.group(0)):.10f}", line)
            changed += 1
    if not changed:
        raise SystemExit(f"double_gate_q: no GATE to Q table of {cell} found")
    return "".join(lines)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    cell = "foldscan_dlatch"
    if arguments[:1] == ["--cell"]:
        cell, arguments = arguments[1], arguments[2:]
    for name in arguments or sorted(str(p) for p in Path("build/lib").glob("*/*.lib")):
        path = Path(name)
        text = path.read_text()
        if f'cell ("{cell}")' in text:
            path.write_text(doubled(text, cell))
            print(f"double_gate_q: {cell} in {path} changed")
