"""Static latch storage loop in hold"""

import numpy as np

from foldscan import admittance, cint, expfit, inversion, loopgain, newton
from foldscan import map as dcmap
from foldscan.measure import MeasureError

VIN = 0.0  # D; in hold its gate is off, so the map has this one row


class HoldLevels:
    """The hold loop's two stable roots, in the shape that the methods ask a hysteresis for."""

    def __init__(self, low, high, seed_level=None):
        if not low < high:
            raise MeasureError(f"the hold loop's stable roots {low:.4f} V and {high:.4f} V are not two")
        self.low, self.high, self.seed_level = low, high, seed_level
        self.gamma_low, self.gamma_high = "low", "high"

    def branch_level(self, branch, vin):
        return self.low if branch == "low" else self.high

    def stable_levels(self, vin):
        return self.low, self.high

    def chord(self, vin):
        return (self.low + self.high) / 2

    def seed(self, vin, offset):
        """Newton's seed: the map's V_M where it is known, else the chord. A loop whose metastable
        level lies well off the middle falls to a stable root from the chord."""
        return self.chord(vin) if self.seed_level is None else self.seed_level


def stable_roots(vout, current):
    """The falling sign changes of I_out: the stable roots, by linear interpolation."""
    falling = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
    if len(falling) != 2:
        raise MeasureError(f"the hold loop's map has {len(falling)} stable roots, not 2")
    return [float(vout[k] - current[k] * (vout[k + 1] - vout[k]) / (current[k + 1] - current[k])) for k in falling]


def attempt(out, name, function, *args):
    """Run one method; a method that fails holds its reason, and the ones after it still run."""
    try:
        out[name] = function(*args)
        return out[name]
    except MeasureError as error:
        out[name] = {"error": f"{type(error).__name__}: {error}"}
        return None


def hold_point(setup, config):
    """The hold loop's levels, its refined point and V_M^newton (None where Newton fell off)."""
    table = dcmap.coarse_row(setup, VIN, config["map"]["refine_step"] * 2)
    levels = HoldLevels(*stable_roots(table.vout, table.current[0]))
    brackets = dcmap.coarse_brackets(table, levels, [VIN])
    points = dcmap.refine(setup, brackets, levels, config["map"]["refine_step"], config["tau"]["band"][1])
    levels.seed_level = points[VIN]["vm"]
    found = newton.run(setup, points, levels, table, config["newton"])[VIN]
    return table, levels, points, found


def model(setup, config, loads):
    """The small-signal model of the hold loop at V_M^newton; an error where there is none."""
    _, _, _, found = hold_point(setup, config)
    if found["vm"] is None:
        raise MeasureError(f"Newton fell off the hold loop's metastable point: {found['fell']}")
    entry = admittance.run(setup, {VIN: found["vm"]}, loads, config["model"])[VIN]
    if "error" in entry:
        raise MeasureError(entry["error"])
    return entry


def run(setup, config, loads, inversion_settings):
    """Every figure of the hold loop at its one metastable point; loads of the model, and the inversion's settings."""
    out = {}
    table, levels, points, found = hold_point(setup, config)
    out["stable"] = [levels.low, levels.high]
    out["map"] = points[VIN]["vm"]
    out["newton"] = found
    gains = loopgain.run(setup, points, config["loopgain"])[VIN]
    out["loopgain"] = gains
    if found["vm"] is None:
        out["error"] = f"Newton fell off the metastable point: {found['fell']}"
        return out

    # small-signal model and its second simulations
    entry = admittance.run(setup, {VIN: found["vm"]}, loads, config["model"])[VIN]
    out["model"] = entry
    if "error" in entry:
        out["error"] = entry["error"]
        return out
    model = admittance.Model.from_summary(entry)
    models = {VIN: model}
    check_load = config["model"]["check_load"]
    attempt(out, "pz", admittance.pz, setup, VIN, entry, check_load, config["model"])
    start = {VIN: {**points[VIN], "vm": found["vm"]}}
    attempt(out, "known", expfit.known, setup, VIN, start[VIN], levels, model, check_load, config["cint"]["known"],
            config["tau"])

    # transients on the eigenvector, and the single-node C_int as a finding
    tau = config["tau"]
    out["expac"] = {load: by_vin[VIN] for load, by_vin in expfit.expac(setup, points, levels, models, tau).items()}
    out["direct"] = {load: by_vin[VIN] for load, by_vin in expfit.direct(setup, start, levels, models, tau).items()}
    out["expdc"] = {load: by_vin[VIN] for load, by_vin in expfit.expdc_model(points, models, tau).items()}
    out["cint"] = cint.run(setup, levels, points, models, config["cint"], tau)["by_vin"][VIN]

    # inversion with p from the loop gain
    try:
        p = loopgain.p_from(gains["a2"])
        out["inversion"] = {"p": p, **inversion.run(setup, points, levels, models, p, inversion_settings)[VIN]}
    except MeasureError as error:
        out["inversion"] = {"error": f"MeasureError: {error}"}
    return out
