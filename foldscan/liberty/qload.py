"""Latch constraints against the load on Q"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foldscan import cells, kit, ngspice, pool
from foldscan.liberty import constraint
from foldscan.liberty.writer import unit
from foldscan.measure import MeasureError

KINDS = {"setup": ("D", "setup_falling"), "hold": ("D", "hold_falling"), "pulse": ("GATE", "min_pulse_width")}
AXES = {"related_pin_transition": "gate_slew", "constrained_pin_transition": "d_slew",
        "related_out_total_output_net_capacitance": "load"}


@dataclass(frozen=True)
class Lookup:
    """One constraint table in SI: its axes by Liberty variable, and its values over them."""
    variables: tuple
    indices: tuple
    values: np.ndarray


def interpolate(table, point):
    """The table at point ({variable: value}) as OpenSTA takes it: linear in each axis, and
    linear past the ends from the last interval."""
    values = np.asarray(table.values, dtype=float)
    for variable, index in zip(table.variables, table.indices):
        if variable not in point:
            raise MeasureError(f"no value for the table's axis {variable}")
        index = np.asarray(index, dtype=float)
        if len(index) == 1:
            values = values[0]
            continue
        x = float(point[variable])
        k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
        share = (x - index[k]) / (index[k + 1] - index[k])
        values = values[k] + share * (values[k + 1] - values[k])
    return float(values)


def parse_library(text):
    """The parsed library and its units in SI."""
    library = kit._parse(text, "the written Liberty")
    load = library["capacitive_load_unit"]
    if library["time_unit"] is None or load is None or len(load) != 2:
        raise MeasureError("the written Liberty gives no time_unit or capacitive_load_unit")
    return library, unit(_value(library["time_unit"]), "s"), unit((float(load[0]), _value(load[1])), "f")


def _value(text):
    return str(text).strip('"')


def _numbers(group, key):
    return [float(x) for x in group.get_array(key)[0]]


def read_tables(text, cell_name):
    """{(kind, direction): Lookup} of a latch's setup_falling and hold_falling (D rising and
    falling) and its min_pulse_width (GATE high, direction 'high'), and the max_capacitance of
    its output, from a written Liberty; a missing table or an axis of unknown kind fails."""
    library, time, capacitance = parse_library(text)
    templates = {_value(group.args[0]): [_value(group[f"variable_{k}"]) for k in (1, 2, 3)
                                         if group[f"variable_{k}"] is not None]
                 for group in library.get_groups("lu_table_template")}
    cell = next((group for group in library.get_groups("cell") if _value(group.args[0]) == cell_name), None)
    if cell is None:
        raise MeasureError(f"the Liberty has no cell {cell_name}")
    scale = {"gate_slew": time, "d_slew": time, "load": capacitance}
    found, max_load = {}, None
    for pin in cell.get_groups("pin"):
        if pin["max_capacitance"] is not None:
            max_load = float(pin["max_capacitance"]) * capacitance
        for timing in pin.get_groups("timing"):
            kind = next((name for name, key in KINDS.items()
                         if key == (_value(pin.args[0]), _value(timing["timing_type"]))), None)
            if kind is None:
                continue
            for group in timing.groups:
                if group.group_name not in ("rise_constraint", "fall_constraint"):
                    continue
                template = _value(group.args[0])
                if template not in templates:
                    raise MeasureError(f"{cell_name} {kind}: no lu_table_template {template}")
                variables = tuple(templates[template])
                unknown = [name for name in variables if name not in AXES]
                if unknown:
                    raise MeasureError(f"{cell_name} {kind}: axis {unknown[0]} is none of {', '.join(AXES)}")
                missing = [k for k in range(1, len(variables) + 1) if group[f"index_{k}"] is None]
                if missing:
                    raise MeasureError(f"{cell_name} {kind}: a table has no index_{missing[0]}")
                indices = tuple([x * scale[AXES[name]] for x in _numbers(group, f"index_{k}")]
                                for k, name in enumerate(variables, 1))
                values = np.asarray(group.get_array("values"), dtype=float).reshape([len(i) for i in indices]) * time
                direction = "high" if kind == "pulse" else group.group_name.split("_")[0]
                found[(kind, direction)] = Lookup(variables, indices, values)
    wanted = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("pulse", "high")]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{cell_name} has no {' '.join(missing[0])} constraint in the Liberty")
    if max_load is None:
        raise MeasureError(f"{cell_name} has no max_capacitance on its output")
    return found, max_load


def kit_instance(corner, name, instance, input_node, output_node, text=None):
    """(the capacitance the kit's Liberty gives its input, the kit's SPICE to include, an X line)
    of a kit cell of one input and one output, wired as cells.Cell.instance wires supplies."""
    parsed = kit.kit_cell(corner, name, text=text)
    pins = {_value(pin.args[0]): (_value(pin["direction"]), pin["capacitance"]) for pin in parsed.get_groups("pin")}
    inputs = [pin for pin, (direction, _) in pins.items() if direction == "input"]
    outputs = [pin for pin, (direction, _) in pins.items() if direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or pins[inputs[0]][1] is None:
        raise MeasureError(f"{name} is not a kit cell of one input with a capacitance and one output")
    library = kit.liberty_header(corner, text=text)
    capacitance = float(pins[inputs[0]][1]) * unit(library["capacitive_load_unit"], "f")
    netlist = kit.kit_root() / "libs.ref" / kit.KITS["sky130A"] / "spice" / f"{kit.KITS['sky130A']}.spice"
    nodes = {**cells.SUPPLIES, inputs[0]: input_node, outputs[0]: output_node}
    ports = subckt_ports(netlist.read_text(), name)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{name}'s port {missing[0]} is neither a supply nor a pin of its Liberty")
    return capacitance, f'.include "{netlist}"', f"{instance} {' '.join(nodes[port] for port in ports)} {name}"


def kit_load(corner, name, text=None):
    """(capacitance the Liberty gives its input, SPICE lines that hang it on node out)."""
    capacitance, include, line = kit_instance(corner, name, "xqload", "out", "qload_out", text)
    return capacitance, f"{include}\n{line}"


def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise MeasureError(f"the kit's SPICE has no subckt {name}")


def run_settings(settings, load, fixture):
    """The deck's settings at one Q load: a capacitor, or a fixture with none. The time after the
    later edge grows with the load as in the tables; the step limits do not."""
    return {**constraint.at_load(settings, load), "load": 0.0 if fixture else load, "fixture": fixture,
            "tmax": settings["tmax"], "coarse_tmax": settings["coarse_tmax"]}


def pairs_for(kind, slews):
    """The (GATE slew, D slew) pairs a kind runs: a pulse takes each GATE slew once, as its D slew too."""
    if kind != "pulse":
        return list(slews)
    return [(gate_slew, gate_slew) for gate_slew in sorted({gate_slew for gate_slew, _ in slews})]


def searches_for(cell, kind, slews, settings, waveform, vdd):
    """One search per slew pair and D direction."""
    found = [constraint.search(f"p{i}_{direction}", kind, cell, direction, gate_slew, d_slew, settings, waveform, vdd)
             for i, (gate_slew, d_slew) in enumerate(pairs_for(kind, slews)) for direction in ("rise", "fall")]
    return constraint.share_far_runs(found) if kind == "setup" else found


def measure(setup, kind, load, fixture, slews, settings, waveform, folder):
    """{(direction, index into pairs_for): least working value} at one Q load, from one ngspice
    process; a pulse takes the greater of the D directions, under direction 'high'."""
    local = run_settings(settings, load, fixture)
    searches = searches_for(setup.cell, kind, slews, local, waveform, setup.corner.vdd)
    found = constraint.solve(setup, kind, searches, local, waveform, folder)
    count = len(pairs_for(kind, slews))
    values = {(direction, i): found[f"p{i}_{direction}"]["value"] for i in range(count) for direction in ("rise", "fall")}
    if kind != "pulse":
        return values
    return {("high", i): max(values[("rise", i)], values[("fall", i)]) for i in range(count)}


def error_pct(table, measured, least):
    """The table's error in % of the measured value, or of least where that is greater."""
    return 100 * (table - measured) / max(abs(measured), least)


