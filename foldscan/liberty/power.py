"""Pin capacitance, leakage and internal power"""

import math
from dataclasses import dataclass, field

import numpy as np

from foldscan import ngspice
from foldscan.liberty.arcs import arcs, stimulus
from foldscan.liberty.stimuli import (Change, context, input_nodes, input_pins, kit_index, max_step, open_level,
                                      parse_when, quiet_pins, reach, run_point, sequence, settle_for, states, steps,
                                      supplies, transients)
from foldscan.liberty.writer import Table
from foldscan.measure import MeasureError, crossings

# Times in s, capacitances in F, energies in J.


@dataclass
class Power:
    """A cell's figures in SI: capacitance per input pin, leakage per state, internal power tables per pin."""
    capacitance: dict
    leakage: list
    internal: dict = field(default_factory=dict)  # pin -> [(related pin or "", [Table])]


@dataclass(frozen=True)
class Drawn:
    """The supply energy over one measured change's window, before its leakage is taken out. i, j: its
    slew and load in the table; edge: rise or fall."""
    change: Change
    joules: float
    i: int
    j: int = 0
    edge: str = ""


# Raw files

def final_nodes(path, deck="the deck"):
    """The last value of the output and of every node inside the cell, from a raw file written whole."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False)
        names = [name for name in raw.get_trace_names()
                 if name.lower().startswith("v(xdut.") or name.lower() == "v(out)"]
        found = {name.lower()[2:-1]: float(np.asarray(raw.get_trace(name).get_wave())[-1]) for name in names}
    except Exception as error:  # spicelib's own reasons: cut short, garbled header
        raise ngspice.NgspiceError(f"{deck}: raw file {path.name} can't be read: {error}") from None
    if "out" not in found or len(found) < 2 or not all(math.isfinite(value) for value in found.values()):
        raise ngspice.NgspiceError(f"{deck}: raw file {path.name} holds no node voltages of the cell")
    return found


# Measures

def mean_current(t, current, start, end):
    """A source's mean current over [start, end], from the trapezoid sum of its samples."""
    total = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
    return float(np.interp(end, t, total) - np.interp(start, t, total)) / (end - start)


def charge(t, current, start, end):
    """The charge a source delivered over [start, end]. ngspice's source current runs into the positive
    terminal, so a supply's is negative."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    # the raw file's last time differs from the deck's stop time in the last digit
    if start < t[0] or end > t[-1] * (1 + 1e-9) or end <= start:
        raise MeasureError(f"the window {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run's "
                           f"{t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns")
    return -mean_current(t, current, start, end) * (end - start)


def delivered(t, current, start, end, within=None):
    """An input's charge over within, a part (from, to) of the window [start, end] (the whole
    window unless given), less its standing current, taken over the window."""
    # Take the standing current as the mean over the window's last quarter, never one sample: the
    # trapezoidal rule leaves a source's current ringing by microamperes from one step to the next.
    first, last = (start, end) if within is None else within
    if not start <= first < last <= end:
        raise MeasureError(f"{first * 1e9:.4g} to {last * 1e9:.4g} ns lies outside the window {start * 1e9:.4g} to "
                           f"{end * 1e9:.4g} ns")
    standing = mean_current(np.asarray(t, dtype=float), np.asarray(current, dtype=float), end - (end - start) / 4, end)
    return charge(t, current, first, last) + standing * (last - first)


def slew_window(t, v, change, vdd, lower, upper):
    """When an input's measured edge passes the library's slew thresholds (shares lower and upper of
    the swing), in the order it passes them: each the first crossing in the edge's direction
    inside the window."""
    found = []
    for share in ((lower, upper) if change.rising else (upper, lower)):
        times, rising = crossings(np.asarray(t, dtype=float), np.asarray(v, dtype=float), share * vdd)
        inside = times[(times > change.start) & (times < change.end) & (rising == change.rising)]
        if not len(inside):
            raise MeasureError(f"{change.pin} {'rising' if change.rising else 'falling'} at {change.start * 1e9:.4g} "
                               f"ns does not pass {share * vdd:.4g} V inside its window")
        found.append(float(inside[0]))
    if not found[0] < found[1]:
        raise MeasureError(f"{change.pin} at {change.start * 1e9:.4g} ns passes its slew thresholds out of order")
    return tuple(found)


def drawn(raw, sources, start, end):
    """Energy from the supplies over a window."""
    return sum(volts * charge(raw["time"], raw[f"i({source})"], start, end) for source, volts in sources.items())


def less_leakage(joules, leakage, start, end):
    """An energy over a window less the leakage of the state it leaves."""
    return joules - leakage * (end - start)


def leakage_of(cell, leaks, change):
    """The leakage of the state a change leaves, from the states' [(when, W)]."""
    for when, watts in leaks:
        state = parse_when(cell, when)
        if state.levels == change.levels and (cell.kind != "latch" or state.stored == change.stored):
            return watts
    raise MeasureError(f"{cell.name}: no leakage state has the inputs at {change.levels}"
                       + (f" and the stored level {change.stored}" if cell.kind == "latch" else ""))


