"""Delay and transition tables"""

from dataclasses import dataclass

import numpy as np

from foldscan import ngspice
from foldscan.liberty.arcs import pwl_text, stimulus
from foldscan.measure import MeasureError, crossings

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Thresholds:
    """Shares of VDD, from the kit's Liberty header."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        share = {key: header[key] / 100 for key in header if key.endswith("_pct_rise") or key.endswith("_pct_fall")}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"],
                   share["slew_lower_threshold_pct_fall"], share["slew_upper_threshold_pct_fall"],
                   header["slew_derate_from_library"])


def crossing(t, v, level, rising, start, end, what):
    """The last time in [start, end] where v passes level in the given direction."""
    times, up = crossings(t, v, level)
    inside = (times >= start) & (times <= end) & (up == rising)
    if not inside.any():
        raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through {level:.4g} V "
                           f"between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return float(times[inside][-1])


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def measure(t, v_in, v_out, event, vdd, thresholds, settled):
    """Delay and transition of one event: input threshold to output threshold, and the output's
    lower-to-upper threshold time times the derate. The output must start at its old rail and
    end within settled (a share of VDD) of its new one."""
    old, new = (0.0, vdd) if event.out_rising else (vdd, 0.0)
    before = level_at(t, v_out, event.start)
    after = level_at(t, v_out, event.end)
    if abs(before - old) > settled * vdd:
        raise MeasureError(f"the output is at {before:.4g} V, not at its old rail, when the input moves at "
                           f"{event.start * 1e9:.4g} ns")
    if abs(after - new) > settled * vdd:
        raise MeasureError(f"the output is at {after:.4g} V, {abs(after - new) / vdd:.2%} of VDD off its new rail, "
                           f"at {event.end * 1e9:.4g} ns: the run does not let it settle")
    input_share = thresholds.input_rise if event.rising else thresholds.input_fall
    moved = crossing(t, v_in, input_share * vdd, event.rising, event.start, event.end, "the input")
    if event.out_rising:
        output_share, lower, upper = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        output_share, lower, upper = thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall
    answered = crossing(t, v_out, output_share * vdd, event.out_rising, event.start, event.end, "the output")
    low = crossing(t, v_out, lower * vdd, event.out_rising, event.start, event.end, "the output")
    high = crossing(t, v_out, upper * vdd, event.out_rising, event.start, event.end, "the output")
    return answered - moved, abs(high - low) * thresholds.derate


def points(setup, arc, pairs, settings, waveform):
    """One deck point a (slew, load), each with its PWL sources, run length and events."""
    vdd = setup.corner.vdd
    nodes = source_nodes(setup.cell, arc)
    found = []
    for k, (slew, load) in enumerate(pairs):
        settle = settings["settle_least"] + settings["settle_per_farad"] * load
        pins, events, end = stimulus(setup.cell, arc, slew, settings["fast_slew"], settle, vdd, waveform)
        step = max(settings["tmax_least"], slew)
        found.append({"slew": slew, "load": load, "cap": repr(float(load)), "tstop": repr(float(end)),
                      "tmax": repr(float(step)), "tstep": repr(float(step)), "raw": f"p{k}.raw", "events": events,
                      "pwl": {nodes[pin]: pwl_text(pin_pairs) for pin, pin_pairs in pins.items()}})
    return found


def source_nodes(cell, arc):
    """The node of each driven pin: the data input's is 'in', the clock's 'clk'."""
    nodes = {cell.input: "in"}
    if cell.clock:
        nodes[cell.clock] = "clk"
    return nodes


def simulate(setup, arc, pairs, settings, waveform, thresholds, folder):
    """Delay and transition of each output edge at each (slew, load), in one ngspice process:
    {(slew, load): {"cell_rise": s, "rise_transition": s, ...}}."""
    cell = setup.cell
    nodes = source_nodes(cell, arc)
    planned = points(setup, arc, pairs, settings, waveform)
    setup.pins = {**setup.pins, **{pin: node for pin, node in nodes.items() if pin != cell.input}}
    sources = sorted(set(nodes.values()))
    text = ngspice.render("nldm.sp", arc=arc, sources=sources, points=planned, reltol=settings["reltol"],
                          **setup.context())
    raws = {point["raw"]: ngspice.Sweep(["time", "v(out)", *(f"v({node})" for node in sources)], -1,
                                        ends={"time": float(point["tstop"])}) for point in planned}
    data = ngspice.run(text, folder, raws)
    related = nodes[arc.related]
    found = {}
    for point in planned:
        raw = data[point["raw"]]
        where = f"{arc.related} to {arc.pin}, slew {point['slew'] * 1e9:g} ns, load {point['load'] * 1e12:g} pF"
        entry = {}
        for event in point["events"]:
            try:
                delay, transition = measure(raw["time"], raw[f"v({related})"], raw["v(out)"], event,
                                            setup.corner.vdd, thresholds, settings["settled"])
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
            edge = "rise" if event.out_rising else "fall"
            if f"cell_{edge}" in entry:
                raise MeasureError(f"{where}: two events measure cell_{edge}")
            entry[f"cell_{edge}"], entry[f"{edge}_transition"] = delay, transition
        missing = [name for name in TABLES if name not in entry]
        if missing:
            raise MeasureError(f"{where}: no event measures {', '.join(missing)}")
        found[(point["slew"], point["load"])] = entry
    return found


def bilinear(slews, loads, values, slew, load):
    """Linear interpolation in both axes inside the grid cell that holds (slew, load)."""
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load)) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                 + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def between_errors(slews, loads, known, share, least):
    """Each grid cell's midpoint error, the table's interpolation against the run there, as a share
    of the allowance (the larger of share of the run and least): {table: [[error]] by interval}."""
    errors = {}
    for name in TABLES:
        grid = [[known[(s, c)][name] for c in loads] for s in slews]
        rows = []
        for i in range(len(slews) - 1):
            row = []
            for j in range(len(loads) - 1):
                middle = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                run = known[middle][name]
                row.append(abs(bilinear(slews, loads, grid, *middle) - run) / max(share * abs(run), least))
            rows.append(row)
        errors[name] = rows
    return errors


def midpoints(slews, loads):
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def tables(setup, arc, slews, loads, settings, waveform, thresholds, folder):
    """The four tables of one arc on the kit's grid. Where the run at a grid cell's midpoint misses
    the table's interpolation by more than settings['between'] of the allowance, the midpoints of
    both the cell's intervals join their axes, for at most settings['passes'] passes; a midpoint still off by
    more than the whole allowance after the last pass is an error. Returns {"slews", "loads" (s, F),
    "tables": {name: array [slew][load] in s}, "between": the last pass's midpoint errors}."""
    slews, loads = sorted(float(x) for x in slews), sorted(float(x) for x in loads)
    known = {}
    for number in range(settings["passes"]):
        wanted = [pair for pair in [(s, c) for s in slews for c in loads] + midpoints(slews, loads)
                  if pair not in known]
        known.update(simulate(setup, arc, wanted, settings, waveform, thresholds, folder / f"pass{number}"))
        errors = between_errors(slews, loads, known, settings["arc_share"], settings["arc_least"])
        worst = np.max([errors[name] for name in TABLES], axis=0)
        added_slews = {(slews[i] + slews[i + 1]) / 2 for i in range(len(slews) - 1)
                       if worst[i].max() > settings["between"]}
        added_loads = {(loads[j] + loads[j + 1]) / 2 for j in range(len(loads) - 1)
                       if worst[:, j].max() > settings["between"]}
        if not added_slews and not added_loads or number == settings["passes"] - 1:
            break
        slews, loads = sorted(set(slews) | added_slews), sorted(set(loads) | added_loads)

    # a table that still misses a midpoint by the whole allowance fails its arc
    i, j = np.unravel_index(int(np.argmax(worst)), worst.shape)
    if worst[i, j] > 1:
        raise MeasureError(f"after {number + 1} passes the tables miss the run at slew "
                           f"{(slews[i] + slews[i + 1]) / 2 * 1e9:.4g} ns, load {(loads[j] + loads[j + 1]) / 2 * 1e12:.4g} "
                           f"pF by {worst[i, j]:.3g} of the allowance")
    found = {name: np.array([[known[(s, c)][name] for c in loads] for s in slews]) for name in TABLES}
    return {"slews": slews, "loads": loads, "tables": found, "between": errors}
