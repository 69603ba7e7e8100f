"""Restarted runs past the floor"""

import argparse
import copy
import json
import math
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foldscan import ngspice
from foldscan.latch import fits, skew
from foldscan.measure import MeasureError, crossings

def settings_for(config, cell):
    """(skew settings of the cell, [restart] with the cell's loop node)."""
    from foldscan.latch import study

    own, _ = study.settings_for(config, cell)
    restart = dict(config["restart"])
    if cell not in restart["loop_nodes"]:
        raise MeasureError(f"study.toml [restart] names no loop node of {cell}")
    restart["loop"] = f"xdut.{restart['loop_nodes'][cell]}".lower()
    return own, restart


def pick(sweep, side, above):
    """The restart's base run: the deepest run of the side at least above times fit_limit that ends on
    the side's own level, so that the restarted runs overlap the sweep for some decades; and the
    next larger Delta T of the side's sweep list. A side with no window (its runs show no change
    because the buffered output never crosses) offers its runs that show no change."""
    limit = sweep["fit_limit"] * above * (1 - 1e-9)
    hidden = sweep["fits"][side]["t0"] == 0.0
    wanted = ("metastable", "no change") if hidden else ("metastable",)
    listed = sorted((run for run in sweep["runs"] if run["side"] == side and run["kind"] == "sweep"),
                    key=lambda run: run["delta"])
    usable = [run for run in listed if run["delta"] >= limit and run["region"] in wanted]
    if len(usable) < 2:
        raise MeasureError(f"the {side} side has {len(usable)} runs at {above:g} times fit_limit or more that end "
                           "on its level; the restart needs 2")
    return usable[0], usable[1]


def escape_time(t, loop, vdd, t_mid, share):
    """When the loop node leaves its hang: the first time past t_mid at which it lies share of vdd
    from its level at t_mid."""
    t, loop = np.asarray(t, dtype=float), np.asarray(loop, dtype=float)
    if not t[0] <= t_mid <= t[-1]:
        raise MeasureError(f"the run ends before the middle of its hang at {t_mid:.4g} s")
    level = float(np.interp(t_mid, t, loop))
    away = (t > t_mid) & (np.abs(loop - level) > share * vdd)
    if not away.any():
        raise MeasureError(f"the loop node never leaves its hang level of {level:.4f} V by {share * vdd:.3g} V")
    k = int(np.argmax(away))
    return float(t[k])


def hang_time(t_esc, skew_settings, remaining, tau):
    """t_h: remaining times tau before the base run's loop node leaves its hang, so that its state
    there still lies on the straight part of the hang and a blend of two runs' states is one of
    their Delta T. A t_h before the end of the closing edge is refused."""
    after = t_esc - clock_half(skew_settings) - remaining * tau
    if not after > skew_settings["clock_edge"] / 2:
        raise MeasureError(f"t_h lies {after * 1e12:.1f} ps after the clock's 50 % point, inside its edge: the base "
                           f"run's loop node leaves its hang less than {remaining:g} tau after it")
    return clock_half(skew_settings) + after


def clock_half(skew_settings):
    """The closing edge's 50 % point: the middle of its linear ramp."""
    return skew_settings["tclose"] + skew_settings["clock_edge"] / 2


