"""Dynamic latch: thresholds, regions and TC1, TC2"""

import math
from dataclasses import dataclass

import numpy as np

from foldscan import cells, loopgain, ngspice
from foldscan.latch import skew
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
    """The output inverter's DC transfer from the switch node, and its unity-gain points, with
    the switch's input cut from D's buffer (cut_switch) and driven by the deck."""
    vdd = setup.corner.vdd
    node = setup.cell.probes["storage"]
    local = cut_switch(setup)
    count = int(round(vdd / settings["transfer_step"])) + 1
    shut, open_ = (0.0, vdd) if setup.cell.closing == "fall" else (vdd, 0.0)
    per_decade = settings["ac_per_decade"]
    frequencies = np.logspace(6, 13, 7 * per_decade + 1)
    text = ngspice.render("transfer.sp", step=settings["transfer_step"], clock_open=open_, node=node,
                          per_decade=per_decade, **local.context())
    raws = {"transfer.raw": ngspice.Sweep(["v(in)", "v(out)", f"v(xdut.{node})"], count,
                                          {"v(in)": np.linspace(0, vdd, count)}),
            "ac.raw": ngspice.Sweep(["frequency", "i(vdata)"], len(frequencies), {"frequency": frequencies},
                                    complex=True)}
    data = ngspice.run(text, setup.folder("transfer"), raws)
    x, out = data["transfer.raw"][f"v(xdut.{node})"], data["transfer.raw"]["v(out)"]
    switch = series_rc(2 * np.pi * np.real(data["ac.raw"]["frequency"]), -data["ac.raw"]["i(vdata)"])
    return unity_gain(x, out) | switch | {"node": node, "vdd": vdd, "x_at_high": inverse(x, out, skew.RISING * vdd),
                                          "x_at_low": inverse(x, out, skew.FALLING * vdd)}


def cut_switch(setup):
    """A setup of the cell with its switch's input (probes switch_in) cut from D's buffer and
    made a last port S, driven from the deck's data source; D and the buffer rest at 0 V."""
    cell = setup.cell
    net, node = cell.probes.get("switch_in"), cell.probes["storage"]
    if not net:
        raise MeasureError(f"{cell.name} names no switch_in in cells.toml probes: the net that drives the switch")
    name = f"{cell.name}_cut"
    folder = setup.folder("transfer")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cut.spice"
    netlist.write_text(loopgain.cut(loopgain.netlist_text(setup.netlist), cell.name, name, net, node, "S"))
    local = setup.copy()
    local.cell = cells.Cell(name=name, kind=cell.kind, netlist=str(netlist), ports=(*cell.ports, "S"), input="S",
                            output=cell.output, sense=cell.sense, clock=cell.clock, probes=dict(cell.probes),
                            bias=dict(cell.bias), closing=cell.closing)
    local.netlist = netlist
    local.pins = {**setup.pins, cell.clock: "clk", cell.input: "0"}
    local.study = setup.study
    return local


def series_rc(omega, admittance):
    """R_eff and C_X of the admittance into the switch, read as R in series with C: C from the lowest
    frequencies (Im Y / w, where w R C is under 1e-2), R = Re(1 / Y) where w R C lies between
    0.1 and 1."""
    omega, admittance = np.asarray(omega, dtype=float), np.asarray(admittance, dtype=complex)
    capacitance = float(np.median((admittance.imag / omega)[:5]))
    if not capacitance > 0:
        raise MeasureError("the admittance into the switch is not capacitive at low frequency")
    impedance = 1 / admittance
    resistance = float(np.median(impedance.real[omega * capacitance * np.abs(impedance.real) < 1]))
    band = (omega * resistance * capacitance >= 0.1) & (omega * resistance * capacitance <= 1)
    if band.sum() < 3 or (omega[:5] * resistance * capacitance).max() > 1e-2:
        raise MeasureError("the AC sweep does not reach both ends of the switch's RC")
    resistance = float(np.median(impedance.real[band]))
    return {"r_eff": resistance, "c_x": capacitance, "tau_rc": resistance * capacitance}


def inverse(x, out, level):
    """The input at which a falling transfer passes level."""
    x, out = np.asarray(x, dtype=float), np.asarray(out, dtype=float)
    below = np.flatnonzero(out <= level)
    if not len(below) or below[0] == 0:
        raise MeasureError(f"the transfer does not pass {level:.4f} V")
    k = below[0]
    return float(x[k - 1] + (level - out[k - 1]) * (x[k] - x[k - 1]) / (out[k] - out[k - 1]))


