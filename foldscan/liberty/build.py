"""Liberty build"""

import json
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from foldscan import ROOT, cells, kit, ngspice, pool, studyfile
from foldscan.liberty import arcs, attributes, constraint, nldm, power, stimuli, verilog, writer
from foldscan.measure import MeasureError

# kinds of job, longest first so that few workers end together: an output's power table, a
# delay arc's tables, a constraint table, then the short power jobs
RUN_ORDER = ("output power", "nldm", "constraint", "power")

SUPPLY_PINS = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")]


def kit_index(corner, name, text, header):
    """Slews (s) and loads (F) of a kit cell's first delay table."""
    units = writer.Units.from_header(header)
    tables = kit.cell_tables(kit.kit_cell(corner, name, text=text))
    delay = next((table for table in tables if table["table"] == "cell_rise"), None)
    if delay is None or not delay["index_2"]:
        raise MeasureError(f"kit cell {name} has no two-axis cell_rise table")
    return [x * units.time for x in delay["index_1"]], [x * units.capacitance for x in delay["index_2"]]


def kit_area(name):
    """A kit cell's area in um^2, from the SIZE of its macro in the kit's LEF."""
    lef = kit.kit_root() / "libs.ref" / kit.KITS["sky130A"] / "lef" / f"{kit.KITS['sky130A']}.lef"
    found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text(),
                      re.M | re.S)
    if not found:
        raise MeasureError(f"the kit's LEF has no SIZE for {name}")
    return float(found[1]) * float(found[2])


def git_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def metastability(cell, study_folder, config):
    """The cell's define()d attributes from this corner's study files: {name: value in SI}."""
    if cell.kind == "schmitt":
        summary = json.loads((study_folder / f"{cell.name}.json").read_text())
        return attributes.schmitt(summary, config["liberty"]["schmitt_load"])
    path = study_folder / f"{cell.name}_skew.json"
    if not path.is_file():
        raise MeasureError(f"{cell.name} has no skew study at {path}")
    summary = json.loads(path.read_text())
    if summary.get("errors"):
        raise MeasureError(f"{cell.name}'s skew study has failed sweeps: {', '.join(summary['errors'])}")
    if summary.get("mode") == "dynamic":
        return attributes.dynamic_latch(summary)
    found = attributes.static_latch(summary)
    if cell.name in config["liberty"]["window_left_out"]:
        found = attributes.without_window(found)
    return found


def left_out_lines(chosen, config):
    """The header's word on latches of this library whose window past the deepest run is not written."""
    names = [cell.name for cell in chosen if cell.name in config["liberty"]["window_left_out"]]
    if not names:
        return []
    return [f"Not written for {', '.join(names)}: metastability_tau_K, metastability_tau_s_K,",
            "metastability_t0_K and metastability_settle_K, whose window past the deepest run missed",
            "row window_deep (signoff/pending)."]


def nldm_settings(config):
    keys = ("between", "passes", "arc_share", "arc_least", "settle_least", "settle_per_farad", "settled", "fast_slew",
            "tmax_least", "reltol")
    return {key: config["liberty"][key] for key in keys}


def copy(setup):
    """A setup of its own for one job, which may set pins on it."""
    return setup.copy()