def read_state(path, t_h, loop):
    """{node: volts} at t_h, the last point of a hang run's raw file: top-level nodes and the
    subcircuit's (xdut.*); a device's own internal nodes (m.xdut...#body) take no .ic and are left."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise ngspice.NgspiceError(f"raw file {path.name} is missing")
    try:
        names = [name.lower() for name in RawRead(str(path), verbose=False).get_trace_names()]
    except Exception as error:  # spicelib's own reasons: cut short, garbled header
        raise ngspice.NgspiceError(f"raw file {path.name} can't be read: {error}") from None
    nodes = [name for name in names if name.startswith("v(") and not re.match(r"v\([a-z]\.", name)]
    if f"v({loop})" not in nodes:
        raise MeasureError(f"the saved state in {path.name} has no loop node {loop}")
    data = ngspice.read_raw(path, ngspice.Sweep(["time", *nodes], -1, ends={"time": t_h}))
    return {name[2:-1]: float(data[name][-1]) for name in nodes}


@dataclass
class Hang:
    delta: float
    side: str
    hang: str
    full: str

    @property
    def offset(self):
        return self.delta if self.side == "right" else -self.delta


def hang_runs(setup, load, direction, skew_settings, tc, hangs, t_h, loop, folder):
    """One process: each run cut at t_h (every node) and run on to its full length; returns
    ({delta: state}, {delta: Outcome of the full run}, {delta: (time, loop node) of the full run})."""
    if skew_settings.get("clock_high") is not None:
        raise MeasureError("the restart knows a latch and a flop's master, not a slave's clock_high")
    vdd = setup.corner.vdd
    open_, shut = skew.clock_levels(setup.cell.closing, vdd)
    d_from, d_to = skew.levels(direction, vdd)
    tstop = skew_settings["tclose"] + skew_settings["run_after"]
    text = ngspice.render("restart.sp", mode="hang", load=repr(float(load)), direction=direction,
                          tclose=skew_settings["tclose"], clock_edge=skew_settings["clock_edge"],
                          data_edge=skew_settings["data_edge"], clock_open=open_, clock_shut=shut, d_from=d_from,
                          d_to=d_to, tc=repr(tc), t_h=repr(t_h), tstop=tstop, tstep=skew_settings["tmax"],
                          tmax=skew_settings["tmax"], reltol=skew_settings["reltol"], preload=skew_settings.get("preload"),
                          runs=[{"offset": repr(h.offset), "hang": h.hang, "full": h.full} for h in hangs],
                          loop_node=loop, **context(setup))
    raws = {h.full: ngspice.Sweep(["time", "v(out)", "v(clk)", f"v({loop})"], -1, ends={"time": tstop}) for h in hangs}
    data = ngspice.run(text, folder, raws)
    out = skew.output_direction(setup.cell, direction)
    states, full, loops = {}, {}, {}
    for h in hangs:
        states[h.delta] = read_state(folder / h.hang, t_h, loop)
        raw = data[h.full]
        full[h.delta] = skew.outcome(raw["time"], raw["v(out)"], raw["v(clk)"], vdd, out, setup.cell.closing,
                                     after=skew_settings["tclose"])
        loops[h.delta] = (raw["time"], raw[f"v({loop})"])
    return states, full, loops


def context(setup):
    setup.pins = {**setup.pins, setup.cell.clock: "clk"}
    return setup.context()


@dataclass
class Restart:
    """One restarted run: the offset of its loop node, and where it went."""
    dv: float
    r: float = math.nan  # dv = dstar +- r |dstar|
    decision: str = ""  # taken or kept, by the loop node's final level
    loop_end: float = math.nan
    tr_own: float = math.nan  # from t_h to the output's last threshold crossing; nan: none (hidden)
    region: str = ""  # taken, kept, hidden (no crossing in the run), censored
    raw: str = ""


def restart_runs(setup, load, direction, state, settings, folder, with_list=True, cut=None, toward=None):
    """One process from a saved state: the window's ends, the bisection, then (with_list) the runs at
    dstar +- r |dstar|, and where cut is given the runs at r of cut_r stopped at that time, every node
    saved. Returns (dstar, [Restart], {(r, sign): state at cut})."""
    vdd, loop = setup.corner.vdd, settings["loop"]
    window = settings["blend_window"] if toward else (-settings["window"], settings["window"])
    runs = [{"sign": sign, "r": float(r), "raw": f"r{k}{'p' if sign > 0 else 'm'}.raw", "tstop": settings["tstop"],
             "save": f"v(out) v({loop})"} for k, r in enumerate(settings["r"] if with_list else []) for sign in (1, -1)]
    cuts = [{"sign": sign, "r": float(r), "raw": f"cut{k}{'p' if sign > 0 else 'm'}.raw", "tstop": cut, "save": "all"}
            for k, r in enumerate(settings["cut_r"] if cut is not None else []) for sign in (1, -1)]
    text = ngspice.render("restart.sp", mode="restart", load=repr(float(load)), direction="", loop_node=loop,
                          state={node: repr(volts) for node, volts in state.items()},
                          toward={node: repr(step) for node, step in (toward or {}).items()},
                          clock_shut=skew.clock_levels(setup.cell.closing, vdd)[1], d_to=state["in"],
                          window=[repr(end) for end in window], steps=settings["steps"],
                          tstop=settings["tstop"], tstep=settings["tmax"], tmax=settings["tmax"],
                          reltol=settings["reltol"], uic=" uic" if settings["uic"] else "", runs=runs + cuts,
                          **context(setup))
    vectors = ["time", "v(out)", f"v({loop})"]
    raws = {name: ngspice.Sweep(vectors, -1, ends={"time": settings["tstop"]})
            for name in ["end_lo.raw", "end_hi.raw"] + [run["raw"] for run in runs]}
    data = ngspice.run(text, folder, raws)
    log = (Path(folder) / "run.log").read_text()
    dstar, lo, hi = (skew.printed(log, name) for name in ("dstar", "lo", "hi"))
    ends = [ends_of(data[name], loop, vdd) for name in ("end_lo.raw", "end_hi.raw")]
    phase = separatrix(ends, (lo, hi), window)
    offsets = skew.printed_all(log, "skew")
    if len(offsets) != len(runs) + len(cuts):
        raise MeasureError(f"the deck printed {len(offsets)} offsets for {len(runs) + len(cuts)} listed runs")
    found = []
    for run, dv in zip(runs, offsets):
        raw = data[run["raw"]]
        found.append(judge(Restart(dv, run["r"], raw=run["raw"]), raw["time"], raw["v(out)"], raw[f"v({loop})"], vdd,
                           skew.output_direction(setup.cell, direction), phase))
    states = {(run["r"], run["sign"]): (dv, read_state(Path(folder) / run["raw"], cut, loop))
              for run, dv in zip(cuts, offsets[len(runs):])}
    return dstar, found, states


def ends_of(raw, loop, vdd):
    """(loop node ends high, output ends high) of a run."""
    return bool(raw[f"v({loop})"][-1] > vdd / 2), bool(raw["v(out)"][-1] > vdd / 2)


def separatrix(ends, bracket, window):
    """The bisection's ends must decide apart, and its last bracket lie off the window's ends
    (low, high); returns whether the output follows the loop node (in phase)."""
    if not isinstance(window, (tuple, list)):
        window = (-window, window)
    (loop_lo, out_lo), (loop_hi, out_hi) = ends
    if loop_lo == loop_hi:
        raise MeasureError(f"the loop node decides alike at both ends of the offset window {window[0]:g} to "
                           f"{window[1]:g}: no separatrix to bisect")
    lo, hi = bracket
    if min(abs(value - end) for value in (lo, hi) for end in window) == 0.0:
        raise MeasureError(f"the offset bisection reached its step count at an end of its window ({lo:g}, {hi:g} V): "
                           "it never crossed the separatrix")
    phases = {loop_lo == out_lo, loop_hi == out_hi}
    if len(phases) != 1:
        raise MeasureError("the output ends against the loop node at one end of the window and with it at the other")
    return phases.pop()


def judge(run, t, out, loop, vdd, out_direction, in_phase):
    """The loop node's decision and the output's last threshold crossing of a restarted run."""
    t, out, loop = (np.asarray(x, dtype=float) for x in (t, out, loop))
    up = out_direction == "rise"
    run.loop_end = float(loop[-1])
    out_high = (loop[-1] > vdd / 2) == in_phase
    run.decision = "taken" if out_high == up else "kept"
    new, old = (skew.RISING * vdd, skew.FALLING * vdd) if up else (skew.FALLING * vdd, skew.RISING * vdd)
    level, toward = (new, up) if run.decision == "taken" else (old, not up)
    if (out[-1] > level) != toward:
        run.region = "censored"
        return run
    times, rising = crossings(t, out, level)
    last = times[rising == toward]
    run.region, run.tr_own = (run.decision, float(last[-1])) if len(last) else ("hidden", math.nan)
    return run


def equivalent(dv, dstar, delta):
    """Delta T_equiv: the run's distance to the separatrix in volts, scaled by the base run's
    Delta T / |dstar|."""
    if dstar == 0.0:
        raise MeasureError("dstar is 0: the saved state lies on the separatrix, no scale to Delta T")
    return abs(dv - dstar) * delta / abs(dstar)


def ratio_agreement(first, second):
    """How far apart two runs' dstar / Delta T lie, as a share of the first; each a (delta, dstar)."""
    (delta1, dstar1), (delta2, dstar2) = first, second
    if dstar1 == 0.0 or dstar2 == 0.0 or (dstar1 > 0) != (dstar2 > 0):
        raise MeasureError(f"the separatrix offsets {dstar1:.3g} and {dstar2:.3g} V do not share a sign")
    return abs((dstar2 / delta2) / (dstar1 / delta1) - 1)


