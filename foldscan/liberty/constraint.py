"""Setup, hold and pulse width tables"""

import math
import re

import numpy as np

from foldscan import kit, ngspice
from foldscan.latch.skew import levels, output_direction
from foldscan.liberty.arcs import ramp_time
from foldscan.liberty.writer import Table, unit
from foldscan.measure import MeasureError, crossings

KINDS = ("setup", "hold", "pulse")
# what each search prints, as NAME_KEY = number
KEYS = ("far", "farok", "oklo", "endlo", "okhi", "endhi", "lo", "hi", "narrowed")
_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def kit_grid(kit_cell, header):
    """The index of the kit cell's setup and pulse width tables and the loads of its delay tables,
    in SI, with the kit's violation_delay_degrade_pct as a share."""
    tables = kit.cell_tables(kit_cell)
    time, capacitance = unit(header["time_unit"], "s"), unit(header["capacitive_load_unit"], "f")
    setup = [table for table in tables if table["timing_type"] == "setup_falling"]
    pulse = [table for table in tables if table["timing_type"] == "min_pulse_width"]
    delays = [table for table in tables if table["table"] == "cell_rise"]
    if not setup or not pulse or not delays:
        raise MeasureError("the kit cell lacks a setup_falling, min_pulse_width or cell_rise table")
    degrades = {float(timing["violation_delay_degrade_pct"]) for pin in kit_cell.get_groups("pin")
                for timing in pin.get_groups("timing") if timing["violation_delay_degrade_pct"] is not None}
    if len(degrades) != 1:
        raise MeasureError(f"the kit cell's timings give violation_delay_degrade_pct {sorted(degrades)}, not one value")
    return {"gate_slews": [x * time for x in setup[0]["index_1"]], "d_slews": [x * time for x in setup[0]["index_2"]],
            "pulse_slews": [x * time for x in pulse[0]["index_1"]],
            "loads": [x * capacitance for x in delays[0]["index_2"]], "degrade": degrades.pop() / 100}


def span(kind, gate_slew, d_slew, settings, waveform):
    """(far value, window) of a search: setup and hold windows grow by the half ramps at each end,
    and the far run leaves far_skew between the two ramps; a pulse's far run is far_skew longer
    than its ramp."""
    if kind not in KINDS:
        raise MeasureError(f"constraint kind {kind!r} is none of {', '.join(KINDS)}")
    rg = ramp_time(gate_slew, waveform)
    if kind == "pulse":
        low, high = settings["pulse_window"]
        return settings["far_skew"] + rg, [float(low), float(high) + rg]
    half = (rg + ramp_time(d_slew, waveform)) / 2
    low, high = settings["window"]
    return settings["far_skew"] + half, [float(low) - half, float(high) + half]


def search(name, kind, cell, direction, gate_slew, d_slew, settings, waveform, vdd):
    """One bisection of the deck: its edges, levels, far value and window."""
    dfrom, dto = levels(direction, vdd)
    far, window = span(kind, gate_slew, d_slew, settings, waveform)
    return {"name": name, "rg": ramp_time(gate_slew, waveform), "rd": ramp_time(d_slew, waveform),
            "dfrom": dfrom, "dto": dto, "far": far, "window": window,
            "out_rises": output_direction(cell, direction) == "rise", "far_from": None}


def share_far_runs(searches):
    """Setup searches of one D slew and direction take the far runs of the first of them. Whatever GATE's
    slew, a setup far run starts D's ramp at lead and GATE's at lead + rd + far_skew, so it is the same run
    until long after Q has answered D."""
    first = {}
    for entry in searches:
        key = (entry["rd"], entry["dfrom"], entry["dto"])
        if key in first:
            entry["far_from"] = first[key]
        else:
            first[key] = entry["name"]
    return searches


