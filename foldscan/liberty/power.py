"""Pin capacitance, leakage and internal power"""

import math
import re
import time
from dataclasses import dataclass, field

import numpy as np

from foldscan import ngspice
from foldscan.liberty.arcs import arcs, pwl_text, ramp_time, stimulus
from foldscan.liberty.writer import Table, Units
from foldscan.measure import MeasureError

# Times in s, capacitances in F, shares of VDD.


@dataclass(frozen=True)
class Step:
    pin: str
    level: int
    measured: bool = False


@dataclass(frozen=True)
class Change:
    """A measured input edge over its window [start, end], with the output's level before and after, and the
    inputs' levels and the stored level it leaves."""
    pin: str
    rising: bool
    start: float
    end: float
    output: tuple
    levels: dict = field(default_factory=dict)
    stored: int | None = None

    @property
    def quiet(self):
        return self.output[0] == self.output[1]


@dataclass(frozen=True)
class State:
    """A leakage state: its when, the input levels, the latch's stored level and the output's level."""
    when: str
    levels: dict
    stored: int | None
    output: int


@dataclass
class Power:
    """A cell's figures in SI: capacitance per input pin, leakage per state, internal power tables per pin."""
    capacitance: dict
    leakage: list
    internal: dict = field(default_factory=dict)  # pin -> [(related pin or "", [Table])]
    seconds: dict = field(default_factory=dict)  # step -> run time


# Cell logic

def input_pins(cell):
    return [cell.input, cell.clock] if cell.kind == "latch" else [cell.input]


def input_nodes(cell):
    return {pin: node for pin, node in zip(input_pins(cell), ("in", "clk"))}


def open_level(cell):
    return 1 if cell.closing == "fall" else 0


def settle(cell, levels, stored):
    """The stored level and the output's level once the inputs have settled."""
    if cell.kind == "schmitt":
        return None, int(levels[cell.input] ^ cell.inverting)
    if cell.kind != "latch":
        raise MeasureError(f"{cell.name} is a {cell.kind}: foldscan writes no power for it")
    if levels[cell.clock] == open_level(cell):
        stored = levels[cell.input]
    if stored is None:
        raise MeasureError(f"{cell.name} starts closed, so its stored level is not known")
    return stored, int(stored ^ cell.inverting)


def start_levels(cell):
    """The inputs at time 0: low, and a latch open, so the operating point has one solution."""
    levels = {cell.input: 0}
    if cell.kind == "latch":
        levels[cell.clock] = open_level(cell)
    return levels


def steps(cell, pin):
    """Every change of pin that the other inputs allow, measured, with the set-up steps between them."""
    if pin not in input_pins(cell):
        raise MeasureError(f"{cell.name} has no input {pin}")
    if cell.kind == "schmitt":
        return [Step(pin, 1, True), Step(pin, 0, True)]
    data, clock, opened = cell.input, cell.clock, open_level(cell)
    shut = 1 - opened
    if pin == data:
        # transparent, then held at 0, then held at 1
        return [Step(data, 1, True), Step(data, 0, True), Step(clock, shut), Step(data, 1, True), Step(data, 0, True),
                Step(clock, opened), Step(data, 1), Step(clock, shut), Step(data, 0, True), Step(data, 1, True)]
    # with D at the stored level, at 0 and at 1, and opening onto the other level both ways
    return [Step(clock, shut, True), Step(clock, opened, True), Step(clock, shut), Step(data, 1),
            Step(clock, opened, True), Step(clock, shut, True), Step(clock, opened, True), Step(clock, shut),
            Step(data, 0), Step(clock, opened, True)]


def walk(cell, path):
    """Each step with the output's level before and after it, the input levels and the stored level after it."""
    levels = start_levels(cell)
    stored, output = settle(cell, levels, None)
    found = []
    for step in path:
        if levels.get(step.pin, step.level) == step.level:
            raise MeasureError(f"{cell.name}: step {step.pin} to {step.level} moves no input of the cell")
        levels[step.pin] = step.level
        before = output
        stored, output = settle(cell, levels, stored)
        found.append((step, before, output, dict(levels), stored))
    return found


