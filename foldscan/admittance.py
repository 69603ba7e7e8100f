"""Small-signal model at V_M"""

import math
import re
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import brentq, least_squares

from foldscan import ngspice
from foldscan.measure import MeasureError

# ngspice's pole search may stop before it has every stable pole; the positive one is judged
GAVE_UP = r"Pole-zero iteration limit reached; giving up after \d+ trials"
ORDERS = range(1, 7)  # numerator degree of the output admittance; the denominator is one lower
NODE_ORDERS = range(0, 7)  # node transfers: numerator and denominator of equal degree


@dataclass
class Rational:
    """N(s)/D(s), coefficients in rising powers of s / scale."""
    numerator: np.ndarray
    denominator: np.ndarray
    scale: float

    def __call__(self, s):
        x = np.asarray(s) / self.scale
        return polynomial.polyval(x, self.numerator) / polynomial.polyval(x, self.denominator)

    def at_zero(self):
        return float(self.numerator[0] / self.denominator[0])

    def slope_at_zero(self):
        """dH/ds at s = 0."""
        n0, n1 = self.numerator[0], self.numerator[1] if len(self.numerator) > 1 else 0.0
        d0, d1 = self.denominator[0], self.denominator[1] if len(self.denominator) > 1 else 0.0
        return float((n1 * d0 - n0 * d1) / d0 ** 2 / self.scale)

    def as_dict(self):
        return {"numerator": [float(c) for c in self.numerator], "denominator": [float(c) for c in self.denominator],
                "scale": float(self.scale)}

    @classmethod
    def from_dict(cls, entry):
        return cls(np.array(entry["numerator"], dtype=float), np.array(entry["denominator"], dtype=float),
                   float(entry["scale"]))


def worst_residual(rational, s, h):
    """The greatest |fit / data - 1| over the samples."""
    return float(np.max(np.abs(rational(s) / h - 1)))


def sanathanan_koerner(x, h, degree_n, degree_d, iterations):
    """Iterated weighted linear least squares on N - H D = 0, each step an SVD (numpy.linalg.svd).

    Stops once the denominator on the samples moves by under 1e-12 of itself, or after iterations."""
    weight = 1 / np.abs(h)
    numerator = denominator = None
    vander_n = np.vander(x, degree_n + 1, increasing=True)
    vander_d = np.vander(x, degree_d + 1, increasing=True)
    last = None
    for _ in range(iterations):
        columns = np.hstack([vander_n, -h[:, None] * vander_d]) * weight[:, None]
        stacked = np.vstack([columns.real, columns.imag])
        norms = np.linalg.norm(stacked, axis=0)
        norms[norms == 0] = 1
        solution = np.linalg.svd(stacked / norms, full_matrices=False)[2][-1] / norms
        numerator, denominator = solution[: degree_n + 1], solution[degree_n + 1:]
        on_samples = vander_d @ denominator
        on_samples = on_samples / on_samples[np.argmax(np.abs(on_samples))]
        if last is not None and np.max(np.abs(on_samples - last)) < 1e-12:
            break
        last = on_samples
        weight = 1 / np.abs(h * (vander_d @ denominator))
    return numerator, denominator


