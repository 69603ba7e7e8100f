"""Signs, brackets and the tau band"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def rising_pairs(current):
    """Indices k where I_out goes from below zero to zero or above between points k and k+1.

    I_out is the current the cell drives into its forced output node, positive charging a load;
    a root where it rises with Vout is metastable, one where it falls is stable.

    The half-open test counts a root that falls exactly on a grid point once.
    """
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or len(current) < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("a current row must be a finite 1-D array of two or more points")
    return np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))


def root_in_pair(vout, current, k):
    """The zero of the straight line through points k and k+1."""
    v0, v1, i0, i1 = vout[k], vout[k + 1], current[k], current[k + 1]
    return v0 - i0 * (v1 - v0) / (i1 - i0)


def nearest_pair(vout, current, seed):
    """The rising pair whose midpoint lies nearest the seed; an error where there is none."""
    pairs = rising_pairs(current)
    if len(pairs) == 0:
        raise MeasureError("no rising sign change of I_out: no metastable root in this window")
    vout = np.asarray(vout, dtype=float)
    middles = (vout[pairs] + vout[pairs + 1]) / 2
    return int(pairs[np.argmin(np.abs(middles - seed))])


def derivative(t, v):
    """dV/dt on a transient's own (uneven) time steps, second order inside."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise MeasureError("a transient needs three or more points at rising times")
    return np.gradient(v, t)


def crossings(t, v, level):
    """Times where v passes level, by linear interpolation, and whether each rises."""
    above = v >= level
    k = np.flatnonzero(above[1:] != above[:-1])
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times, above[k + 1]


def tau_band(vm, roots, lo, hi, share):
    """The band of |Vout - V_M| where every tau estimate is taken.

    From lo to hi, capped at share of the distance to the nearer other root (a stable
    branch at this Vin); where the cap falls to lo or below, the band does not fit and
    the point fails.
    """
    nearest = min(abs(root - vm) for root in roots)
    top = min(hi, share * nearest)
    if top <= lo:
        raise MeasureError(f"the tau band does not fit: {share:.0%} of the {nearest * 1e3:.2f} mV to the nearer "
                           f"root is {top * 1e3:.3f} mV, not above {lo * 1e3:g} mV")
    return lo, top


def band_at(levels, vin, vm, settings):
    """The tau band at vin, capped by the stable roots that levels (a hysteresis) gives there."""
    return tau_band(vm, levels.stable_levels(vin), settings["band"][0], settings["band"][1], settings["share"])


def release(tau, vm, band, direction, settings):
    """A released run's step, stop level and time limit, all by count from the model's tau.

    The run halts where the output passes the band's top; one that has not by limit_tau
    tau ends short of it and fails. The first drop_tau tau are left out of the fit."""
    step = tau / settings["steps_per_tau"]
    stop = vm + band[1] if direction == "up" else vm - band[1]
    return {"tstop": settings["limit_tau"] * tau, "tmax": step, "tstep": step, "stop": stop,
            "after": settings["drop_tau"] * tau}


def fit_tau(t, v, vm, band, after=0.0, least=5):
    """tau from the slope of ln|V'out| against t over the samples in the band, after time `after`.

    Returns (tau, mask of the samples used, (tau of the band's lower half, of its upper half)),
    the halves split at the band's geometric middle. A trace that never enters the band, or
    does not grow away from V_M in it, is an error.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    slope = derivative(t, v)
    distance = np.abs(v - vm)
    used = (distance >= band[0]) & (distance <= band[1]) & (t >= after) & (slope * (v - vm) > 0)
    middle = math.sqrt(band[0] * band[1])
    halves = []
    for part in (used & (distance < middle), used & (distance >= middle), used):
        if part.sum() < least:
            raise MeasureError(f"{part.sum()} samples of the trace lie in the band {band[0] * 1e3:g}-"
                               f"{band[1] * 1e3:.3g} mV (or one half of it) and leave V_M; the fit needs {least}")
        rate = np.polyfit(t[part], np.log(np.abs(slope[part])), 1)[0]
        if not rate > 0:
            raise MeasureError(f"ln|V'out| does not grow in the band (slope {rate:.3g} /s)")
        halves.append(1 / rate)
    return halves[2], used, (halves[0], halves[1])


def halves_agree(halves, tolerance):
    """Why the two halves of the band disagree, or '' where they agree within tolerance."""
    lower, upper = halves
    if abs(lower / upper - 1) > tolerance:
        return (f"the band's halves give {lower * 1e12:.4g} and {upper * 1e12:.4g} ps, more than "
                f"{tolerance:.0%} apart: the start excites a second mode")
    return ""