def quiet_pins(cell):
    """The inputs with a change that leaves the output still."""
    return [pin for pin in input_pins(cell) if any(step.measured and before == after
                                                   for step, before, after, _, _ in walk(cell, steps(cell, pin)))]


# Leakage states

def parse_when(cell, when):
    """A state from a when string of terms joined by &, each a pin (or a latch's IQ, IQ_N) with an optional !."""
    stored_names = {cell.output: cell.inverting}
    if cell.kind == "latch":
        stored_names |= {"IQ": False, "IQ_N": True}
    known = set(input_pins(cell)) | set(stored_names)
    values = {}
    for term in str(when).split("&"):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not found:
            raise MeasureError(f"{cell.name}: state {when!r} is garbled at {term!r}")
        name, level = found[2], 0 if found[1] else 1
        if name not in known:
            raise MeasureError(f"{cell.name}: state {when!r} names {name}, which is no pin of the cell")
        if values.get(name, level) != level:
            raise MeasureError(f"{cell.name}: state {when!r} sets {name} both ways")
        values[name] = level
    missing = [pin for pin in input_pins(cell) if pin not in values]
    if missing:
        raise MeasureError(f"{cell.name}: state {when!r} leaves {', '.join(missing)} open")
    levels = {pin: values[pin] for pin in input_pins(cell)}

    # stored level: from the inputs while open, else from the output or IQ
    named = {values[name] ^ inverted for name, inverted in stored_names.items() if name in values}
    opened = cell.kind == "schmitt" or levels[cell.clock] == open_level(cell)
    if opened:
        stored, output = settle(cell, levels, None)
        logical = output ^ cell.inverting if cell.kind == "schmitt" else stored
        if named - {logical}:
            raise MeasureError(f"{cell.name}: state {when!r} cannot be reached, its inputs set the output "
                               "the other way")
        return State(when, levels, stored, output)
    if len(named) != 1:
        raise MeasureError(f"{cell.name}: state {when!r} is closed and " + ("names no stored level" if not named else
                                                                            "names both stored levels"))
    stored = named.pop()
    return State(when, levels, stored, int(stored ^ cell.inverting))


def states(cell):
    """The when strings of every reachable state: each input level of a Schmitt trigger; each D and GATE
    of a latch, with either stored level while it is closed."""
    def term(name, level):
        return name if level else f"!{name}"

    if cell.kind == "schmitt":
        return [term(cell.input, 1), term(cell.input, 0)]
    found = []
    for data in (1, 0):
        for clock in (1, 0):
            for output in (1, 0):
                when = "&".join([term(cell.input, data), term(cell.clock, clock), term(cell.output, output)])
                try:
                    parse_when(cell, when)
                except MeasureError:
                    continue
                found.append(when)
    return found


def reach(cell, state):
    """Steps from the start levels to a state: store its level while open, then close and set D."""
    levels = start_levels(cell)
    path = []
    if cell.kind == "schmitt":
        return [Step(cell.input, 1)] if state.levels[cell.input] else []
    if state.stored != levels[cell.input]:
        path.append(Step(cell.input, state.stored))
        levels[cell.input] = state.stored
    if state.levels[cell.clock] != levels[cell.clock]:
        path.append(Step(cell.clock, state.levels[cell.clock]))
    if state.levels[cell.input] != levels[cell.input]:
        path.append(Step(cell.input, state.levels[cell.input]))
    return path


def kit_states(group):
    """The when strings of a parsed kit cell's leakage_power groups."""
    found = [str(entry["when"]).strip('"') for entry in group.get_groups("leakage_power") if entry["when"] is not None]
    if not found:
        raise MeasureError(f"kit cell {group.args[0]} states no leakage")
    return found


# Kit index grids

