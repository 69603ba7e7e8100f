"""Schmitt trigger study"""

import time
import tomllib

from foldscan import ROOT, admittance, cint, expfit, hyst, inversion, loopgain, newton, pool, storage
from foldscan import map as dcmap
from foldscan.measure import MeasureError


def settings(path=ROOT / "study.toml"):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _timed(times, step, function, *args):
    start = time.perf_counter()
    try:
        return function(*args)
    finally:
        times[step] = time.perf_counter() - start


def middle_vin(vins, hysteresis):
    """The tested Vin nearest the middle of the line, where the second simulations run."""
    centre = (hysteresis.v_l + hysteresis.v_h) / 2
    return min(vins, key=lambda vin: (abs(vin - centre), vin))


def inversion_settings(config, own):
    """[inversion] with the cell's own load where study.toml gives one."""
    return {**config["inversion"], "load": own.get("inversion_load", config["inversion"]["load"])}


def model_loads(config, own):
    return sorted({*config["tau"]["loads"], config["model"]["check_load"], inversion_settings(config, own)["load"]})


class CellStudy:
    """One cell's steps, each a method that needs the ones before it."""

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

    def repel(self):
        self.results["repel"] = _timed(self.times, "repel", dcmap.repel, self.setup, self.results["points"],
                                       self.config["repel"], self.config["map"]["refine_step"])

    def newton(self):
        self.results["newton"] = _timed(self.times, "newton", newton.run, self.setup, self.results["all_points"],
                                        self.results["hyst"], self.results["map"], self.config["newton"])

    def loopgain(self):
        self.results["loopgain"] = _timed(self.times, "loopgain", loopgain.run, self.setup, self.results["points"],
                                          self.config["loopgain"])

    def admittance(self):
        """The small-signal model at V_M^newton, at every tested and unseen Vin where Newton found it."""
        found = {vin: value["vm"] for vin, value in self.results["newton"].items() if value["vm"] is not None}
        model = _timed(self.times, "admittance", admittance.run, self.setup, found, model_loads(self.config, self.own),
                       self.config["model"])
        for vin, value in self.results["newton"].items():
            model.setdefault(vin, {"vm": None, "error": f"no V_M^newton to hold the output at: {value['fell']}"})
        self.results["model"] = dict(sorted(model.items()))
        self.results["models"] = {vin: admittance.Model.from_summary(entry)
                                  for vin, entry in model.items() if "error" not in entry}

    def middle(self):
        return middle_vin(self.own["tested_vin"], self.results["hyst"])

    def model_at(self, vin):
        entry = self.results["model"][vin]
        if "error" in entry:
            raise MeasureError(f"no small-signal model at Vin {vin:g}: {entry['error']}")
        return entry

    def pz(self):
        vin = self.middle()
        self.results["pz"] = _timed(self.times, "pz", admittance.pz, self.setup, vin, self.model_at(vin),
                                    self.config["model"]["check_load"], self.config["model"])

    def known(self):
        """A known capacitor at the output of a multi-node loop, recovered through the model."""
        vin = self.middle()
        point = {**self.results["points"][vin], "vm": self.model_at(vin)["vm"]}
        self.results["known"] = _timed(self.times, "known", expfit.known, self.setup, vin, point,
                                       self.results["hyst"], self.results["models"][vin],
                                       self.config["model"]["check_load"], self.config["cint"]["known"],
                                       self.config["tau"])

    def cint(self):
        points = self.results["all_points"]
        missing = [vin for vin in self.own["cint_vin"] if vin not in points]
        if missing:
            raise ValueError(f"cint_vin {missing} are not tested or unseen Vin")
        measured = _timed(self.times, "cint", cint.run, self.setup, self.results["hyst"],
                          {vin: points[vin] for vin in self.own["cint_vin"]}, self.results["models"],
                          self.config["cint"], self.config["tau"])
        self.results["cint"] = measured
        if not self.setup.cell.multi_node:
            self.results["cint_curve"] = cint.CintCurve(measured["by_vin"])

    def expac(self):
        self.results["expac"] = _timed(self.times, "expac", expfit.expac, self.setup, self.results["points"],
                                       self.results["hyst"], self.results["models"], self.config["tau"])

    def expdc(self):
        if self.setup.cell.multi_node:
            self.results["expdc"] = expfit.expdc_model(self.results["points"], self.results["models"],
                                                       self.config["tau"])
        else:
            self.results["expdc"] = expfit.expdc(self.results["points"], self.results["hyst"],
                                                 self.results["cint_curve"], self.config["tau"])

    def direct(self):
        """Direct tau at the unseen Vin, started from V_M^newton; where Newton missed, the point fails."""
        found = self.results["newton"]
        starts = {vin: {**point, "vm": found[vin]["vm"]} for vin, point in self.results["unseen"].items()
                  if found[vin]["vm"] is not None}
        measured = _timed(self.times, "direct", expfit.direct, self.setup, starts, self.results["hyst"],
                          self.results["models"], self.config["tau"]) if starts else {}
        for load in (expfit.load_name(cl) for cl in self.config["tau"]["loads"]):
            by_vin = measured.setdefault(load, {})
            for vin in self.results["unseen"]:
                by_vin.setdefault(vin, {"error": f"no V_M^newton to start from: {found[vin]['fell']}"})
            measured[load] = dict(sorted(by_vin.items()))
        self.results["direct"] = measured

    def inversion(self):
        """V_M^inv with p from the highest A^2 along the line, as the paper does."""
        a2 = max(gain["a2"] for gain in self.results["loopgain"].values())
        p = loopgain.p_from(a2)
        models = self.results["models"]
        points = {vin: point for vin, point in self.results["points"].items() if vin in models}
        found = _timed(self.times, "inversion", inversion.run, self.setup, points, self.results["hyst"], models, p,
                       inversion_settings(self.config, self.own))
        for vin in self.results["points"]:
            found.setdefault(vin, {"why": "no small-signal model to size the run", "settled": False})
        self.results["inversion"] = {"a2_max": a2, "p": p, "p_printed": loopgain.p_printed(a2),
                                     "by_vin": dict(sorted(found.items()))}

    def ngspice_runs(self):
        """Each timed step is one ngspice process (expdc runs none); Newton's re-seeds take one more."""
        reseeded = any(value.get("reseeded") for value in self.results.get("newton", {}).values())
        return len(self.times) + reseeded

    def summary(self):
        r = self.results
        out = {"cell": self.setup.cell.name, "corner": self.setup.corner.name, "errors": self.errors,
               "left_out": self.left_out, "multi_node": self.setup.cell.multi_node,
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
        if "model" in r:
            out["model"] = {"by_vin": {f"{vin:g}": value for vin, value in r["model"].items()},
                            "tested": [f"{vin:g}" for vin in self.own["tested_vin"]]}
        for section in ("pz", "known"):
            if section in r:
                out[section] = r[section]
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


STAGES = (("hyst", "map"), ("refine",), ("repel", "loopgain", "newton"), ("admittance",),
          ("pz", "known", "cint", "expac", "direct", "inversion"), ("expdc",))
NEEDS = {"hyst": (), "map": (), "refine": ("hyst", "map"), "repel": ("refine",), "loopgain": ("refine",),
         "newton": ("refine",), "admittance": ("newton",), "pz": ("admittance",), "known": ("admittance",),
         "cint": ("admittance",), "expac": ("admittance",), "direct": ("admittance",),
         "inversion": ("loopgain", "admittance"), "expdc": ("cint", "admittance")}
ONLY = {"known": "multi-node loops: the single-node cells recover their known capacitor through C_int"}


def needs(step, cell):
    """A multi-node loop's expDC is its model's tau, so it does not wait for C_int."""
    if step == "expdc" and cell.multi_node:
        return ("admittance",)
    return NEEDS[step]


def run(studies, n_workers=None):
    """Run every stage over every cell's study; a step whose needs failed is marked, not run."""
    done = {id(study): set() for study in studies}
    for stage in STAGES:
        jobs = []
        for study in studies:
            for step in stage:
                if step in study.left_out or (step in ONLY and not study.setup.cell.multi_node):
                    continue
                missing = [need for need in needs(step, study.setup.cell) if need not in done[id(study)]]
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


def hold_loop(setup, config):
    """The static latch's storage loop (storage.py), as one job."""
    start = time.perf_counter()
    own = config["cells"].get(setup.cell.name, {})
    found = storage.run(setup, config, model_loads(config, own), inversion_settings(config, own))
    return {"cell": setup.cell.name, "corner": setup.corner.name, "study": "hold", "pins": setup.pins,
            "seconds": time.perf_counter() - start, **found}
