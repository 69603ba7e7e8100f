"""Step 3: tau and V_M from the exponential departure from V_M (expAC, expDC), and direct tau.

tau is one quantity (DR2): the small-signal resolution constant at V_M, taken where
|Vout - V_M| lies in the band of measure.tau_band, up and down averaged.

expAC   transients released at the refined bracket's two points, one resolving up and
        one down; tau from the slope of ln|V'out| against t in the band (Efficient
        Metastability Characterization for Schmitt-Triggers, section III-B).
expDC   tau = C_hat / (dI_out/dVout), the slope fitted to the refined map window's
        points in the band on each side, C_hat = C_L + C_int(Vin) (same paper, section
        III-C), C_int(Vin) from cint.CintCurve.
direct  at the unseen Vin, transients started at V_M +/- start (0.1 mV), tau as expAC's.

Each run is sized by step count from the expDC estimate of tau, never by seconds.
"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from foldscan import ngspice
from foldscan.measure import MeasureError, band_at, derivative, fit_tau, run_steps


def load_name(cl):
    return f"{cl * 1e15:g}f"


def tau_estimate(point, cl, cint_vin):
    """The expDC value at the refined pair, used only to size runs."""
    return (cl + cint_vin) / point["slope"]


def expac_runs(points, loads, cint, cfg):
    runs = []
    for n, (vin, point) in enumerate(points.items()):
        for cl in loads:
            estimate = tau_estimate(point, cl, cint.at(vin))
            for direction, v0 in (("up", point["hi"]), ("down", point["lo"])):
                run = {"vin": vin, "v0": v0, "cl": cl, "cx": 0.0, "direction": direction,
                       "raw": f"p{n}_{load_name(cl)}_{direction}.raw"}
                runs.append(run | run_steps(estimate, abs(v0 - point["vm"]), cfg))
    return runs


def direct_runs(points, loads, cint, cfg):
    runs = []
    for n, (vin, point) in enumerate(points.items()):
        for cl in loads:
            estimate = tau_estimate(point, cl, cint.at(vin))
            for direction, sign in (("up", 1), ("down", -1)):
                run = {"vin": vin, "v0": point["vm"] + sign * cfg["start"], "cl": cl, "cx": 0.0,
                       "direction": direction, "raw": f"p{n}_{load_name(cl)}_{direction}.raw"}
                runs.append(run | run_steps(estimate, cfg["start"], cfg))
    return runs


def simulate(setup, runs, cfg, analysis):
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1, ends={"time": r["tstop"]}) for r in runs}
    text = ngspice.render("release.sp", runs=runs, reltol=cfg["reltol"], **setup.context())
    return ngspice.run(text, setup.folder(analysis), raws)


def released_tau(setup, points, hysteresis, runs, cfg, analysis):
    """tau up, down and their mean at each Vin and load; a point whose fit fails holds its reason."""
    data = simulate(setup, runs, cfg, analysis)
    fits = {}
    for run in runs:
        vin, point = run["vin"], points[run["vin"]]
        key = (load_name(run["cl"]), vin)
        try:
            band = band_at(hysteresis, vin, point["vm"], cfg)
            raw = data[run["raw"]]
            t, v = raw["time"], raw["v(out)"]
            tau, used = fit_tau(t, v, point["vm"], band, after=run["after"])
            slope = derivative(t, v)
            fits.setdefault(key, {})[run["direction"]] = {"tau": tau, "v": float(np.mean(v[used])),
                                                          "slope": float(np.mean(slope[used]))}
        except MeasureError as error:
            fit = fits.setdefault(key, {})
            fit["error"] = "; ".join(filter(None, (fit.get("error"), f"{run['direction']}: {error}")))
    return {key: combine(fit) for key, fit in fits.items()}


def combine(fit):
    """Up and down: their mean tau, V_M from each, and V_M where the two estimates meet."""
    if "error" in fit:
        return {"error": fit["error"]}
    up, down = fit["up"], fit["down"]
    vm_up, vm_down = up["v"] - up["tau"] * up["slope"], down["v"] - down["tau"] * down["slope"]
    # V_M(tau) = Vout - tau V'out from each direction; one tau makes them meet
    tau_meet = (up["v"] - down["v"]) / (up["slope"] - down["slope"])
    return {"tau_up": up["tau"], "tau_down": down["tau"], "tau": (up["tau"] + down["tau"]) / 2,
            "vm_up": vm_up, "vm_down": vm_down, "tau_meet": tau_meet, "vm": up["v"] - tau_meet * up["slope"]}


def expac(setup, points, hysteresis, cint, cfg):
    runs = expac_runs(points, cfg["loads"], cint, cfg)
    return nest(released_tau(setup, points, hysteresis, runs, cfg, "expac"))


def direct(setup, points, hysteresis, cint, cfg):
    runs = direct_runs(points, cfg["loads"], cint, cfg)
    return nest(released_tau(setup, points, hysteresis, runs, cfg, "directtau"))


def expdc(points, hysteresis, cint, cfg):
    """tau = C_hat / slope on each side of V_M, the slope fitted in the band of the refined window."""
    out = {}
    for cl in cfg["loads"]:
        for vin, point in points.items():
            try:
                chat = cl + cint.at(vin)
                out[(load_name(cl), vin)] = expdc_point(point, hysteresis, vin, chat, cfg)
            except MeasureError as error:
                out[(load_name(cl), vin)] = {"error": str(error)}
    return nest(out)


def expdc_point(point, hysteresis, vin, chat, cfg):
    band = band_at(hysteresis, vin, point["vm"], cfg)
    vout, current = np.asarray(point["window"]["vout"]), np.asarray(point["window"]["i_out"])
    sides = {}
    for direction, sign in (("up", 1), ("down", -1)):
        distance = sign * (vout - point["vm"])
        used = (distance >= band[0]) & (distance <= band[1])
        if used.sum() < 2:
            raise MeasureError(f"{direction}: {used.sum()} map points in the band; the slope needs 2")
        slope, offset = np.polyfit(vout[used], current[used], 1)
        if not slope > 0:
            raise MeasureError(f"{direction}: dI_out/dVout = {slope:.3g} A/V is not rising")
        sides[direction] = (chat / slope, -offset / slope)
    (tau_up, vm_up), (tau_down, vm_down) = sides["up"], sides["down"]
    return {"tau_up": tau_up, "tau_down": tau_down, "tau": (tau_up + tau_down) / 2,
            "vm_up": vm_up, "vm_down": vm_down, "vm": (vm_up + vm_down) / 2}


def nest(flat):
    """{(load, vin): value} -> {load: {vin: value}}, Vin in rising order."""
    out = {}
    for (load, vin), value in sorted(flat.items(), key=lambda item: (item[0][0], item[0][1])):
        out.setdefault(load, {})[vin] = value
    return out


class TauCurve:
    """tau(Vin) as PCHIP on ln tau through the published points; asked beyond them, an error."""

    def __init__(self, vins, taus):
        vins, taus = np.asarray(vins, dtype=float), np.asarray(taus, dtype=float)
        if len(vins) < 2 or np.any(np.diff(vins) <= 0) or np.any(~np.isfinite(taus)) or np.any(taus <= 0):
            raise MeasureError("tau(Vin) needs two or more points at rising Vin with finite positive tau")
        self.vins, self._ln = vins, PchipInterpolator(vins, np.log(taus), extrapolate=False)

    def at(self, vin):
        if not self.vins[0] <= vin <= self.vins[-1]:
            raise MeasureError(f"Vin {vin} lies beyond the published tau points ({self.vins[0]} to {self.vins[-1]})")
        return float(np.exp(self._ln(vin)))
