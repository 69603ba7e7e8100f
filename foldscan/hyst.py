"""Stable branches and folds"""

from dataclasses import dataclass

import numpy as np

from foldscan import ngspice
from foldscan.measure import MeasureError


@dataclass
class Hysteresis:
    v_l: float
    v_h: float
    up: tuple  # (vin, vout) of the branch that ends at V_H, in sweep order
    down: tuple  # (vin, vout) of the branch that ends at V_L, in sweep order
    inverting: bool

    @property
    def gamma_high(self):
        return self.up if self.inverting else self.down

    @property
    def gamma_low(self):
        return self.down if self.inverting else self.up

    def chord(self, vin):
        """The straight line from the branch end at V_L to the branch end at V_H."""
        end_l, end_h = self.down[1][-1], self.up[1][-1]
        return end_l + (end_h - end_l) * (np.asarray(vin) - self.v_l) / (self.v_h - self.v_l)

    def seed(self, vin, offset):
        """Newton's seed: the chord with each end moved toward the far branch by offset.

        The branch that ends at V_L lies at one end and the far branch is the one that ends
        at V_H; the cell's sense decides which is high, so the move takes the chord's sign.
        """
        end_l, end_h = self.down[1][-1], self.up[1][-1]
        toward = np.sign(end_h - end_l)
        if toward == 0:
            raise MeasureError("the branch ends at V_L and V_H are level: the chord has no direction")
        start, stop = end_l + toward * offset, end_h - toward * offset
        return float(start + (stop - start) * (vin - self.v_l) / (self.v_h - self.v_l))

    def stable_levels(self, vin):
        """The two stable roots at vin: gamma_low's and gamma_high's level."""
        return self.branch_level(self.gamma_low, vin), self.branch_level(self.gamma_high, vin)

    def branch_level(self, branch, vin):
        """A stable branch's Vout at vin, where the branch exists there."""
        x, y = branch
        order = np.argsort(x)
        if not x.min() <= vin <= x.max():
            raise MeasureError(f"Vin {vin} lies beyond the branch")
        return float(np.interp(vin, x[order], y[order]))

    def summary(self):
        return {"v_l": self.v_l, "v_h": self.v_h,
                "gamma_low": [list(map(float, v)) for v in self.gamma_low],
                "gamma_high": [list(map(float, v)) for v in self.gamma_high]}

    @classmethod
    def from_summary(cls, entry, inverting):
        """The branches as summary() wrote them, in their sweep order."""
        low, high = (tuple(np.asarray(v, dtype=float) for v in entry[key]) for key in ("gamma_low", "gamma_high"))
        up, down = (high, low) if inverting else (low, high)
        return cls(float(entry["v_l"]), float(entry["v_h"]), up, down, inverting)


def deck(setup, step):
    text = ngspice.render("hyst.sp", step=step, **setup.context())
    points = int(round(setup.corner.vdd / step)) + 1
    grid = np.linspace(0, setup.corner.vdd, points)
    raws = {"hyst_up.raw": ngspice.Sweep(["v(in)", "v(out)"], points, {"v(in)": grid}),
            "hyst_down.raw": ngspice.Sweep(["v(in)", "v(out)"], points, {"v(in)": grid[::-1]})}
    return text, raws


def run(setup, step):
    text, raws = deck(setup, step)
    data = ngspice.run(text, setup.folder("hyst"), raws)
    up, down = data["hyst_up.raw"], data["hyst_down.raw"]
    return analyse(up["v(in)"], up["v(out)"], down["v(in)"], down["v(out)"], setup.cell.inverting, setup.corner.vdd)


def branch_end(vout, vdd):
    """Index of the last point before the largest jump of a sweep; the jump must be a fold."""
    jumps = np.abs(np.diff(vout))
    k = int(np.argmax(jumps))
    if jumps[k] < vdd / 4:
        raise MeasureError(f"no fold: the largest step of the sweep is {jumps[k]:.3f} V")
    return k


def analyse(vin_up, vout_up, vin_down, vout_down, inverting, vdd):
    """The up sweep follows the branch that ends at V_H, the down sweep the one that ends at V_L;
    which is gamma_high follows from the cell's sense, checked against the level the up sweep starts at."""
    k_up, k_down = branch_end(vout_up, vdd), branch_end(vout_down, vdd)
    up = (vin_up[: k_up + 1], vout_up[: k_up + 1])
    down = (vin_down[: k_down + 1], vout_down[: k_down + 1])
    starts_high = up[1][0] > vdd / 2
    if starts_high != inverting:
        sense = "inverting" if inverting else "non-inverting"
        raise MeasureError(f"the up sweep starts at {up[1][0]:.3f} V, which does not fit sense {sense}")
    v_h, v_l = float(up[0][-1]), float(down[0][-1])
    if not v_l < v_h:
        raise MeasureError(f"V_L {v_l:.4f} V is not below V_H {v_h:.4f} V: no hysteresis")
    return Hysteresis(v_l, v_h, up, down, inverting)
