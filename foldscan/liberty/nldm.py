"""Delay and transition tables"""

from dataclasses import dataclass

import numpy as np

from foldscan import ngspice
from foldscan.latch.skew import crossings
from foldscan.liberty.arcs import stimulus
from foldscan.measure import MeasureError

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


def points(setup, arc, slews, loads, settings, waveform):
    """One deck point a (slew, load), each with its PWL sources, run length and events."""
    vdd = setup.corner.vdd
    nodes = source_nodes(setup.cell, arc)
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            settle = settings["settle_least"] + settings["settle_per_farad"] * load
            pins, events, end = stimulus(setup.cell, arc, slew, settings["fast_slew"], settle, vdd, waveform)
            tstop = end
            step = max(settings["tmax_least"], min(slew, settle) / settings["steps_per_edge"])
            found.append({"i": i, "j": j, "load": repr(float(load)), "tstop": repr(float(tstop)), "tmax": repr(float(step)),
                          "tstep": repr(float(step)), "raw": f"p{i}_{j}.raw", "events": events,
                          "pwl": {nodes[pin]: " ".join(f"{float(t)!r} {float(v)!r}" for t, v in pairs) for pin, pairs in pins.items()}})
    return found


def source_nodes(cell, arc):
    """The node of each driven pin: the related pin's is 'in' unless it is the clock."""
    nodes = {cell.input: "in"}
    if cell.clock:
        nodes[cell.clock] = "clk"
    return nodes


def tables(setup, arc, slews, loads, settings, waveform, thresholds, folder):
    """cell_rise, cell_fall, rise_transition and fall_transition of one arc, in s, indexed
    [slew][load]."""
    cell = setup.cell
    nodes = source_nodes(cell, arc)
    planned = points(setup, arc, slews, loads, settings, waveform)
    setup.pins = {**setup.pins, **{pin: node for pin, node in nodes.items() if pin != cell.input}}
    text = ngspice.render("nldm.sp", arc=arc, sources=sorted(set(nodes.values())), points=planned,
                          reltol=settings["reltol"], **setup.context())
    raws = {point["raw"]: ngspice.Sweep(["time", "v(out)", *(f"v({node})" for node in sorted(set(nodes.values())))],
                                        -1, ends={"time": float(point["tstop"])}) for point in planned}
    data = ngspice.run(text, folder, raws)
    found = {name: np.full((len(slews), len(loads)), np.nan) for name in TABLES}
    related = nodes[arc.related]
    for point in planned:
        raw = data[point["raw"]]
        for event in point["events"]:
            where = f"{arc.related} to {arc.pin}, slew {slews[point['i']] * 1e9:g} ns, load {loads[point['j']] * 1e12:g} pF"
            try:
                delay, transition = measure(raw["time"], raw[f"v({related})"], raw["v(out)"], event, setup.corner.vdd,
                                            thresholds, settings["settled"])
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
            edge = "rise" if event.out_rising else "fall"
            if not np.isnan(found[f"cell_{edge}"][point["i"], point["j"]]):
                raise MeasureError(f"{where}: two events measure cell_{edge}")
            found[f"cell_{edge}"][point["i"], point["j"]] = delay
            found[f"{edge}_transition"][point["i"], point["j"]] = transition
    for name, table in found.items():
        if np.isnan(table).any():
            raise MeasureError(f"{arc.related} to {arc.pin}: no event measured {name}")
    return found
