"""Dynamic latch: thresholds, regions and TC1, TC2"""

import numpy as np

from foldscan import ngspice
from foldscan.measure import MeasureError


def unity_gain(x, out):
    """The inputs where the transfer's slope passes -1, its first and last: V_TIL and V_TIH,
    each with the output level there."""
    x, out = np.asarray(x, dtype=float), np.asarray(out, dtype=float)
    if len(x) < 5 or np.any(np.diff(x) <= 0):
        raise MeasureError("the transfer needs five or more points at rising input")
    slope = np.gradient(out, x)
    steep = np.flatnonzero(slope <= -1)
    if not len(steep) or steep[0] == 0 or steep[-1] == len(x) - 1:
        raise MeasureError("the transfer's slope does not pass -1 twice inside the sweep")

    def crossing(k, j):
        return float(x[k] + (-1 - slope[k]) * (x[j] - x[k]) / (slope[j] - slope[k]))

    low = crossing(steep[0] - 1, steep[0])
    high = crossing(steep[-1], steep[-1] + 1)
    return {"v_til": low, "v_tih": high, "out_at_til": float(np.interp(low, x, out)),
            "out_at_tih": float(np.interp(high, x, out))}


def transfer(setup, settings):
    """The output inverter's DC transfer from the switch node, and its unity-gain points."""
    vdd = setup.corner.vdd
    node = setup.cell.probes["storage"]
    local = {**setup.pins, setup.cell.clock: "clk"}
    setup.pins = local
    count = int(round(vdd / settings["transfer_step"])) + 1
    shut, open_ = (0.0, vdd) if setup.cell.closing == "fall" else (vdd, 0.0)
    text = ngspice.render("transfer.sp", step=settings["transfer_step"], clock_open=open_, node=node,
                          **setup.context())
    raws = {"transfer.raw": ngspice.Sweep(["v(in)", "v(out)", f"v(xdut.{node})"], count,
                                          {"v(in)": np.linspace(0, vdd, count)})}
    data = ngspice.run(text, setup.folder("transfer"), raws)["transfer.raw"]
    return unity_gain(data[f"v(xdut.{node})"], data["v(out)"]) | {"node": node}