def jobs_for(setup, config, header, index, text, dynamic):
    """(key, callable) of every ngspice job of one cell."""
    kits = config["liberty"]["kit_cells"]
    settings = nldm_settings(config)
    thresholds = nldm.Thresholds.from_header(header)
    waveform = header["driver_waveform"]
    slews, loads = index
    found = []
    for arc in arcs.arcs(setup.cell):
        def job(arc=arc):
            local = copy(setup)
            return nldm.tables(local, arc, slews, loads, settings, waveform, thresholds,
                               local.folder(f"nldm_{arc.related}"))
        found.append((("nldm", arc.related), job))

    # setup and hold tables, and the pulse width, of a latch: at each of q_loads where Q is a
    # loop node, else at the delay index's first load
    cell = setup.cell
    if cell.kind == "latch":
        timing = constraint.kit_grid(kit.kit_cell(setup.corner, config["liberty"]["index_from"]["latch"], text=text),
                                     header)
        limits = {**config["liberty"]["constraint"], "pushout": timing["degrade"]}
        for k, load in enumerate(constraint_loads(cell, timing, limits["q_loads"])):
            at_load = constraint.at_load(limits, load)
            for kind in ("setup", "hold"):
                for direction in ("rise", "fall"):
                    def job(kind=kind, direction=direction, k=k, load=load, at_load=at_load):
                        local = copy(setup)
                        return load, constraint.setup_hold(local, kind, direction, timing["gate_slews"],
                                                           timing["d_slews"], at_load, waveform,
                                                           local.folder(f"{kind}_{direction}_{k}"))
                    found.append((("constraint", kind, direction, str(k)), job))

            def pulse_job(k=k, load=load, at_load=at_load):
                local = copy(setup)
                return load, constraint.pulse_width(local, timing["pulse_slews"], at_load, waveform,
                                                    local.folder(f"pulse_{k}"))
            found.append((("constraint", "pulse", str(k)), pulse_job))

    # capacitance, leakage and each internal power table, one job each
    grid = power_grid(setup.corner, cell, config, text)
    whens = stimuli.kit_states(kit.kit_cell(setup.corner, cell.name, text=text)) if cell.name in kits else None
    found += [(("power", *key), job) for key, job in power.jobs(setup, grid, header, config["liberty"]["power"],
                                                                   dynamic=dynamic, whens=whens, copy=copy)]
    return found


def constraint_loads(cell, timing, q_loads):
    """The Q loads of a latch's constraint tables: q_loads where Q is a loop node, which must run
    from the delay index's first load to its last, else that first load."""
    first, last = timing["loads"][0], timing["loads"][-1]
    if not cell.output_in_loop:
        return [first]
    loads = sorted(q_loads)
    if abs(loads[0] / first - 1) > 1e-6 or abs(loads[-1] / last - 1) > 1e-6:
        raise MeasureError(f"constraint loads {loads[0]:.4g} to {loads[-1]:.4g} F do not run from the delay "
                           f"index's {first:.4g} to its {last:.4g} F")
    if any(b / a < 1.01 for a, b in zip(loads, loads[1:])):
        raise MeasureError(f"constraint loads {loads} hold two within 1 %")
    return loads


def constraint_timings(cell, results, closing):
    """(D's setup and hold timings, GATE's pulse width timing) from the jobs at each load, each a
    (load, table); with more than one load the tables take Q's load as their last axis."""
    keys = sorted({key[-1] for key in results if key[:2] == ("constraint", "pulse")}, key=int)
    related_output = cell.output if len(keys) > 1 else ""
    data = []
    for kind in ("setup", "hold"):
        tables = [constraint.by_load([results[("constraint", kind, direction, k)] for k in keys])
                  for direction in ("rise", "fall")]
        data.append(writer.Timing(cell.clock, f"{kind}_{closing}", tables, related_output_pin=related_output))
    pulse = constraint.by_load([results[("constraint", "pulse", k)] for k in keys])
    return data, writer.Timing(cell.clock, "min_pulse_width", [pulse], related_output_pin=related_output)


def power_grid(corner, cell, config, text):
    """The parsed kit cell whose power index a cell's tables take."""
    return kit.kit_cell(corner, config["liberty"]["index_from"][cell.kind], text=text)


def run_rank(cell, key):
    """Where a job runs in the queue: by kind, and a latch's arcs from the clock before those from D."""
    kind = "output power" if key[0] == "power" and len(key) == 3 else key[0]
    return RUN_ORDER.index(kind), 0 if cell.clock and cell.clock in key else 1