def points(config, max_load, corner):
    """[(name, load, fixture)] of the configured Q loads."""
    found = []
    for entry in config["loads"]:
        if entry == "max":
            found.append((f"max {max_load * 1e15:.4g} fF", max_load, ""))
        elif isinstance(entry, str):
            load, fixture = kit_load(corner, entry)
            found.append((f"{entry} {load * 1e15:.4g} fF", load, fixture))
        else:
            found.append((f"{float(entry) * 1e15:.4g} fF", float(entry), ""))
    return found


def run(setup, config, lib_text, corner, n_workers=1):
    """Every configured point: the direct runs' least working value against the Liberty's table."""
    settings = config["liberty"]["constraint"]
    own = config["liberty"]["qload"]
    header = kit.liberty_header(corner)
    waveform = header["driver_waveform"]
    timing = constraint.kit_grid(kit.kit_cell(corner, config["liberty"]["index_from"]["latch"]), header)
    settings = {**settings, "pushout": timing["degrade"]}
    tables, max_load = read_tables(lib_text, setup.cell.name)
    slews = [tuple(float(x) for x in pair) for pair in own["slews"]]
    loads = points(own, max_load, corner)

    def job(kind, k, name, load, fixture):
        local = setup.copy()
        return measure(local, kind, load, fixture, slews, settings, waveform, local.folder(f"qload/{kind}_{k}"))

    # one ngspice process a kind and load
    jobs = [((kind, k), lambda kind=kind, k=k, entry=entry: job(kind, k, *entry))
            for kind in KINDS for k, entry in enumerate(loads)]
    rows = []
    for (kind, k), values in pool.run(jobs, n_workers, "constraints at Q loads"):
        if isinstance(values, Exception):
            raise values
        name, load, _ = loads[k]
        for (direction, i), measured in sorted(values.items()):
            gate_slew, d_slew = pairs_for(kind, slews)[i]
            at = {"related_pin_transition": gate_slew, "constrained_pin_transition": d_slew,
                  "related_out_total_output_net_capacitance": load}
            liberty = interpolate(tables[(kind, direction)], at)
            rows.append({"kind": kind, "direction": direction, "gate_slew": gate_slew, "d_slew": d_slew,
                         "load": load, "name": name,
                         "measured": measured, "liberty": liberty,
                         "pct": error_pct(liberty, measured, own["least"])})
    return rows