def refine(x, h, numerator, denominator, rounds=1):
    """Levenberg-Marquardt (scipy.optimize.least_squares, MINPACK) on the relative residual.

    The denominator's largest coefficient is held, which removes the common scale of N and D.
    With rounds above 1 the samples are reweighted after each round toward the worst ones
    (Lawson's iteration), which drives down the worst residual that the bound is on; the best
    round is kept."""
    fixed = int(np.argmax(np.abs(denominator)))
    numerator, denominator = numerator / denominator[fixed], denominator / denominator[fixed]
    split = len(numerator)

    def unpack(free):
        den = np.insert(free[split:], fixed, 1.0)
        return free[:split], den

    def error(free):
        num, den = unpack(free)
        return polynomial.polyval(x, num) / (polynomial.polyval(x, den) * h) - 1

    start = np.concatenate([numerator, np.delete(denominator, fixed)])
    if len(start) >= 2 * len(x):
        return numerator, denominator
    weight, best, free = np.ones(len(x)), (math.inf, start), start
    for _ in range(rounds):
        found = least_squares(lambda f: np.concatenate([(weight * error(f)).real, (weight * error(f)).imag]),
                              free, method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=200 * len(start))
        free = found.x
        worst = np.abs(error(free))
        if worst.max() < best[0]:
            best = (worst.max(), free)
        weight = np.maximum(weight * np.sqrt(worst / worst.max()), 1e-3)
        weight /= weight.max()
    return unpack(best[1])


def normalised(rational):
    largest = rational.denominator[np.argmax(np.abs(rational.denominator))]
    return Rational(rational.numerator / largest, rational.denominator / largest, rational.scale)


def fit(s, h, degree_n, degree_d, scale, bound=0.0, iterations=30, rounds=30):
    """The rational function of the given degrees nearest h at s (rad/s, on the imaginary axis).

    Levenberg-Marquardt refines the Sanathanan-Koerner result only where that misses bound, and
    Lawson's reweighting only where that still does."""
    s, h = np.asarray(s, dtype=complex), np.asarray(h, dtype=complex)
    if len(s) < degree_n + degree_d + 2:
        raise MeasureError(f"{len(s)} samples can't fix a fit of degrees {degree_n}/{degree_d}")
    if not (np.all(np.isfinite(h)) and np.all(h != 0)):
        raise MeasureError("the response to fit holds a zero or a value that is not a number")
    x = s / scale
    first = normalised(Rational(*sanathanan_koerner(x, h, degree_n, degree_d, iterations), scale))
    if worst_residual(first, s, h) < bound:
        return first
    second = normalised(Rational(*refine(x, h, first.numerator, first.denominator), scale))
    best = min((first, second), key=lambda rational: worst_residual(rational, s, h))
    if worst_residual(best, s, h) < bound or rounds < 2:
        return best
    third = normalised(Rational(*refine(x, h, best.numerator, best.denominator, rounds), scale))
    return min((best, third), key=lambda rational: worst_residual(rational, s, h))


def lowest_order(s, h, bound, scale, orders, extra, rounds=30):
    """The fit of lowest order whose worst relative residual is under bound; (rational, order, residual).

    Lawson's reweighting costs some thirty refinements a fit, so the orders are first tried
    without it, and only if none reaches the bound are they tried again with it."""
    residuals = []
    for reweight in (0, rounds):
        for order in orders:
            rational = fit(s, h, order, order - extra, scale, bound, rounds=reweight)
            residual = worst_residual(rational, s, h)
            residuals.append(f"{order}{' reweighted' if reweight else ''}: {residual:.2g}")
            if residual < bound:
                return rational, order, residual
    raise MeasureError(f"no fit reaches the residual bound {bound:g} by order {orders[-1]} ({', '.join(residuals)})")


