"""Timed paths against ngspice"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foldscan import ROOT, cells, kit, ngspice
from foldscan.liberty import arcs
from foldscan.measure import MeasureError, crossings

DESIGN = "sync2"
NETLIST = Path("build/synth/sync2.v")
SDC = Path("sta/sync2.sdc")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(\w+)\s*;\s*$")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(\s*$")
CONNECTION = re.compile(r"^\s*\.(\w+)\((\w+)\)\s*,?\s*$")
SDC_UNIT = {"time": 1e-9, "cap": 1e-12}  # the written Liberty's time_unit and capacitive_load_unit


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict  # pin: net


@dataclass(frozen=True)
class TimedPath:
    """One path as OpenSTA times it: its endpoint and edge there, the latch that launches it, the
    arrival at that latch's clock pin and at the endpoint."""
    endpoint: str
    edge: str
    start: str
    launch: float
    arrival: float

    @property
    def delay(self):
        return self.arrival - self.launch


def read_netlist(text, top=DESIGN):
    """({port: direction}, [Instance]) of a flat module as Yosys's write_verilog -noattr gives it;
    any line it does not know is an error."""
    lines = [line for line in re.sub(r"/\*.*?\*/", "", text, flags=re.S).splitlines() if line.strip()]
    if not lines or not re.match(rf"^\s*module\s+{top}\s*\(", lines[0]) or lines[-1].strip() != "endmodule":
        raise MeasureError(f"the netlist holds no module {top} ending in endmodule")
    ports, instances, current = {}, [], None
    for number, line in enumerate(lines[1:-1], 2):
        if current is not None:
            if line.strip() == ");":
                instances.append(current)
                current = None
            elif (match := CONNECTION.match(line)):
                current.pins[match.group(1)] = match.group(2)
            else:
                raise MeasureError(f"netlist line {number} is not a pin connection: {line.strip()}")
        elif (match := DECLARATION.match(line)):
            if match.group(1) != "wire":
                ports[match.group(2)] = match.group(1)
        elif (match := INSTANCE.match(line)):
            current = Instance(match.group(2), match.group(1), {})
        else:
            raise MeasureError(f"netlist line {number} is not understood: {line.strip()}")
    if current is not None:
        raise MeasureError(f"instance {current.name} is not closed")
    return ports, instances


def read_sta(text):
    """([TimedPath], [endpoint and edge of each path launched from a port]) from sta/paths.tcl's
    file: a line '# ENDPOINT EDGE', then report_checks' JSON with one path. A block without its
    path, or with more than one, is an error."""
    blocks = re.split(r"^# (\S+) (rise|fall)\s*$", text, flags=re.M)
    if blocks[0].strip() or len(blocks) < 4:
        raise MeasureError("the path file holds no '# ENDPOINT EDGE' blocks, or text before the first")
    found, from_ports = [], []
    for endpoint, edge, body in zip(blocks[1::3], blocks[2::3], blocks[3::3]):
        try:
            checks = json.loads(body)["checks"]
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"the path to {endpoint} ({edge}) is not report_checks' JSON: {error}") from None
        if len(checks) != 1:
            raise MeasureError(f"OpenSTA reports {len(checks)} paths to {endpoint} ({edge}), not one")
        check = checks[0]
        try:
            first = check["source_path"][0]
            if not first["instance"]:
                from_ports.append((endpoint, edge))
                continue
            clock_pin = check["source_clock_path"][-1]
            through = {step["instance"] for step in check["source_path"][1:-1] if step["instance"]} - {first["instance"]}
            if through:
                raise MeasureError(f"the path to {endpoint} ({edge}) runs through the transparent latch "
                                   f"{', '.join(sorted(through))}, which the ngspice run does not time")
            found.append(TimedPath(endpoint, edge, first["instance"], float(clock_pin["arrival"]),
                                   float(check["data_arrival_time"])))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise MeasureError(f"the path to {endpoint} ({edge}) lacks {error}") from None
    return found, from_ports


def read_sdc(text):
    """The clock transition, D's input transition and the output loads of the SDC, in s and F."""
    def one(pattern, what):
        found = re.findall(pattern, text, flags=re.M)
        if len(found) != 1:
            raise MeasureError(f"the SDC sets {what} {len(found)} times, not once")
        return found[0]

    clock = float(one(r"^set_clock_transition\s+([0-9.eE+-]+)\s", "a clock transition")) * SDC_UNIT["time"]
    data = float(one(r"^set_input_transition\s+([0-9.eE+-]+)\s+\[get_ports D\]", "D's input transition"))
    loads = {port: float(cap) * SDC_UNIT["cap"]
             for cap, port in re.findall(r"^set_load\s+([0-9.eE+-]+)\s+\[get_ports (\w+)\]", text, flags=re.M)}
    if not loads:
        raise MeasureError("the SDC loads no output")
    return clock, data * SDC_UNIT["time"], loads


