"""The static latch's storage loop in hold mode: map, Newton and inversion at its one metastable point.

With GATE low and D low the input gate is off and foldscan_dlatch is a two-inverter loop
closed through its feedback gate (Analysis of Metastable Operation in a CMOS Dynamic
D-Latch, section 2). Q is forced for the map, whose I_out(Q) has two stable roots and one
metastable root between them; the methods of steps 2 to 5 run there, and its small-signal
tau (expAC) is the cross-check for the latch's skew fit (step 6, not built yet).

HoldLevels stands in for the Schmitt triggers' hysteresis: the two stable roots are the
'branches', and the chord is the level midway between them.
"""

import numpy as np

from foldscan import cint, expfit, inversion, loopgain, newton
from foldscan import map as dcmap
from foldscan.measure import MeasureError

VIN = 0.0  # D; in hold its gate is off, so the map has this one row


class HoldLevels:
    """The stable roots of the hold loop, in the shape that the methods ask a hysteresis for."""

    def __init__(self, low, high):
        if not low < high:
            raise MeasureError(f"the hold loop's stable roots {low:.4f} V and {high:.4f} V are not two")
        self.low, self.high = low, high
        self.gamma_low, self.gamma_high = "low", "high"

    def branch_level(self, branch, vin):
        return self.low if branch == "low" else self.high

    def stable_levels(self, vin):
        return self.low, self.high

    def chord(self, vin):
        return (self.low + self.high) / 2

    def seed(self, vin, offset):
        return self.chord(vin)


class PointCint:
    """C_int measured at the one Vin of the loop."""

    def __init__(self, by_vin):
        value = by_vin[VIN]
        if "error" in value:
            raise MeasureError(f"C_int of the hold loop: {value['error']}")
        self.value = value["cint"]

    def at(self, vin):
        return self.value


def stable_roots(vout, current):
    """The falling sign changes of I_out: the stable roots, by linear interpolation."""
    falling = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
    if len(falling) != 2:
        raise MeasureError(f"the hold loop's map has {len(falling)} stable roots, not 2")
    return [float(vout[k] - current[k] * (vout[k + 1] - vout[k]) / (current[k + 1] - current[k])) for k in falling]


def run(setup, config):
    """Every figure of the hold loop; a method that fails holds its reason."""
    out, step = {}, config["map"]["refine_step"] * 2
    table = dcmap.coarse_row(setup, VIN, step)
    low, high = stable_roots(table.vout, table.current[0])
    levels = HoldLevels(low, high)
    out["stable"] = [low, high]
    brackets = dcmap.coarse_brackets(table, levels, [VIN])
    points = dcmap.refine(setup, brackets, levels, config["map"]["refine_step"], config["tau"]["band"][1])
    out["map"] = points[VIN]["vm"]
    found = newton.run(setup, points, levels, table, config["newton"])[VIN]
    out["newton"] = found
    gains = loopgain.run(setup, points, config["loopgain"])[VIN]
    out["loopgain"] = gains
    try:
        measured = cint.run(setup, levels, points, config["cint"], config["tau"])
        out["cint"] = measured["by_vin"][VIN]
        curve = PointCint(measured["by_vin"])
        tau = expfit.expac(setup, points, levels, curve, config["tau"])
        out["expac"] = {load: by_vin[VIN] for load, by_vin in tau.items()}
        load = expfit.load_name(config["inversion"]["load"])
        mode = {"tau": out["expac"][load]["tau"], "cint": curve.at(VIN)}
        p = loopgain.p_from(gains["a2"])
        out["inversion"] = {"p": p, **inversion.run(setup, points, levels, {VIN: mode}, p, config["inversion"])[VIN]}
    except MeasureError as error:
        out["error"] = f"{type(error).__name__}: {error}"
    return out