def kit_index(group, template, header):
    """index_1 (slews, s) and index_2 (loads, F; [] on a one-axis table) of every internal power table of a
    parsed kit cell that uses template; they must all agree."""
    units = Units.from_header(header)
    found = set()
    for pin in group.get_groups("pin"):
        for power in pin.get_groups("internal_power"):
            for table in power.groups:
                if not table.args or str(table.args[0]).strip('"') != template:
                    continue
                first = tuple(float(x) * units.time for x in table.get_array("index_1")[0])
                second = (tuple(float(x) * units.capacitance for x in table.get_array("index_2")[0])
                          if table["index_2"] is not None else ())
                found.add((first, second))
    if len(found) != 1:
        raise MeasureError(f"kit cell {group.args[0]} has {len(found)} index grids of {template}, not one")
    first, second = found.pop()
    return list(first), list(second)


# Stimuli

def sequence(cell, path, slew, fast, settle_time, vdd, waveform):
    """PWL points of each input node, the measured changes and the run's end. Measured steps take slew,
    the others fast; every step is followed by settle_time."""
    levels = start_levels(cell)
    pairs = {pin: [(0.0, levels[pin] * vdd)] for pin in input_pins(cell)}
    changes, t = [], settle_time
    for step, before, after, levels_after, stored in walk(cell, path):
        ramp = ramp_time(slew if step.measured else fast, waveform)
        pairs[step.pin] += [(t, (1 - step.level) * vdd), (t + ramp, step.level * vdd)]
        end = t + ramp + settle_time
        if step.measured:
            changes.append(Change(step.pin, step.level == 1, t, end, (before, after), levels_after, stored))
        t = end
    nodes = input_nodes(cell)
    return {nodes[pin]: points + [(t, points[-1][1])] for pin, points in pairs.items()}, changes, t


def run_point(raw, pwl, load, tstop, step, every=False):
    return {"raw": raw, "pwl": {node: pwl_text(points) for node, points in pwl.items()}, "load": repr(float(load)),
            "tstop": repr(float(tstop)), "tstep": repr(float(step)), "tmax": repr(float(step)), "every": every}


def max_step(slew, settle_time, settings):
    return max(settings["tmax_least"], min(slew, settle_time) / settings["steps_per_edge"])


def settle_for(load, settings):
    return settings["settle_least"] + settings["settle_per_farad"] * load


# Deck and raw files

def supplies(setup):
    """Source name -> volts of every supply: vdd and the bias pins."""
    bias = setup.cell.bias_levels(setup.corner.vdd)
    return {"vdd": setup.corner.vdd, **{f"v{pin.lower()}": volts for pin, volts in bias.items()}}


def vectors(setup):
    nodes = list(input_nodes(setup.cell).values())
    return (["v(out)"] + [f"v({node})" for node in nodes] + [f"i({source})" for source in supplies(setup)]
            + [f"i(v{node})" for node in nodes])


def context(setup):
    """The deck's context, the clock on its own node (Setup.context wires only the input and output)."""
    cell = setup.cell
    return {"cell": cell, "corner": setup.corner, "header": setup.header, "netlist": setup.netlist,
            "instance": cell.instance({**setup.pins, **input_nodes(cell), cell.output: "out"}),
            "bias": cell.bias_levels(setup.corner.vdd)}


def transients(setup, points, folder, title, settings):
    """One ngspice process, a transient a point; {raw name: vectors}."""
    names = vectors(setup)
    text = ngspice.render("power.sp", title=title, states=[], sources=sorted(input_nodes(setup.cell).values()),
                          points=points, vectors=names, reltol=settings["reltol"], **context(setup))
    raws = {point["raw"]: ngspice.Sweep(["time", *names], -1, ends={"time": float(point["tstop"])}) for point in points}
    return ngspice.run(text, folder, raws)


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


def delivered(t, current, start, end):
    """An input's charge over [start, end], less its standing current over the window."""
    # Take the standing current as the mean over the window's last quarter, never one sample: the
    # trapezoidal rule leaves a source's current ringing by microamperes from one step to the next.
    standing = mean_current(np.asarray(t, dtype=float), np.asarray(current, dtype=float), end - (end - start) / 4, end)
    return charge(t, current, start, end) + standing * (end - start)


