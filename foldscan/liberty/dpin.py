"""A kit driver on a latch's D"""

import math
import sys
from pathlib import Path

import numpy as np

from foldscan import kit, ngspice
from foldscan.latch.skew import levels
from foldscan.liberty import constraint, qload
from foldscan.liberty.arcs import ramp_time
from foldscan.measure import MeasureError, crossings

STATES = {"high": "setup", "low": "hold"}  # GATE's level, and the check that takes D's load in it


def d_capacitance(text, cell_name):
    """{(D edge, GATE state): F} that STA takes for D: a capacitance range's greatest in max
    (setup) analysis while GATE is high and its least in min (hold) analysis while it is low,
    else the edge's capacitance."""
    library, _, unit = qload.parse_library(text)
    cell = next((group for group in library.get_groups("cell") if qload._value(group.args[0]) == cell_name), None)
    if cell is None:
        raise MeasureError(f"the Liberty has no cell {cell_name}")
    pin = next((group for group in cell.get_groups("pin") if qload._value(group.args[0]) == "D"), None)
    if pin is None:
        raise MeasureError(f"{cell_name} has no pin D")
    found = {}
    for edge in ("rise", "fall"):
        plain, span = pin[f"{edge}_capacitance"], pin[f"{edge}_capacitance_range"]
        if plain is None:
            raise MeasureError(f"{cell_name}'s D has no {edge}_capacitance")
        least, greatest = ((float(span[0]), float(span[1])) if span is not None else (float(plain), float(plain)))
        if not 0 < least <= greatest:
            raise MeasureError(f"{cell_name}'s D {edge} capacitance range {least:g} to {greatest:g} is not one")
        found[(edge, "high")], found[(edge, "low")] = greatest * unit, least * unit
    return found


def driver_lines(corner, name, outputs):
    """(the kit's SPICE to include, one copy of a one-input kit cell a node of outputs, each with
    its input on node a)."""
    lines = [qload.kit_instance(corner, name, f"xdrive{k}", "a", node) for k, node in enumerate(outputs)]
    return lines[0][1], "\n".join(line for _, _, line in lines)


def delay(t, a, d, vdd, d_rises):
    """D's 50 % crossing in its direction less the driver input's in the other."""
    times_a, up_a = crossings(t, a, vdd / 2)
    times_d, up_d = crossings(t, d, vdd / 2)
    start, end = times_a[up_a != d_rises], times_d[up_d == d_rises]
    if not len(start) or not len(end):
        raise MeasureError(f"the driver's input or D does not cross {vdd / 2:g} V")
    return float(end[-1] - start[0])


def slew(t, d, vdd, d_rises):
    """D's 20-80 % time in its direction."""
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if d_rises else (high, low)
    times_1, up_1 = crossings(t, d, first)
    times_2, up_2 = crossings(t, d, last)
    one, two = times_1[up_1 == d_rises], times_2[up_2 == d_rises]
    if not len(one) or not len(two):
        raise MeasureError("D does not pass 20 and 80 % of VDD")
    return float(two[-1] - one[0])


def driver_runs(setup, capacitances, settings, waveform, folder):
    """The driver's delay into D and into the Liberty's capacitance, each D edge and GATE state,
    and the slew it gives the capacitor."""
    vdd = setup.corner.vdd
    ramp = ramp_time(settings["input_slew"], waveform)
    start = settings["prepare"]
    runs = []
    for edge in ("rise", "fall"):
        d_from, d_to = levels(edge, vdd)
        for state in STATES:
            level = vdd if state == "high" else 0.0
            drive = f"0 {d_to} {start!r} {d_to} {start + ramp!r} {d_from} 1 {d_from}"
            runs.append({"edge": edge, "state": state, "drive": drive, "gate": f"0 {level} 1 {level}",
                         "cap": repr(capacitances[(edge, state)]), "stop": repr(start + ramp + settings["settle"]),
                         "raw": f"{edge}_{state}.raw"})
    include, drivers = driver_lines(kit.corner(setup.corner.name), settings["driver"], ("in", "dc"))
    setup.pins = {**setup.pins, setup.cell.clock: "clk"}
    text = ngspice.render("dpin.sp", runs=runs, drivers=drivers, kit_netlist=include.split('"')[1],
                          driver_name=settings["driver"], load=repr(float(settings["load"])),
                          tmax=settings["tmax"], reltol=settings["reltol"], **setup.context())
    data = ngspice.run(text, folder, {run["raw"]: ngspice.Sweep(["time", "v(a)", "v(in)", "v(dc)"], -1) for run in runs})
    found = {}
    for run in runs:
        raw = data[run["raw"]]
        t, a = np.asarray(raw["time"]), np.asarray(raw["v(a)"])
        rises = run["edge"] == "rise"
        found[(run["edge"], run["state"])] = {
            "latch": delay(t, a, np.asarray(raw["v(in)"]), vdd, rises),
            "liberty": delay(t, a, np.asarray(raw["v(dc)"]), vdd, rises),
            "liberty_slew": slew(t, np.asarray(raw["v(dc)"]), vdd, rises),
            "capacitance": capacitances[(run["edge"], run["state"])]}
    return found


