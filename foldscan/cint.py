"""Output capacitance C_int"""

import numpy as np

from scipy.interpolate import PchipInterpolator

from foldscan import ngspice
from foldscan.measure import MeasureError, band_at, derivative, release


def fit_chat(t, vout, current_of, vm, band, least=10):
    """C_hat by least squares of C_hat V'out = I_map over the samples in the band that leave V_M."""
    t, vout = np.asarray(t, dtype=float), np.asarray(vout, dtype=float)
    slope = derivative(t, vout)
    distance = np.abs(vout - vm)
    window = (distance >= band[0]) & (distance <= band[1]) & (slope * (vout - vm) > 0)
    if window.sum() < least:
        raise MeasureError(f"the transient has {window.sum()} points in the C_int window; it needs {least}")
    current = current_of(vout[window])
    chat = float(np.dot(slope[window], current) / np.dot(slope[window], slope[window]))
    if not np.isfinite(chat) or chat <= 0:
        raise MeasureError(f"C_hat = {chat:g} F is not a capacitance")
    return chat


def window_current(point):
    """I_map along Vout at the point's Vin: linear in the refined window, an error outside it."""
    vout, current = np.asarray(point["window"]["vout"]), np.asarray(point["window"]["i_out"])

    def current_of(v):
        if np.min(v) < vout[0] or np.max(v) > vout[-1]:
            raise MeasureError("I_map is asked for a Vout beyond the refined window")
        return np.interp(v, vout, current)
    return current_of


def runs_for(points, levels, models, loads, added, tau_settings):
    """Up from each bracket's top and down from its bottom, at each load and with each capacitor
    of added at the output (0 is the bare cell); each run sized by the model's tau and stopped
    on the band's top."""
    runs, failed = [], {}
    for n, (vin, point) in enumerate(points.items()):
        try:
            band = band_at(levels, vin, point["vm"], tau_settings)
            model = models.get(vin)
            if model is None:
                raise MeasureError("no small-signal model at this Vin")
            for cx in added:
                for cl in loads:
                    for direction, v0 in (("up", point["hi"]), ("down", point["lo"])):
                        run = {"vin": vin, "v0": v0, "cl": cl, "cx": cx, "direction": direction, "band": band,
                               "nodes": [], "raw": f"p{n}_{cl * 1e15:g}f_{cx * 1e15:g}f_{direction}.raw"}
                        runs.append(run | release(model.tau(cl + cx), point["vm"], band, direction, tau_settings))
        except MeasureError as error:
            failed[vin] = str(error)
    return [run for run in runs if run["vin"] not in failed], failed


def chats(setup, levels, points, models, loads, added, tau_settings, analysis):
    """C_hat of every run at each Vin, {(cx, cl, direction): C_hat}, or the reason it failed.

    Where one node resolves, (C_L + C_int) V'out(t) = I_map(Vin, Vout(t)); least squares over
    the samples in the tau band gives C_hat = C_L + C_int, with I_map from the refined window."""
    runs, failed = runs_for(points, levels, models, loads, added, tau_settings)
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1) for r in runs}
    text = ngspice.render("release.sp", runs=runs, reltol=tau_settings["reltol"], start_nodes=[], **setup.context())
    data = ngspice.run(text, setup.folder(analysis), raws) if runs else {}
    by_vin = {vin: {"error": reason} for vin, reason in failed.items()}
    for vin, point in points.items():
        if vin in failed:
            continue
        try:
            current_of, found = window_current(point), {}
            for r in (r for r in runs if r["vin"] == vin):
                raw = data[r["raw"]]
                found[(r["cx"], r["cl"], r["direction"])] = fit_chat(raw["time"], raw["v(out)"], current_of,
                                                                     point["vm"], r["band"])
            by_vin[vin] = found
        except MeasureError as error:
            by_vin[vin] = {"error": str(error)}
    return by_vin


def run(setup, levels, points, models, settings, tau_settings):
    """C_int at each Vin of points, and the worst cint_loads and cint_known over them."""
    found = chats(setup, levels, points, models, settings["loads"], (0.0, settings["known"]), tau_settings, "cint")
    by_vin = {vin: chat if "error" in chat else summarise(chat, settings["loads"], settings["known"])
              for vin, chat in found.items()}
    by_vin = dict(sorted(by_vin.items()))
    return {"by_vin": by_vin, "known_pct": worst(by_vin, "known_pct"), "loads_pct": worst(by_vin, "loads_pct")}


def known_again(setup, levels, points, models, settings, tau_settings, bare):
    """The known capacitor's runs alone, against the bare C_int of an earlier run ({vin: C_int}):
    the recovered capacitor and its error in % at each Vin, and the worst."""
    found = chats(setup, levels, points, models, settings["loads"], (settings["known"],), tau_settings, "known")
    known, by_vin = settings["known"], {}
    for vin, chat in sorted(found.items()):
        if "error" in chat:
            by_vin[vin] = chat
            continue
        added = np.mean([(chat[(known, cl, "up")] + chat[(known, cl, "down")]) / 2 - cl
                         for cl in settings["loads"]])
        recovered = float(added - bare[vin])
        by_vin[vin] = {"with_known": float(added), "known_recovered": recovered,
                       "known_pct": float(100 * abs(recovered - known) / known)}
    return {"by_vin": by_vin, "known_pct": worst(by_vin, "known_pct")}


def worst(by_vin, figure):
    """The greatest figure over the Vin; a Vin without it is unbounded."""
    return max(value.get(figure, float("inf")) for value in by_vin.values())


def summarise(chat, loads, known):
    """C_int per load (up and down averaged), with and without the known capacitor, and the two figures."""
    def cint(cx, cl):
        return (chat[(cx, cl, "up")] + chat[(cx, cl, "down")]) / 2 - cl

    bare = {cl: cint(0.0, cl) for cl in loads}
    added = {cl: cint(known, cl) for cl in loads}
    mean_bare, mean_added = np.mean(list(bare.values())), np.mean(list(added.values()))
    return {"cint": float(mean_bare), "by_load": {f"{cl:g}": v for cl, v in bare.items()},
            "with_known": {f"{cl:g}": v for cl, v in added.items()},
            "loads_pct": float(100 * (max(bare.values()) - min(bare.values())) / abs(mean_bare)),
            "known_recovered": float(mean_added - mean_bare),
            "known_pct": float(100 * abs(mean_added - mean_bare - known) / known),
            "up_down": {f"{k[0]:g}/{k[1]:g}/{k[2]}": v for k, v in chat.items()}}


class CintCurve:
    """C_int(Vin): PCHIP through the Vin where it was measured; asked beyond them, an error."""

    def __init__(self, by_vin):
        good = sorted((vin, value["cint"]) for vin, value in by_vin.items() if "error" not in value)
        bad = [vin for vin, c in good if not (np.isfinite(c) and c > 0)]
        if bad:
            raise MeasureError(f"C_int at Vin {bad} is not a positive capacitance")
        if len(good) < 2:
            raise MeasureError(f"C_int(Vin) needs two or more measured Vin; {len(good)} were measured")
        self.vins = np.array([vin for vin, _ in good])
        self._pchip = PchipInterpolator(self.vins, [c for _, c in good], extrapolate=False)

    def at(self, vin):
        if not self.vins[0] <= vin <= self.vins[-1]:
            raise MeasureError(f"Vin {vin} lies beyond the Vin where C_int was measured ({self.vins[0]} to {self.vins[-1]})")
        return float(self._pchip(vin))