def end_of(raw):
    return float(raw["time"][-1])


def check_output(t, v_out, change, vdd, settled):
    """The output must sit at its old level at the window's start and at its new level at its end."""
    for when, level, what in ((change.start, change.output[0], "start"), (change.end, change.output[1], "end")):
        volts = float(np.interp(when, t, v_out))
        if abs(volts - level * vdd) > settled * vdd:
            edge = "rising" if change.rising else "falling"
            raise MeasureError(f"{change.pin} {edge} at {change.start * 1e9:.4g} ns: the output is at {volts:.4g} V "
                               f"at the window's {what}, {abs(volts - level * vdd) / vdd:.3%} of VDD off its level")


def input_capacitance(coulombs, change, swing):
    """Charge over swing; a change that returns charge to its source is an error."""
    farads = (coulombs if change.rising else -coulombs) / swing
    if not farads > 0:
        raise MeasureError(f"{change.pin} {'rising' if change.rising else 'falling'} at {change.start * 1e9:.4g} ns "
                           f"takes {coulombs * 1e15:.4g} fC from its source: no capacitance")
    return farads


def pin_capacitance(rises, falls):
    """rise and fall capacitance, each the geometric mean of its least and greatest change, and their mean."""
    if not rises or not falls:
        raise MeasureError(f"a pin has {len(rises)} rising and {len(falls)} falling changes: it needs both")
    rise = math.sqrt(min(rises) * max(rises))
    fall = math.sqrt(min(falls) * max(falls))
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall,
            "rises": list(rises), "falls": list(falls)}


def standing_power(state, volts, powers, vdd, settings):
    """A state's leakage from its operating points at gmin 1e-12 and 1e-15: the second, once the output is
    shown at its level and the power does not hang on gmin."""
    if abs(volts - state.output * vdd) > settings["settled"] * vdd:
        raise MeasureError(f"state {state.when}: the operating point has the output at {volts:.4g} V, "
                           "not at the level the state holds")
    if not all(watts > 0 for watts in powers):
        raise MeasureError(f"state {state.when}: the supplies deliver {[f'{w:.4g}' for w in powers]} W")
    drift = abs(powers[0] - powers[1])
    if drift > settings["drift_least"] + settings["drift_share"] * min(powers):
        raise MeasureError(f"state {state.when}: the leakage moves from {powers[0]:.4g} W to {powers[1]:.4g} W as gmin "
                           "falls, so a node floats")
    return powers[1]


# Figures