def window_at(t, points):
    """Delta T_equiv at which tr_total = t, ln Delta T_equiv interpolated linearly in tr_total between
    the neighbouring runs; points (Delta T_equiv, tr_total). A t outside them is an error."""
    points = sorted((tr, math.log(delta)) for delta, tr in points if math.isfinite(tr) and delta > 0)
    if len(points) < 2:
        raise MeasureError(f"{len(points)} restarted runs with a tr: W(t) needs 2")
    trs, logs = zip(*points)
    if np.any(np.diff(trs) <= 0):
        raise MeasureError("tr_total does not grow strictly along the restarted runs")
    if not trs[0] <= t <= trs[-1]:
        raise MeasureError(f"{t:.4g} s lies outside the restarted runs' tr_total ({trs[0]:.4g} to {trs[-1]:.4g} s)")
    return math.exp(float(np.interp(t, trs, logs)))


def slope(points):
    """-d tr / d ln Delta T_equiv by least squares over (Delta T_equiv, tr_total) points."""
    points = [(d, tr) for d, tr in points if math.isfinite(tr)]
    if len(points) < 2:
        raise MeasureError(f"{len(points)} restarted runs with a tr: no slope")
    deltas, trs = zip(*points)
    return -float(np.polyfit(np.log(deltas), trs, 1)[0])