def boundaries(skews, held, first, second):
    """TC1 and TC2 from a list of runs: the skews where the switch node's held level crosses each
    level, by linear interpolation between the neighbouring runs; an error where it does not
    cross exactly once."""
    order = np.argsort(skews)
    skews, held = np.asarray(skews, dtype=float)[order], np.asarray(held, dtype=float)[order]
    found = []
    for level in (first, second):
        above = held >= level
        k = np.flatnonzero(above[1:] != above[:-1])
        if len(k) != 1:
            raise MeasureError(f"the held level crosses {level:.4f} V {len(k)} times across the runs, not once")
        k = k[0]
        found.append(float(skews[k] + (level - held[k]) * (skews[k + 1] - skews[k]) / (held[k + 1] - held[k])))
    return found


def agreement(sweep_value, bisection_value, share, least):
    """How far two measurements of TC lie apart, as a share of the larger of share of TC and least."""
    return abs(sweep_value - bisection_value) / max(share * abs(bisection_value), least)


def rc_estimate(tau, v_til, v_tih, vdd, direction="rise"):
    """TC1 and TC2 of the simple switch model, V_X(t) = VDD (1 - exp(-t / tau)) with D rising
    (Analysis of Metastable Operation in a CMOS Dynamic D-Latch, section 3.2, equation 3), and
    V_X(t) = VDD exp(-t / tau) with D falling."""
    if not (0 < v_til < v_tih < vdd and tau > 0):
        raise MeasureError("the RC estimate needs 0 < V_TIL < V_TIH < VDD and a positive tau")
    if direction == "rise":
        return float(-tau * np.log(1 - v_til / vdd)), float(-tau * np.log(1 - v_tih / vdd))
    return float(-tau * np.log(v_tih / vdd)), float(-tau * np.log(v_til / vdd))


@dataclass
class Run:
    """One transient: D at T = base + offset, base being TC1, TC2 or a point between them."""
    kind: str  # map, sweep, check, normal
    base: str  # an expression of tc1 and tc2 in the control language
    offset: float
    raw: str
    tstop: float
    meas: bool = False


def plan(settings):
    """The map across the four regions, the list on the region-3 side of TC2, its check skews
    and the normal run."""
    tstop = settings["tclose"] + settings["run_after"]
    runs = [Run("map", "tc1", -offset, f"before{k}.raw", tstop) for k, offset in enumerate(settings["map_before"])]
    runs += [Run("map", f"tc1 + (tc2 - tc1) * {share!r}", 0.0, f"between{k}.raw", tstop)
             for k, share in enumerate(settings["map_between"])]
    runs += [Run("map", "tc2", offset, f"after{k}.raw", tstop) for k, offset in enumerate(settings["map_after"])]
    runs += [Run("sweep", "tc2", float(delta), f"sweep{k}.raw", tstop) for k, delta in enumerate(skew.deltas(settings))]
    runs += [Run("check", "tc2", float(delta), f"check{k}.raw", tstop) for k, delta in enumerate(settings["check"])]
    runs.append(Run("normal", "tc2", settings["normal_skew"], "normal.raw", tstop))
    meas = min((run for run in runs if run.kind == "sweep"),
               key=lambda run: abs(math.log(run.offset / settings["meas_delta"])))
    meas.meas = True
    return runs


def node_levels(direction, levels):
    """The switch node's levels at which the output settles on its 90 % and 10 % thresholds, in
    the order D drives the node through them: (TC1's, TC2's)."""
    return (levels["x_at_high"], levels["x_at_low"]) if direction == "rise" else (levels["x_at_low"], levels["x_at_high"])


def output_levels(out_direction, vdd):
    """The output's thresholds in the order it passes them: leaving its old level, reaching the new."""
    rising, falling = skew.RISING * vdd, skew.FALLING * vdd
    return (falling, rising) if out_direction == "rise" else (rising, falling)


