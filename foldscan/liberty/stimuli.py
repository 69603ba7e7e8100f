"""Power stimuli: cell states, input sequences and decks"""

import re
from dataclasses import dataclass, field

from foldscan import ngspice
from foldscan.liberty.arcs import pwl_text, ramp_time
from foldscan.liberty.writer import Units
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


def max_step(slew, settle_time, settings, least="tmax_least"):
    """A run's step limit: steps_per_edge a measured edge, and no less than the setting least names."""
    return max(settings[least], min(slew, settle_time) / settings["steps_per_edge"])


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