def side(setup, load, direction, side_name, sweep, config, folder):
    """Every step for one side of one sweep; a dict of what was found."""
    skew_settings, settings = settings_for(config, setup.cell.name)
    setup = copy.copy(setup)
    setup.pins = dict(setup.pins)
    base, neighbour = pick(sweep, side_name, settings["above"])
    t_clk = clock_half(skew_settings)
    tau = side_tau(sweep, side_name)
    found = {"side": side_name, "seconds": {}}
    # where the base run's loop node leaves its hang: a buffered output crosses later, or never
    start = time.perf_counter()
    _, _, probe = hang_runs(setup, load, direction, skew_settings, sweep["tc"],
                            [Hang(base["delta"], side_name, "hang.raw", "full.raw")],
                            t_clk + skew_settings["clock_edge"], settings["loop"], Path(folder) / "probe")
    t, loop_wave = probe[base["delta"]]
    t_esc = escape_time(t, loop_wave, setup.corner.vdd, t_clk + settings["hang_mid"] * tau, settings["escape"])
    found["seconds"]["probe"] = time.perf_counter() - start
    t_h = hang_time(t_esc, skew_settings, settings["remaining"], tau)
    found |= {"t_escape_after_clock": t_esc - t_clk, "t_h": t_h, "t_h_after_clock": t_h - t_clk}
    hangs = [Hang(run["delta"], side_name, f"hang{k}.raw", f"full{k}.raw") for k, run in enumerate((base, neighbour))]
    start = time.perf_counter()
    states, full, _ = hang_runs(setup, load, direction, skew_settings, sweep["tc"], hangs, t_h, settings["loop"],
                                Path(folder) / "hang")
    found["seconds"]["hang"] = time.perf_counter() - start
    found["full"] = [{"delta": run["delta"], "study_tr": run["tr"], "tr": full[run["delta"]].tr,
                      "region": full[run["delta"]].region} for run in (base, neighbour)]
    pair = [(run["delta"], states[run["delta"]]) for run in (base, neighbour)]
    for delta, state in pair:
        if not 0.1 < state[settings["loop"]] / setup.corner.vdd < 0.9:
            raise MeasureError(f"the run at {delta:g} s has left its hang by t_h: loop node at {state[settings['loop']]:.3f} V")
    t_start, rows, found["stages"] = t_h, [], []
    own = "taken" if side_name == "right" else "kept"
    for stage in range(settings["stages"]):
        last = stage + 1 == settings["stages"]
        # the shallower cut run then lies as far from its escape as the base run at t_h
        cut = None if last else tau * math.log(1 / max(settings["cut_r"]))
        entry, restarted, cuts = run_stage(setup, load, direction, pair, settings, Path(folder) / f"stage{stage}", cut)
        found["stages"].append(entry | {"t_start_after_clock": t_start - t_clk})
        found["seconds"] |= {f"stage{stage} {key}": value for key, value in entry.pop("seconds").items()}
        delta, dstar = pair[0][0], entry["dstar"][0]
        if settings.get("perturb") == "blend":
            scale = lambda dv, dstar=dstar, ends=(pair[0][0], pair[1][0]): blend_equivalent(dv, dstar, *ends)
        else:
            scale = lambda dv, dstar=dstar, delta=delta: equivalent(dv, dstar, delta)
        rows += [{"stage": stage, "r": run.r, "dv": run.dv, "delta_equiv": scale(run.dv),
                  "decision": run.decision, "region": run.region, "loop_end": run.loop_end,
                  "tr_total": t_start - t_clk + run.tr_own} for run in restarted]
        if reached(rows, stage, own, settings["w_at"], settings["floor_margin"], skew_settings["floor_share"]):
            break
        if cut is not None:
            pair = next_pair(restarted, cuts, settings["cut_r"], scale, dstar, own)
            t_start += cut
    found["sweep_overlap"] = sweep_overlap(rows, sweep, side_name)
    return found | summarise(rows, side_name, settings["w_at"], settings["floor_margin"], skew_settings["floor_share"])


