"""Newton's metastable roots"""

from foldscan import ngspice
from foldscan.map import slope_at


def continuation(vins, first_seed):
    """The points of one continuation run: the first seeded, the rest extrapolated."""
    points = []
    for k, vin in enumerate(vins):
        ratio = (vin - vins[k - 1]) / (vins[k - 1] - vins[k - 2]) if k >= 2 else None
        points.append({"vin": vin, "seed": first_seed if k == 0 else None, "ratio": ratio, "raw": f"p{k}.raw"})
    return points


def solve(setup, points, folder, settings):
    """Run one newton deck; {vin: (solution, seed)}."""
    raws = {p["raw"]: ngspice.Sweep(["v(out)", "v(in)", "seed"], 1, {"v(in)": [p["vin"]]}) for p in points}
    text = ngspice.render("newton.sp", points=points, reltol=settings["reltol"], vntol=settings["vntol"],
                          **setup.context())
    data = ngspice.run(text, setup.folder(folder), raws)
    return {p["vin"]: (float(data[p["raw"]]["v(out)"][0]), float(data[p["raw"]]["seed"][0])) for p in points}


def fall_off(hysteresis, table, point, vin, v, falloff):
    """Why a solution is not on the metastable line, or '' where it is."""
    near = min(abs(v - level) for level in hysteresis.stable_levels(vin))
    if near < falloff:
        return f"{near * 1e3:.1f} mV from a stable branch"
    slope = slope_at(table, point, vin, v)
    if not slope > 0:
        return f"dI_out/dVout = {slope:.3g} A/V: not a metastable root"
    return ""


def run(setup, points, hysteresis, table, settings):
    """V_M^newton at each Vin of points (tested and unseen, in one continuation from V_L's end up).

    The first seed lies on the chord moved toward the far branch by study.toml's offset
    (Efficient Metastability Characterization for Schmitt-Triggers, section III-F, moves it by
    up to VDD/4). A solution that falls off the line is seeded once more from the chord in a
    second process; one that falls off again stays a miss, never a V_M."""
    vins = sorted(points)
    found = solve(setup, continuation(vins, hysteresis.seed(vins[0], settings["offset"])), "newton", settings)
    out = {}
    for vin, (v, seed) in found.items():
        why = fall_off(hysteresis, table, points[vin], vin, v, settings["falloff"])
        out[vin] = {"vm": None if why else v, "solution": v, "seed": seed, "fell": why, "reseeded": False}
    fallen = [vin for vin in vins if out[vin]["fell"]]
    if fallen:
        again = [{"vin": vin, "seed": hysteresis.seed(vin, settings["offset"]), "ratio": None,
                  "raw": f"p{k}.raw"} for k, vin in enumerate(fallen)]
        for vin, (v, seed) in solve(setup, again, "newton_reseed", settings).items():
            why = fall_off(hysteresis, table, points[vin], vin, v, settings["falloff"])
            out[vin] = {"vm": None if why else v, "solution": v, "seed": seed, "reseeded": True,
                        "fell": why, "fell_first": out[vin]["fell"]}
    return out
