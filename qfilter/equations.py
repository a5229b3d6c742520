# =============================================================================
# equations.py  --  equation core of the Q-enhanced filter
# =============================================================================
"""Equations of the grounded-tail current-reuse topology.

Q_eff, the dynamic range and the figure of merit are equations (1) to (3)
of section II of "A Fully Integrated Q-enhanced LC Filter with 6 dB Noise
Figure at 2.5 GHz in SOI".  The transversal noise figure is equation (3)
of section 2.2 of "Noise Performance of CMOS Transversal Bandpass
Filters".  The tank-noise noise figure and the L-C balun are derived here
with sympy from the half circuit and evaluated with numpy.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import sympy as sp

K_B = 1.380649e-23
T0 = 290.0                      # noise reference temperature, K

READINGS = ("printed", "q_ratio", "q_ratio_squared")


class EquationError(ValueError):
    """An input outside the range in which an equation holds."""


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise EquationError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise EquationError(f"{name} must be positive and finite, got {value!r}")
    return value


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise EquationError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise EquationError(f"{name} must be finite, got {value!r}")
    return value


def db(ratio: float) -> float:
    return 10.0 * math.log10(_positive("ratio", ratio))


# -----------------------------------------------------------------------------
# Equation (1): Q enhancement
# -----------------------------------------------------------------------------

def q_eff(q0: float, gmn_rp: float) -> float:
    """Q_eff = Q0 / (1 - gmn*Rp).  gmn*Rp of 1 or more is an oscillating
    tank, not a negative or infinite Q, and is refused."""
    q0 = _positive("Q0", q0)
    gmn_rp = _finite("gmn*Rp", gmn_rp)
    if gmn_rp >= 1.0:
        raise EquationError(f"gmn*Rp {gmn_rp:g} is 1 or more: the tank oscillates")
    return q0 / (1.0 - gmn_rp)


def gmn_rp_for(q0: float, q_target: float) -> float:
    """gmn*Rp that gives Q_eff = q_target from Q0."""
    q0, q_target = _positive("Q0", q0), _positive("Q_eff", q_target)
    return 1.0 - q0 / q_target


def tank(l_h: float, c_f: float, q0: float) -> tuple[float, float]:
    """Resonance (Hz) and parallel loss resistance of an LC tank of Q0."""
    l_h, c_f, q0 = _positive("L", l_h), _positive("C", c_f), _positive("Q0", q0)
    w0 = 1.0 / math.sqrt(l_h * c_f)
    return w0 / (2.0 * math.pi), q0 * w0 * l_h


# -----------------------------------------------------------------------------
# Equations (2) and (3): dynamic range and figure of merit
# -----------------------------------------------------------------------------

def dynamic_range(p1db_out_w: float, gamma_p: float, q_eff_value: float, q0: float,
                  b_if_hz: float = 1.0, temp_k: float = T0,
                  reading: str = "printed") -> float:
    """1-dB compression dynamic range, as a power ratio.

    'printed' is equation (2) as the paper prints it, P1dB Q0^2 over
    4kT(gamma'+1) B Q_eff.  'q_ratio' takes the tank noise on R_p Q_eff/Q0
    (noise 4kT(gamma'+1) B Q_eff/Q0).  'q_ratio_squared' divides by
    (Q_eff/Q0)^2, which is the reading that the worked example follows."""
    p = _positive("P1dB_out", p1db_out_w)
    gamma_p = _finite("gamma'", gamma_p)
    if gamma_p < 0.0:
        raise EquationError(f"gamma' must not be negative, got {gamma_p:g}")
    qe, q0 = _positive("Q_eff", q_eff_value), _positive("Q0", q0)
    noise = 4.0 * K_B * _positive("temperature", temp_k) * (gamma_p + 1.0) \
        * _positive("bandwidth", b_if_hz)
    if reading == "printed":
        return p * q0 ** 2 / (noise * qe)
    if reading == "q_ratio":
        return p * q0 / (noise * qe)
    if reading == "q_ratio_squared":
        return p * q0 ** 2 / (noise * qe ** 2)
    raise EquationError(f"reading must be one of {', '.join(READINGS)}, got {reading!r}")


def fom(dr_1hz: float, pdc_w: float) -> float:
    """Equation (3): DR in 1 Hz per mW of DC power (linear)."""
    return _positive("DR", dr_1hz) / (_positive("Pdc", pdc_w) * 1e3)


# -----------------------------------------------------------------------------
# L-C balun
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Balun:
    n: float                    # step-up of the lossless network, gate over EMF
    n_eff: float                # with the inductor's series loss
    l_h: float
    c_f: float                  # total capacitance at the gates, theirs included
    r_loss: float               # series loss resistance of the inductor
    rs: float

    @property
    def loss_db(self) -> float:
        return 20.0 * math.log10(self.n / self.n_eff)


@lru_cache(maxsize=1)
def _balun_expr():
    """Gate voltage over source EMF of the series-resonant L-C section."""
    n, q, rs, w = sp.symbols("N Q_L R_s omega", positive=True)
    l = n * rs / w                               # omega L = N Rs
    c = 1 / (w ** 2 * l)
    r_l = w * l / q
    j = sp.I
    current = 1 / (rs + r_l + j * w * l + 1 / (j * w * c))
    gate = sp.Abs(sp.simplify(current / (j * w * c)))
    return sp.lambdify((n, q, rs, w), sp.simplify(gate), "numpy")


def balun(n: float, f0_hz: float, rs: float = 50.0, q_l: float | None = None) -> Balun:
    """Element values of the L-C section that steps the EMF up by n at f0."""
    n, f0, rs = _positive("step-up", n), _positive("f0", f0_hz), _positive("Rs", rs)
    w = 2.0 * math.pi * f0
    l_h = n * rs / w
    c_f = 1.0 / (w * w * l_h)
    if q_l is None:
        return Balun(n, n, l_h, c_f, 0.0, rs)
    q_l = _positive("inductor Q", q_l)
    n_eff = float(_balun_expr()(n, q_l, rs, w))
    return Balun(n, n_eff, l_h, c_f, w * l_h / q_l, rs)


# -----------------------------------------------------------------------------
# Noise figure estimators
# -----------------------------------------------------------------------------

@lru_cache(maxsize=1)
def _tank_nf_expr():
    """Noise factor of the half circuit summed into the differential output.

    Each side: input device 4kT gamma gm1, cross-coupled device 4kT gamma
    gmn, tank loss 4kT/Rp, all uncorrelated between the sides.  The source
    and the balun's loss drive both sides in antiphase."""
    gm1, gmn, gamma, rp, rs, rl, neff, k, t = sp.symbols(
        "g_m1 g_mn gamma R_p R_s R_L N_eff k T", positive=True)
    side = 4 * k * t * (gamma * gm1 + gamma * gmn + 1 / rp)
    source = (gm1 * neff) ** 2 * 4 * k * t * rs
    loss = (gm1 * neff) ** 2 * 4 * k * t * rl
    differential = sp.simplify((source + loss + 2 * side) / source)
    single = sp.simplify((source + loss + side) / source)
    args = (gm1, gmn, gamma, rp, rs, rl, neff)
    return (sp.lambdify(args, differential, "numpy"), sp.lambdify(args, single, "numpy"))


def nf_tank(gm1: float, rs: float, gamma: float, rp: float, gmn: float = 0.0,
            bal: Balun | None = None, differential: bool = True) -> float:
    """Tank-noise noise factor (linear) of the topology at resonance.

    rp is the tank's parallel loss from one output to AC ground and gmn the
    negative conductance on that side.  Without a balun the gates see the
    source EMF directly."""
    gm1, rs, rp = _positive("gm1", gm1), _positive("Rs", rs), _positive("Rp", rp)
    gamma = _positive("gamma", gamma)
    gmn = _finite("gmn", gmn)
    if gmn < 0.0:
        raise EquationError(f"gmn must not be negative, got {gmn:g}")
    if gmn * rp >= 1.0:
        raise EquationError(f"gmn*Rp {gmn * rp:g} is 1 or more: the tank oscillates")
    if bal is not None and abs(bal.rs - rs) > 1e-12 * rs:
        raise EquationError(f"the balun was sized for Rs {bal.rs:g}, not {rs:g}")
    n_eff = 1.0 if bal is None else bal.n_eff
    r_loss = 0.0 if bal is None else bal.r_loss
    diff, single = _tank_nf_expr()
    pick = diff if differential else single
    return float(pick(gm1, gmn, gamma, rp, rs, r_loss, n_eff))


def nf_transversal(gm: float, rs: float, gamma: float, w: float, w0: float, bw: float) -> float:
    """NF = 1 + gamma/(gm Rs) + gm gamma Rs w ((w - w0)/BW)^2, as printed;
    angular frequencies in rad/s.  The last term vanishes at w0."""
    gm, rs, gamma = _positive("gm", gm), _positive("Rs", rs), _positive("gamma", gamma)
    w, w0, bw = _positive("omega", w), _positive("omega0", w0), _positive("bandwidth", bw)
    return 1.0 + gamma / (gm * rs) + gm * gamma * rs * w * ((w - w0) / bw) ** 2