def assemble(cell, results, values, header, area, grid, vdd):
    """The Liberty cell from its jobs' results and its attributes; grid: the kit cell of its power index."""
    timings, worst = [], {}
    for arc in arcs.arcs(cell):
        found = results[("nldm", arc.related)]
        slews, loads = found["slews"], found["loads"]
        worst[arc.related] = {"slews": slews, "loads": loads, "between": found["between"],
                              "worst": float(max(np.max(rows) for rows in found["between"].values()))}
        timings.append(writer.Timing(arc.related, arc.timing_type, [writer.Table(name, "time", slews, loads,
                                                                                  found["tables"][name])
                                                                     for name in nldm.TABLES], arc.sense))
    slews, loads = results[("nldm", cell.input)]["slews"], results[("nldm", cell.input)]["loads"]
    figures = power.assemble(cell, {key[1:]: found for key, found in results.items() if key[0] == "power"}, grid,
                             header, vdd)
    inputs = []
    for pin, clock in [(cell.input, None)] + ([(cell.clock, True)] if cell.clock else []):
        capacitance = figures.capacitance[pin]
        inputs.append(writer.Pin(pin, "input", clock=clock, max_transition=max(slews),
                                 capacitance=capacitance["capacitance"],
                                 rise_capacitance=capacitance["rise_capacitance"],
                                 fall_capacitance=capacitance["fall_capacitance"],
                                 internal_power=figures.internal.get(pin, [])))
    inputs += [writer.Pin(pin, "input") for pin in cell.bias]
    if cell.kind == "latch":
        closing = "falling" if cell.closing == "fall" else "rising"
        data, pulse = constraint_timings(cell, results, closing)
        inputs[0].timings += data
        inputs[1].timings.append(pulse)
        names = ("IQ", "IQ_N")
        function = names[1] if cell.inverting else names[0]
        latch = {"names": names, "data_in": cell.input, "enable": cell.clock}
    else:
        function, latch = (f"!{cell.input}" if cell.inverting else cell.input), None
    output = writer.Pin(cell.output, "output", function=function, max_capacitance=max(loads), timings=timings,
                        internal_power=figures.internal.get(cell.output, []))
    kinds = {name: (value, attributes.kind_of(name)) for name, value in values.items()}
    libcell = writer.LibCell(cell.name, area, inputs + [output], SUPPLY_PINS, leakage=list(figures.leakage),
                             latch=latch, dont_use=cell.dont_use, attributes=kinds)
    capacitances = {pin: {key: value for key, value in entry.items() if key.endswith("capacitance")}
                    for pin, entry in figures.capacitance.items()}
    return libcell, {"arcs": worst, "capacitance": capacitances, "leakage": list(figures.leakage)}


def kit_errors(libcell, corner, text, header):
    """For each delay and transition table of a kit cell, the median and the worst signed error of
    ours against the kit's own table, at the kit's index points (ours holds them all)."""
    found = {}
    units = writer.Units.from_header(header)
    reference = kit.cell_tables(kit.kit_cell(corner, libcell.name, text=text))
    for pin in libcell.pins:
        for timing in pin.timings:
            for table in (table for table in timing.tables if table.name in nldm.TABLES):
                theirs = next((t for t in reference if (t["pin"], t["related"], t["timing_type"], t["table"]) ==
                               (pin.name, timing.related_pin, timing.timing_type, table.name)), None)
                if theirs is None:
                    raise MeasureError(f"the kit's {libcell.name} has no {table.name} from {timing.related_pin}")
                rows = [index_of(table.index_1, x * units.time) for x in theirs["index_1"]]
                columns = [index_of(table.index_2, x * units.capacitance) for x in theirs["index_2"]]
                kits = np.asarray(theirs["values"]) * units.time
                errors = (np.asarray(table.values)[np.ix_(rows, columns)] - kits) / kits
                worst = errors.flat[int(np.argmax(np.abs(errors)))]
                found[f"{pin.name}/{timing.related_pin}/{table.name}"] = {
                    "median_pct": float(np.median(np.abs(errors)) * 100), "worst_pct": float(worst * 100),
                    "errors_pct": (errors * 100).tolist()}
    return found


def index_of(values, wanted):
    for k, value in enumerate(values):
        if abs(value - wanted) <= 1e-9 * abs(wanted):
            return k
    raise MeasureError(f"our index lacks the kit's point {wanted:g}")


def timed(job):
    """job returning (its result, its wall time in s)."""
    def run():
        start = time.perf_counter()
        return job(), time.perf_counter() - start
    return run


def library_name(prefix, header):
    return f"{prefix}_{header['default_operating_conditions']}"


def write_library(path, name, header, libcells, generator):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.library(name, header, libcells, generator))
    return path


