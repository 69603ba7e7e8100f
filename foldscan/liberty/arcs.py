"""Timing arcs and their stimuli"""

from dataclasses import dataclass

import numpy as np

from foldscan.measure import MeasureError


@dataclass(frozen=True)
class Arc:
    pin: str  # the output pin
    related: str  # the input pin that moves
    timing_type: str  # combinational, rising_edge or falling_edge
    sense: str  # positive_unate, negative_unate or non_unate


@dataclass(frozen=True)
class Event:
    """A measured input edge: the related pin moves at start, the output answers in direction out."""
    start: float
    rising: bool
    out_rising: bool
    end: float  # the output must have settled by then


def arcs(cell):
    """The delay arcs of a Schmitt trigger or a latch, as the kit writes them."""
    sense = "negative_unate" if cell.inverting else "positive_unate"
    if cell.kind == "schmitt":
        return [Arc(cell.output, cell.input, "combinational", sense)]
    if cell.kind == "latch":
        opening = "rising_edge" if cell.closing == "fall" else "falling_edge"
        return [Arc(cell.output, cell.input, "combinational", sense),
                Arc(cell.output, cell.clock, opening, "non_unate")]
    raise MeasureError(f"{cell.name} is a {cell.kind}: foldscan writes no arcs for it")


def ramp_time(slew, waveform):
    """The time of a full swing whose lower-to-upper threshold time is slew, from the kit's
    normalised driver waveform, which must be one straight ramp."""
    times, voltages = waveform["times"], waveform["voltages"]
    if voltages != [0.0, 0.5, 1.0]:
        raise MeasureError(f"the driver waveform's voltages are {voltages}, not a ramp's 0, 0.5, 1")
    # the kit prints eight digits, so its shares differ by up to about 1e-6
    shares = np.array([row[2] / slew_value for row, slew_value in zip(times, waveform["slews"])])
    straight = all(abs(row[1] - row[2] / 2) <= 1e-5 * row[2] for row in times)
    if not straight or shares.max() - shares.min() > 1e-5 * shares.max():
        raise MeasureError(f"the driver waveform {waveform['name']!r} is not one straight ramp")
    return slew * float(np.median(shares))


def pwl_text(pairs):
    """A PWL source's (time, volts) pairs as ngspice reads them, every digit kept."""
    return " ".join(f"{float(t)!r} {float(v)!r}" for t, v in pairs)


def stimulus(cell, arc, slew, fast, settle, vdd, waveform):
    """PWL points of each driven pin, and the measured events, for one grid point.

    A combinational arc moves its input up and then down. An opening arc closes the latch,
    sets D to the next level, and opens it with the measured edge, once for each D level; its
    other edges take the fast slew."""
    full, quick = ramp_time(slew, waveform), ramp_time(fast, waveform)
    inverted = cell.inverting
    lead = quick + settle
    if arc.timing_type == "combinational":
        pins = {arc.related: [(0.0, 0.0)]}
        if cell.kind == "latch":
            opened = vdd if cell.closing == "fall" else 0.0
            pins[cell.clock] = [(0.0, opened)]
        events, t = [], lead
        for rising in (True, False):
            start = t
            t = start + full + settle
            level_from, level_to = (0.0, vdd) if rising else (vdd, 0.0)
            pins[arc.related] += [(start, level_from), (start + full, level_to)]
            events.append(Event(start, rising, rising != inverted, t))
        return {pin: pairs + [(t, pairs[-1][1])] for pin, pairs in pins.items()}, events, t

    # opening arc: close, set D, open with the measured edge
    opened, shut = (vdd, 0.0) if cell.closing == "fall" else (0.0, vdd)
    clock, data = [(0.0, opened)], [(0.0, 0.0)]
    events, t = [], lead
    for level in (vdd, 0.0):
        clock += [(t, opened), (t + quick, shut)]
        t += quick + settle
        data += [(t, vdd - level), (t + quick, level)]
        t += quick + settle
        clock += [(t, shut), (t + full, opened)]
        start = t
        t = start + full + settle
        events.append(Event(start, cell.closing == "fall", (level > 0) != inverted, t))
    return {cell.input: data + [(t, data[-1][1])], cell.clock: clock + [(t, clock[-1][1])]}, events, t
