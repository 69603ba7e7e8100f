"""Loop gain and controller gain"""

import math
import re
from pathlib import Path

import numpy as np

from foldscan import ngspice
from foldscan.measure import MeasureError

_FET = re.compile(r"sky130_fd_pr__\w*fet\w*", re.I)


def p_from(a2):
    """The controller gain of the inversion, p = 2 A^2 (1 - sqrt(1 - 1/A^2)).

    This is equation 7 of Efficient Metastability Characterization for Schmitt-Triggers
    (section III-E) in the form that gives the worked value of its section IV-C (A^2 = 700,
    p = 1.000357); the printed '+' form gives about 2799."""
    if not isinstance(a2, (int, float)) or not math.isfinite(a2) or a2 <= 1:
        raise MeasureError(f"A^2 = {a2} is not a loop gain above 1: p = 2 A^2 (1 - sqrt(1 - 1/A^2)) needs A^2 > 1")
    return 2 * a2 * (1 - math.sqrt(1 - 1 / a2))


def p_printed(a2):
    """The '+' form as printed in the paper, for the report's comparison only."""
    return 2 * a2 * (1 + math.sqrt(1 - 1 / a2))


def netlist_text(path, including=()):
    """A netlist with its .include lines written out (signoff's netlist includes ours)."""
    path = Path(path).resolve()
    if path in including:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        lines.append(netlist_text(path.parent / match[1], (*including, path)) if match else line)
    return "\n".join(lines)


def subcircuit(text, cell):
    """(ports, parameters, body lines) of the cell's subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    header, *body = match[0].splitlines()
    words = header.split()
    return [w for w in words[2:] if "=" not in w], [w for w in words[2:] if "=" in w], body


def fet_words(line):
    """The words of a kit fet's X line (name, drain, gate, source, body, model, ...), else None."""
    words = line.split()
    model = next((k for k, w in enumerate(words) if _FET.fullmatch(w)), None)
    return words if words and words[0][0].lower() == "x" and model == 5 else None


def broken(text, cell, net):
    """<cell>_broken: the cell's subcircuit with every fet gate on net moved to a new last port FB."""
    ports, params, body = subcircuit(text, cell)
    if net not in ports and not any(net in line.split() for line in body):
        raise MeasureError(f"{cell} has no net {net}")
    moved, lines = 0, [" ".join([".subckt", f"{cell}_broken", *ports, "FB", *params])]
    for line in body:
        words = fet_words(line)
        if words and words[2] == net:
            words[2], moved = "FB", moved + 1
            line = " ".join(words)
        lines.append(line)
    if moved == 0:
        raise MeasureError(f"no fet gate of {cell} is on net {net}: nothing to break")
    return "\n".join(lines) + "\n"


def promoted(text, cell, name, port, renames=None):
    """<name>: the cell's subcircuit with its internal net `port[0]` made a new last port `port[1]`,
    and other internal nets renamed (renames: {old: new}), so a deck can force and probe them."""
    ports, params, body = subcircuit(text, cell)
    mapping = {port[0]: port[1], **(renames or {})}
    for net in mapping:
        if net in ports or not any(net in line.split() for line in body):
            raise MeasureError(f"{cell} has no internal net {net}")
    lines = [" ".join([".subckt", name, *ports, port[1], *params])]
    lines += [" ".join(mapping.get(word, word) for word in line.split()) if line.strip() else line for line in body]
    return "\n".join(lines) + "\n"


def cut(text, cell, name, net, towards, port):
    """<name>: the cell's subcircuit with the fets whose drain and source join net to towards
    moved off net onto a new last port, so a deck drives them past net's own driver."""
    ports, params, body = subcircuit(text, cell)
    lines, moved = [" ".join([".subckt", name, *ports, port, *params])], 0
    for line in body:
        words = fet_words(line)
        if words and {words[1], words[3]} == {net, towards}:
            words = [port if k in (1, 3) and word == net else word for k, word in enumerate(words)]
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved == 0:
        raise MeasureError(f"no fet of {cell} joins {net} to {towards}: nothing to cut")
    return "\n".join(lines) + "\n"


def slope(x, y):
    """dy/dx at the middle of a short sweep: a straight line through its points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or len(y) != len(x) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a slope needs three or more finite points")
    return float(np.polyfit(x - x[len(x) // 2], y, 1)[0])


def run(setup, points, settings):
    """A^2 at each Vin of points (V_M from the map), and the slope product where there is a loop node.

    <cell>_broken hangs the feedback devices' gates on a port FB held at V_M, so the loop gain
    is the DC slope of the broken net against FB and no choke or AC frequency enters."""
    cell, loop, net = setup.cell, setup.cell.probes.get("loop", ""), setup.cell.probes["feedback_in"]
    text = broken(netlist_text(setup.netlist), cell.name, net)
    # the broken net keeps its driver; its voltage against FB's is the loop gain
    far, far2 = ("v(out)", "v(out2)") if net == cell.output else (f"v(xdut.{net})", f"v(xfwd.{net})")
    folder = setup.folder("loopgain")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "broken.spice").write_text(text)
    instance = cell.instance(setup.nodes()).replace(f" {cell.name}", f" fb {cell.name}_broken")
    forward = cell.instance(setup.nodes("out2")).replace("xdut ", "xfwd ", 1)
    forward = forward.replace(f" {cell.name}", f" fb {cell.name}_broken")
    delta, count = settings["fb_delta"], settings["points"]
    middle = count // 2
    rows, raws = [], {}
    for n, (vin, point) in enumerate(points.items()):
        fb = np.linspace(point["vm"] - delta, point["vm"] + delta, count)
        rows.append({"vin": vin, "fb": (fb[0], fb[-1], fb[1] - fb[0]), "raw": f"p{n}", "middle": middle,
                     "loop_delta": settings["loop_delta"], "loop_step": 2 * settings["loop_delta"] / (count - 1)})
        raws[f"p{n}_fb.raw"] = ngspice.Sweep(["v(fb)", far] + ([f"v(xdut.{loop})"] if loop else []), count,
                                             {"v(fb)": fb})
        if loop:
            raws[f"p{n}_loop.raw"] = ngspice.Sweep([f"v(xfwd.{loop})", far2], count)
    deck = ngspice.render("loopgain.sp", broken=folder / "broken.spice", points=rows, loop_node=loop,
                          forward=forward, far=far, far2=far2, **{**setup.context(), "instance": instance})
    data = ngspice.run(deck, folder, raws)
    out = {}
    for n, (vin, point) in enumerate(points.items()):
        sweep = data[f"p{n}_fb.raw"]
        gain = {"a2": slope(sweep["v(fb)"], sweep[far]),
                "closes": float(sweep[far][middle] - sweep["v(fb)"][middle])}  # the loop closes at the bias
        if loop:
            forward_sweep = data[f"p{n}_loop.raw"]
            gain["product"] = (slope(sweep["v(fb)"], sweep[f"v(xdut.{loop})"])
                               * slope(forward_sweep[f"v(xfwd.{loop})"], forward_sweep[far2]))
        out[vin] = gain
    return out