def clocks(period, ramp, cycles):
    """PWL pairs of CLK (high in the first half of each period) and CLK_N, each edge's 50 % point
    on the period's grid, as the SDC's waveforms put it."""
    pairs = {"CLK": [], "CLK_N": []}
    for k in range(cycles):
        for port, high in (("CLK", True), ("CLK_N", False)):
            for edge, level in ((k * period, high), ((k + 0.5) * period, not high)):
                if edge == 0:
                    pairs[port].append((0.0, float(level)))
                    continue
                pairs[port] += [(edge - ramp / 2, float(not level)), (edge + ramp / 2, float(level))]
    return pairs


def data(period, ramp, rise_at, fall_at):
    """PWL pairs of D: low, up in the first clock phase of cycle rise_at, down in that of fall_at,
    while every master latch is closed."""
    up, down = (cycle * period + period / 4 for cycle in (rise_at, fall_at))
    return [(0.0, 0.0), (up - ramp / 2, 0.0), (up + ramp / 2, 1.0), (down - ramp / 2, 1.0), (down + ramp / 2, 0.0)]


def pwl(pairs, vdd):
    return " ".join(f"{t!r} {level * vdd!r}" for t, level in pairs)


def simulate(setup, instances, loads, period, clock_ramp, data_ramp, settings, folder):
    """One transient of the netlist; {net: (time, volts)} of every net a latch drives or is clocked by."""
    cell = setup.cell
    lines = []
    for instance in instances:
        if instance.cell != cell.name:
            raise MeasureError(f"instance {instance.name} is a {instance.cell}; this deck knows {cell.name} only")
        lines.append(cell.instance({pin: net.lower() for pin, net in instance.pins.items()})
                     .replace("xdut", f"x{instance.name}", 1))
    cycles = settings["cycles"]
    sources = {port: pwl(pairs, setup.corner.vdd) for port, pairs in clocks(period, clock_ramp, cycles).items()}
    sources["D"] = pwl(data(period, data_ramp, *settings["data_cycles"]), setup.corner.vdd)
    nets = sorted({instance.pins[pin].lower() for instance in instances for pin in (cell.clock, cell.output)})
    tstop = cycles * period
    text = ngspice.render("sync2.sp", design=DESIGN, corner=setup.corner, header=setup.header, netlist=setup.netlist,
                          bias=cell.bias_levels(setup.corner.vdd), reltol=settings["reltol"], sources=sources,
                          loads={net: repr(cap) for net, cap in loads.items()}, instances=lines,
                          tstep=settings["tmax"], tstop=tstop, tmax=settings["tmax"],
                          saved=" ".join(f"v({net})" for net in nets),
                          held_low=[instance.pins[cell.output].lower() for instance in instances])
    vectors = ["time"] + [f"v({net})" for net in nets]
    data_ = ngspice.run(text, folder, {"sync2.raw": ngspice.Sweep(vectors, -1, ends={"time": tstop})})["sync2.raw"]
    return {net: (data_["time"], data_[f"v({net})"]) for net in nets}


def spice_delays(waves, instances, cell, vdd, share=0.5, after=0.0):
    """{(instance, edge): delay} from each latch's opening clock edge to its output's crossing, both
    at share of vdd, of the crossings after `after` (the cycles before it set every latch's
    state); an output edge with no opening edge before it, or a latch whose output moves other
    than once each way, is an error."""
    opening_rises = cell.closing == "fall"
    found = {}
    for instance in instances:
        t, clock = waves[instance.pins[cell.clock].lower()]
        edges, rising = crossings(t, clock, share * vdd)
        opening = edges[rising == opening_rises]
        t, out = waves[instance.pins[cell.output].lower()]
        times, up = crossings(t, out, share * vdd)
        times, up = times[times > after], up[times > after]
        if sorted(up.tolist()) != [False, True]:
            raise MeasureError(f"{instance.name}'s output crosses {share:.0%} of VDD {len(times)} times, not once "
                               "each way")
        for time, rises in zip(times, up):
            before = opening[opening < time]
            if not len(before):
                raise MeasureError(f"{instance.name}'s output moves at {time:.4g} s before its latch opens")
            found[(instance.name, "rise" if rises else "fall")] = float(time - before[-1])
    return found


def compare(timed, spice):
    """Each path's delay in both tools and the error of OpenSTA's, in %; a path that either tool
    lacks is an error."""
    rows = []
    for path in timed:
        key = (path.start, path.edge)
        if key not in spice:
            raise MeasureError(f"ngspice gives no {path.edge} edge of {path.start} for the path to {path.endpoint}")
        rows.append({"endpoint": path.endpoint, "edge": path.edge, "start": path.start, "sta": path.delay,
                     "spice": spice[key], "pct": 100 * (path.delay / spice[key] - 1)})
    missing = set(spice) - {(path.start, path.edge) for path in timed}
    if missing:
        raise MeasureError(f"OpenSTA reports no path launched by {', '.join(f'{s} ({e})' for s, e in sorted(missing))}")
    if not rows:
        raise MeasureError("no path to compare")
    return rows


