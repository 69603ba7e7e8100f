"""Mean time between failures"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from foldscan.admittance import Model
from foldscan.latch import fits
from foldscan.latch.window import Anchor, ln_sum
from foldscan.latch.window import ln_width as side_ln_width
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
    output shows a side's hang only from visible_from on, so a shorter tr is refused, and past the
    anchor's deepest run the width is carried toward the hold loop's tau
    (foldscan/latch/window.py)."""
    width = 0.0
    for side in sides:
        t0, tau = side[0], side[1]
        visible_from = side[2] if len(side) > 2 else 0.0
        anchor = side[3] if len(side) > 3 else None
        if t0 > 0 and tr < visible_from:
            raise MeasureError(f"a resolving time of {tr:.4g} s is shorter than a side's shortest swept tr "
                               f"({visible_from:.4g} s)")
        if t0 > 0 and anchor is not None and tr > anchor.t_d:
            width += math.exp(anchor.ln_width(tr))
        elif t0 > 0:
            width += t0 * math.exp(-tr / tau)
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


def load_window(summary, name, tr):
    """ln Delta T(tr) at a characterised load, the mean over D directions of the sum over each
    direction's sides (a side's fit up to its deepest run, carried past it), and the sides
    carried past their deepest run. A tr shorter than a side's shortest swept tr is refused."""
    entry = summary["figures"]["per_load"][name]
    anchors = summary.get("figures", {}).get("windows", {}).get(name, {})
    totals, carried = [], []
    for direction, found in entry["directions"].items():
        terms = []
        for side, fit in found["sides"].items():
            anchor = anchor_of(anchors, direction, side, fit)
            try:
                terms.append(side_ln_width(fit, anchor, tr))
            except MeasureError as error:
                raise MeasureError(f"{summary.get('cell')} at {name}, D {direction}, {side} side: {error}") from None
            if anchor is not None and tr > anchor.t_d:
                carried.append(f"{name} D {direction} {side}")
        totals.append(ln_sum(terms))
    return ln_sum(totals) - math.log(len(totals)), carried


def at_load(summary, load, tr):
    """(ln Delta T(tr), the sides carried past their deepest run) at any load inside the
    characterised range: a characterised load's own window; between two of them, ln Delta T +
    tr / tau interpolated linearly against ln load at this tr, less tr / tau at the load, with
    each tau the hold loop model's at that load (model_tau)."""
    known = characterised(summary)
    loads = sorted(known)
    if not loads[0] * (1 - 1e-9) <= load <= loads[-1] * (1 + 1e-9):
        raise MeasureError(f"{summary.get('cell')}: {load * 1e15:g} fF lies outside the characterised loads, "
                           f"{loads[0] * 1e15:g} to {loads[-1] * 1e15:g} fF")
    exact = [value for value in loads if abs(value - load) <= 1e-9 * value]
    if exact:
        return load_window(summary, fits.load_name(exact[0]), tr)
    upper = next(k for k, value in enumerate(loads) if value > load)
    ends = []
    for value in (loads[upper - 1], loads[upper]):
        ln_width, carried = load_window(summary, fits.load_name(value), tr)
        if ln_width == -math.inf:
            raise MeasureError(f"{summary.get('cell')} has no window at {value * 1e15:g} fF, so none is "
                               "interpolated beside it")
        ends.append((value, ln_width + tr / model_tau(summary, value), carried))
    (low, level_low, carried_low), (high, level_high, carried_high) = ends
    share = math.log(load / low) / math.log(high / low)
    level = level_low + share * (level_high - level_low)
    return level - tr / model_tau(summary, load), carried_low + carried_high