def reached(rows, stage, own, w_at, margin=100.0, share=0.8):
    """Whether a stage's runs on the side's own level, from margin times its floor up as summarise
    counts them, carry tr_total past every settling time of w_at, so that no later stage is
    needed."""
    mine = [row for row in rows if row["stage"] == stage]
    floor = restart_floor(mine, own, share).get(stage)
    trs = [row["tr_total"] for row in mine if row["region"] == own and math.isfinite(row["tr_total"])
           and (floor is None or row["r"] >= margin * floor * (1 - 1e-9))]
    return bool(trs) and max(trs) >= max(w_at, default=0.0)


def sweep_overlap(rows, sweep, side_name):
    """The restart against the sweep where they overlap: of the first stage's runs on the side's own
    level whose Delta T_equiv lies among the sweep's metastable runs above fit_limit, the largest
    tr_total less the sweep's tr there (ln Delta T interpolated linearly); None where none lies there."""
    own = "taken" if side_name == "right" else "kept"
    points = sorted((math.log(run["delta"]), run["tr"]) for run in sweep["runs"]
                    if run["side"] == side_name and run["kind"] == "sweep" and run["region"] == "metastable"
                    and run["delta"] >= sweep["fit_limit"] * (1 - 1e-9) and math.isfinite(run["tr"]))
    if len(points) < 2:
        return None
    logs, trs = zip(*points)
    gaps = [row["tr_total"] - float(np.interp(math.log(row["delta_equiv"]), logs, trs)) for row in rows
            if row.get("stage", 0) == 0 and row["region"] == own and math.isfinite(row["tr_total"])
            and logs[0] <= math.log(row["delta_equiv"]) <= logs[-1]]
    return max(gaps, key=abs, default=None)