def simulate(setup, load, direction, settings, folder, runs=None):
    """One process: the two bisections, then the runs (every run of the plan unless given);
    returns (runs, data, log)."""
    vdd = setup.corner.vdd
    d_from, d_to = skew.levels(direction, vdd)
    closing = setup.cell.closing
    open_, shut = skew.clock_levels(closing, vdd)
    node = setup.cell.probes["storage"]
    out = skew.output_direction(setup.cell, direction)
    first, second = output_levels(out, vdd)
    setup.pins = {**setup.pins, setup.cell.clock: "clk"}
    runs = plan(settings) if runs is None else runs
    text = ngspice.render(
        "skewdyn.sp", load=repr(float(load)), direction=direction, closing=closing, node=node,
        out_rises=out == "rise",
        tclose=settings["tclose"], clock_edge=settings["clock_edge"], data_edge=settings["data_edge"],
        clock_open=open_, clock_shut=shut, d_from=d_from, d_to=d_to,
        window=[repr(float(x)) for x in settings["window"]], steps=settings["bisect_steps"],
        bisect_stop=settings["tclose"] + settings["run_after"], tstep=settings["tmax"], tmax=settings["tmax"],
        reltol=settings["reltol"],
        bisections=[{"name": "tc1", "level": repr(first)}, {"name": "tc2", "level": repr(second)}],
        runs=[{"base": run.base, "offset": repr(run.offset), "raw": run.raw, "tstop": run.tstop, "meas": run.meas}
              for run in runs], **setup.context())
    probe = f"v(xdut.{node})"
    raws = {run.raw: ngspice.Sweep(["time", "v(out)", "v(clk)", probe], -1, ends={"time": run.tstop}) for run in runs}
    for name in ("tc1_lo", "tc1_hi", "tc2_lo", "tc2_hi"):
        raws[f"{name}.raw"] = ngspice.Sweep(["time", "v(out)"], -1)
    data = ngspice.run(text, folder, raws)
    return runs, data, (folder / "run.log").read_text()


def skew_of(run, tc1, tc2):
    """The run's T from its base and offset."""
    if run.base == "tc1":
        return tc1 + run.offset
    if run.base == "tc2":
        return tc2 + run.offset
    share = float(run.base.rsplit("*", 1)[1])
    return tc1 + (tc2 - tc1) * share + run.offset


def region(outcome_, tr, tr0, tau):
    """Regions 1 to 4 of the same paper (section 3.2) by what the output did: 1 it kept its level,
    2 it stayed between the thresholds, 3 it took the new level late, 4 in the normal time."""
    if outcome_ in ("no change", "kept"):
        return 1
    if outcome_ == "censored":
        return 2
    return 3 if tr > tr0 + 2 * tau else 4


def check_bisections(data, vdd, out_direction, settings):
    """Each bisection's window must straddle its output level: the output ends short of it at
    the window's low end and past it at the high end."""
    rising = out_direction == "rise"
    for name, level in zip(("tc1", "tc2"), output_levels(out_direction, vdd)):
        low, high = (float(data[f"{name}_{end}.raw"]["v(out)"][-1]) for end in ("lo", "hi"))
        past = (lambda v: v > level) if rising else (lambda v: v < level)
        if past(low) or not past(high):
            raise MeasureError(f"the bisection for {name.upper()} ends its {settings['bisect_steps']} steps without "
                               f"a crossing: the output ends at {low:.4f} V and {high:.4f} V at the window's ends, "
                               f"which do not straddle {level:.4f} V")


def outcomes(runs, data, vdd, out_direction, closing):
    """{raw: Outcome} of every run."""
    return {run.raw: skew.outcome(data[run.raw]["time"], data[run.raw]["v(out)"], data[run.raw]["v(clk)"], vdd,
                                  out_direction, closing) for run in runs}


def judge_checks(runs, found, reference, settings):
    """The check runs among runs against the region-3 fit Delta T_2 = A exp(-tr / tau): reference
    holds a, tau, fit_limit, tr0 and tau_guess, of the same process or of the study's sweep.

    A check below the list, or outside region 3, is unbounded; a check at or above the list that
    lasted under twice its predicted tr fails them all."""
    fit = {"tau": reference["tau"], "t0": reference["a"]}
    limit = reference["fit_limit"]
    checked = [run for run in runs if run.kind == "check"]
    checks = []
    for run in checked:
        result = found[run.raw]
        kind = region(result.region, result.tr, reference["tr0"], reference["tau_guess"])
        entry = {"delta": run.offset, "region": kind, "tr": result.tr}
        if run.offset < limit:
            entry["error"], entry["why"] = math.inf, f"below the list ({limit:.3g} s)"
        elif kind != 3:
            entry["error"], entry["why"] = math.inf, f"region {kind}, not 3"
        else:
            entry["predicted"] = skew.predicted(fit, run.offset)
            entry["error"] = skew.check_error(entry["predicted"], result.tr, settings["check_share"],
                                              settings["check_least"])
        checks.append(entry)
    short = [run.raw for run in checked
             if run.offset >= limit and found[run.raw].t_run < 2 * skew.predicted(fit, run.offset)]
    if short:
        raise MeasureError(f"{', '.join(short)} ran under twice the predicted tr")
    return checks


