"""I_out map and V_M^map"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from foldscan import ngspice
from foldscan.measure import MeasureError, nearest_pair, root_in_pair


def i_out(raw):
    """I_out from a dcmap raw file: i(Vout) is the current into Vout's + node, i.e. what the cell drives."""
    return raw["i(vout)"]


@dataclass
class MapTable:
    """I_out on a regular grid; current[j, k] is at vin[j], vout[k]."""
    vin: np.ndarray
    vout: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if self.current.shape != (len(self.vin), len(self.vout)):
            raise MeasureError(f"a map of {self.current.shape} points on a {len(self.vin)} x {len(self.vout)} grid")

    def at(self, vin, vout):
        """Bilinear I_out; a point off the table is an error (a table of one row reads along Vout only)."""
        vin, vout = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(vout, dtype=float))
        if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
            raise MeasureError("I_map is asked for a point that is not a number")
        if vin.min() < self.vin[0] or vin.max() > self.vin[-1] or vout.min() < self.vout[0] or vout.max() > self.vout[-1]:
            raise MeasureError("I_map is asked for a point off its table")
        if len(self.vin) == 1:
            return np.interp(vout, self.vout, self.current[0])
        linear = RegularGridInterpolator((self.vin, self.vout), self.current, method="linear")
        return linear(np.stack([vin, vout], axis=-1).reshape(-1, 2)).reshape(vin.shape)

    def row(self, vin):
        """The Vout row at a grid Vin; a Vin off the grid is an error, never interpolated."""
        j = np.flatnonzero(np.isclose(self.vin, vin, rtol=0, atol=1e-9))
        if len(j) != 1:
            raise MeasureError(f"Vin {vin} is not a row of the map")
        return self.current[j[0]]


def grid(lo, hi, step):
    return np.linspace(lo, hi, int(round((hi - lo) / step)) + 1)


def coarse(setup, step_in, step_out):
    vdd = setup.corner.vdd
    vin, vout = grid(0, vdd, step_in), grid(0, vdd, step_out)
    windows = [{"vin": (0, vdd, step_in), "vout": (0, vdd, step_out), "raw": "map.raw"}]
    raws = {"map.raw": ngspice.Sweep(["v(in)", "v(out)", "i(vout)"], len(vin) * len(vout),
                                     {"v(in)": np.repeat(vin, len(vout)), "v(out)": np.tile(vout, len(vin))})}
    text = ngspice.render("dcmap.sp", windows=windows, **setup.context())
    raw = ngspice.run(text, setup.folder("map"), raws)["map.raw"]
    return MapTable(vin, vout, i_out(raw).reshape(len(vin), len(vout)))


def coarse_row(setup, vin, step_out):
    """The map at one Vin: a table of one row."""
    vout = grid(0, setup.corner.vdd, step_out)
    windows = [{"vin": (vin,), "vout": (0, setup.corner.vdd, step_out), "raw": "map.raw"}]
    raws = {"map.raw": ngspice.Sweep(["v(in)", "v(out)", "i(vout)"], len(vout), {"v(out)": vout})}
    text = ngspice.render("dcmap.sp", windows=windows, **setup.context())
    raw = ngspice.run(text, setup.folder("map"), raws)["map.raw"]
    return MapTable(np.array([float(vin)]), vout, i_out(raw).reshape(1, len(vout)))


def coarse_brackets(table, hysteresis, vins):
    """Per Vin: the coarse rising pair nearest the chord, as (lo, hi); where a Vin has two rising
    pairs, the one nearer the chord is the metastable line.

    A Vin between the map's rows takes the row interpolated in Vin; its pair may then lie
    one Vout step off, so its bracket is widened by a step on each side.
    """
    brackets, step = {}, table.vout[1] - table.vout[0]
    for vin in vins:
        on_grid = np.any(np.isclose(table.vin, vin, rtol=0, atol=1e-9))
        row = table.row(vin) if on_grid else table.at(vin, table.vout)
        k = nearest_pair(table.vout, row, float(hysteresis.chord(vin)))
        widen = 0.0 if on_grid else step
        brackets[vin] = (max(float(table.vout[k] - widen), float(table.vout[0])),
                         min(float(table.vout[k + 1] + widen), float(table.vout[-1])))
    return brackets