def side_tau(sweep, side_name):
    """The side's fitted tau, or the other side's where the side has no window."""
    other = "left" if side_name == "right" else "right"
    taus = (sweep["fits"].get(name, {}).get("tau") for name in (side_name, other))
    found = next((tau for tau in taus if tau is not None), None)
    if found is None:
        raise MeasureError("neither side of the sweep has a fitted tau")
    return found


def run_stage(setup, load, direction, pair, settings, folder, cut):
    """The bisection from each of two neighbouring states [(Delta T, state)], the list runs from the
    first, and their dstar ratios. With [restart] perturb = "blend" one process moves every node
    from the first state toward the second instead (see blend_stage)."""
    if settings.get("perturb") == "blend":
        return blend_stage(setup, load, direction, pair, settings, folder, cut)
    entry = {"delta": [delta for delta, _ in pair], "dstar": [], "loop_start": [], "seconds": {}}
    for k, (delta, state) in enumerate(pair):
        start = time.perf_counter()
        dstar, runs, cuts = restart_runs(setup, load, direction, state, settings, Path(folder) / f"restart{k}",
                                         with_list=k == 0, cut=cut if k == 0 else None)
        entry["seconds"][f"restart{k}"] = time.perf_counter() - start
        entry["dstar"].append(dstar)
        entry["loop_start"].append(state[settings["loop"]])
        if k == 0:
            restarted, saved = runs, cuts
    entry["ratio_agreement"] = ratio_agreement(*zip(entry["delta"], entry["dstar"]))
    return entry, restarted, saved


def blend_stage(setup, load, direction, pair, settings, folder, cut):
    """Every node set to s1 + a (s2 - s1) between the two states: the step between neighbouring
    runs lies along the trajectory's own response to Delta T, so it excites no mode that the runs
    did not. Delta T(a) = Delta T1 + a (Delta T2 - Delta T1), so the bisected a* is checked against
    -Delta T1 / (Delta T2 - Delta T1), and dv below is a."""
    (delta1, state1), (delta2, state2) = pair
    if set(state1) != set(state2):
        raise MeasureError("the two saved states do not hold the same nodes")
    toward = {node: state2[node] - state1[node] for node in state1}
    start = time.perf_counter()
    astar, runs, cuts = restart_runs(setup, load, direction, state1, settings, Path(folder) / "blend", cut=cut,
                                     toward=toward)
    predicted = -delta1 / (delta2 - delta1)
    entry = {"delta": [delta1, delta2], "dstar": [astar], "predicted": predicted,
             "ratio_agreement": abs(astar / predicted - 1), "loop_start": [state1[settings["loop"]]],
             "seconds": {"blend": time.perf_counter() - start}}
    return entry, runs, cuts


def blend_equivalent(a, astar, delta1, delta2):
    """Delta T_equiv of a blended run: its distance to a* times the step in Delta T."""
    return abs(a - astar) * abs(delta2 - delta1)


def next_pair(restarted, cuts, cut_r, scale, dstar, own):
    """The next stage's two states: the cut runs at cut_r on the side's own side of the separatrix,
    each with its Delta T_equiv."""
    decided = {(run.r, 1 if run.dv > dstar else -1): run.decision for run in restarted}
    pair = []
    for r in cut_r:
        sign = next((sign for sign in (1, -1) if decided.get((float(r), sign)) == own), None)
        if sign is None:
            raise MeasureError(f"no list run at r = {r:g} decides {own}: no state to cut for the next stage")
        dv, state = cuts[(float(r), sign)]
        pair.append((scale(dv), state))
    return pair


