"""tau and T0 across loads"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from foldscan.latch.skew import check_error
from foldscan.measure import MeasureError

SIDES = ("right", "left")


def load_name(load):
    return f"{load * 1e15:g}f"


def per_load(sweeps):
    """Each direction's sides (tau, T0), its tau (the sides' mean) and T0 (their sum), and the
    means over the directions; from {direction: sweep}."""
    directions = {}
    for direction, sweep in sweeps.items():
        sides = {side: {key: sweep["fits"][side][key] for key in ("tau", "t0", "visible_from")} for side in SIDES}
        directions[direction] = {"sides": sides, "tau": sweep["tau"], "t0": sweep["t0"]}
    return {"directions": directions, "tau": float(np.mean([d["tau"] for d in directions.values()])),
            "t0": float(np.mean([d["t0"] for d in directions.values()]))}


class LoadCurve:
    """ln tau and ln T0 of one side against ln load, PCHIP through the characterised loads.

    Asked beyond the loads, an error. A side with no window at every load stays windowless;
    one with a window at some loads only can't be interpolated."""

    def __init__(self, loads, taus, t0s, visible=None):
        loads = np.asarray(loads, dtype=float)
        if len(loads) < 2 or np.any(np.diff(loads) <= 0) or np.any(loads <= 0):
            raise MeasureError("tau and T0 against load need two or more positive loads in rising order")
        self.loads = loads
        windowless = [t0 == 0.0 for t0 in t0s]
        if all(windowless):
            self._tau = self._t0 = None
            return
        if any(windowless):
            raise MeasureError("a side has a window at some loads only, so it can't be interpolated")
        taus, t0s = np.asarray(taus, dtype=float), np.asarray(t0s, dtype=float)
        if not (np.all(np.isfinite(taus)) and np.all(taus > 0) and np.all(np.isfinite(t0s)) and np.all(t0s > 0)):
            raise MeasureError("tau and T0 must be finite and positive at every characterised load")
        self._tau = PchipInterpolator(np.log(loads), np.log(taus), extrapolate=False)
        self._t0 = PchipInterpolator(np.log(loads), np.log(t0s), extrapolate=False)
        visible = np.zeros(len(loads)) if visible is None else np.asarray(visible, dtype=float)
        if not np.all(np.isfinite(visible)):
            raise MeasureError("a side with a window has no shortest tr")
        self._visible = PchipInterpolator(np.log(loads), visible, extrapolate=False)

    def check(self, load):
        if not self.loads[0] <= load <= self.loads[-1]:
            raise MeasureError(f"load {load * 1e15:g} fF lies outside the characterised {self.loads[0] * 1e15:g} to "
                               f"{self.loads[-1] * 1e15:g} fF")

    @property
    def windowless(self):
        return self._t0 is None

    def tau(self, load):
        self.check(load)
        return None if self.windowless else float(np.exp(self._tau(math.log(load))))

    def t0(self, load):
        self.check(load)
        return 0.0 if self.windowless else float(np.exp(self._t0(math.log(load))))

    def visible_from(self, load):
        """The shortest tr the side shows at the output, between loads linear in ln load."""
        self.check(load)
        return math.inf if self.windowless else float(self._visible(math.log(load)))


def curves(characterised):
    """{(direction, side): LoadCurve} from {load: per_load(...)}."""
    loads = sorted(characterised)
    first = characterised[loads[0]]["directions"]
    out = {}
    for direction in first:
        for side in SIDES:
            values = [characterised[load]["directions"][direction]["sides"][side] for load in loads]
            out[(direction, side)] = LoadCurve(loads, [v["tau"] for v in values], [v["t0"] for v in values],
                                               [v["visible_from"] for v in values])
    return out


def pct(value, reference):
    return 100 * abs(value / reference - 1)


def at_unseen(characterised, unseen_load, sweeps, share, least):
    """The load curves at a load no fit saw, judged by the tr they predict at its sweeps' check skews."""
    found = curves(characterised)
    checks, sides = [], {}
    for direction, sweep in sweeps.items():
        for side in SIDES:
            curve = found[(direction, side)]
            measured = sweep["fits"][side]
            sides[f"{direction}/{side}"] = {"tau": curve.tau(unseen_load), "t0": curve.t0(unseen_load),
                                            "tau_sweep": measured["tau"], "t0_sweep": measured["t0"]}
        for check in sweep["checks"]:
            curve = found[(direction, check["side"])]
            entry = {"direction": direction, "side": check["side"], "delta": check["delta"], "tr": check["tr"]}
            if curve.windowless:
                entry["error"] = 0.0 if check["region"] == "no change" else math.inf
            elif check["region"] != "metastable":
                entry["error"] = math.inf
            else:
                entry["predicted"] = curve.tau(unseen_load) * math.log(curve.t0(unseen_load) / check["delta"])
                entry["error"] = check_error(entry["predicted"], check["tr"], share, least)
            checks.append(entry)
    return {"sides": sides, "checks": checks, "worst": worst(check["error"] for check in checks)}


def worst(values):
    """The greatest of the values; none, or one that is not a number, is unbounded."""
    values = list(values)
    if not values or any(not isinstance(v, (int, float)) or math.isnan(v) for v in values):
        return math.inf
    return max(values)