def refine(setup, brackets, hysteresis, step, pad=0.0):
    """One Vout sweep at the refine step across each coarse bracket, widened by pad on each side
    (the tau band of expDC); V_M^map, its fine bracket and the window's I_out."""
    windows, raws = [], {}
    for n, (vin, (lo, hi)) in enumerate(brackets.items()):
        lo, hi = round(max(0.0, lo - pad), 9), round(min(setup.corner.vdd, hi + pad), 9)
        vout = grid(lo, hi, step)
        name = f"refine{n}.raw"
        windows.append({"vin": (vin,), "vout": (lo, hi, step), "raw": name})
        raws[name] = ngspice.Sweep(["v(in)", "v(out)", "i(vout)"], len(vout), {"v(out)": vout})
    text = ngspice.render("dcmap.sp", windows=windows, **setup.context())
    data = ngspice.run(text, setup.folder("refine"), raws)
    points = {}
    for window in windows:
        raw, vin = data[window["raw"]], window["vin"][0]
        if not np.allclose(raw["v(in)"], vin, rtol=0, atol=1e-9):
            raise MeasureError(f"{window['raw']} was not run at Vin {vin}")
        vout, current = raw["v(out)"], i_out(raw)
        k = nearest_pair(vout, current, float(hysteresis.chord(vin)))
        points[vin] = {"vm": float(root_in_pair(vout, current, k)), "lo": float(vout[k]), "hi": float(vout[k + 1]),
                       "slope": float((current[k + 1] - current[k]) / (vout[k + 1] - vout[k])),
                       "window": {"vout": vout.tolist(), "i_out": current.tolist()}}
    return points


def window_slope(point, v):
    """dI_out/dVout of a refined point's map window at v; beyond the window, an error."""
    vout, current = np.asarray(point["window"]["vout"]), np.asarray(point["window"]["i_out"])
    if not vout[0] <= v <= vout[-1]:
        raise MeasureError(f"{v:.5f} V lies beyond the refined map window")
    k = min(max(int(np.searchsorted(vout, v)) - 1, 0), len(vout) - 2)
    return float((current[k + 1] - current[k]) / (vout[k + 1] - vout[k]))


def slope_at(table, point, vin, v):
    """dI_out/dVout at (vin, v): the refined window where it reaches, else the coarse map, one step wide."""
    try:
        return window_slope(point, v)
    except MeasureError:
        step = table.vout[1] - table.vout[0]
        lo, hi = max(v - step / 2, table.vout[0]), min(v + step / 2, table.vout[-1])
        return float((table.at(vin, hi) - table.at(vin, lo)) / (hi - lo))


def repel_runs(points, settings, step):
    """Two transients per tested Vin, started one refine step outside the bracket on each side."""
    tran = {key: settings[key] for key in ("tstep", "tstop", "tmax")}
    runs = []
    for n, (vin, point) in enumerate(points.items()):
        for side, v0 in (("above", point["hi"] + step), ("below", point["lo"] - step)):
            runs.append({"vin": vin, "v0": v0, "cl": settings["load"], "cx": 0.0, "side": side, "nodes": [],
                         "raw": f"repel{n}_{side}.raw", **tran})
    return runs


def apart(above, below, growth):
    """Whether two released outputs moved apart: each away from the other, their gap grown growth times."""
    start = above[0] - below[0]
    return bool(above[-1] > above[0] and below[-1] < below[0] and above[-1] - below[-1] >= growth * start)


def repel(setup, points, settings, step):
    """map_repel: the tested Vin whose V_M^map does not repel transients on both sides."""
    runs = repel_runs(points, settings, step)
    raws = {r["raw"]: ngspice.Sweep(["time", "v(out)"], -1, ends={"time": r["tstop"]}) for r in runs}
    text = ngspice.render("release.sp", runs=runs, reltol=settings["reltol"], start_nodes=[], **setup.context())
    data = ngspice.run(text, setup.folder("repel"), raws)
    failing = []
    for n, vin in enumerate(points):
        above, below = data[f"repel{n}_above.raw"]["v(out)"], data[f"repel{n}_below.raw"]["v(out)"]
        if not apart(above, below, settings["growth"]):
            failing.append(vin)
    return failing
