"""Latch skew sweeps"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from foldscan import ngspice
from foldscan.measure import MeasureError, crossings

# the output crossing that ends tr, as a share of VDD
RISING, FALLING = 0.9, 0.1
_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


@dataclass
class Run:
    """One transient of a sweep: D at T = Tc + offset."""
    side: str  # right: D earlier than Tc, the new level is taken; left: later
    delta: float  # |T - Tc|
    kind: str  # sweep, check, normal
    raw: str
    tstop: float
    meas: bool = False

    @property
    def offset(self):
        return self.delta if self.side == "right" else -self.delta


@dataclass
class Outcome:
    """What a run's output did after the closing edge."""
    region: str  # taken, kept, no change, censored
    tr: float = math.nan  # clock's 50 % point to the output's last crossing
    t_run: float = math.nan  # simulated time after the clock's 50 % point
    extra: dict = field(default_factory=dict)


def deltas(settings):
    """The sweep's geometric list of |T - Tc|, largest first."""
    top, bottom, per_decade = settings["delta_max"], settings["delta_min"], settings["per_decade"]
    count = int(round(math.log10(top / bottom) * per_decade)) + 1
    return list(np.geomspace(top, bottom, count))


def plan(settings):
    """Every run of one sweep: the list on both sides, the check skews, and the normal run."""
    tstop = settings["tclose"] + settings["run_after"]
    runs = []
    for side in ("right", "left"):
        for k, delta in enumerate(deltas(settings)):
            runs.append(Run(side, float(delta), "sweep", f"{side}{k}.raw", tstop))
        for k, delta in enumerate(settings["check"]):
            runs.append(Run(side, float(delta), "check", f"{side}_check{k}.raw", tstop))
    runs.append(Run("right", settings["normal_skew"], "normal", "normal.raw", tstop))
    meas = min((run for run in runs if run.kind == "sweep" and run.side == "right"),
               key=lambda run: abs(math.log(run.delta / settings["meas_delta"])))
    meas.meas = True
    return runs


def output_direction(cell, direction):
    """The way the output moves when D moves: against it where the cell inverts."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"D direction {direction!r} is neither rise nor fall")
    if not cell.inverting:
        return direction
    return "fall" if direction == "rise" else "rise"


def clock_levels(closing, vdd):
    """(open, shut): the clock's level while the latch is open and after its closing edge."""
    if closing not in ("rise", "fall"):
        raise MeasureError(f"closing edge {closing!r} is neither rise nor fall")
    return (vdd, 0.0) if closing == "fall" else (0.0, vdd)


def levels(direction, vdd):
    """(D before, D after) of a sweep whose D rises or falls."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"D direction {direction!r} is neither rise nor fall")
    return (0.0, vdd) if direction == "rise" else (vdd, 0.0)


def clock_time(t, clock, vdd, closing, after=0.0):
    """The closing edge's 50 % point, the one edge of its kind after `after` (a preload pulse
    comes before)."""
    times, rising = crossings(t, clock, vdd / 2)
    wanted = times[rising] if closing == "rise" else times[~rising]
    wanted = wanted[wanted >= after]
    if len(wanted) != 1:
        raise MeasureError(f"the clock crosses 50 % of VDD on its closing edge {len(wanted)} times, not once")
    return float(wanted[0])


def outcome(t, v, clock, vdd, direction, closing, thresholds=(RISING, FALLING), after=0.0):
    """Where the output went after the closing edge, and when it got there.

    Taken: it ends past the far threshold of the new level; tr runs to its last crossing
    of it. Kept: it ends at the old level after leaving it; tr runs to its last crossing
    back. No change: it never left the old level. Censored: it ends between the two."""
    t, v, clock = (np.asarray(x, dtype=float) for x in (t, v, clock))
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasureError("a skew run needs three or more finite points at rising times")
    rising_level, falling_level = thresholds[0] * vdd, thresholds[1] * vdd
    new_level, old_level = (rising_level, falling_level) if direction == "rise" else (falling_level, rising_level)
    t_clk = clock_time(t, clock, vdd, closing, after)
    t_run = float(t[-1] - t_clk)
    after = t > t_clk
    up = direction == "rise"
    end = v[-1]
    if (end > new_level) if up else (end < new_level):
        times, rising = crossings(t, v, new_level)
        last = times[rising == up]
        return Outcome("taken", float(last[-1] - t_clk), t_run) if len(last) else Outcome("taken", -math.inf, t_run)
    if (end < old_level) if up else (end > old_level):
        # mirror a falling output, so that touching the level counts as leaving it either way
        sense = 1.0 if up else -1.0
        if not np.any(sense * v[after] >= sense * old_level):
            return Outcome("no change", math.nan, t_run)
        times, rising = crossings(t, sense * v, sense * old_level)
        back = times[~rising & (times > t_clk)]
        return Outcome("kept", float(back[-1] - t_clk), t_run)
    return Outcome("censored", math.nan, t_run)


def increments(deltas_, trs):
    """tr gained a decade of Delta T, between neighbours of a side's list (largest Delta T first)."""
    deltas_, trs = np.asarray(deltas_, dtype=float), np.asarray(trs, dtype=float)
    with np.errstate(invalid="ignore"):  # two unresolved neighbours give nan, no gain
        return np.diff(trs) / np.log10(deltas_[:-1] / deltas_[1:])