def run(corner_name, names, build, n_workers=None, config=None):
    """Characterise the cells, write the own cells' and the kit cells' libraries and the own
    cells' Verilog models; returns a summary with each cell's error, figures and time."""
    from foldscan import study

    config = config or study.settings()
    corner = kit.corner(corner_name)
    text = kit.liberty_text(corner)
    header = kit.liberty_header(corner, text=text)
    table = cells.load()
    study_folder = Path(build) / "study" / corner.name
    out = Path(build) / "lib" / corner.name
    own, kits = config["liberty"]["own_cells"], config["liberty"]["kit_cells"]
    summary = {"corner": corner.name, "commit": git_commit(), "cells": {}, "libraries": {}}

    # clear an earlier run's files, so that a cell left out now is absent, not stale
    for prefix in ("foldscan", "foldscan_kit"):
        (out / f"{library_name(prefix, header)}.lib").unlink(missing_ok=True)
    for old in (out / "verilog").glob("*.v"):
        old.unlink()
    out.mkdir(parents=True, exist_ok=True)
    jobs, prepared = [], {}
    for name in names:
        cell = table[name]
        entry = summary["cells"].setdefault(name, {"errors": {}})
        try:
            index = kit_index(corner, config["liberty"]["index_from"][cell.kind], text, header)
            values = metastability(cell, study_folder, config)
            area = kit_area(name) if name in kits else 0.0
        except (MeasureError, KeyError, OSError, ValueError) as error:
            entry["errors"]["inputs"] = f"{type(error).__name__}: {error}"
            continue
        setup = ngspice.own_setup(cell, corner, build)
        setup.study = "liberty"
        prepared[name] = (cell, values, area)
        dynamic = config["latches"].get(name, {}).get("mode") == "dynamic"
        jobs += [((name, key), job) for key, job in jobs_for(setup, config, header, index, text, dynamic)]

    # run every job, the longest kinds first so that few workers end together, then assemble
    # each cell whose jobs all passed
    jobs.sort(key=lambda job: run_rank(table[job[0][0]], job[0][1]))
    start = time.perf_counter()
    results = {}
    for (name, key), outcome in pool.run([(key, timed(job)) for key, job in jobs], n_workers, label="liberty"):
        if isinstance(outcome, Exception):
            summary["cells"][name]["errors"]["/".join(key)] = f"{type(outcome).__name__}: {outcome}"
        else:
            results.setdefault(name, {})[key] = outcome[0]
            summary["cells"][name].setdefault("seconds", {})["/".join(key)] = outcome[1]
    summary["seconds"] = time.perf_counter() - start
    libcells = {}
    for name, (cell, values, area) in prepared.items():
        entry = summary["cells"][name]
        if entry["errors"]:
            continue
        try:
            libcells[name], entry["figures"] = assemble(cell, results[name], values, header, area,
                                                        power_grid(corner, cell, config, text), corner.vdd)
        except MeasureError as error:
            entry["errors"]["assemble"] = f"{type(error).__name__}: {error}"
            continue
        entry["attributes"] = values
        if name in kits:
            entry["figures"]["against_kit"] = kit_errors(libcells[name], corner, text, header)

    # write what passed; a failed cell is left out, never given defaults
    written_by = [f"Written by `python -m foldscan liberty --corner {corner.name}` at git commit {summary['commit']}",
                  "from foldscan's own ngspice runs; units, thresholds and conditions are those of the kit's",
                  f"Liberty {header['name']}."]
    generator = written_by + [
        "A latch's metastability_tau_K and metastability_tau_s_K are its hold loop model's at load K;",
        "metastability_t0_K sums the sides whose output shows a window, averaged over the D directions,",
        "and T0 exp(-t / tau) holds within 1 % of that window from metastability_settle_K on. A side",
        "whose buffered output never leaves its level over the sweep is not counted.",
        "metastability_window_K is the side fits' window at tr0."]
    for prefix, members in (("foldscan", own), ("foldscan_kit", kits)):
        chosen = [libcells[name] for name in members if name in libcells]
        if not chosen:
            continue
        name = library_name(prefix, header)
        path = write_library(out / f"{name}.lib", name, header, chosen, generator + left_out_lines(chosen, config))
        summary["libraries"][name] = {"path": str(path), "cells": [cell.name for cell in chosen]}
        if prefix == "foldscan":
            verilog.write_models(chosen, out / "verilog", written_by)

    # the committed sample: one cell's library
    sample = config["liberty"]["sample"]
    for old in (out / "sample").glob("*.lib"):
        old.unlink()
    if sample in libcells:
        name = library_name(sample, header)
        write_library(out / "sample" / f"{name}.lib", name, header, [libcells[sample]],
                      generator + left_out_lines([libcells[sample]], config))
    summary["studies"] = studyfile.stamps(study_folder)
    (out / "liberty.json").write_text(json.dumps(summary, indent=1))
    return summary
