"""Measurement definitions shared by the methods (architecture section 3, 'Signs and names').

I_out is the current the cell drives into its forced output node: positive charges a
load. At fixed Vin a root of I_out(Vout) is metastable where dI_out/dVout > 0 and
stable where it is < 0.
"""

import numpy as np


class MeasureError(Exception):
    pass


def rising_pairs(current):
    """Indices k where I_out goes from below zero to zero or above between points k and k+1.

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
    """The rising pair whose midpoint lies nearest the seed (DR5); an error where there is none."""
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
