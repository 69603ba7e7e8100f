"""Steps 1 and 2 of the study for the Schmitt triggers: hyst, map, refined V_M^map, C_int, map_repel.

Jobs run stage by stage over all cells; each stage's jobs are independent ngspice
processes. A step that fails is recorded with its reason and the steps that need it are
not run; nothing gets a default.
"""

import json
import time
import tomllib
from pathlib import Path

from foldscan import ROOT, cint, hyst, pool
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

    def hyst(self):
        self.results["hyst"] = _timed(self.times, "hyst", hyst.run, self.setup, self.config["hyst"]["step"])

    def map(self):
        m = self.config["map"]
        self.results["map"] = _timed(self.times, "map", dcmap.coarse, self.setup, m["vin_step"], m["vout_step"])

    def refine(self):
        h, table = self.results["hyst"], self.results["map"]
        brackets = dcmap.coarse_brackets(table, h, self.own["tested_vin"])
        self.results["points"] = _timed(self.times, "refine", dcmap.refine, self.setup, brackets, h,
                                        self.config["map"]["refine_step"])

    def cint(self):
        vin = self.own["cint_vin"]
        points = self.results["points"]
        if vin not in points:
            raise ValueError(f"cint_vin {vin} is not one of the tested Vin")
        self.results["cint"] = _timed(self.times, "cint", cint.run, self.setup, self.results["map"],
                                      self.results["hyst"], vin, points[vin], self.config["cint"])

    def repel(self):
        self.results["repel"] = _timed(self.times, "repel", dcmap.repel, self.setup, self.results["points"],
                                       self.config["repel"], self.config["map"]["refine_step"])

    def summary(self):
        r = self.results
        out = {"cell": self.setup.cell.name, "corner": self.setup.corner.name, "errors": self.errors,
               "seconds": self.times, "ngspice_runs": len(self.times)}  # each timed step is one ngspice process
        if "hyst" in r:
            out["hyst"] = r["hyst"].summary()
        if "map" in r:
            table = r["map"]
            out["map"] = {"vin": table.vin.tolist(), "vout": table.vout.tolist(), "i_out": table.current.tolist()}
        if "points" in r:
            out["vm_map"] = {f"{vin:g}": point for vin, point in r["points"].items()}
        if "cint" in r:
            out["cint"] = r["cint"]
        if "repel" in r:
            out["map_repel"] = {"failing_vin": r["repel"], "count": len(r["repel"])}
        return out


STAGES = (("hyst", "map"), ("refine",), ("cint", "repel"))
NEEDS = {"hyst": (), "map": (), "refine": ("hyst", "map"), "cint": ("refine",), "repel": ("refine",)}


def run(studies, n_workers=None):
    """Run every stage over every cell's study; a step whose needs failed is marked, not run."""
    done = {id(study): set() for study in studies}
    for stage in STAGES:
        jobs = []
        for study in studies:
            for step in stage:
                missing = [need for need in NEEDS[step] if need not in done[id(study)]]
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