def worst(rows, kind):
    """How far one kind's table grants less than the latch needs, at its worst point, in %: 0 where
    every table value is at least the measured one. A table above it is on the safe side, and
    counts nothing. No point at all fails."""
    found = [max(0.0, -row["pct"]) for row in rows if row["kind"] == kind]
    if not found:
        raise MeasureError(f"no {kind} point was measured")
    return max(found)


def safest(rows, kind):
    """The row whose table lies furthest above the measured value, on the safe side."""
    return max((row for row in rows if row["kind"] == kind), key=lambda row: row["pct"])


def bench_arguments(description, argv):
    """(arguments, study settings, corner, setup) of a command that judges a written Liberty,
    on signoff's header and netlist under --bench, else on foldscan's own."""
    from foldscan.study import settings as study_settings

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cell", default="foldscan_dlatch")
    parser.add_argument("--lib", required=True, help="the written Liberty")
    parser.add_argument("--build", default="build")
    parser.add_argument("--bench", action="store_true", help="run under signoff, on its header and netlist")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    config = study_settings()
    cell = cells.cell(args.cell)
    corner = kit.corner(config["corner"])
    setup = ngspice.signoff_setup(cell, os.environ) if args.bench else ngspice.own_setup(cell, corner, args.build)
    return args, config, corner, setup


def main(argv=None):
    args, config, corner, setup = bench_arguments("a latch's constraints at Q loads against its Liberty", argv)
    try:
        rows = run(setup, config, Path(args.lib).read_text(), corner, args.jobs)
        figures = {kind: worst(rows, kind) for kind in KINDS}
    except (MeasureError, ngspice.NgspiceError, kit.KitError, OSError) as error:
        print(f"foldscan qload: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"{'kind':<6} {'D':<5} {'GATE slew (ps)':>14} {'D slew (ps)':>11} {'Q load':<30} {'ngspice (ps)':>12} "
          f"{'Liberty (ps)':>12} {'error (%)':>9}")
    for row in rows:
        print(f"{row['kind']:<6} {row['direction']:<5} {row['gate_slew'] * 1e12:14.1f} {row['d_slew'] * 1e12:11.1f} "
              f"{row['name']:<30} {row['measured'] * 1e12:12.2f} {row['liberty'] * 1e12:12.2f} {row['pct']:+9.2f}")
    for kind, value in figures.items():
        row = safest(rows, kind)
        print(f"{kind}: the table lies at most {row['pct']:+.2f} % from the runs on the safe side ({row['direction']}, "
              f"{row['gate_slew'] * 1e12:g} and {row['d_slew'] * 1e12:g} ps, {row['name']})")
        print(f"{kind}_qload = {value:.6g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
