"""Mean time between failures"""

import json
import math
from pathlib import Path

from foldscan.latch import fits
from foldscan.measure import MeasureError


def resolving_time(fclk, tsetup):
    """A latch resolves for half a clock period less setup (Analysis of Metastable Operation in a
    CMOS Dynamic D-Latch, section 5, equation 12, with T taken as Tc)."""
    if not (fclk > 0 and tsetup >= 0):
        raise MeasureError(f"a clock of {fclk:g} Hz and a setup of {tsetup:g} s give no resolving time")
    tr = 1 / (2 * fclk) - tsetup
    if not tr > 0:
        raise MeasureError(f"half the period of {fclk:g} Hz less the setup of {tsetup:g} s leaves no time to resolve")
    return tr


def window(sides, tr):
    """Delta T(tr) = sum over the window's sides of T0 exp(-tr / tau) (same paper, equation 1).

    A side is (T0, tau) or (T0, tau, visible_from): a buffered output shows a side's hang only
    from that tr on, so shorter tr take the width there."""
    width = 0.0
    for side in sides:
        t0, tau = side[0], side[1]
        visible_from = side[2] if len(side) > 2 else 0.0
        if t0 > 0:
            width += t0 * math.exp(-max(tr, visible_from) / tau)
    return width


def latch(directions, fclk, fdata, tsetup):
    """MTBF = 1 / (f_D f_CK Delta T(tr)), same paper, equations 13 and 14.

    directions: for each D direction the (T0, tau) of each side of its window; D rises and
    falls equally often, so Delta T is their mean."""
    if not directions or not all(directions):
        raise MeasureError("no window to judge")
    if not fdata > 0:
        raise MeasureError(f"a data rate of {fdata:g} Hz gives no failures to count")
    tr = resolving_time(fclk, tsetup)
    width = sum(window(sides, tr) for sides in directions) / len(directions)
    if not width > 0:
        raise MeasureError("the window is empty on every side: the formula gives no failures")
    return 1 / (fdata * fclk * width)


def characterised(summary):
    """{load: per_load figures} of the loads a fit saw, from a latch study's summary."""
    names = summary.get("loads") or []
    per_load = summary.get("figures", {}).get("per_load", {})
    found = {per_load[name]["load"]: per_load[name] for name in names if name in per_load}
    if len(found) < 2 or len(found) != len(names):
        raise MeasureError(f"{summary.get('cell')} has {len(found)} characterised loads of {len(names)}: no fit to use")
    return found


def at_load(summary, load):
    """For each direction, the (T0, tau, visible_from) of each side at load: a characterised load's
    own fits, or between loads ln T0 and ln tau interpolated (a side whose window shows at some
    loads only can't be, and is refused there)."""
    known = characterised(summary)
    exact = [value for value in known if abs(value - load) <= 1e-9 * value]
    if exact:
        found = known[exact[0]]["directions"]
        return [[(side["t0"], side["tau"], side["visible_from"]) for side in direction["sides"].values()]
                for direction in found.values()]
    table = fits.curves(known)
    directions = {}
    for (direction, side), curve in table.items():
        directions.setdefault(direction, []).append((curve.t0(load), curve.tau(load), curve.visible_from(load)))
    return list(directions.values())


def from_study(path, cell, kind, load, fclk, fdata, tsetup):
    """MTBF of a characterised latch at a load, from its study file."""
    if kind != "latch":
        raise MeasureError(f"{cell} is a {kind}; the latch formula does not apply to it")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{cell} has no skew study at {path}")
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise MeasureError(f"{path} holds {summary.get('cell')!r}, not {cell}")
    return latch(at_load(summary, load), fclk, fdata, tsetup)