class Model:
    """The cell's output admittance H(s) at V_M and its loop nodes' transfers from the output."""

    def __init__(self, admittance, nodes, vm, op, band):
        self.admittance, self.nodes, self.vm, self.op, self.band = admittance, nodes, vm, op, band

    @classmethod
    def from_summary(cls, entry):
        nodes = {name: Rational.from_dict(node["fit"]) for name, node in entry.get("nodes", {}).items()}
        return cls(Rational.from_dict(entry["fit"]), nodes, entry["vm"], entry.get("op", {}), tuple(entry["band"]))

    def natural(self, cl, gain=1.0):
        """The roots (1/s) of gain N(s) - s C_L D(s): the loaded cell's natural frequencies."""
        a = self.admittance
        x = polynomial.polysub(gain * a.numerator, polynomial.polymulx(a.denominator) * a.scale * cl)
        return polynomial.polyroots(np.trim_zeros(x, "b")) * a.scale

    def inside(self, roots):
        return (np.abs(roots) >= self.band[0]) & (np.abs(roots) <= self.band[1])

    def beyond(self, cl):
        """The roots outside the band, where the fit says nothing."""
        roots = self.natural(cl)
        return roots[~self.inside(roots)]

    def growth(self, cl):
        """The one positive real root at load cl inside the band; anything else is an error."""
        roots = self.natural(cl)
        positive = roots[(roots.real > 0) & self.inside(roots)]
        complex_ones = positive[np.abs(positive.imag) > 1e-6 * np.abs(positive)]
        if len(complex_ones):
            raise MeasureError(f"a complex root with a positive real part, {complex_ones[0]:.4g} 1/s")
        if len(positive) != 1:
            raise MeasureError(f"{len(positive)} positive roots in the band at {cl * 1e15:g} fF, not one")
        return float(positive[0].real)

    def tau(self, cl):
        return 1 / self.growth(cl)

    def slowest_stable(self, cl):
        """The stable root in the band nearest the imaginary axis, as (real, imaginary) in 1/s; None if none."""
        roots = self.natural(cl)
        stable = roots[(roots.real < 0) & self.inside(roots)]
        if not len(stable):
            return None
        slowest = stable[np.argmin(np.abs(stable.real))]
        return float(slowest.real), float(abs(slowest.imag))

    def transfer(self, node, s):
        """A loop node's voltage per volt at the output, at a real s."""
        value = complex(self.nodes[node](s))
        if abs(value.imag) > 1e-9 * max(abs(value), 1e-30):
            raise MeasureError(f"node {node}'s transfer at a real s is not real")
        return value.real

    def start(self, v0, cl):
        """.ic levels of the loop nodes that put a start v0 on the unstable eigenvector at load cl."""
        s = self.growth(cl)
        return {node: self.op[node] + self.transfer(node, s) * (v0 - self.vm) for node in self.nodes}

    def inversion_rate(self, p, cl):
        """The rate of the slowest mode under the controller I_L = p I_out (negative: it grows).

        The roots at or below the band's top are the model's; a slowest mode that rings is an
        error, because a ringing run can't be judged by the fall of ln|V'out|."""
        roots = self.natural(cl, 1 - p)
        roots = roots[np.abs(roots) <= self.band[1]]
        if not len(roots):
            raise MeasureError(f"no root under the controller p = {p:.6g} at or below the band's top")
        slowest = roots[np.argmin(np.abs(roots.real))]
        if abs(slowest.imag) > 1e-6 * abs(slowest):
            raise MeasureError(f"under p = {p:.6g} at {cl * 1e15:g} fF the slowest mode rings "
                               f"({slowest.real:.3g} +/- {abs(slowest.imag):.3g}j 1/s)")
        return float(-slowest.real)

    def load_for_tau(self, tau, least, most):
        """The load at which the model's tau equals tau; an error where no load from least to most gives it."""
        low, high = self.tau(least), self.tau(most)
        if not low <= tau <= high:
            raise MeasureError(f"tau {tau * 1e12:.4g} ps lies outside the model's {low * 1e12:.4g} to "
                               f"{high * 1e12:.4g} ps for loads of {least * 1e15:g} to {most * 1e15:g} fF")
        return brentq(lambda cl: self.tau(cl) - tau, least, most, xtol=most * 1e-13, rtol=1e-12)


def crossing(omega, h, cl):
    """The first frequency where the capacitive part of H plus w C_L reaches its conductive part."""
    over = np.flatnonzero(np.abs(h.imag) + omega * cl >= np.abs(h.real))
    if not len(over):
        raise MeasureError("the conductive part of H never falls to the capacitive part: no tau in the sweep")
    return omega[over[0]]