def capacitances(setup, load, settings, waveform, folder, slew_thresholds):
    """The charge each change of an input takes between the library's slew thresholds, over the
    swing between them, in every state the other inputs allow, at the capacitance slew and load:
    {pin: capacitance, rise_capacitance, fall_capacitance, rises, falls}. slew_thresholds: {rising:
    (lower, upper) share of the swing}. The charge after the upper threshold (a gate's Miller share
    as the next node ends its swing) is left out."""
    cell, vdd = setup.cell, setup.corner.vdd
    nodes = input_nodes(cell)
    settle_time = settle_for(load, settings)
    planned = {}
    for pin in input_pins(cell):
        pwl, changes, end = sequence(cell, steps(cell, pin), settings["capacitance_slew"], settings["fast_slew"],
                                     settle_time, vdd, waveform)
        step = max_step(settings["capacitance_slew"], settle_time, settings, "capacitance_tmax")
        planned[pin] = (run_point(f"{pin.lower()}.raw", pwl, load, end, step), changes)
    data = transients(setup, [point for point, _ in planned.values()], folder, "pin capacitance", settings)
    found = {}
    for pin, (point, changes) in planned.items():
        raw = data[point["raw"]]
        rises, falls = [], []
        for change in changes:
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
                lower, upper = slew_thresholds[change.rising]
                within = slew_window(raw["time"], raw[f"v({nodes[pin]})"], change, vdd, lower, upper)
                taken = delivered(raw["time"], raw[f"i(v{nodes[pin]})"], change.start, change.end, within)
                (rises if change.rising else falls).append(input_capacitance(taken, change, (upper - lower) * vdd))
            except MeasureError as error:
                raise MeasureError(f"{cell.name} capacitance of {pin}: {error}") from None
        found[pin] = pin_capacitance(rises, falls)
    return found


def leakage(setup, whens, settings, waveform, folder, dynamic=False):
    """Supply power of each state, [(when, W)]: a transient sets the state and its node voltages seed an
    operating point. dynamic: the latch holds charge while closed, so its closed states are taken from the
    transient's standing supply current instead, which the operating point cannot hold."""
    cell, vdd = setup.cell, setup.corner.vdd
    targets = [parse_when(cell, when) for when in whens]
    closed = [k for k, state in enumerate(targets)
              if dynamic and cell.kind == "latch" and state.levels[cell.clock] != open_level(cell)]

    # set each state; a transient whose current is the figure takes the finer step limit
    points = []
    for k, state in enumerate(targets):
        pwl, _, end = sequence(cell, reach(cell, state), settings["fast_slew"], settings["fast_slew"],
                               settings["leakage_settle"], vdd, waveform)
        step = max_step(settings["fast_slew"], settings["leakage_settle"], settings,
                        "leakage_tmax" if k in closed else "tmax_least")
        points.append(run_point(f"state{k}.raw", pwl, 0.0, end, step, every=True))
    data = transients(setup, points, folder / "set", "leakage states", settings)

    # check the levels the transients leave
    sources = supplies(setup)
    for state, point in zip(targets, points):
        volts = float(data[point["raw"]]["v(out)"][-1])
        if abs(volts - state.output * vdd) > settings["settled"] * vdd:
            raise MeasureError(f"{cell.name} state {state.when}: the transient leaves the output at {volts:.4g} V")

    # take a dynamic latch's closed states from the transient's last half settle
    found = {}
    for k in closed:
        raw = data[points[k]["raw"]]
        tail = (end_of(raw) - settings["leakage_settle"] / 2, end_of(raw))
        found[k] = sum(level * -mean_current(raw["time"], raw[f"i({source})"], *tail)
                       for source, level in sources.items())

    # solve the others, seeded by the transients' node voltages
    solved = [k for k in range(len(targets)) if k not in closed]
    if solved:
        nodes = input_nodes(cell)
        entries = [{"levels": {nodes[pin]: level * vdd for pin, level in targets[k].levels.items()},
                    "nodesets": final_nodes(folder / "set" / points[k]["raw"], folder / "set" / "deck.sp")}
                   for k in solved]
        names = [f"i(v.x{n}.{source})" for n in range(len(solved)) for source in sources]
        names += [f"v(x{n}.out)" for n in range(len(solved))]
        text = ngspice.render("power.sp", title="leakage", states=entries, raws=["gmin.raw", "least.raw"],
                              vectors=names, reltol=settings["reltol"], **context(setup))
        raws = ngspice.run(text, folder / "op", {name: ngspice.Sweep(names, 1) for name in ("gmin.raw", "least.raw")})
        for n, k in enumerate(solved):
            powers = [sum(level * -float(raw[f"i(v.x{n}.{source})"][0]) for source, level in sources.items())
                      for raw in (raws["gmin.raw"], raws["least.raw"])]
            try:
                volts = float(raws["least.raw"][f"v(x{n}.out)"][0])
                found[k] = standing_power(targets[k], volts, powers, vdd, settings)
            except MeasureError as error:
                raise MeasureError(f"{cell.name}: {error}") from None
    return [(state.when, found[k]) for k, state in enumerate(targets)]


