"""Exponential departure from V_M: expAC, expDC and direct tau"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from foldscan import ngspice
from foldscan.measure import MeasureError, band_at, derivative, fit_tau, halves_agree, release


def load_name(cl):
    return f"{cl * 1e15:g}f"


def released(point, model, levels, run, cfg, eigenvector):
    """A run released at run['v0'], sized by the model's tau and stopped on the band's top.

    On a multi-node loop every loop node starts on the unstable eigenvector; elsewhere only
    the output is held and the other nodes settle to it."""
    vin, load = run["vin"], run["cl"] + run["cx"]
    band = band_at(levels, vin, point["vm"], cfg)
    nodes = model.start(run["v0"], load) if eigenvector else {}
    return run | {"vm": point["vm"], "band": band, "nodes": list(nodes.values()), "node_names": list(nodes),
                  **release(model.tau(load), point["vm"], band, run["direction"], cfg)}


def plan(points, models, levels, cfg, eigenvector, starts, loads, cx=0.0, tag=""):
    """The runs of a method, and the (load, vin) keys whose runs could not be set up, with the reason."""
    runs, failed = [], {}
    for n, (vin, point) in enumerate(points.items()):
        for cl in loads:
            key = (load_name(cl), vin)
            for direction, v0 in starts(point):
                run = {"vin": vin, "v0": v0, "cl": cl, "cx": cx, "direction": direction,
                       "raw": f"p{n}_{load_name(cl)}{tag}_{direction}.raw"}
                try:
                    model = models.get(vin)
                    if model is None:
                        raise MeasureError("no small-signal model at this Vin")
                    runs.append(released(point, model, levels, run, cfg, eigenvector))
                except MeasureError as error:
                    failed[key] = str(error)
    return [run for run in runs if (load_name(run["cl"]), run["vin"]) not in failed], failed


def simulate(setup, runs, cfg, analysis, eigenvector):
    nodes = list(setup.cell.loop_nodes) if eigenvector else []
    raws = {run["raw"]: ngspice.Sweep(["time", "v(out)"], -1) for run in runs}
    text = ngspice.render("release.sp", runs=runs, reltol=cfg["reltol"], start_nodes=nodes, **setup.context())
    return ngspice.run(text, setup.folder(analysis), raws)


def fit_run(run, raw, cfg):
    """tau of one released run, with the checks on its end and on the two halves of the band."""
    t, v = raw["time"], raw["v(out)"]
    past = v[-1] > run["stop"] if run["direction"] == "up" else v[-1] < run["stop"]
    if not past:
        raise MeasureError(f"the run ends at {abs(v[-1] - run['vm']) * 1e3:.3g} mV from V_M after "
                           f"{cfg['limit_tau']} tau, short of the band's top")
    tau, used, halves = fit_tau(t, v, run["vm"], run["band"], after=run["after"])
    slope = derivative(t, v)
    return {"tau": tau, "halves": list(halves), "v": float(np.mean(v[used])), "slope": float(np.mean(slope[used]))}


def released_tau(setup, runs, failed, cfg, analysis, eigenvector):
    """tau up, down and their mean at each load and Vin; a point whose runs fail holds the reason."""
    data = simulate(setup, runs, cfg, analysis, eigenvector) if runs else {}
    fits = {key: {"error": reason} for key, reason in failed.items()}
    for run in runs:
        fit = fits.setdefault((load_name(run["cl"]), run["vin"]), {})
        try:
            fit[run["direction"]] = fit_run(run, data[run["raw"]], cfg)
        except MeasureError as error:
            fit["error"] = "; ".join(filter(None, (fit.get("error"), f"{run['direction']}: {error}")))
    return {key: combine(fit, cfg["halves"]) for key, fit in fits.items()}


def combine(fit, tolerance):
    """Up and down: their mean tau, V_M from each, and V_M where the two estimates meet.

    The band's lower and upper halves are compared as up and down means, like tau itself:
    the curvature of I_out moves the two directions' halves apart in opposite senses, while
    a second mode in the start moves them alike."""
    if "error" in fit:
        return {"error": fit["error"]}
    up, down = fit["up"], fit["down"]
    halves = [(up["halves"][k] + down["halves"][k]) / 2 for k in (0, 1)]
    why = halves_agree(halves, tolerance)
    if why:
        return {"error": why, "halves": halves}
    vm_up, vm_down = up["v"] - up["tau"] * up["slope"], down["v"] - down["tau"] * down["slope"]
    # V_M = Vout - tau V'out from each direction; one tau makes the two meet
    tau_meet = (up["v"] - down["v"]) / (up["slope"] - down["slope"])
    return {"tau_up": up["tau"], "tau_down": down["tau"], "tau": (up["tau"] + down["tau"]) / 2,
            "halves": halves, "halves_up": up["halves"], "halves_down": down["halves"],
            "vm_up": vm_up, "vm_down": vm_down, "tau_meet": tau_meet, "vm": up["v"] - tau_meet * up["slope"]}


def expac(setup, points, levels, models, cfg):
    """expAC: released at the refined bracket's two ends, one resolving up and one down."""
    eigenvector = setup.cell.multi_node
    runs, failed = plan(points, models, levels, cfg, eigenvector,
                        lambda point: (("up", point["hi"]), ("down", point["lo"])), cfg["loads"])
    return nest(released_tau(setup, runs, failed, cfg, "expac", eigenvector))