def restart_floor(rows, own, share):
    """{stage: its floor r}: the largest r whose pair of runs (dstar +- r |dstar|) the loop node decides
    alike, or the side's own runs gain less than share of their median tr a decade below it, as the
    sweep's floor (skew.floor); there the restart's own noise hides the offset. None: no floor seen."""
    floors = {}
    for stage in sorted({row.get("stage", 0) for row in rows}):
        mine = [row for row in rows if row.get("stage", 0) == stage]
        decided = {}
        for row in mine:
            decided.setdefault(row["r"], set()).add(row["decision"])
        found = [r for r, decisions in decided.items() if len(decisions) == 1]
        seen = sorted(((row["r"], row["tr_total"]) for row in mine if row["r"] not in found
                       and row["region"] == own and math.isfinite(row["tr_total"])), reverse=True)
        if len(seen) >= 4:
            gained, _ = skew.floor(*zip(*seen), share)
            found += [gained] if gained is not None else []
        floors[stage] = max(found, default=None)
    return floors


def summarise(rows, side_name, w_at, margin=100.0, share=0.8):
    """The side's restarted runs above each stage's floor: a later stage takes over below the largest
    Delta T_equiv it reaches; the earlier stage's runs there give the overlap (how far apart the two
    put tr). Then tr_total's range, the slope and W(t)."""
    own = "taken" if side_name == "right" else "kept"
    floor = restart_floor(rows, own, share)
    above = [row for row in rows if floor[row.get("stage", 0)] is None
             or row["r"] >= margin * floor[row.get("stage", 0)] * (1 - 1e-9)]
    stages = sorted({row.get("stage", 0) for row in rows})
    by_stage = {stage: [(row["delta_equiv"], row["tr_total"]) for row in above
                        if row.get("stage", 0) == stage and row["region"] == own] for stage in stages}
    points, overlap, bound = [], [], None
    for stage in reversed(stages):
        later = sorted(points)
        for delta, tr in by_stage[stage]:
            if bound is None or delta > bound * (1 + 1e-6):  # Delta T_equiv carries dv's rounding
                points.append((delta, tr))
            elif len(later) >= 2 and later[0][0] <= delta:
                overlap.append(tr - float(np.interp(math.log(delta), [math.log(d) for d, _ in later],
                                                    [t for _, t in later])))
        bound = max([delta for delta, _ in by_stage[stage]] + ([bound] if bound is not None else []), default=None)
    mine = [row for row in above if row["decision"] == own]
    found = {"runs": rows, "own": own, "restart_floor": floor, "floor_margin": margin,
             "tr_range": [min((tr for _, tr in points), default=math.nan),
                          max((tr for _, tr in points), default=math.nan)],
             "overlap": max(overlap, key=abs, default=None),
             # a hidden side: the loop node decides for it, the output never crosses its threshold
             "hidden": [row["delta_equiv"] for row in mine if row["region"] == "hidden"],
             "visible_from": min((row["tr_total"] for row in mine if row["region"] == own), default=math.inf)}
    for key, used in (("slope", points), ("slope_last", sorted(points)[:5])):
        try:
            found[key] = slope(used)
        except MeasureError as error:
            found[key] = str(error)
    found["W"] = {}
    for t in w_at:
        try:
            found["W"][repr(t)] = window_at(t, points)
        except MeasureError as error:
            found["W"][repr(t)] = str(error)
    return found