def after_event(cell, event):
    """The inputs' levels and the stored level after an arc's event: every arc leaves a latch open, with D
    at the level the output shows."""
    data = int(event.out_rising) ^ int(cell.inverting)
    levels = {cell.input: data}
    if cell.kind == "latch":
        levels[cell.clock] = open_level(cell)
    return levels, data if cell.kind == "latch" else None


def output_energies(setup, arc, slews, loads, settings, waveform, folder):
    """The supply energy over each output edge's window at each [slew][load] of one related pin, in one
    ngspice process: [Drawn], one a table entry of rise_power and of fall_power."""
    cell, vdd = setup.cell, setup.corner.vdd
    nodes = input_nodes(cell)
    planned = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            settle_time = settle_for(load, settings)
            pins, events, end = stimulus(cell, arc, slew, settings["fast_slew"], settle_time, vdd, waveform)
            point = run_point(f"p{i}_{j}.raw", {nodes[pin]: pairs for pin, pairs in pins.items()}, load, end,
                              max_step(slew, settle_time, settings))
            planned.append({**point, "i": i, "j": j, "events": events})
    data = transients(setup, planned, folder, f"internal power, {arc.related} to {arc.pin}", settings)
    sources = supplies(setup)
    found = {}
    for point in planned:
        raw, load = data[point["raw"]], loads[point["j"]]
        where = f"{arc.related} to {arc.pin}, slew {slews[point['i']] * 1e9:g} ns, load {load * 1e12:g} pF"
        for event in point["events"]:
            change = Change(arc.related, event.rising, event.start, event.end,
                            (int(not event.out_rising), int(event.out_rising)), *after_event(cell, event))
            edge = "rise" if event.out_rising else "fall"
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
            except MeasureError as error:
                raise MeasureError(f"{cell.name} {where}: {error}") from None
            if (point["i"], point["j"], edge) in found:
                raise MeasureError(f"{cell.name} {where}: two events measure {edge}_power")
            joules = drawn(raw, sources, change.start, change.end)
            found[(point["i"], point["j"], edge)] = Drawn(change, joules, point["i"], point["j"], edge)
    for edge in ("rise", "fall"):
        if len([key for key in found if key[2] == edge]) != len(slews) * len(loads):
            raise MeasureError(f"{cell.name} {arc.related} to {arc.pin}: no event measured {edge}_power")
    return list(found.values())


def output_power(cell, slews, loads, energies, leaks, vdd):
    """rise_power and fall_power of an output from one related pin, indexed [slew][load]: each entry's supply
    energy less the leakage of the state it leaves (leaks: [(when, W)]) over the window, and the rising
    edge's less the load's C VDD^2."""
    found = {"rise": np.full((len(slews), len(loads)), np.nan), "fall": np.full((len(slews), len(loads)), np.nan)}
    for entry in energies:
        change, load = entry.change, loads[entry.j]
        joules = less_leakage(entry.joules, leakage_of(cell, leaks, change), change.start, change.end)
        found[entry.edge][entry.i, entry.j] = joules - (load * vdd ** 2 if entry.edge == "rise" else 0.0)
    for edge, table in found.items():
        if np.isnan(table).any():
            raise MeasureError(f"{cell.name}: an entry of {edge}_power was not measured")
    return [Table(f"{edge}_power", "energy", list(slews), list(loads), found[edge]) for edge in ("rise", "fall")]


def input_energies(setup, pin, slews, load, settings, waveform, folder):
    """The supply energy over each change of an input that leaves the output still, at each slew, in one
    ngspice process: [Drawn]."""
    cell, vdd = setup.cell, setup.corner.vdd
    settle_time = settle_for(load, settings)
    planned = []
    for i, slew in enumerate(slews):
        pwl, changes, end = sequence(cell, steps(cell, pin), slew, settings["fast_slew"], settle_time, vdd, waveform)
        quiet = [change for change in changes if change.quiet]
        if not quiet:
            raise MeasureError(f"{cell.name}: every change of {pin} moves the output")
        planned.append((run_point(f"p{i}.raw", pwl, load, end, max_step(slew, settle_time, settings)), quiet))
    data = transients(setup, [point for point, _ in planned], folder, f"internal power of {pin}", settings)
    sources = supplies(setup)
    found = []
    for i, (slew, (point, quiet)) in enumerate(zip(slews, planned)):
        raw = data[point["raw"]]
        for change in quiet:
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
            except MeasureError as error:
                raise MeasureError(f"{cell.name} {pin} at slew {slew * 1e9:g} ns: {error}") from None
            found.append(Drawn(change, drawn(raw, sources, change.start, change.end), i))
        for edge in (True, False):
            if not any(change.rising == edge for change in quiet):
                raise MeasureError(f"{cell.name}: {pin} has no {'rise' if edge else 'fall'} that leaves the "
                                   "output still")
    return found


