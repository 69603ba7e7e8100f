"""Latch windows past the deepest run"""

import math
from dataclasses import dataclass

from foldscan.measure import MeasureError


@dataclass
class Anchor:
    """Where a side's window leaves its sweep: the deepest metastable run above the fit limit
    (tr t_d at Delta T w_d) and the local slope s_d there, carried toward the hold loop's tau at
    the rate of its slowest stable pole (tau_s)."""
    t_d: float
    w_d: float
    s_d: float
    tau: float
    tau_s: float

    def __post_init__(self):
        for name in ("t_d", "w_d", "s_d", "tau", "tau_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or not value > 0:
                raise MeasureError(f"the window's anchor has {name} = {value!r}, not a positive number")

    def ln_width(self, t):
        """ln W(t) for a settling time t at or past t_d."""
        if not t >= self.t_d:
            raise MeasureError(f"a settling time of {t:.4g} s lies before the anchor at {self.t_d:.4g} s")
        past = t - self.t_d
        bend = (1 / self.s_d - 1 / self.tau) * self.tau_s * -math.expm1(-past / self.tau_s)
        return math.log(self.w_d) - past / self.tau - bend

    def bend(self):
        """ln W less its asymptote T0 exp(-t / tau), at t_d; it decays at the rate of tau_s."""
        return (1 / self.s_d - 1 / self.tau) * self.tau_s

    def t0(self):
        """T0 of the asymptote that W(t) approaches, T0 exp(-t / tau)."""
        return math.exp(math.log(self.w_d) + self.t_d / self.tau - self.bend())

    def holds_from(self, share):
        """The settling time from which the asymptote lies within share of W(t)."""
        gap = abs(self.bend())
        limit = math.log1p(share)
        return self.t_d + (self.tau_s * math.log(gap / limit) if gap > limit else 0.0)

    @classmethod
    def from_dict(cls, entry):
        try:
            return cls(*(entry[name] for name in ("t_d", "w_d", "s_d", "tau", "tau_s")))
        except (KeyError, TypeError):
            raise MeasureError(f"an anchor entry lacks t_d, w_d, s_d, tau or tau_s ({entry!r})") from None

    def as_dict(self):
        return {"t_d": self.t_d, "w_d": self.w_d, "s_d": self.s_d, "tau": self.tau, "tau_s": self.tau_s}


def local_slopes(points):
    """-d tr / d ln Delta T between neighbouring runs, from [(Delta T, tr)] in any order; each
    slope is placed at the deeper run of its pair, as [(Delta T, tr, slope)]."""
    points = sorted(points, key=lambda point: -point[0])
    return [(deep, tr_deep, (tr_deep - tr) / math.log(delta / deep))
            for (delta, tr), (deep, tr_deep) in zip(points, points[1:])]


def anchor(runs, side, limit, tau, tau_s):
    """The anchor of one side from a sweep's runs ({side, delta, kind, region, tr}): its deepest
    metastable sweep run at or above limit, and the slope from the run next above it."""
    used = [(run["delta"], run["tr"]) for run in runs
            if run["side"] == side and run["kind"] == "sweep" and run["region"] == "metastable"
            and run["delta"] >= limit]
    if len(used) < 2:
        raise MeasureError(f"the {side} side has {len(used)} metastable runs above the fit limit: no local slope")
    if any(not (math.isfinite(tr) and delta > 0) for delta, tr in used):
        raise MeasureError(f"the {side} side has a metastable run without a finite tr")
    w_d, t_d, s_d = local_slopes(used)[-1]
    if not s_d > 0:
        raise MeasureError(f"tr of the {side} side's deepest runs does not grow as Delta T shrinks ({s_d:.4g} s)")
    return Anchor(t_d, w_d, s_d, tau, tau_s)


def width(fit, found, t):
    """One side's window at settling time t: the side fit (tau, T0, visible_from) up to its
    anchor's t_d, the anchored extrapolation past it. A side with no window gives 0, and a t
    shorter than the side's shortest swept tr is refused."""
    return math.exp(ln_width(fit, found, t))


def ln_width(fit, found, t):
    """ln of width(fit, found, t); a side with no window gives -inf."""
    if fit["t0"] == 0.0:
        return -math.inf
    if t < fit["visible_from"]:
        raise MeasureError(f"a settling time of {t:.4g} s is shorter than the side's shortest swept tr "
                           f"({fit['visible_from']:.4g} s)")
    if found is None or t <= found.t_d:
        return math.log(fit["t0"]) - t / fit["tau"]
    return found.ln_width(t)


def ln_sum(values):
    """ln of the sum of exp(value), exact where each term lies below the smallest float."""
    values = [value for value in values if value != -math.inf]
    if not values:
        return -math.inf
    top = max(values)
    return top + math.log(sum(math.exp(value - top) for value in values))


def asymptote(directions, share):
    """T0 of the window's asymptote at a load, the mean over D directions of the sum over their
    sides, and the settling time from which it holds within share (the latest of the sides');
    directions: {direction: {side: anchor entry, or {"window": "none"}}}."""
    if not directions:
        raise MeasureError("no D direction has anchors")
    total, holds = 0.0, 0.0
    for direction, sides in directions.items():
        for side, entry in sides.items():
            if entry.get("window") == "none":
                continue
            if "error" in entry:
                raise MeasureError(f"the {direction} {side} side has no anchor: {entry['error']}")
            found = Anchor.from_dict(entry)
            total += found.t0()
            holds = max(holds, found.holds_from(share))
    if not total > 0:
        raise MeasureError("every side is without a window")
    return total / len(directions), holds