def main(argv=None):
    from foldscan import cells, kit
    from foldscan.study import settings as study_settings

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--load", required=True, help="the study's load name, e.g. 8.95062f")
    parser.add_argument("--direction", required=True, choices=["rise", "fall"])
    parser.add_argument("--side", required=True, choices=["right", "left"])
    parser.add_argument("--study", required=True, help="build/study/CORNER/CELL_skew.json")
    parser.add_argument("--build", default="build")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="override a [restart] setting for this run, in TOML (e.g. remaining=12)")
    parser.add_argument("--tag", default="", help="a suffix of the run folder")
    args = parser.parse_args(argv)
    summary = json.loads(Path(args.study).read_text())
    sweep = summary["sweeps"][args.load][args.direction]
    config = study_settings()
    config["restart"] |= tomllib.loads("\n".join(args.set))
    own = config["latches"][args.cell]
    load = next(value for value in own["loads"] + [own.get("unseen_load")]
                if value is not None and fits.load_name(value) == args.load)
    setup = ngspice.own_setup(cells.cell(args.cell), kit.corner(summary["corner"]), args.build)
    folder = setup.folder(f"restart/{args.load}_{args.direction}_{args.side}{args.tag}")
    found = side(setup, load, args.direction, args.side, sweep, config, folder)
    report(found)
    (folder / "restart.json").write_text(json.dumps(found, indent=1, default=str))


def seconds_or(value, scale=1.0, unit="s"):
    return value if isinstance(value, str) else f"{value * scale:.4g} {unit}"


def report(found):
    print(f"side {found['side']}: t_h = clock + {found['t_h_after_clock'] * 1e12:.1f} ps")
    for row in found["full"]:
        print(f"  full run at {row['delta']:.3g} s: {row['region']}, tr {row['tr'] * 1e12:.2f} ps "
              f"(study {row['study_tr'] * 1e12:.2f} ps)")
    for k, stage in enumerate(found["stages"]):
        print(f"  stage {k}, from clock + {stage['t_start_after_clock'] * 1e12:.1f} ps:")
        for delta, dstar, loop in zip(stage["delta"], stage["dstar"], stage["loop_start"]):
            print(f"    Delta T {delta:.4g} s: loop node {loop:.6f} V, dstar {dstar:.6g} V, "
                  f"dstar / Delta T {dstar / delta:.6g} V/s")
        floors = found["restart_floor"]  # read back from restart.json, its keys are strings
        print(f"    ratios agree within {stage['ratio_agreement']:.3%}; restart floor at r = "
              f"{floors.get(k, floors.get(str(k)))}")
    print(f"  {'stage':>5} {'dv (V)':>24} {'DT_equiv (s)':>12} {'loop':>6} {'region':>8} {'tr_total (ps)':>13}")
    for row in found["runs"]:
        print(f"  {row['stage']:5d} {row['dv']:24.17g} {row['delta_equiv']:12.4g} {row['decision']:>6} "
              f"{row['region']:>8} {row['tr_total'] * 1e12:13.2f}")
    if found["hidden"]:
        print(f"  hidden: the loop node decides {found['own']}, the output never crosses, at Delta T_equiv "
              f"{', '.join(f'{d:.3g}' for d in found['hidden'])} s; it crosses from tr_total "
              f"{found['visible_from'] * 1e12:.1f} ps")
    low, high = found["tr_range"]
    overlap = found["overlap"]
    print(f"  own side ({found['own']}): tr_total {low * 1e12:.1f} to {high * 1e12:.1f} ps, "
          f"slope {seconds_or(found['slope'], 1e12, 'ps')}, over its last 5 runs {seconds_or(found['slope_last'], 1e12, 'ps')}"
          + (f", stages' overlap off by {overlap * 1e12:.2f} ps at most" if overlap is not None else ""))
    if found.get("sweep_overlap") is not None:
        print(f"  against the sweep where they overlap: tr off by {found['sweep_overlap'] * 1e12:+.2f} ps at most")
    for t, w in found["W"].items():
        print(f"  W({float(t) * 1e9:g} ns) = {seconds_or(w)}")
    print("  seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in found["seconds"].items()))


if __name__ == "__main__":
    main()