def energy(raw, sources, start, end, leakage):
    """Energy from the supplies over a window, less the leakage of the state it leaves."""
    drawn = sum(volts * charge(raw["time"], raw[f"i({source})"], start, end) for source, volts in sources.items())
    return drawn - leakage * (end - start)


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


def input_capacitance(coulombs, change, vdd):
    """Charge over swing; a change that returns charge to its source is an error."""
    farads = (coulombs if change.rising else -coulombs) / vdd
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

def capacitances(setup, load, settings, waveform, folder):
    """Charge over swing of every change of each input in every state the other inputs allow, at the
    capacitance slew and load: {pin: capacitance, rise_capacitance, fall_capacitance, rises, falls}."""
    cell, vdd = setup.cell, setup.corner.vdd
    nodes = input_nodes(cell)
    settle_time = settle_for(load, settings)
    planned = {}
    for pin in input_pins(cell):
        pwl, changes, end = sequence(cell, steps(cell, pin), settings["capacitance_slew"], settings["fast_slew"],
                                     settle_time, vdd, waveform)
        step = max_step(settings["capacitance_slew"], settle_time, settings)
        planned[pin] = (run_point(f"{pin.lower()}.raw", pwl, load, end, step), changes)
    data = transients(setup, [point for point, _ in planned.values()], folder, "pin capacitance", settings)
    found = {}
    for pin, (point, changes) in planned.items():
        raw = data[point["raw"]]
        rises, falls = [], []
        for change in changes:
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
                taken = delivered(raw["time"], raw[f"i(v{nodes[pin]})"], change.start, change.end)
                (rises if change.rising else falls).append(input_capacitance(taken, change, vdd))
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
    points = []
    for k, state in enumerate(targets):
        pwl, _, end = sequence(cell, reach(cell, state), settings["fast_slew"], settings["fast_slew"],
                               settings["leakage_settle"], vdd, waveform)
        step = max_step(settings["fast_slew"], settings["leakage_settle"], settings)
        points.append(run_point(f"state{k}.raw", pwl, 0.0, end, step, every=True))
    data = transients(setup, points, folder / "set", "leakage states", settings)

    # check the levels the transients leave
    sources = supplies(setup)
    for state, point in zip(targets, points):
        volts = float(data[point["raw"]]["v(out)"][-1])
        if abs(volts - state.output * vdd) > settings["settled"] * vdd:
            raise MeasureError(f"{cell.name} state {state.when}: the transient leaves the output at {volts:.4g} V")

    # take a dynamic latch's closed states from the transient's last half settle
    closed = [k for k, state in enumerate(targets)
              if dynamic and cell.kind == "latch" and state.levels[cell.clock] != open_level(cell)]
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


def output_tables(setup, arc, slews, loads, leaks, settings, waveform, folder):
    """rise_power and fall_power of an output from one related pin, indexed [slew][load]: supply energy over
    each output edge's window, less the leakage of the state it leaves (leaks: [(when, W)]) over the window,
    and the rising edge's less the load's C VDD^2."""
    cell, vdd = setup.cell, setup.corner.vdd
    planned = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            settle_time = settle_for(load, settings)
            pins, events, end = stimulus(cell, arc, slew, settings["fast_slew"], settle_time, vdd, waveform)
            nodes = input_nodes(cell)
            point = run_point(f"p{i}_{j}.raw", {nodes[pin]: pairs for pin, pairs in pins.items()}, load, end,
                              max_step(slew, settle_time, settings))
            planned.append({**point, "i": i, "j": j, "events": events})
    data = transients(setup, planned, folder, f"internal power, {arc.related} to {arc.pin}", settings)
    sources = supplies(setup)
    found = {"rise": np.full((len(slews), len(loads)), np.nan), "fall": np.full((len(slews), len(loads)), np.nan)}
    for point in planned:
        raw, load = data[point["raw"]], loads[point["j"]]
        where = f"{arc.related} to {arc.pin}, slew {slews[point['i']] * 1e9:g} ns, load {load * 1e12:g} pF"
        for event in point["events"]:
            change = Change(arc.related, event.rising, event.start, event.end,
                            (int(not event.out_rising), int(event.out_rising)), *after_event(cell, event))
            edge = "rise" if event.out_rising else "fall"
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
                joules = energy(raw, sources, change.start, change.end, leakage_of(cell, leaks, change))
            except MeasureError as error:
                raise MeasureError(f"{cell.name} {where}: {error}") from None
            if not np.isnan(found[edge][point["i"], point["j"]]):
                raise MeasureError(f"{cell.name} {where}: two events measure {edge}_power")
            found[edge][point["i"], point["j"]] = joules - (load * vdd ** 2 if event.out_rising else 0.0)
    for edge, table in found.items():
        if np.isnan(table).any():
            raise MeasureError(f"{cell.name} {arc.related} to {arc.pin}: no event measured {edge}_power")
    return [Table(f"{edge}_power", "energy", list(slews), list(loads), found[edge]) for edge in ("rise", "fall")]


