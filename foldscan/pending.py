"""Pending list"""

import re
from dataclasses import dataclass
from pathlib import Path

from foldscan import ROOT

PATH = ROOT / "signoff" / "pending"
# signoff items that are accuracy gates, and the points rows that would excuse a point of one
ACCURACY = re.compile(r"^((foldscan|kitcells)[^:]*:(spec:(tau_expac|tau_expdc|vm_spread|tr_predict|load_predict|window_deep|window_unseen|sta_paths|setup_qload|hold_qload|pulse_qload|dpin_delay|dpin_path)\w*|reference|arcs)(:|$)"
                      r"|points:(tau|vm)_)")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str


def rows(text):
    """The rows of the list; a row without a reason of three words or more is an error."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") < 1 or len(reason.split()) < 3:
            raise ValueError(f"signoff/pending line {number}: a row is NAME:CHECK[:ITEM] and a reason of three words or more")
        found.append(Row(key, reason.strip()))
    return found


def accuracy_rows(found):
    return [row for row in found if ACCURACY.match(row.key)]


def check(path=PATH):
    """Print the list; return the accuracy rows that stand on it (none may)."""
    found = rows(Path(path).read_text())
    for row in found:
        print(f"{row.key}  {row.reason}")
    return accuracy_rows(found)
