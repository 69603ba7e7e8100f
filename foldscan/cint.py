"""Step 2, C_int: the cell's own output capacitance, from transients released at a bracketing point.

Where one node resolves, (C_L + C_int) V'out(t) = I_map(Vin, Vout(t)). Least squares
over the window of the trajectory (study.toml [cint] window: from a least distance to
V_M out to a share of the way to the stable branch) gives C_hat; C_int = C_hat - C_L.
It must agree between the two loads, and a known capacitor added to the cell must
come back as itself.
"""

import numpy as np

from foldscan import ngspice
from foldscan.measure import MeasureError, derivative


def fit_chat(t, vout, current_of, vm, far, least, share):
    """C_hat by least squares of C_hat V'out = I_map over the window; far is the stable level it heads for."""
    t, vout = np.asarray(t, dtype=float), np.asarray(vout, dtype=float)
    slope = derivative(t, vout)
    distance = np.abs(vout - vm)
    window = (distance >= least) & (distance <= share * abs(far - vm))
    # keep only the part that has left V_M on the stable branch's side
    window &= np.sign(vout - vm) == np.sign(far - vm)
    if window.sum() < 10:
        raise MeasureError(f"the transient has {window.sum()} points in the C_int window; it needs 10")
    current = current_of(vout[window])
    chat = float(np.dot(slope[window], current) / np.dot(slope[window], slope[window]))
    if not np.isfinite(chat) or chat <= 0:
        raise MeasureError(f"C_hat = {chat:g} F is not a capacitance")
    return chat


def runs_for(vin, point, loads, known, tran):
    """Up from the bracket's top and down from its bottom, at each load, bare and with the known capacitor."""
    runs = []
    for cx in (0.0, known):
        for cl in loads:
            for direction, v0 in (("up", point["hi"]), ("down", point["lo"])):
                runs.append({"vin": vin, "v0": v0, "cl": cl, "cx": cx, "direction": direction,
                             "raw": f"{direction}_{cl:.3g}_{cx:.3g}.raw".replace("+", ""), **tran})
    return runs


def run(setup, table, hysteresis, vin, point, settings):
    tran = {key: settings[key] for key in ("tstep", "tstop", "tmax")}
    runs = runs_for(vin, point, settings["loads"], settings["known"], tran)
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1, ends={"time": r["tstop"]}) for r in runs}
    text = ngspice.render("release.sp", runs=runs, reltol=settings["reltol"], **setup.context())
    data = ngspice.run(text, setup.folder("cint"), raws)
    levels = {"up": hysteresis.branch_level(hysteresis.gamma_high, vin),
              "down": hysteresis.branch_level(hysteresis.gamma_low, vin)}
    chat = {}
    for r in runs:
        raw = data[r["raw"]]
        chat[(r["cx"], r["cl"], r["direction"])] = fit_chat(raw["time"], raw["v(out)"], lambda v: table.at(vin, v),
                                                            point["vm"], levels[r["direction"]],
                                                            settings["least"], settings["share"])
    return summarise(chat, settings["loads"], settings["known"])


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