def render(setup, kind, settings, waveform, searches=(), runs=()):
    """The deck of some searches, or of some fixed runs that write raw files."""
    if not 0 <= settings["coarse_steps"] < settings["steps"] or settings["coarse_moves"] < 0:
        raise MeasureError(f"coarse_steps {settings['coarse_steps']} must lie in 0 to steps - 1 ({settings['steps']}) "
                           f"and coarse_moves {settings['coarse_moves']} must not be negative")
    setup.pins = {**setup.pins, setup.cell.clock: "clk"}
    return ngspice.render("constraint.sp", kind=kind, searches=list(searches), runs=list(runs),
                          load=repr(float(settings["load"])), lead=settings["lead"],
                          fast=ramp_time(settings["fast_slew"], waveform),
                          prepare=settings["prepare"], settle=settings["settle"], tmax=settings["tmax"],
                          reltol=settings["reltol"], steps=settings["steps"], settled=settings["settled"],
                          pushout=settings["pushout"], glitch=settings["glitch"], keys=KEYS,
                          coarse_steps=settings["coarse_steps"], coarse_tmax=settings["coarse_tmax"],
                          coarse_moves=settings["coarse_moves"], fixture=settings.get("fixture", ""),
                          driver=settings.get("driver", ""), **setup.context())


def printed(log, name):
    """The numbers one search printed, each exactly once; missing or garbled, an error."""
    found = {}
    for key in KEYS:
        values = [value for printed_name, value in _PRINTED.findall(log) if printed_name == f"{name}_{key}"]
        if len(values) != 1:
            raise MeasureError(f"the deck printed {name}_{key} {len(values)} times, not once")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise MeasureError(f"the deck printed {name}_{key} as {values[0]!r}") from None
        if not math.isfinite(found[key]):
            raise MeasureError(f"the deck printed {name}_{key} as {values[0]!r}")
    return found


def bracket(found, window, resolution, what):
    """The least value that works, from one search's printed numbers: the far run must work, the
    window's low end fail and its high end work, and the bisection must close to resolution."""
    low, high = (float(x) for x in window)
    if found["farok"] != 1:
        raise MeasureError(f"{what}: the far run does not end on the level it should (delay or glitch {found['far']:.4g})")
    if found["oklo"] != 0 or found["okhi"] != 1:
        ends = {0: "fails", 1: "works"}
        raise MeasureError(f"{what}: the window {low * 1e12:.4g} to {high * 1e12:.4g} ps does not straddle the limit: "
                           f"the cell {ends.get(found['oklo'], '?')} at its low end and "
                           f"{ends.get(found['okhi'], '?')} at its high end")
    if not low <= found["lo"] < found["hi"] <= high:
        raise MeasureError(f"{what}: the bisection ended at {found['lo']:.6g} to {found['hi']:.6g} s, "
                           f"outside its window")
    if found["hi"] - found["lo"] > resolution:
        raise MeasureError(f"{what}: {found['hi'] - found['lo']:.3g} s between the last two runs after the steps, "
                           f"over the resolution {resolution:.3g} s")
    return found["hi"]


def solve(setup, kind, searches, settings, waveform, folder):
    """Run the searches in one ngspice process; each search's least working value."""
    text = render(setup, kind, settings, waveform, searches)
    ngspice.run(text, folder, {})
    log = (folder / "run.log").read_text()
    found = {}
    for entry in searches:
        what = f"{setup.cell.name} {kind} {entry['name']}"
        numbers = printed(log, entry["name"])
        found[entry["name"]] = {"value": bracket(numbers, entry["window"], settings["resolution"], what), **numbers}
        if kind != "hold":
            fits(numbers["far"], entry, kind, settings, what)
    return found


def fits(far, entry, kind, settings, what):
    """A run must leave an output at the pushout limit time to settle: its delay at the limit
    within half the reference edge's ramp and half of settle."""
    ramp = entry["rd"] if kind == "setup" else entry["rg"]
    room = ramp / 2 + settings["settle"] / 2
    if far * (1 + settings["pushout"]) > room:
        raise MeasureError(f"{what}: the far delay {far * 1e12:.4g} ps at its limit passes the {room * 1e12:.4g} ps "
                           f"that the runs leave; lengthen settle")