def fit_point(omega, h, node_data, loads, settings):
    """The model of one Vin: the band from a first estimate, then from the first fit's tau."""
    bound, decades = settings["residual"], settings["band"]
    growth = [crossing(omega, h, cl) for cl in loads]
    model = None
    for _ in range(2):
        band = (min(growth) / decades, max(growth) * decades)
        if band[1] > omega[-1]:
            raise MeasureError(f"the band reaches {band[1]:.3g} 1/s, past the sweep's top {omega[-1]:.3g} 1/s")
        inside = (omega >= band[0]) & (omega <= band[1])
        s, scale = 1j * omega[inside], math.sqrt(band[0] * band[1])
        admittance, order, residual = lowest_order(s, h[inside], bound, scale, ORDERS, 1)
        model = Model(admittance, {}, 0.0, {}, band)
        growth = [model.growth(cl) for cl in loads]
    margin = math.sqrt(decades)
    if min(growth) < band[0] * margin or max(growth) > band[1] / margin:
        raise MeasureError(f"1/tau ({min(growth):.3g} to {max(growth):.3g} 1/s) is not inside the band "
                           f"{band[0]:.3g} to {band[1]:.3g} 1/s")
    nodes = {}
    for name, values in node_data.items():
        rational, node_order, node_residual = lowest_order(s, values[inside], bound, scale, NODE_ORDERS, 0)
        nodes[name] = {"fit": rational.as_dict(), "order": node_order, "residual": node_residual}
    return {"fit": admittance.as_dict(), "order": order, "residual": residual, "band": list(band),
            "samples": int(inside.sum()), "nodes": nodes}


def describe(model, loads):
    """Per load: tau, the slowest stable root and each loop node's transfer at s = 1/tau."""
    out = {}
    for cl in loads:
        growth = model.growth(cl)
        out[f"{cl * 1e15:g}f"] = {"tau": 1 / growth, "slowest_stable": model.slowest_stable(cl),
                                  "beyond_band": [[float(root.real), float(root.imag)] for root in model.beyond(cl)],
                                  "transfer": {node: model.transfer(node, growth) for node in model.nodes}}
    return out


def deck_points(points, delta):
    """Each Vin's deck values; numbers go in at full precision (repr)."""
    return [{"vin": vin, "vm": vm, "raw": f"p{n}", "lo": vm - delta, "hi": vm + delta, "step": delta,
             "text": {key: repr(float(value)) for key, value in
                      (("vin", vin), ("vm", vm), ("lo", vm - delta), ("hi", vm + delta), ("step", delta))}}
            for n, (vin, vm) in enumerate(points.items())]


def dc_raws(rows):
    return {f"{row['raw']}_dc.raw": ngspice.Sweep(["v(out)", "i(vout)"], 3,
                                                  {"v(out)": [row["lo"], row["vm"], row["hi"]]}) for row in rows}


def central_slope(dc):
    """dI_out/dVout from the sweep V_M - delta, V_M, V_M + delta."""
    return float((dc["i(vout)"][2] - dc["i(vout)"][0]) / (dc["v(out)"][2] - dc["v(out)"][0]))


def slopes(setup, points, delta):
    """The central difference of the forced-output DC current at each Vin of points ({vin: V_M})."""
    if not points:
        return {}
    rows = deck_points(points, delta)
    text = ngspice.render("admittance.sp", points=rows, probes=[], per_decade=0, ac=False, **setup.context())
    data = ngspice.run(text, setup.folder("slope"), dc_raws(rows))
    return {row["vin"]: central_slope(data[f"{row['raw']}_dc.raw"]) for row in rows}