def floor(deltas_, trs, share):
    """The first Delta T (going down) where tr gains less than share of the median a decade.

    The search starts at the first decade that gains the median, so the knee at the top of
    the list, where the gain is still rising, is no floor. A run that did not resolve counts
    as no gain. None where every decade below the knee gains enough."""
    gains = increments(deltas_, np.where(np.isfinite(trs), trs, -math.inf))
    finite = gains[np.isfinite(gains)]
    if len(finite) < 3:
        raise MeasureError(f"{len(finite)} decade gains of tr can't set a floor; it needs 3")
    median = float(np.median(finite))
    reached = np.flatnonzero(gains >= median)
    if not len(reached):
        raise MeasureError("no decade of the list gains the median")
    low = [k for k in range(reached[0], len(gains)) if not gains[k] >= share * median]
    return (float(deltas_[low[0] + 1]) if low else None), median


def printed(log, name):
    """A value the deck printed (print NAME) once at full precision; missing or garbled, an error."""
    found = printed_all(log, name)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {name} {len(found)} times, not once")
    return found[0]


def printed_all(log, name):
    """Every value the deck printed as NAME, in order; a garbled one is an error."""
    found = []
    for key, value in _PRINTED.findall(log):
        if key == name:
            try:
                found.append(float(value))
            except ValueError:
                raise MeasureError(f"the deck printed {name} as {value!r}") from None
    return found


def simulate(setup, load, direction, settings, folder, runs=None):
    """One process: the bisection for Tc, then the runs (every run of the plan unless given);
    returns (runs, data, log)."""
    vdd = setup.corner.vdd
    d_from, d_to = levels(direction, vdd)
    closing = setup.cell.closing
    open_, shut = clock_levels(closing, vdd)
    out = output_direction(setup.cell, direction)
    runs = plan(settings) if runs is None else runs
    setup.pins = {**setup.pins, setup.cell.clock: "clk"}
    context = setup.context()
    text = ngspice.render("skew.sp", load=repr(float(load)), direction=direction, out_rises=out == "rise",
                          closing=closing, clock_high=settings.get("clock_high"), preload=settings.get("preload"),
                          tclose=settings["tclose"], clock_edge=settings["clock_edge"], data_edge=settings["data_edge"],
                          clock_open=open_, clock_shut=shut, d_from=d_from, d_to=d_to,
                          window=[repr(float(x)) for x in settings["window"]], steps=settings["bisect_steps"],
                          bisect_stop=settings["tclose"] + settings["run_after"], tstep=settings["tmax"],
                          tmax=settings["tmax"], reltol=settings["reltol"],
                          runs=[{"offset": repr(run.offset), "raw": run.raw,
                                                        "tstop": run.tstop, "meas": run.meas} for run in runs],
                          **context)
    raws = {run.raw: ngspice.Sweep(["time", "v(out)", "v(clk)"], -1, ends={"time": run.tstop}) for run in runs}
    for end in ("end_lo.raw", "end_hi.raw"):
        raws[end] = ngspice.Sweep(["time", "v(out)"], -1)
    data = ngspice.run(text, folder, raws)
    return runs, data, (folder / "run.log").read_text()


def side_fit(deltas_, trs):
    """tr = a + b ln(Delta T) by least squares: tau = -b, T0 = exp(a / tau)."""
    deltas_, trs = np.asarray(deltas_, dtype=float), np.asarray(trs, dtype=float)
    if len(deltas_) < 4:
        raise MeasureError(f"{len(deltas_)} metastable runs on a side can't fix tau and T0; the fit needs 4")
    slope, intercept = np.polyfit(np.log(deltas_), trs, 1)
    tau = -slope
    if not tau > 0 or not intercept / tau < 700:
        raise MeasureError(f"tr does not grow as Delta T shrinks (slope {slope:.3g} s)")
    spread = float(np.max(np.abs(intercept + slope * np.log(deltas_) - trs)))
    return {"tau": float(tau), "t0": float(math.exp(intercept / tau)), "points": len(deltas_), "worst_residual": spread}


def predicted(fit, delta):
    """tr of a side's fit at Delta T."""
    return fit["tau"] * math.log(fit["t0"] / delta)