def analyse(runs, data, log, vdd, direction, out_direction, closing, levels, node, settings):
    """TC1, TC2 by bisection and from the switch node across the runs, each run's region, the fit
    of Delta T_2(tr) on the region-3 side (same paper, equations 5 and 6), its check skews and the
    .meas check."""
    tc1, tc2 = skew.printed(log, "tc1"), skew.printed(log, "tc2")
    probe = f"v(xdut.{node})"
    check_bisections(data, vdd, out_direction, settings)

    # outcomes, held levels and skews
    found = outcomes(runs, data, vdd, out_direction, closing)
    held = {run.raw: float(data[run.raw][probe][-1]) for run in runs}
    skews = {run.raw: skew_of(run, tc1, tc2) for run in runs}
    normal = next(run for run in runs if run.kind == "normal")
    if found[normal.raw].region != "taken":
        raise MeasureError(f"the normal run at TC2 + {normal.offset:g} s ends {found[normal.raw].region}, not taken")
    tr0 = found[normal.raw].tr

    # tau estimate and regions; the list itself bounds the fit, where equation 5 holds
    sweep = sorted((run for run in runs if run.kind == "sweep"), key=lambda run: -run.offset)
    trs = [found[run.raw].tr if found[run.raw].region == "taken" else math.nan for run in sweep]
    gains = skew.increments([run.offset for run in sweep], trs)
    if not np.all(np.isfinite(gains)):
        raise MeasureError("a run of the region-3 list did not resolve")
    tau_guess = float(np.median(gains)) / math.log(10)
    limit = min(run.offset for run in sweep)
    regions = {run.raw: region(found[run.raw].region, found[run.raw].tr, tr0, tau_guess) for run in runs}

    # TC1 and TC2 from the switch node's held level across the map
    mapped = [run for run in runs if run.kind in ("map", "normal")]
    first, second = node_levels(direction, levels)
    tc1_node, tc2_node = boundaries([skews[run.raw] for run in mapped], [held[run.raw] for run in mapped],
                                    first, second)
    agree = max(agreement(tc1_node, tc1, settings["tc_share"], settings["tc_least"]),
                agreement(tc2_node, tc2, settings["tc_share"], settings["tc_least"]))

    # fit on the region-3 side above the floor
    used = [run for run in sweep if run.offset >= limit and regions[run.raw] == 3]
    fit = skew.side_fit([run.offset for run in used], [found[run.raw].tr for run in used])
    short = [run.raw for run in used if found[run.raw].t_run < 2 * skew.predicted(fit, run.offset)]
    if short:
        raise MeasureError(f"{', '.join(short)} ran under twice the predicted tr")
    checks = judge_checks(runs, found, {"a": fit["t0"], "tau": fit["tau"], "fit_limit": limit, "tr0": tr0,
                                        "tau_guess": tau_guess}, settings)
    meas = skew.meas_check([run for run in runs if run.kind == "sweep"], found, log)
    return {"tc1": tc1, "tc2": tc2, "tc1_node": tc1_node, "tc2_node": tc2_node, "tc_agreement": agree,
            "tr0": tr0, "tau_guess": tau_guess, "fit_limit": limit,
            "fit": fit | {"used": [run.offset for run in used]}, "a": fit["t0"], "tau": fit["tau"],
            "checks": checks, "check_worst": max((c["error"] for c in checks), default=math.inf), "meas": meas,
            "node_levels": [first, second],
            "runs": [{"kind": run.kind, "skew": skews[run.raw], "offset": run.offset, "held": held[run.raw],
                      "region": regions[run.raw], "outcome": found[run.raw].region, "tr": found[run.raw].tr,
                      "t_run": found[run.raw].t_run} for run in runs]}


def sweep(setup, load, direction, levels, settings, folder):
    """One (load, direction) sweep of the dynamic latch: simulate, then analyse."""
    runs, data, log = simulate(setup, load, direction, settings, folder)
    return analyse(runs, data, log, setup.corner.vdd, direction, skew.output_direction(setup.cell, direction),
                   setup.cell.closing, levels, setup.cell.probes["storage"], settings)