def model_tau(summary, load):
    """The hold loop model's tau at load: the own latch's model at that load itself; a kit
    latch's, whose model is built at each characterised load, ln tau interpolated against ln load
    between those models (never between the sweeps' fits)."""
    from foldscan.latch import study

    if "model" in summary:
        return Model.from_summary(summary["model"]).tau(load)
    table = sorted((summary["figures"]["per_load"][name]["load"], entry["tau"])
                   for name, entry in study.loop_table(summary).items() if name in summary.get("loads", []))
    if not table:
        raise MeasureError(f"{summary.get('cell')} has no hold loop model, so no tau at {load * 1e15:g} fF")
    loads, taus = zip(*table)
    if not loads[0] * (1 - 1e-9) <= load <= loads[-1] * (1 + 1e-9):
        raise MeasureError(f"{summary.get('cell')} has hold loop models from {loads[0] * 1e15:g} to "
                           f"{loads[-1] * 1e15:g} fF only, not at {load * 1e15:g} fF")
    return math.exp(float(np.interp(math.log(load), np.log(loads), np.log(taus))))


def own_window(sweeps, t):
    """ln Delta T(t) of one load's sweeps by their side fits alone, the mean over D directions
    of the sum over sides; a t shorter than a side's shortest swept tr is refused."""
    totals = []
    for direction, sweep in sweeps.items():
        terms = []
        for side, fit in sweep["fits"].items():
            try:
                terms.append(side_ln_width(fit, None, t))
            except MeasureError as error:
                raise MeasureError(f"D {direction}, {side} side: {error}") from None
        totals.append(ln_sum(terms))
    return ln_sum(totals) - math.log(len(totals))


def swept_span(sweeps):
    """(latest shortest tr, earliest longest tr) over the sides with a window: the settling
    times that lie inside every such side's fitted runs."""
    shortest, longest = [], []
    for sweep in sweeps.values():
        for side, fit in sweep["fits"].items():
            if fit["t0"] == 0.0:
                continue
            trs = [run["tr"] for run in sweep["runs"] if run["side"] == side and run["kind"] == "sweep"
                   and run["region"] == "metastable" and run["delta"] >= sweep["fit_limit"] * (1 - 1e-9)]
            if not trs:
                raise MeasureError(f"the {side} side has a window and no metastable run above its fit limit")
            shortest.append(fit["visible_from"])
            longest.append(max(trs))
    if not shortest or not max(shortest) < min(longest):
        raise MeasureError("the sides' swept ranges share no settling time")
    return max(shortest), min(longest)


def window_unseen(summary, load, sweeps):
    """The window interpolated to a load no fit saw (at_load) against that load's own sweeps, at
    a third and two thirds of their common swept span; the worst error in size, in %."""
    low, high = swept_span(sweeps)
    rows = []
    for t in (low + (high - low) / 3, low + 2 * (high - low) / 3):
        interpolated, _ = at_load(summary, load, t)
        own = own_window(sweeps, t)
        rows.append({"t": t, "interpolated": math.exp(interpolated), "own": math.exp(own),
                     "pct": 100 * math.expm1(interpolated - own)})
    return {"load": load, "at": rows, "worst": fits.worst(abs(row["pct"]) for row in rows)}


def latch_at(summary, load, fclk, fdata, tsetup):
    """MTBF = 1 / (f_D f_CK Delta T(tr)) of a static latch's study at any load inside its
    characterised range (at_load)."""
    if not fdata > 0:
        raise MeasureError(f"a data rate of {fdata:g} Hz gives no failures to count")
    ln_width, _ = at_load(summary, load, resolving_time(fclk, tsetup))
    if ln_width == -math.inf:
        raise MeasureError("the window is empty on every side: the formula gives no failures")
    exponent = -(math.log(fdata) + math.log(fclk) + ln_width)
    return math.exp(exponent) if exponent < math.log(sys.float_info.max) else math.inf


def source(summary, load, tr):
    """Whether a static latch's window at load and tr is measured or carried past the deepest run."""
    _, carried = at_load(summary, load, tr)
    if not carried:
        return "measured: tr lies inside every side's swept range"
    return f"carried past the deepest run on {len(carried)} side(s): {', '.join(carried)}"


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
    return latch_at(summary, load, fclk, fdata, tsetup)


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