def run(setup, points, loads, settings):
    """The model at each Vin of points ({vin: V_M^newton}); a Vin whose fit fails holds its reason."""
    if not points:
        return {}
    nodes = list(setup.cell.loop_nodes)
    delta = settings["slope_delta"]
    rows = deck_points(points, delta)
    probes = [f"v(xdut.{node})" for node in nodes]
    frequencies = np.logspace(0, 12, 12 * settings["per_decade"] + 1)
    raws = dc_raws(rows)
    for row in rows:
        raws[f"{row['raw']}_op.raw"] = ngspice.Sweep(["v(out)", "i(vout)", *probes], 1, {"v(out)": [row["vm"]]})
        raws[f"{row['raw']}_ac.raw"] = ngspice.Sweep(["frequency", "i(vout)", *probes], len(frequencies),
                                                     {"frequency": frequencies}, complex=True)
    text = ngspice.render("admittance.sp", points=rows, probes=probes, per_decade=settings["per_decade"], ac=True,
                          **setup.context())
    data = ngspice.run(text, setup.folder("admittance"), raws)
    out = {}
    for row in rows:
        vin = row["vin"]
        op, ac, dc = (data[f"{row['raw']}_{kind}.raw"] for kind in ("op", "ac", "dc"))
        try:
            omega = 2 * np.pi * np.real(ac["frequency"])
            entry = fit_point(omega, ac["i(vout)"], {node: ac[probe] for node, probe in zip(nodes, probes)}, loads,
                              settings)
            entry |= {"vm": row["vm"], "op": {node: float(op[probe][0]) for node, probe in zip(nodes, probes)}}
            model = Model.from_summary(entry)
            slope = central_slope(dc)
            entry |= {"h0": model.admittance.at_zero(), "dh0": model.admittance.slope_at_zero(), "slope_dc": slope,
                      "slope_pct": 100 * (model.admittance.at_zero() / slope - 1), "loads": describe(model, loads)}
            out[vin] = entry
        except MeasureError as error:
            out[vin] = {"vm": row["vm"], "error": f"{setup.cell.name} at Vin {vin:g}: {error}"}
    return out


class OpError(MeasureError):
    """An operating point away from the V_M it was started at; level is where it lies."""

    def __init__(self, message, level):
        super().__init__(message)
        self.level = level


def pz(setup, vin, entry, cl, settings):
    """ngspice's .pz on the cell loaded with cl at its metastable op: the positive pole against the model."""
    model = Model.from_summary(entry)
    nodeset = {"out": entry["vm"], **{f"xdut.{node}": level for node, level in model.op.items()}}
    text = ngspice.render("pz.sp", vin=repr(float(vin)), cl=repr(float(cl)),
                          nodeset={node: repr(float(level)) for node, level in nodeset.items()}, **setup.context())
    folder = setup.folder("pz")
    data = ngspice.run(text, folder, {"op.raw": ngspice.Sweep(["v(out)"], 1)}, allow=GAVE_UP)
    level = float(data["op.raw"]["v(out)"][0])
    gave_up = re.search(GAVE_UP, (folder / "run.log").read_text())
    if abs(level - entry["vm"]) > settings["pz_op"]:
        raise OpError(f"{setup.cell.name}: the .pz op at Vin {vin:g} lies at {level:.6f} V, "
                      f"not at V_M {entry['vm']:.6f} V", level)
    poles = ngspice.read_poles(folder / "pz.raw", folder / "deck.sp")
    positive = [pole for pole in poles if pole.real > 0]
    if len(positive) != 1 or abs(positive[0].imag) > 1e-6 * abs(positive[0]):
        raise MeasureError(f"{setup.cell.name}: .pz at Vin {vin:g}, {cl * 1e15:g} fF gives {len(positive)} "
                           f"poles with a positive real part, not one real pole")
    tau_pz, tau_model = 1 / positive[0].real, model.tau(cl)
    return {"vin": vin, "load": cl, "op": level, "tau_pz": tau_pz, "tau_model": tau_model,
            "search": gave_up[0] if gave_up else "complete",
            "pct": 100 * (tau_model / tau_pz - 1), "poles": [[float(p.real), float(p.imag)] for p in poles]}
