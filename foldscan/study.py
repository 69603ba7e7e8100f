"""Steps 1 to 5 of the study for the Schmitt triggers: hyst, map, refined V_M^map, C_int, map_repel,
expAC, expDC, the direct tau runs, the loop gain, the inversion and Newton.

Jobs run stage by stage over all cells; each stage's jobs are independent ngspice
processes. A step that fails is recorded with its reason and the steps that need it are
not run; nothing gets a default. A step that study.toml leaves out for a cell
(left_out, with its reason) is not run, and the summary says so.
"""

import json
import time
import tomllib
from pathlib import Path

from foldscan import ROOT, cint, expfit, hyst, inversion, loopgain, newton, pool, storage
from foldscan import map as dcmap


def settings(path=ROOT / "study.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _timed(times, step, function, *args):
    start = time.perf_counter()
    try:
        return function(*args)
    finally:
        times[step] = time.perf_counter() - start


class CellStudy:
    """One cell's steps 1 and 2, each a method that needs the ones before it."""

    def __init__(self, setup, config):
        self.setup, self.config = setup, config
        self.own = config["cells"][setup.cell.name]
        self.results, self.errors, self.times = {}, {}, {}
        self.left_out = dict(self.own.get("left_out", {}))  # step -> why it is not run for this cell

    def hyst(self):
        self.results["hyst"] = _timed(self.times, "hyst", hyst.run, self.setup, self.config["hyst"]["step"])

    def map(self):
        m = self.config["map"]
        self.results["map"] = _timed(self.times, "map", dcmap.coarse, self.setup, m["vin_step"], m["vout_step"])

    def refine(self):
        """V_M^map at the tested and the unseen Vin, in windows wide enough for expDC's band."""
        h, table = self.results["hyst"], self.results["map"]
        vins = sorted({*self.own["tested_vin"], *self.own["unseen_vin"]})
        brackets = dcmap.coarse_brackets(table, h, vins)
        self.results["all_points"] = _timed(self.times, "refine", dcmap.refine, self.setup, brackets, h,
                                            self.config["map"]["refine_step"], self.config["tau"]["band"][1])
        self.results["points"] = {vin: self.results["all_points"][vin] for vin in self.own["tested_vin"]}
        self.results["unseen"] = {vin: self.results["all_points"][vin] for vin in self.own["unseen_vin"]}

    def cint(self):
        points = self.results["all_points"]
        missing = [vin for vin in self.own["cint_vin"] if vin not in points]
        if missing:
            raise ValueError(f"cint_vin {missing} are not tested or unseen Vin")
        measured = _timed(self.times, "cint", cint.run, self.setup, self.results["hyst"],
                          {vin: points[vin] for vin in self.own["cint_vin"]}, self.config["cint"], self.config["tau"])
        self.results["cint"] = measured
        self.results["cint_curve"] = cint.CintCurve(measured["by_vin"])

    def repel(self):
        self.results["repel"] = _timed(self.times, "repel", dcmap.repel, self.setup, self.results["points"],
                                       self.config["repel"], self.config["map"]["refine_step"])

    def expac(self):
        self.results["expac"] = _timed(self.times, "expac", expfit.expac, self.setup, self.results["points"],
                                       self.results["hyst"], self.results["cint_curve"], self.config["tau"])

    def expdc(self):
        self.results["expdc"] = expfit.expdc(self.results["points"], self.results["hyst"],
                                             self.results["cint_curve"], self.config["tau"])

    def direct(self):
        """Direct tau at the unseen Vin, started from V_M^newton; where Newton missed, the point fails."""
        found = self.results["newton"]
        starts = {vin: {**point, "vm": found[vin]["vm"]} for vin, point in self.results["unseen"].items()
                  if found[vin]["vm"] is not None}
        measured = _timed(self.times, "direct", expfit.direct, self.setup, starts, self.results["hyst"],
                          self.results["cint_curve"], self.config["tau"]) if starts else {}
        for load in (expfit.load_name(cl) for cl in self.config["tau"]["loads"]):
            by_vin = measured.setdefault(load, {})
            for vin in self.results["unseen"]:
                by_vin.setdefault(vin, {"error": f"no V_M^newton to start from: {found[vin]['fell']}"})
            measured[load] = dict(sorted(by_vin.items()))
        self.results["direct"] = measured

    def newton(self):
        self.results["newton"] = _timed(self.times, "newton", newton.run, self.setup, self.results["all_points"],
                                        self.results["hyst"], self.results["map"], self.config["newton"])

    def loopgain(self):
        self.results["loopgain"] = _timed(self.times, "loopgain", loopgain.run, self.setup, self.results["points"],
                                          self.config["loopgain"])

    def inversion(self):
        """V_M^inv with p from the highest A^2 along the line, as the paper does."""
        a2 = max(gain["a2"] for gain in self.results["loopgain"].values())
        p = loopgain.p_from(a2)
        load = expfit.load_name(self.config["inversion"]["load"])
        curve = self.results["cint_curve"]
        modes = {vin: {"tau": value["tau"], "cint": curve.at(vin)}
                 for vin, value in self.results["expac"][load].items() if "error" not in value}
        points = {vin: point for vin, point in self.results["points"].items() if vin in modes}
        found = _timed(self.times, "inversion", inversion.run, self.setup, points, self.results["hyst"], modes, p,
                       self.config["inversion"])
        for vin in self.results["points"]:
            found.setdefault(vin, {"why": "no expAC tau to size the run", "settled": False})
        self.results["inversion"] = {"a2_max": a2, "p": p, "p_printed": loopgain.p_printed(a2),
                                     "by_vin": dict(sorted(found.items()))}

    def ngspice_runs(self):
        """Each timed step is one ngspice process (expdc runs none); Newton's re-seeds take one more."""
        reseeded = any(value.get("reseeded") for value in self.results.get("newton", {}).values())
        return len(self.times) + reseeded

    def summary(self):
        r = self.results
        out = {"cell": self.setup.cell.name, "corner": self.setup.corner.name, "errors": self.errors,
               "left_out": self.left_out,
               "seconds": self.times, "ngspice_runs": self.ngspice_runs()}
        if "hyst" in r:
            out["hyst"] = r["hyst"].summary()
        if "map" in r:
            table = r["map"]
            out["map"] = {"vin": table.vin.tolist(), "vout": table.vout.tolist(), "i_out": table.current.tolist()}
        if "points" in r:
            out["vm_map"] = {f"{vin:g}": point for vin, point in r["points"].items()}
            out["vm_map_unseen"] = {f"{vin:g}": point for vin, point in r["unseen"].items()}
        if "loopgain" in r:
            out["loopgain"] = {f"{vin:g}": gain for vin, gain in r["loopgain"].items()}
        if "newton" in r:
            out["newton"] = {"by_vin": {f"{vin:g}": value for vin, value in r["newton"].items()}}
        if "inversion" in r:
            inv = r["inversion"]
            out["inversion"] = {**inv, "by_vin": {f"{vin:g}": value for vin, value in inv["by_vin"].items()}}
        for method in ("expac", "expdc", "direct"):
            if method in r:
                out[method] = {load: {f"{vin:g}": value for vin, value in by_vin.items()}
                               for load, by_vin in r[method].items()}
        if "cint" in r:
            out["cint"] = {"by_vin": {f"{vin:g}": value for vin, value in r["cint"]["by_vin"].items()},
                           "known_pct": r["cint"]["known_pct"], "loads_pct": r["cint"]["loads_pct"]}
        if "repel" in r:
            out["map_repel"] = {"failing_vin": r["repel"], "count": len(r["repel"])}
        return out


STAGES = (("hyst", "map"), ("refine",), ("cint", "repel", "loopgain", "newton"), ("expac", "expdc", "direct"),
          ("inversion",))
NEEDS = {"hyst": (), "map": (), "refine": ("hyst", "map"), "cint": ("refine",), "repel": ("refine",),
         "loopgain": ("refine",), "newton": ("refine",), "expac": ("cint",), "expdc": ("cint",),
         "direct": ("cint", "newton"), "inversion": ("loopgain", "expac")}


def run(studies, n_workers=None):
    """Run every stage over every cell's study; a step whose needs failed is marked, not run."""
    done = {id(study): set() for study in studies}
    for stage in STAGES:
        jobs = []
        for study in studies:
            for step in stage:
                missing = [need for need in NEEDS[step] if need not in done[id(study)]]
                if step in study.left_out:
                    continue
                if missing:
                    study.errors[step] = f"not run: {', '.join(missing)} failed"
                else:
                    jobs.append(((study, step), getattr(study, step)))
        for (study, step), outcome in pool.run(jobs, n_workers, label=" + ".join(stage)):
            if isinstance(outcome, Exception):
                study.errors[step] = f"{type(outcome).__name__}: {outcome}"
            else:
                done[id(study)].add(step)
    return [study.summary() for study in studies]


def write(summary, build):
    path = Path(build) / "study" / summary["corner"] / f"{summary['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    return path


def hold_loop(setup, config):
    """The static latch's storage loop (storage.py), as one job."""
    start = time.perf_counter()
    found = storage.run(setup, config)
    return {"cell": setup.cell.name, "corner": setup.corner.name, "study": "hold", "pins": setup.pins,
            "seconds": time.perf_counter() - start, **found}