def direct(setup, points, levels, models, cfg):
    """Direct tau: released at V_M^newton +/- start at the unseen Vin."""
    eigenvector = setup.cell.multi_node
    runs, failed = plan(points, models, levels, cfg, eigenvector, lambda point: (
        ("up", point["vm"] + cfg["start"]), ("down", point["vm"] - cfg["start"])), cfg["loads"])
    return nest(released_tau(setup, runs, failed, cfg, "directtau", eigenvector))


def known(setup, vin, point, levels, model, cl, cx, cfg):
    """A known capacitor cx at the output, recovered through the model from direct runs with and without it."""
    eigenvector = setup.cell.multi_node
    starts = lambda point: (("up", point["vm"] + cfg["start"]), ("down", point["vm"] - cfg["start"]))
    runs, failed = [], {}
    for added, tag in ((0.0, ""), (cx, "_known")):
        more, missed = plan({vin: point}, {vin: model}, levels, cfg, eigenvector, starts, [cl], added, tag)
        runs += more
        failed |= {(key[0] + tag, key[1]): reason for key, reason in missed.items()}
    for run in runs:
        run["group"] = "known" if run["cx"] else "bare"
    data = simulate(setup, runs, cfg, "known", eigenvector) if runs and not failed else {}
    if failed:
        raise MeasureError("; ".join(failed.values()))
    taus = {}
    for group in ("bare", "known"):
        fit = {run["direction"]: fit_run(run, data[run["raw"]], cfg) for run in runs if run["group"] == group}
        both = combine(fit, cfg["halves"])
        if "error" in both:
            raise MeasureError(f"{group}: {both['error']}")
        taus[group] = both["tau"]
    least, most = 0.5 * cl, 2 * (cl + cx)
    recovered = model.load_for_tau(taus["known"], least, most) - model.load_for_tau(taus["bare"], least, most)
    return {"vin": vin, "load": cl, "known": cx, "tau_bare": taus["bare"], "tau_known": taus["known"],
            "recovered": recovered, "pct": 100 * abs(recovered - cx) / cx}


def expdc(points, levels, cint, cfg):
    """expDC of a single-node cell: tau = C_hat / (dI_out/dVout), the slope fitted in the band of the map window."""
    out = {}
    for cl in cfg["loads"]:
        for vin, point in points.items():
            try:
                chat = cl + cint.at(vin)
                out[(load_name(cl), vin)] = expdc_point(point, levels, vin, chat, cfg)
            except MeasureError as error:
                out[(load_name(cl), vin)] = {"error": str(error)}
    return nest(out)


def expdc_model(points, models, cfg):
    """expDC of a multi-node loop: the small-signal model's tau."""
    out = {}
    for cl in cfg["loads"]:
        for vin in points:
            try:
                if models.get(vin) is None:
                    raise MeasureError("no small-signal model at this Vin")
                out[(load_name(cl), vin)] = {"tau": models[vin].tau(cl)}
            except MeasureError as error:
                out[(load_name(cl), vin)] = {"error": str(error)}
    return nest(out)


def expdc_point(point, levels, vin, chat, cfg):
    band = band_at(levels, vin, point["vm"], cfg)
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