def worst(rows):
    return max(abs(row["pct"]) for row in rows)


def timed_paths(period, folder, root=None, netlist=NETLIST):
    """Run OpenSTA on the mapped netlist at period (s), from the project folder root (default: the
    working folder); [TimedPath] and the port-launched paths."""
    if shutil.which("sta") is None:
        raise MeasureError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    out = (folder / "paths.txt").resolve()
    script = folder / "paths_run.tcl"
    script.write_text(f"set period {period / SDC_UNIT['time']!r}\nset netlist {{{Path(netlist).as_posix()}}}\n"
                      f"set out {{{out}}}\nsource sta/paths.tcl\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", str(script.resolve())], capture_output=True, text=True,
                          timeout=300, cwd=root)
    said = done.stdout + done.stderr
    (folder / "sta.log").write_text(said)
    if done.returncode != 0 or re.search(r"Warning|Error", said):
        raise MeasureError(f"OpenSTA failed on the paths (see {folder / 'sta.log'}): {said.strip()[-300:]}")
    return read_sta(out.read_text())


def run(setup, config, period, folder, netlist=NETLIST):
    """sta_paths at one period: OpenSTA's path delays against one ngspice run of the mapped netlist."""
    settings = config["paths"]
    _, instances = read_netlist(Path(netlist).read_text())
    clock_ramp, data_ramp, loads = read_sdc(SDC.read_text())
    waveform = kit.liberty_header(kit.corner(setup.corner.name))["driver_waveform"]  # a bench corner names no Liberty
    ramps = [arcs.ramp_time(value / SDC_UNIT["time"], waveform) * SDC_UNIT["time"] for value in (clock_ramp, data_ramp)]
    timed, from_ports = timed_paths(period, folder / "sta", netlist=netlist)
    waves = simulate(setup, instances, loads, period, *ramps, settings, folder / "spice")
    settled = (settings["data_cycles"][0] + 0.25) * period  # D's first edge: the latches' power-up state is gone
    rows = compare(timed, spice_delays(waves, instances, setup.cell, setup.corner.vdd, after=settled))
    return {"cell": setup.cell.name, "netlist": Path(netlist).as_posix(), "period": period, "paths": rows,
            "from_ports": from_ports, "worst": worst(rows)}


def main(argv=None):
    from foldscan.study import settings as study_settings

    parser = argparse.ArgumentParser(description="sync2's timed paths, OpenSTA against ngspice")
    parser.add_argument("--period", type=float, default=1e-9)
    parser.add_argument("--cell", default=None, help="the latch the netlist is mapped onto (default: study.toml [paths])")
    parser.add_argument("--netlist", default=str(NETLIST), help="the mapped netlist")
    parser.add_argument("--build", default="build")
    parser.add_argument("--bench", action="store_true", help="run under signoff, on its header and netlist")
    args = parser.parse_args(argv)
    config = study_settings()
    cell = cells.cell(args.cell or config["paths"]["cell"])
    setup = ngspice.signoff_setup(cell, os.environ) if args.bench else \
        ngspice.own_setup(cell, kit.corner(config["corner"]), args.build)
    name = Path(args.netlist).stem
    folder = setup.folder("paths") if args.bench else Path(args.build) / "sta" / f"paths_{name}"
    try:
        found = run(setup, config, args.period, folder, args.netlist)
    except (MeasureError, ngspice.NgspiceError, OSError) as error:
        print(f"foldscan paths: {type(error).__name__}: {error}", file=sys.stderr)
        print("sta_paths = inf")
        # under signoff a failed measurement leaves the row unbounded; a failed simulation fails the bench
        return 0 if args.bench and isinstance(error, MeasureError) else 1
    (folder / "paths.json").write_text(json.dumps(found, indent=1))
    print(f"{'endpoint':<24} {'edge':<5} {'launched by':<22} {'OpenSTA (ps)':>12} {'ngspice (ps)':>12} {'error (%)':>9}")
    for row in found["paths"]:
        print(f"{row['endpoint']:<24} {row['edge']:<5} {row['start']:<22} {row['sta'] * 1e12:12.2f} "
              f"{row['spice'] * 1e12:12.2f} {row['pct']:+9.2f}")
    for endpoint, edge in found["from_ports"]:
        print(f"{endpoint} ({edge}): launched by an input port, no cell delay to compare")
    print(f"sta_paths = {found['worst']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
