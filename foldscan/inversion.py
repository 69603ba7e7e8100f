"""Metastability inversion"""

import math

import numpy as np

from foldscan import ngspice
from foldscan.map import window_slope
from foldscan.measure import MeasureError, derivative


def run_length(rate, seed_error, settings):
    tau_inv = 1 / abs(rate)
    span = (math.log(max(seed_error, settings["settle"]) / settings["settle"]) + settings["margin_inv"]) * tau_inv
    step = tau_inv / settings["steps_per_tau_inv"]
    return {"tstop": span, "tmax": step, "tstep": step}


def settle(t, v, rate, point, settings):
    """The run's V_M (its end value) and whether, and why not, it settled: |V'out| / rate under
    settle at the end, ln|V'out| falling at the predicted rate over the last tail_inv time
    constants, and the end point where the map's dI_out/dVout > 0."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    slope = derivative(t, v)
    remaining = abs(slope[-1]) / rate if rate > 0 else math.inf
    tail = (t >= t[-1] - settings["tail_inv"] / abs(rate)) & (slope != 0)
    fell = -np.polyfit(t[tail], np.log(np.abs(slope[tail])), 1)[0] if tail.sum() >= 5 else math.nan
    reasons = []
    if not remaining < settings["settle"]:
        reasons.append(f"|V'out| / rate = {remaining * 1e3:.3g} mV, not under {settings['settle'] * 1e3:g} mV")
    if not abs(fell / rate - 1) <= settings["rate_tolerance"]:
        reasons.append(f"ln|V'out| fell at {fell:.3g} /s, not {rate:.3g} /s")
    try:
        if not window_slope(point, v[-1]) > 0:
            reasons.append(f"the end point {v[-1]:.5f} V lies where dI_out/dVout <= 0")
    except MeasureError as error:
        reasons.append(str(error))
    return {"vm": float(v[-1]), "settled": not reasons, "why": "; ".join(reasons),
            "rate": float(fell), "predicted_rate": float(rate), "remaining": float(remaining)}


def runs_for(points, hysteresis, models, p, settings):
    """The runs, and the Vin whose model gives no rate to size a run by, with the reason."""
    runs, failed = [], {}
    for n, (vin, point) in enumerate(points.items()):
        seed = float(hysteresis.chord(vin))
        try:
            rate = models[vin].inversion_rate(p, settings["load"])
        except MeasureError as error:
            failed[vin] = {"settled": False, "why": str(error), "seed": seed}
            continue
        sized = run_length(rate, abs(seed - point["vm"]), settings)
        runs.append({"vin": vin, "v0": seed, "p": p, "cl": settings["load"], "rate": rate, "raw": f"p{n}.raw", **sized})
    return runs, failed


def run(setup, points, hysteresis, models, p, settings):
    """V_M^inv at each Vin of points (Efficient Metastability Characterization for Schmitt-Triggers,
    section III-E), each run sized by the small-signal model there.

    The controller I_L = p I_out senses the pin current, so the loaded cell's natural frequencies
    are the roots of (1 - p) N(s) - s C_L D(s); for one node the rate is
    (p - 1) g / (C_L - (p - 1) C_int), not (p - 1) / tau. An unsettled run reports its end value."""
    runs, failed = runs_for(points, hysteresis, models, p, settings)
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1, ends={"time": r["tstop"]}) for r in runs}
    context = {**setup.context(), "instance": setup.cell.instance(setup.nodes("y"))}
    text = ngspice.render("inversion.sp", runs=runs, reltol=settings["reltol"], **context)
    data = ngspice.run(text, setup.folder("inversion"), raws) if runs else {}
    out = dict(failed)
    for r in runs:
        raw = data[r["raw"]]
        try:
            out[r["vin"]] = settle(raw["time"], raw["v(out)"], r["rate"], points[r["vin"]], settings)
        except MeasureError as error:
            out[r["vin"]] = {"vm": float(raw["v(out)"][-1]), "settled": False, "why": str(error)}
        out[r["vin"]] |= {"seed": r["v0"], "t_run": r["tstop"]}
    return dict(sorted(out.items()))