def check_error(predicted_tr, measured_tr, share, least):
    """The check skew's error as a share of its allowance, the larger of share of tr and least."""
    return abs(predicted_tr - measured_tr) / max(share * abs(measured_tr), least)


def side_tr(run, result):
    """tr of a run where it ended on its own side's level (right: taken, left: kept); else nan.

    A run that ends on the other side's level lies below the floor, where Tc itself is unsure."""
    wanted = "taken" if run.side == "right" else "kept"
    return result.tr if result.region == wanted else math.nan


def hidden_error(predicted_tr, visible_from, share, least):
    """A run that showed no change, against a fit that predicts tr: 0 where the prediction falls
    short of the side's shortest tr seen, else how far past it as a share of the allowance."""
    return max(0.0, predicted_tr - visible_from) / max(share * abs(visible_from), least)


def check_window(data, vdd, direction, settings):
    """The bisection's window must hold Tc: the output ends on its old level at the window's
    low end and on its new one at the high end."""
    up = direction == "rise"
    ends = {name: float(data[f"{name}.raw"]["v(out)"][-1]) for name in ("end_lo", "end_hi")}
    if not ((ends["end_lo"] < vdd / 2) == up and (ends["end_hi"] > vdd / 2) == up):
        raise MeasureError(f"the bisection's window does not hold Tc: the output ends at {ends['end_lo']:.3f} V "
                           f"(skew {settings['window'][0]:g} s) and {ends['end_hi']:.3f} V (skew {settings['window'][1]:g} s)")


def outcomes(runs, data, vdd, direction, closing, settings, thresholds=(RISING, FALLING)):
    """{raw: Outcome} of every run."""
    found = {}
    for run in runs:
        raw = data[run.raw]
        found[run.raw] = outcome(raw["time"], raw["v(out)"], raw["v(clk)"], vdd, direction, closing, thresholds,
                                 settings["tclose"])
    return found


def region(run, result, tr0, tau_guess):
    """Metastable or normal where the run resolves on its own side (or is the normal run), by
    tr0 + 2 tau_guess; else other side, no change or censored."""
    if math.isfinite(side_tr(run, result)) or (run.kind == "normal" and result.region == "taken"):
        return "metastable" if result.tr > tr0 + 2 * tau_guess else "normal"
    if result.region in ("taken", "kept"):
        return "other side"
    return result.region


def short_runs(runs, found, fits, limit):
    """Runs judged against a fit that lasted under twice the tr it predicts for them."""
    short = []
    for run in runs:
        if run.kind == "normal" or run.delta < limit or fits[run.side]["t0"] == 0.0:
            continue
        need = 2 * predicted(fits[run.side], run.delta)
        if found[run.raw].t_run < need:
            short.append(f"{run.raw} ran {found[run.raw].t_run:.3g} s after the clock, under twice its predicted tr")
    return short


def judge_checks(runs, found, reference, settings):
    """The check runs among runs against a sweep's fits: reference holds fits (per side tau, t0,
    visible_from), fit_limit, tr0 and tau_guess, of the same process or of the study's sweep.

    A check below 100 times the floor, or in a region other than metastable, is unbounded. On a
    side with no window only no change passes. A check that shows no change on a side with a
    window passes where its predicted tr falls short of the side's shortest tr seen."""
    fits, limit = reference["fits"], reference["fit_limit"]
    share, least = settings["check_share"], settings["check_least"]
    checked = [run for run in runs if run.kind == "check"]
    checks = []
    for run in checked:
        result, fit = found[run.raw], fits[run.side]
        kind = region(run, result, reference["tr0"], reference["tau_guess"])
        entry = {"side": run.side, "delta": run.delta, "region": kind, "tr": result.tr}
        if run.delta < limit:
            entry["error"], entry["why"] = math.inf, f"below 100 times the floor ({limit:.3g} s)"
        elif fit["t0"] == 0.0:
            entry["error"] = 0.0 if kind == "no change" else math.inf
            entry["why"] = f"the side has no window, and the run ends {kind}"
        elif kind == "no change":
            entry["predicted"] = predicted(fit, run.delta)
            entry["error"] = hidden_error(entry["predicted"], fit["visible_from"], share, least)
            entry["why"] = "no change: judged against the shortest tr seen on the side"
        elif kind != "metastable":
            entry["error"], entry["why"] = math.inf, f"{kind}, not metastable"
        else:
            entry["predicted"] = predicted(fit, run.delta)
            entry["error"] = check_error(entry["predicted"], result.tr, share, least)
        checks.append(entry)

    # every judged run must last twice its predicted tr
    short = short_runs(checked, found, fits, limit)
    if short:
        raise MeasureError("; ".join(short))
    return checks