def setup_hold(setup, kind, direction, gate_slews, d_slews, settings, waveform, folder):
    """rise_constraint (D rising) or fall_constraint of setup_falling or hold_falling, in s,
    indexed [GATE slew][D slew], from one ngspice process.

    Setup: the least skew of D's 50 % point before GATE's falling 50 % point at which Q takes
    the new D with its delay from D's 50 % point pushed out by at most settings pushout over
    the far run. Hold: the least skew of D after GATE (negative where before) at which Q keeps
    the captured level and comes no nearer the other rail than settings glitch of VDD over the
    far run, the glitch taken over the whole run."""
    if kind not in ("setup", "hold"):
        raise MeasureError(f"setup_hold makes setup or hold tables, not {kind!r}")
    cell, vdd = setup.cell, setup.corner.vdd
    searches = [search(f"s{i}_{j}", kind, cell, direction, gate_slew, d_slew, settings, waveform, vdd)
                for i, gate_slew in enumerate(gate_slews) for j, d_slew in enumerate(d_slews)]
    if kind == "setup":
        share_far_runs(searches)
    found = solve(setup, kind, searches, settings, waveform, folder)
    values = np.array([[found[f"s{i}_{j}"]["value"] for j in range(len(d_slews))] for i in range(len(gate_slews))])
    return Table(f"{direction}_constraint", "time", list(gate_slews), list(d_slews), values,
                 index_1_kind="related", index_2_kind="constrained")


def at_load(settings, load):
    """The settings of runs with load on Q: the time left after the later edge and the step
    limits grow with it."""
    return {**settings, "load": load, "settle": settings["settle"] + settings["settle_per_farad"] * load,
            "tmax": settings["tmax"] + settings["tmax_per_farad"] * load,
            "coarse_tmax": settings["coarse_tmax"] + settings["coarse_tmax_per_farad"] * load}


def by_load(found):
    """One table from the (load, table) of each load, in the loads' order: the table itself at a
    single load, else Q's load as its last axis (index_3, or index_2 of a one-axis table)."""
    if not found:
        raise MeasureError("no constraint table to join")
    loads = [float(load) for load, _ in found]
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise MeasureError(f"constraint loads {loads} do not rise")
    first = found[0][1]
    if len(found) == 1:
        return first
    stacked = np.stack([np.asarray(table.values, dtype=float) for _, table in found], axis=-1)
    if first.index_2:
        return Table(first.name, first.kind, first.index_1, first.index_2, stacked, first.index_1_kind,
                     first.index_2_kind, index_3=loads)
    return Table(first.name, first.kind, first.index_1, loads, stacked.reshape(len(first.index_1), len(loads)),
                 first.index_1_kind, "related_out")


def greatest(by_direction):
    """The greater of the D directions' pulse widths at each slew: the pulse must serve both."""
    rows = [np.asarray(values, dtype=float) for values in by_direction.values()]
    if len(rows) != 2 or rows[0].shape != rows[1].shape:
        raise MeasureError(f"a pulse width needs both D directions over the same slews, not {sorted(by_direction)}")
    return np.maximum(rows[0], rows[1])


def pulse_width(setup, gate_slews, settings, waveform, folder):
    """min_pulse_width rise_constraint (GATE high), in s, indexed by GATE slew, from one ngspice
    process: the shortest pulse, 50 % to 50 %, after which Q holds the D set before it, with
    its delay from the pulse's rising 50 % point pushed out by at most settings pushout over a
    long pulse; the greater over both D directions."""
    cell, vdd = setup.cell, setup.corner.vdd
    searches = [search(f"s{i}_{direction}", "pulse", cell, direction, gate_slew, gate_slew, settings, waveform, vdd)
                for i, gate_slew in enumerate(gate_slews) for direction in ("rise", "fall")]
    found = solve(setup, "pulse", searches, settings, waveform, folder)
    by_direction = {direction: [found[f"s{i}_{direction}"]["value"] for i in range(len(gate_slews))]
                    for direction in ("rise", "fall")}
    return Table("rise_constraint", "time", list(gate_slews), [], greatest(by_direction), index_1_kind="related")


# judges of one run's waveform, for checks outside the deck

def delay(t, v, vdd, rises, start):
    """From start to the output's last crossing of 50 % of VDD in its direction; inf where it
    has none after start."""
    times, up = crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), vdd / 2)
    wanted = times[(up == rises) & (times >= start)]
    return float(wanted[-1] - start) if len(wanted) else math.inf


def taken(v, vdd, rises, settled):
    """Whether the output ends within settled (a share of VDD) of its new rail."""
    return bool(v[-1] > (1 - settled) * vdd) if rises else bool(v[-1] < settled * vdd)


def glitch(v, vdd, rises):
    """The output's largest excursion toward the other rail, as a share of VDD; rises: the way it
    would move if D got through."""
    v = np.asarray(v, dtype=float)
    return float(v.max() / vdd) if rises else float((vdd - v.min()) / vdd)