def input_tables(setup, pin, slews, load, leaks, settings, waveform, folder):
    """rise_power and fall_power of an input on the slew index: supply energy over each of its changes that
    leave the output still, less the leakage of the state it leaves over the window, the mean over the
    states the other inputs allow."""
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
    found = {"rise": [], "fall": []}
    for slew, (point, quiet) in zip(slews, planned):
        raw = data[point["raw"]]
        energies = {"rise": [], "fall": []}
        for change in quiet:
            try:
                check_output(raw["time"], raw["v(out)"], change, vdd, settings["settled"])
                joules = energy(raw, sources, change.start, change.end, leakage_of(cell, leaks, change))
                energies["rise" if change.rising else "fall"].append(joules)
            except MeasureError as error:
                raise MeasureError(f"{cell.name} {pin} at slew {slew * 1e9:g} ns: {error}") from None
        for edge, values in energies.items():
            if not values:
                raise MeasureError(f"{cell.name}: {pin} has no {edge} that leaves the output still")
            found[edge].append(float(np.mean(values)))
    return [Table(f"{edge}_power", "energy", list(slews), [], np.array(found[edge])) for edge in ("rise", "fall")]


def characterise(setup, grid, header, settings, dynamic=False, whens=None):
    """Capacitance, leakage and internal power of a Schmitt trigger or a latch. grid: the parsed kit cell
    whose power_outputs_1 and power_inputs_1 indices the tables take; whens: the leakage states (default:
    every reachable state)."""
    cell, waveform = setup.cell, header["driver_waveform"]
    slews, loads = kit_index(grid, "power_outputs_1", header)
    base = setup.folder("power")
    seconds = {}

    # capacitance and leakage
    began = time.monotonic()
    capacitance = capacitances(setup, loads[0], settings, waveform, base / "capacitance")
    seconds["capacitance"] = time.monotonic() - began
    began = time.monotonic()
    leaks = leakage(setup, whens or states(cell), settings, waveform, base / "leakage", dynamic)
    seconds["leakage"] = time.monotonic() - began

    # output tables, one related pin each
    internal = {cell.output: []}
    for arc in arcs(cell):
        began = time.monotonic()
        folder = base / f"{arc.related.lower()}_{arc.pin.lower()}"
        tables = output_tables(setup, arc, slews, loads, leaks, settings, waveform, folder)
        internal[cell.output].append((arc.related, tables))
        seconds[f"{arc.related}->{arc.pin}"] = time.monotonic() - began

    # input tables where a change leaves the output still
    quiet = quiet_pins(cell)
    if quiet:
        input_slews, _ = kit_index(grid, "power_inputs_1", header)
        for pin in quiet:
            began = time.monotonic()
            tables = input_tables(setup, pin, input_slews, loads[0], leaks, settings, waveform, base / pin.lower())
            internal[pin] = [("", tables)]
            seconds[pin] = time.monotonic() - began
    return Power(capacitance, leaks, internal, seconds)