def analyse(runs, data, log, vdd, direction, closing, settings, thresholds=(RISING, FALLING)):
    """Tc, each run's outcome and region, the floor, the fits of both sides and the check skews;
    direction is the output's, closing the edge tr runs from.

    A buffered output can stay valid while its latch hangs: on the kept side it then leaves its
    level only where the hang is long. Each side records the shortest tr seen (visible_from);
    a check skew that shows no change passes where its predicted tr falls short of that, within
    its allowance. A side where no run above the floor leaves its level has no window: T0 0."""
    tc = printed(log, "tc")
    check_window(data, vdd, direction, settings)
    found = outcomes(runs, data, vdd, direction, closing, settings, thresholds)
    normal = next(run for run in runs if run.kind == "normal")
    if found[normal.raw].region != "taken":
        raise MeasureError(f"the normal run at Tc + {normal.delta:g} s ends {found[normal.raw].region}, not taken")
    tr0 = found[normal.raw].tr

    # floor and tau estimate from each side's list
    sides, floors, gains = {}, {}, []
    for side in ("right", "left"):
        sweep = sorted((run for run in runs if run.side == side and run.kind == "sweep"), key=lambda run: -run.delta)
        sides[side] = sweep
        trs = [side_tr(run, found[run.raw]) for run in sweep]
        if sum(math.isfinite(tr) for tr in trs) < 4:
            floors[side] = None
            continue
        floors[side], median = floor([run.delta for run in sweep], trs, settings["floor_share"])
        gains.append(median)
    if not gains:
        raise MeasureError("neither side of the window resolves on its own level: no tr to fit")
    tau_guess = float(np.mean(gains)) / math.log(10)
    lowest = min(run.delta for run in runs if run.kind == "sweep")
    limit = 100 * max([value for value in floors.values() if value is not None] or [lowest])
    regions = {run.raw: region(run, found[run.raw], tr0, tau_guess) for run in runs}

    # fits of each side in the metastable region above the floor
    fits = {}
    for side, sweep in sides.items():
        above = [run for run in sweep if run.delta >= limit]
        used = [run for run in above if regions[run.raw] == "metastable"]
        if not used and all(regions[run.raw] == "no change" for run in above):
            fits[side] = {"tau": None, "t0": 0.0, "points": 0, "used": [], "window": "none",
                          "visible_from": math.inf}
            continue
        fits[side] = side_fit([run.delta for run in used], [found[run.raw].tr for run in used])
        fits[side]["used"] = [run.delta for run in used]
        fits[side]["visible_from"] = min(found[run.raw].tr for run in used)

    # every judged run must last twice its predicted tr, then the check skews
    short = short_runs(runs, found, fits, limit)
    if short:
        raise MeasureError("; ".join(short))
    checks = judge_checks(runs, found, {"fits": fits, "fit_limit": limit, "tr0": tr0, "tau_guess": tau_guess},
                          settings)

    meas = meas_check(runs, found, log)
    windows = [fit["tau"] for fit in fits.values() if fit["t0"] > 0]
    return {"tc": tc, "tr0": tr0, "tau_guess": tau_guess, "floor": floors, "fit_limit": limit,
            "fits": fits, "tau": float(np.mean(windows)), "t0": fits["right"]["t0"] + fits["left"]["t0"],
            "checks": checks, "check_worst": max((check["error"] for check in checks), default=math.inf),
            "meas": meas, "runs": [{"side": run.side, "delta": run.delta, "kind": run.kind, "region": regions[run.raw],
                                    "tr": found[run.raw].tr, "t_run": found[run.raw].t_run} for run in runs]}


def meas_check(runs, found, log):
    """tr of the .meas run by these thresholds against the deck's own .meas (%)."""
    run = next((run for run in runs if run.meas), None)
    if run is None:
        raise MeasureError("the process ran no .meas run")
    trmeas, tr = printed(log, "trmeas"), found[run.raw].tr
    if not (math.isfinite(tr) and trmeas > 0):
        raise MeasureError(f"the .meas run ended {found[run.raw].region}: no tr to compare")
    return {"delta": getattr(run, "delta", getattr(run, "offset", None)), "side": getattr(run, "side", "right"),
            "tr": tr, "tr_meas": trmeas, "pct": 100 * abs(tr / trmeas - 1)}


def sweep(setup, load, direction, settings, folder, thresholds=(RISING, FALLING)):
    """One (load, direction) sweep of a latch: simulate, then analyse."""
    runs, data, log = simulate(setup, load, direction, settings, folder)
    return analyse(runs, data, log, setup.corner.vdd, output_direction(setup.cell, direction),
                   reference_edge(setup.cell, settings), settings, thresholds)


def reference_edge(cell, settings):
    """The clock edge tr runs from: the closing edge, or where the clock opens again after
    clock_high (a flop's slave then closes and takes what its master holds)."""
    if settings.get("clock_high") is None:
        return cell.closing
    return "fall" if cell.closing == "rise" else "rise"