def input_power(cell, pin, slews, energies, leaks):
    """rise_power and fall_power of an input on the slew index: the supply energy over each of its changes
    that leave the output still, less the leakage of the state it leaves over the window, the mean over the
    states the other inputs allow."""
    found = {"rise": [], "fall": []}
    for i, slew in enumerate(slews):
        by_edge = {"rise": [], "fall": []}
        for entry in (entry for entry in energies if entry.i == i):
            change = entry.change
            by_edge["rise" if change.rising else "fall"].append(
                less_leakage(entry.joules, leakage_of(cell, leaks, change), change.start, change.end))
        for edge, values in by_edge.items():
            if not values:
                raise MeasureError(f"{cell.name}: {pin} has no {edge} at slew {slew * 1e9:g} ns")
            found[edge].append(float(np.mean(values)))
    return [Table(f"{edge}_power", "energy", list(slews), [], np.array(found[edge])) for edge in ("rise", "fall")]


# Jobs

def jobs(setup, grid, header, settings, dynamic=False, whens=None, copy=None):
    """(key, callable) of each power job of a cell, one ngspice process a job but the leakage's two:
    capacitance, leakage, each output's table from each related pin (key: output, related) and each
    input's own table where a change leaves the output still. grid: the parsed kit cell whose
    power_outputs_1 and power_inputs_1 indices the tables take; whens: the leakage states (default: every
    reachable state); copy: gives each job a setup of its own."""
    cell, waveform = setup.cell, header["driver_waveform"]
    copy = copy or (lambda setup: setup)
    slews, loads = kit_index(grid, "power_outputs_1", header)
    base = setup.folder("power")
    thresholds = {True: (header["slew_lower_threshold_pct_rise"] / 100, header["slew_upper_threshold_pct_rise"] / 100),
                  False: (header["slew_lower_threshold_pct_fall"] / 100, header["slew_upper_threshold_pct_fall"] / 100)}
    found = [(("capacitance",), lambda: capacitances(copy(setup), loads[0], settings, waveform,
                                                     base / "capacitance", thresholds)),
             (("leakage",), lambda: leakage(copy(setup), whens or states(cell), settings, waveform,
                                            base / "leakage", dynamic))]
    for arc in arcs(cell):
        def output_job(arc=arc):
            return output_energies(copy(setup), arc, slews, loads, settings, waveform,
                                   base / f"{arc.related.lower()}_{arc.pin.lower()}")
        found.append(((arc.pin, arc.related), output_job))
    quiet = quiet_pins(cell)
    if quiet:
        input_slews, _ = kit_index(grid, "power_inputs_1", header)
        for pin in quiet:
            def input_job(pin=pin):
                return input_energies(copy(setup), pin, input_slews, loads[0], settings, waveform, base / pin.lower())
            found.append(((pin,), input_job))
    return found


def assemble(cell, results, grid, header, vdd):
    """A cell's Power from its jobs' results, keyed as jobs() keys them."""
    slews, loads = kit_index(grid, "power_outputs_1", header)
    leaks = results[("leakage",)]
    internal = {cell.output: []}
    for arc in arcs(cell):
        energies = results[(arc.pin, arc.related)]
        internal[cell.output].append((arc.related, output_power(cell, slews, loads, energies, leaks, vdd)))
    quiet = quiet_pins(cell)
    if quiet:
        input_slews, _ = kit_index(grid, "power_inputs_1", header)
        for pin in quiet:
            internal[pin] = [("", input_power(cell, pin, input_slews, results[(pin,)], leaks))]
    return Power(results[("capacitance",)], leaks, internal)