def judge_pushout(t, v, vdd, rises, start, base, limit, settled):
    """(works, delay): the output takes its new level and its delay from start is no more than
    base times 1 + limit."""
    found = delay(t, v, vdd, rises, start)
    return taken(v, vdd, rises, settled) and found <= base * (1 + limit), found


def judge_glitch(v, vdd, rises, base, limit, settled):
    """(works, glitch): the output keeps its level and its glitch is no more than base + limit."""
    found = glitch(v, vdd, rises)
    return taken(v, vdd, not rises, settled) and found <= base + limit, found


def check(setup, kind, direction, gate_slew, d_slew, value, cell_delay, settings, waveform, folder):
    """Runs at far, at value, above it and short of it in a second process, each written to a raw
    file and judged here. Above: value + max(5 %, 2 ps, 3 % of cell_delay); short: value -
    max(30 % of |value|, 10 % of cell_delay, 5 % of the longer ramp, 2 ps). Works: the definition
    holds against the far run. Disturbed: the level lost, a glitch 2 % of VDD over the far run's,
    or the delay pushed out by 1 % or more. The delays run from D's 50 % crossing (setup) or
    GATE's rising one (pulse), so a pulse must reach 50 % of VDD."""
    vdd = setup.corner.vdd
    entry = search("check", kind, setup.cell, direction, gate_slew, d_slew, settings, waveform, vdd)
    rises, settled = entry["out_rises"], settings["settled"]
    ramp = max(ramp_time(gate_slew, waveform), ramp_time(d_slew, waveform))
    above = value + max(0.05 * abs(value), 2e-12, 0.03 * cell_delay)
    short = value - max(0.3 * abs(value), 0.1 * cell_delay, 0.05 * ramp, 2e-12)
    values = {"far": entry["far"], "value": value, "above": above, "short": short}

    # run the four in one process
    runs = [{**entry, "value": float(x), "raw": f"{name}.raw"} for name, x in values.items()]
    raws = {run["raw"]: ngspice.Sweep(["time", "v(out)", "v(in)", "v(clk)"], -1) for run in runs}
    data = ngspice.run(render(setup, kind, settings, waveform, runs=runs), folder, raws)

    # judge each against the far run
    far = data["far.raw"]
    if kind == "hold":
        base = glitch(far["v(out)"], vdd, rises)
        if not taken(far["v(out)"], vdd, not rises, settled):
            raise MeasureError(f"{setup.cell.name} hold check: the far run does not keep its level")
    else:
        start = check_start(far, kind, entry, vdd)
        works, base = judge_pushout(far["time"], far["v(out)"], vdd, rises, start, math.inf, 0, settled)
        if not works:
            raise MeasureError(f"{setup.cell.name} {kind} check: the far run does not take the new level")
    found = {"far": base}
    for name in ("value", "above", "short"):
        raw = data[f"{name}.raw"]
        if kind == "hold":
            works, measured = judge_glitch(raw["v(out)"], vdd, rises, base, settings["glitch"], settled)
            undisturbed = judge_glitch(raw["v(out)"], vdd, rises, base, 0.02, settled)[0]
        else:
            start = check_start(raw, kind, entry, vdd)
            works, measured = judge_pushout(raw["time"], raw["v(out)"], vdd, rises, start, base, settings["pushout"],
                                            settled)
            undisturbed = judge_pushout(raw["time"], raw["v(out)"], vdd, rises, start, base, 0.01, settled)[0]
        found[name] = {"measured": measured, "works": works, "disturbed": not undisturbed}
    return {"kind": kind, "values": values, "runs": found, "works_at_value": found["value"]["works"],
            "works_above": found["above"]["works"], "disturbed_short": found["short"]["disturbed"]}


def check_start(raw, kind, entry, vdd):
    """Where a check run's delay starts: D's 50 % crossing (setup) or GATE's rising one (pulse)."""
    if kind == "setup":
        return crossing_time(raw["time"], raw["v(in)"], vdd / 2, entry["dto"] > entry["dfrom"])
    return crossing_time(raw["time"], raw["v(clk)"], vdd / 2, True)


def crossing_time(t, v, level, rising):
    """The first crossing of level in the given direction."""
    times, up = crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), level)
    wanted = times[up == rising]
    if not len(wanted):
        raise MeasureError(f"the input does not {'rise' if rising else 'fall'} through {level:.4g} V")
    return float(wanted[0])
