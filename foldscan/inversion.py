"""Step 4, inversion: V_M as the stable point of the cell under a controller I_L = p I_out.

Efficient Metastability Characterization for Schmitt-Triggers, section III-E. The
controller senses the current at the cell's pin, which leaves out what the cell's own
capacitance takes, so near V_M the load sees
    (C_L - (p - 1) C_int) V'out = -(p - 1) g (Vout - V_M),   g = C_hat / tau,
and the mode at V_M has the rate (p - 1) g / (C_L - (p - 1) C_int), not (p - 1) / tau.
tau is expAC's at the same Vin and load (step 3), C_int from cint.CintCurve.

The run starts on the seed chord (hyst.Hysteresis.chord) and lasts, by step count,
(ln(seed error / settle) + 1) tau_inv, tau_inv = 1 / |rate|. It has settled (DR6) when

  - |V'out| / rate < settle at its end: the distance still to go,
  - ln|V'out| fell over the last tail_inv tau_inv at the predicted rate, within
    rate_tolerance, and
  - the end point lies where the map's dI_out/dVout > 0.

An unsettled run reports its end value as its V_M and is a miss; nothing gets a default.
"""

import math

import numpy as np

from foldscan import ngspice
from foldscan.map import window_slope
from foldscan.measure import MeasureError, derivative


def predicted_rate(mode, p, cl):
    """The rate of the mode at V_M under the controller; negative where it grows (p < 1)."""
    g = (cl + mode["cint"]) / mode["tau"]
    return (p - 1) * g / (cl - (p - 1) * mode["cint"])


def run_length(rate, seed_error, settings):
    tau_inv = 1 / abs(rate)
    span = (math.log(max(seed_error, settings["settle"]) / settings["settle"]) + 1) * tau_inv
    step = tau_inv / settings["steps_per_tau_inv"]
    return {"tstop": span, "tmax": step, "tstep": step}


def settle(t, v, rate, point, settings):
    """The run's V_M (its end value) and whether, and why not, it settled."""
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


def runs_for(points, hysteresis, modes, p, settings):
    runs = []
    for n, (vin, point) in enumerate(points.items()):
        seed = float(hysteresis.chord(vin))
        rate = predicted_rate(modes[vin], p, settings["load"])
        sized = run_length(rate, abs(seed - point["vm"]), settings)
        runs.append({"vin": vin, "v0": seed, "p": p, "cl": settings["load"], "rate": rate, "raw": f"p{n}.raw", **sized})
    return runs


def run(setup, points, hysteresis, modes, p, settings):
    """V_M^inv at each Vin of points; modes holds expAC's tau and C_int there (settings['load'])."""
    runs = runs_for(points, hysteresis, modes, p, settings)
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1, ends={"time": r["tstop"]}) for r in runs}
    context = {**setup.context(), "instance": setup.cell.instance(setup.nodes("y"))}
    text = ngspice.render("inversion.sp", runs=runs, reltol=settings["reltol"], **context)
    data = ngspice.run(text, setup.folder("inversion"), raws)
    out = {}
    for r in runs:
        raw = data[r["raw"]]
        try:
            out[r["vin"]] = settle(raw["time"], raw["v(out)"], r["rate"], points[r["vin"]], settings)
        except MeasureError as error:
            out[r["vin"]] = {"vm": float(raw["v(out)"][-1]), "settled": False, "why": str(error)}
        out[r["vin"]] |= {"seed": r["v0"], "t_run": r["tstop"]}
    return out