def path_setup(setup, settings, constraint_settings, waveform, folder):
    """{D edge: the least skew of the driver's input before GATE's closing 50 % point at which the
    latch takes D}, by the setup tables' own definition with the delay from D's 50 % crossing."""
    vdd = setup.corner.vdd
    include, line = driver_lines(kit.corner(setup.corner.name), settings["driver"], ("in",))
    local = {**constraint.at_load(constraint_settings, settings["load"]), "driver": f"{include}\n{line}"}
    searches = []
    for edge in ("rise", "fall"):
        entry = constraint.search(f"p_{edge}", "setup", setup.cell, edge, settings["gate_slew"],
                                  settings["input_slew"], local, waveform, vdd)

        # the source drives the driver's input, which moves the other way
        entry["dfrom"], entry["dto"], entry["d_rises"] = entry["dto"], entry["dfrom"], edge == "rise"
        searches.append(entry)
    found = constraint.solve(setup, "setup", searches, local, waveform, folder)
    return {edge: found[f"p_{edge}"]["value"] for edge in ("rise", "fall")}


def run(setup, config, lib_text, corner, n_workers=1):
    """The driver's delays into D and into the Liberty's capacitance, and the setup path through
    it, against the Liberty's."""
    from foldscan import pool

    settings = config["liberty"]["dpin"]
    header = kit.liberty_header(corner)
    waveform = header["driver_waveform"]
    timing = constraint.kit_grid(kit.kit_cell(corner, config["liberty"]["index_from"]["latch"]), header)
    limits = {**config["liberty"]["constraint"], "pushout": timing["degrade"]}
    capacitances = d_capacitance(lib_text, setup.cell.name)
    tables, _ = qload.read_tables(lib_text, setup.cell.name)

    # one ngspice process each
    jobs = [("delays", lambda: driver_runs(setup.copy(), capacitances, settings, waveform, setup.folder("dpin/delays"))),
            ("path", lambda: path_setup(setup.copy(), settings, limits, waveform, setup.folder("dpin/path")))]
    results = dict(pool.run(jobs, n_workers, "driver on D"))
    for name, value in results.items():
        if isinstance(value, Exception):
            raise value
    delays, paths = results["delays"], results["path"]
    rows = [{"what": "delay", "edge": edge, "state": state, "spice": entry["latch"], "liberty": entry["liberty"],
             "pct": qload.error_pct(entry["liberty"], entry["latch"], settings["least"]),
             "capacitance": entry["capacitance"]} for (edge, state), entry in sorted(delays.items())]
    for edge, spice in paths.items():
        entry = delays[(edge, "high")]
        at = {"related_pin_transition": settings["gate_slew"], "constrained_pin_transition": entry["liberty_slew"],
              "related_out_total_output_net_capacitance": settings["load"]}
        liberty = entry["liberty"] + qload.interpolate(tables[("setup", edge)], at)
        rows.append({"what": "path", "edge": edge, "state": "high", "spice": spice, "liberty": liberty,
                     "pct": 100 * (liberty - spice) / abs(spice), "d_slew": entry["liberty_slew"]})
    return rows


def worst(rows, what):
    found = [abs(row["pct"]) for row in rows if row["what"] == what]
    if not found:
        raise MeasureError(f"no {what} was measured")
    return max(found)


def main(argv=None):
    args, config, corner, setup = qload.bench_arguments("a kit driver on a latch's D against the Liberty", argv)
    try:
        rows = run(setup, config, Path(args.lib).read_text(), corner, args.jobs)
        figures = {what: worst(rows, what) for what in ("delay", "path")}
    except (MeasureError, ngspice.NgspiceError, kit.KitError, OSError) as error:
        print(f"foldscan dpin: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"{'':<6} {'D':<5} {'GATE':<5} {'ngspice (ps)':>12} {'Liberty (ps)':>12} {'error (%)':>9}")
    for row in rows:
        print(f"{row['what']:<6} {row['edge']:<5} {row['state']:<5} {row['spice'] * 1e12:12.2f} "
              f"{row['liberty'] * 1e12:12.2f} {row['pct']:+9.2f}")
    print(f"dpin_delay = {figures['delay']:.6g}")
    print(f"dpin_path = {figures['path']:.6g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
