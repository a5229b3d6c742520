# =============================================================================
# compression.py  --  compression of the PMOS devices
# =============================================================================
"""Fundamental transconductance of a PMOS device under a sine drive, from
the table's own spline, and the amplitude at which it falls by 1 dB's worth."""

from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from .. import gmid
from .devices import KitCorner, _pt


def _ids(table: gmid.Table, l: float, vgs: np.ndarray, vds: float) -> np.ndarray:
    """Drain current per um at many VGS, from the table's own spline."""
    spline, log = table._fits(table._index(l))[0]
    vds = min(max(vds, table.vds.start), table.vds.stop)
    x = np.clip(vgs, table.vgs.start, table.vgs.stop)
    z = spline.ev(x, np.full_like(x, vds))
    return np.exp(z) if log else z


def compression(kc: KitCorner, l: float, vsg: float, amplitude: float) -> float:
    """Fundamental Gm over small-signal gm of a PMOS whose mean current is held
    by the NMOS below it, driven by a sine of the given amplitude."""
    theta = np.linspace(0.0, 2.0 * math.pi, 65)[:-1]
    cos = np.cos(theta)
    op = _pt(kc.p, l, vsg, vsg)

    def mean(shift):
        return _ids(kc.p, l, vsg + shift + amplitude * cos, vsg).mean() - op.id

    try:
        shift = brentq(mean, -amplitude - 0.1, 0.05, xtol=1e-6)
    except ValueError:
        return 0.0
    fundamental = 2.0 * (_ids(kc.p, l, vsg + shift + amplitude * cos, vsg) * cos).mean()
    return fundamental / (amplitude * op.gm)


def amplitude_1db(kc: KitCorner, l: float, vsg: float, need: float) -> float:
    """Largest sine amplitude at which the compression stays above need."""
    lo, hi = 1e-3, 0.6
    if compression(kc, l, vsg, hi) >= need:
        return hi
    for _ in range(14):
        mid = 0.5 * (lo + hi)
        if compression(kc, l, vsg, mid) >= need:
            lo = mid
        else:
            hi = mid
    return lo
