"""Report text helpers"""

import datetime
import shlex
import subprocess
import sys
from pathlib import Path

from foldscan import ROOT

# Unit scales
UA, FF, PS, MV, UV, NS, PER_US = 1e6, 1e15, 1e12, 1e3, 1e6, 1e9, 1e-6

# Step 3 method labels
STYLE = {"expac": "expAC", "expdc": "expDC", "direct": "direct"}


def this_run():
    """The command, the commit of the repository (or why there is none) and the date."""
    return f"`{command()}`, {commit()}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"


def command():
    program = Path(sys.argv[0])
    args = " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    if program.name == "__main__.py" and program.parent.name == "foldscan":
        return f"python -m foldscan {args}"
    if program.name == "foldscan":
        return f"foldscan {args}"
    return f"foldscan.report.write from {program.name}"


def commit():
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        return f"git commit unknown (git unavailable: {error})"
    return f"git commit {head}" + (" with uncommitted changes" if dirty else "")


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def plain(text):
    """A message on one markdown line, its pipes escaped (|V'out| stays readable): both would break a table."""
    return " ".join(str(text).split()).replace("|", "\\|")


def number(value, spec):
    return "-" if value is None else format(value, spec)
