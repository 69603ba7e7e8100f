"""ngspice runs and raw files"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from foldscan import ROOT

DECKS = ROOT / "decks"
# ngspice runs two OpenMP threads whatever OMP_NUM_THREADS says, unless told here.
SPICEINIT = "set num_threads=1\nset filetype=binary\n"
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no convergence|"
                    r"singular matrix|unable to open|undefined parameter|is not a valid|no such vector|"
                    r"could not find|unknown subckt|too (few|many) parameters|failed!|iteration limit reached",
                    re.I | re.M)


class NgspiceError(Exception):
    pass


@dataclass
class Sweep:
    """What a raw file must hold: its vectors, and where known the values of its swept vectors."""
    vectors: list
    points: int
    expect: dict = field(default_factory=dict)  # vector -> exact values (sweep order check)
    ends: dict = field(default_factory=dict)  # vector -> its last value (a transient's stop time)
    complex: bool = False  # an AC or pole-zero run: the vectors keep their imaginary parts


def render(template, **context):
    env = Environment(loader=FileSystemLoader(DECKS), undefined=StrictUndefined, keep_trailing_newline=True,
                      trim_blocks=True, lstrip_blocks=True)
    return env.get_template(template).render(**context)


def run(deck, folder, raws, timeout=None, allow=None):
    """Run deck text in folder; return {raw name: {vector: array}} for the expected raw files.

    allow: a pattern of log lines that the caller reads itself instead of failing on them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError(f"{path}: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{path}: ngspice did not finish in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(log, path, done.returncode, allow)
    return {name: read_raw(folder / name, sweep, path) for name, sweep in raws.items()}


def check_log(log, deck, returncode=0, allow=None):
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line) and not (allow and re.search(allow, line))]
    if bad:
        raise NgspiceError(f"{deck}: ngspice: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else ""))
    if returncode != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {returncode}")


def read_raw(path, sweep, deck="the deck"):
    """The vectors of one raw file, checked against what the deck asked for."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{deck}: raw file {path.name} is missing")
    try:
        raw = RawRead(str(path), verbose=False)
        names = [name.lower() for name in raw.get_trace_names()]
        flags = str(raw.get_raw_property("Flags")).lower()
        data = {name: np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except NgspiceError:
        raise
    except Exception as error:  # spicelib's own reasons: cut short, garbled header
        raise NgspiceError(f"{deck}: raw file {path.name} can't be read: {error}") from None
    if sweep.complex != ("complex" in flags):
        want = "complex" if sweep.complex else "real"
        raise NgspiceError(f"{deck}: raw file {path.name} is not {want} ({flags or 'no flags'})")
    missing = [vector for vector in sweep.vectors if vector.lower() not in data]
    if missing:
        raise NgspiceError(f"{deck}: raw file {path.name} lacks {', '.join(missing)}")
    kind = complex if sweep.complex else float
    values = {vector: np.asarray(data[vector.lower()], dtype=complex if sweep.complex else None).astype(kind)
              for vector in sweep.vectors}
    lengths = {len(value) for value in values.values()}
    if lengths != {sweep.points} and sweep.points >= 0:
        raise NgspiceError(f"{deck}: raw file {path.name} has {sorted(lengths)} points, the deck asked for {sweep.points}")
    if not all(np.all(np.isfinite(value)) for value in values.values()):
        raise NgspiceError(f"{deck}: raw file {path.name} holds a value that is not a number")
    for vector, expected in sweep.expect.items():
        got = np.real(values[vector])
        if len(got) != len(expected) or not np.allclose(got, expected, rtol=1e-12, atol=1e-9):
            raise NgspiceError(f"{deck}: raw file {path.name}: {vector} does not follow the deck's sweep order")
    for vector, last in sweep.ends.items():
        if not len(values[vector]) or abs(values[vector][-1] - last) > 1e-6 * abs(last):
            raise NgspiceError(f"{deck}: raw file {path.name}: {vector} does not end at {last:g}")
    return values


def read_poles(path, deck="the deck"):
    """The poles of a .pz run's raw file (write FILE all), as complex numbers in 1/s."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{deck}: raw file {path.name} is missing")
    try:
        raw = RawRead(str(path), verbose=False)
        names = [name for name in raw.get_trace_names() if name.lower().startswith("v(pole(")]
        poles = [complex(np.asarray(raw.get_trace(name).get_wave())[0]) for name in names]
    except Exception as error:  # spicelib's own reasons: cut short, garbled header
        raise NgspiceError(f"{deck}: raw file {path.name} can't be read: {error}") from None
    if not poles or not all(np.isfinite(pole) for pole in poles):
        raise NgspiceError(f"{deck}: raw file {path.name} holds no poles, or one that is not a number")
    return poles


@dataclass
class Setup:
    """What one cell's decks run against: a corner, a model header and the cell's netlist.

    foldscan writes its own header for a corner; under a signoff bench, from_signoff
    takes signoff's header and netlist, so both simulate the same circuit.
    """
    cell: object
    corner: object
    header: Path
    netlist: Path
    runs: Path
    pins: dict = field(default_factory=dict)  # pins held at a node for a whole study (a latch's GATE in hold)
    study: str = ""  # a sub-folder of the cell's runs for such a study

    def copy(self):
        """A setup of its own for one job, which may set pins on it."""
        return Setup(self.cell, self.corner, self.header, self.netlist, self.runs, dict(self.pins), self.study)

    def folder(self, analysis):
        return self.runs / self.corner.name / self.cell.name / self.study / analysis

    def nodes(self, output="out"):
        return {self.cell.input: "in", self.cell.output: output, **self.pins}

    def context(self):
        return {"cell": self.cell, "corner": self.corner, "header": self.header, "netlist": self.netlist,
                "instance": self.cell.instance(self.nodes()), "bias": self.cell.bias_levels(self.corner.vdd)}


def own_setup(cell, corner, build):
    from foldscan import kit

    header = Path(build) / "runs" / corner.name / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    text = kit.model_header(corner)
    if not header.is_file() or header.read_text() != text:
        header.write_text(text)
    return Setup(cell, corner, header.resolve(), cell.netlist_path(), (Path(build) / "runs").resolve())


def signoff_setup(cell, environ):
    """The bench's setup from signoff's variables; a missing one is an error."""
    from foldscan import kit

    try:
        corner = kit.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                            float(environ["SIGNOFF_TEMP"]), "")
        header, netlist, folder = (Path(environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise NgspiceError(f"the bench runs under signoff, and {missing} is not set") from None
    return Setup(cell, corner, header.resolve(), netlist.resolve(), folder.resolve() / "runs")
