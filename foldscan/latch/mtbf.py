"""Mean time between failures"""

import json
import math
import sys
from pathlib import Path

from foldscan.admittance import Model
from foldscan.latch import fits
from foldscan.latch.window import Anchor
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

    A side is (T0, tau), (T0, tau, visible_from) or (T0, tau, visible_from, anchor): a buffered
    output shows a side's hang only from that tr on, so shorter tr take the width there, and
    past the anchor's deepest run the width is carried toward the hold loop's tau
    (foldscan/latch/window.py)."""
    width = 0.0
    for side in sides:
        t0, tau = side[0], side[1]
        visible_from = side[2] if len(side) > 2 else 0.0
        anchor = side[3] if len(side) > 3 else None
        if t0 > 0 and anchor is not None and tr > anchor.t_d:
            width += math.exp(anchor.ln_width(tr))
        elif t0 > 0:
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
    if not any(side[0] > 0 for sides in directions for side in sides):
        raise MeasureError("the window is empty on every side: the formula gives no failures")
    tr = resolving_time(fclk, tsetup)
    width = sum(window(sides, tr) for sides in directions) / len(directions)

    # report a window below the smallest float as an MTBF beyond the largest
    return 1 / (fdata * fclk * width) if width > 0 else math.inf


def dynamic(directions, fclk, fdata, tsetup):
    """MTBF of the dynamic latch, 1 / (f_D f_CK (Delta T_1 + A exp(-tr / tau))) (same paper,
    section 5, equation 14); Delta T_1 = TC2 - TC1 bounds it whatever tr (equation 18).
    directions: (Delta T_1, A, tau) of each D direction, averaged."""
    if not directions:
        raise MeasureError("no window to judge")
    if not fdata > 0:
        raise MeasureError(f"a data rate of {fdata:g} Hz gives no failures to count")
    tr = resolving_time(fclk, tsetup)
    width = sum(dt1 + a * math.exp(-tr / tau) for dt1, a, tau in directions) / len(directions)
    if not width > 0:
        raise MeasureError("the window is empty: the formula gives no failures")
    return 1 / (fdata * fclk * width)


def flop(t0, tau_master, tau_slave, fclk, fdata, tsetup, duty=0.5):
    """MTBF of a master-slave flop over the whole period less setup: the master resolves while the
    clock is high and the slave while it is low, MTBF = exp(T_high / tau_m + (T_low - t_S) / tau_s)
    / (T0 f_clk f_data)."""
    if not (fclk > 0 and fdata > 0 and t0 > 0 and tau_master > 0 and tau_slave > 0 and 0 < duty < 1):
        raise MeasureError("the flop formula needs positive rates, T0 and taus, and a duty between 0 and 1")
    high, low = duty / fclk, (1 - duty) / fclk
    if not low > tsetup >= 0:
        raise MeasureError(f"the low phase of {low:g} s leaves no time to resolve after a setup of {tsetup:g} s")
    exponent = high / tau_master + (low - tsetup) / tau_slave - math.log(t0 * fclk * fdata)
    return math.exp(exponent) if exponent < math.log(sys.float_info.max) else math.inf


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
        name = fits.load_name(exact[0])
        found = known[exact[0]]["directions"]
        anchors = summary.get("figures", {}).get("windows", {}).get(name, {})
        return [[(side["t0"], side["tau"], side["visible_from"], anchor_of(anchors, direction, key, side))
                 for key, side in sides["sides"].items()] for direction, sides in found.items()]
    table = fits.curves(known)
    directions = {}
    for (direction, side), curve in table.items():
        directions.setdefault(direction, []).append((curve.t0(load), curve.tau(load), curve.visible_from(load)))
    return list(directions.values())


def anchor_of(anchors, direction, side, fit):
    """A side's anchor past its deepest run; None for a side without a window, and an error for
    a side with a window but no anchor."""
    if fit["t0"] == 0.0:
        return None
    entry = anchors.get(direction, {}).get(side)
    if entry is None or "error" in entry:
        reason = entry["error"] if entry else "none was recorded"
        raise MeasureError(f"the {direction} {side} side has no anchor past its deepest run: {reason}")
    return Anchor.from_dict(entry)


def from_study(path, cell, kind, load, fclk, fdata, tsetup):
    """MTBF of a characterised latch or flop at a load, from its study file; a flop takes the
    flop formula, never the latch one, and the dynamic latch its own."""
    if kind not in ("latch", "flop"):
        raise MeasureError(f"{cell} is a {kind}: no MTBF formula applies to it")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{cell} has no skew study at {path}")
    summary = json.loads(path.read_text())
    if summary.get("cell") != cell:
        raise MeasureError(f"{path} holds {summary.get('cell')!r}, not {cell}")
    mode = summary.get("mode", "static")
    if (mode == "flop") != (kind == "flop"):
        raise MeasureError(f"{cell} is a {kind}, and its study file is of a {mode} cell")
    if mode == "flop":
        return flop_from(summary, load, fclk, fdata, tsetup)
    if mode == "dynamic":
        return dynamic(dynamic_at(summary, load), fclk, fdata, tsetup)
    return latch(at_load(summary, load), fclk, fdata, tsetup)


def exact_load(summary, load):
    """The characterised load name equal to load; a flop or the dynamic latch is not interpolated."""
    names = [name for name in summary.get("loads", []) if name == fits.load_name(load)]
    if not names:
        raise MeasureError(f"{summary.get('cell')} is characterised at {', '.join(summary.get('loads', []))} only, "
                           f"not at {load * 1e15:g} fF")
    return names[0]


def dynamic_at(summary, load):
    found = summary.get("figures", {}).get("per_load", {}).get(exact_load(summary, load))
    if not found or set(found["directions"]) != {"rise", "fall"}:
        raise MeasureError(f"{summary.get('cell')} has no fit of both D directions at {load * 1e15:g} fF")
    return [(d["dt1"], d["a"], d["tau"]) for d in found["directions"].values()]


def flop_from(summary, load, fclk, fdata, tsetup):
    """The master's T0 and tau (means over the D directions) and the slave's tau from its model."""
    name = exact_load(summary, load)
    master = summary.get("figures", {}).get("per_load", {}).get(name)
    slave = summary.get("slave_models", {}).get(name)
    if not master or not slave:
        raise MeasureError(f"{summary.get('cell')} has no master fit or no slave model at {load * 1e15:g} fF")
    return flop(master["t0"], master["tau"], Model.from_summary(slave).tau(0.0), fclk, fdata, tsetup)
