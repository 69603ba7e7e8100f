"""Growth at a latch's saddle"""

import copy

import numpy as np

from foldscan import ngspice
from foldscan.latch import fits
from foldscan.measure import MeasureError


def storage(cell, config):
    """(the deck's node that the hold loop model forces, the pins that hold the loop closed): a kit
    latch's or flop master's first hold node; the own static latch's output, which is a loop node."""
    if cell.hold_nodes:
        return f"xdut.{cell.hold_nodes[0]}".lower(), dict(cell.hold_pins)
    if cell.name != config["storage"]["cell"]:
        raise MeasureError(f"{cell.name} names no hold loop (cells.toml hold_nodes)")
    return "out", dict(config["storage"]["pins"])


def fit(t, plus, minus, delta, vdd, low, high):
    """tau from the two runs at V_M +- delta: ln of half their difference against t by least squares,
    over the span where it lies between low times delta (the stable modes have died) and high
    times vdd (the runs are still on the straight part); with the tau of each half of that span."""
    t, plus, minus = (np.asarray(x, dtype=float) for x in (t, plus, minus))
    if not (len(t) == len(plus) == len(minus)) or len(t) < 2:
        raise MeasureError(f"the saddle runs hold {len(plus)} and {len(minus)} points on {len(t)} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise MeasureError("a saddle run holds a value that is not a number")
    return span_tau(t, np.abs(plus - minus) / 2, low * delta, high * vdd, "half the runs' difference")


def each_run(t, plus, minus, vm, delta, vdd, low, high):
    """tau of each run on its own, ln |v - V_M| over the same span as fit: (node rising, node
    falling). They differ where the loop's growth depends on its direction, as behind a
    transmission gate whose Vds changes sign with it."""
    t = np.asarray(t, dtype=float)
    return tuple(span_tau(t, np.abs(np.asarray(run, dtype=float) - vm), low * delta, high * vdd, f"the {name} run")["tau"]
                 for run, name in ((plus, "rising"), (minus, "falling")))


def span_tau(t, size, lo, hi, what):
    """tau of size's growth from lo to hi, with the tau of each half of that span."""
    inside = (size >= lo) & (size <= hi)
    if not inside.any():
        raise MeasureError(f"{what} never lies between {lo:.3g} and {hi:.3g} V")
    first = int(np.argmax(inside))
    if inside[first:].all():
        raise MeasureError(f"the runs stop short of {what} reaching {hi:.3g} V")
    last = first + int(np.argmin(inside[first:]))
    if last - first < 20:
        raise MeasureError(f"{what} grows from {lo:.3g} V to {hi:.3g} V over {last - first} points only")
    span = slice(first, last)
    ts, logs = t[span], np.log(size[span])
    slope = float(np.polyfit(ts, logs, 1)[0])
    if not slope > 0:
        raise MeasureError(f"{what} does not grow")
    middle = len(ts) // 2
    halves = [1 / float(np.polyfit(ts[part], logs[part], 1)[0]) for part in (slice(0, middle), slice(middle, None))]
    return {"tau": 1 / slope, "halves": halves, "from": float(ts[0]), "to": float(ts[-1])}


def run(setup, load, vm, config):
    """The two runs from V_M +- delta at an output load, and their tau; config: the study's settings."""
    own = config["saddle"]
    node, pins = storage(setup.cell, config)
    local = copy.copy(setup)
    local.pins = {**setup.pins, **pins}
    delta, vdd = own["delta"], setup.corner.vdd
    tstop = own["tstop"]
    text = ngspice.render("saddle.sp", load=repr(float(load)), node=node, vm=repr(float(vm)),
                          runs=[("plus.raw", repr(delta)), ("minus.raw", repr(-delta))], tstop=tstop,
                          tmax=config["skew"]["tmax"], reltol=own["reltol"], **local.context())
    vectors = ["time", f"v({node})"]
    folder = local.folder(f"saddle/{fits.load_name(load)}")
    data = ngspice.run(text, folder, {name: ngspice.Sweep(vectors, -1, ends={"time": tstop})
                                      for name in ("plus.raw", "minus.raw")})
    t_plus, t_minus = data["plus.raw"]["time"], data["minus.raw"]["time"]
    grid = np.linspace(0.0, tstop, own["points"])
    plus = np.interp(grid, t_plus, data["plus.raw"][f"v({node})"])
    minus = np.interp(grid, t_minus, data["minus.raw"][f"v({node})"])
    found = fit(grid, plus, minus, delta, vdd, own["low"], own["high"])
    rising, falling = each_run(grid, plus, minus, vm, delta, vdd, own["low"], own["high"])
    return found | {"tau_rising": rising, "tau_falling": falling, "node": node, "vm": vm, "load": load}
