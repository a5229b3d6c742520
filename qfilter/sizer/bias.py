# =============================================================================
# bias.py  --  operating point at a corner
# =============================================================================
"""Bias core, mirrors, the PMOS devices at one VSG and the input pair under
its cascode; the net negative conductance per code; supply current and
leakage; the code-0 rise under the input pair's mismatch."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .. import kits, matching
from .spec import CODES, MIRROR_P, MISMATCH_SIGMA, Plan, SizingError, VDS_X
from .devices import KitCorner, _id, _pt, _triode, _vgs_at


def mismatch_rel(kit: kits.Kit, w1: float, gmid_n: float) -> float:
    """Relative rise of the pair's mean gm at code 0 under MISMATCH_SIGMA of
    input-pair mismatch.  The NMOS forces each side's current, so a PMOS
    threshold step moves its gate and not its gm.  An input-pair step moves
    the two sides' currents apart by d = gm/ID dVt; their mean gm then moves
    by d^2/32 in strong inversion and not at all in weak inversion."""
    sigma = matching.pair_sigma_mv(kit.name, "n", w1, kit.filter.l_min_um) * 1e-3
    d = MISMATCH_SIGMA * gmid_n * sigma
    return d * d / 32.0


@dataclass
class Op:
    i_core: float
    i_side: float
    vsg: float
    p: object                    # PMOS operating point per um
    n: object                    # input device per um
    gm1: float
    gm_u: float
    vout: float
    vx: float
    r_t: float                   # fine-Q device at vq_nom, ohm


def _triode_g(kc: KitCorner, vq: float, long_l: float) -> float:
    return _triode(kc.p, long_l, kc.corner.vdd - vq)


# core currents already solved, by corner table, device sizes and resistance
_CORE: dict = {}


def _diode(kc: KitCorner, w_bp: float, l_bp: float, i: float) -> float | None:
    """VSG of the bias mirror's PMOS diode at current i; None under the
    table's least current, where the core loop is far from its operating
    point."""
    try:
        return _vgs_at(kc.p, l_bp, None, i / w_bp)
    except SizingError:
        return None


def _mirrored(kc: KitCorner, w_bp: float, l_bp: float, i: float, vsd: float) -> float:
    """PMOS mirror output over its diode's current i, at the output's VSD."""
    vsg_p = _diode(kc, w_bp, l_bp, i)
    if vsg_p is None:
        return 1.0
    return _id(kc.p, l_bp, vsg_p, vsd) / _id(kc.p, l_bp, vsg_p, vsg_p)


def _core_current(kc: KitCorner, w_core: float, w_wide: float, w_bp: float, l_bp: float,
                  r_bias: float) -> float | None:
    """Current of the wide core device, which the PMOS diode carries.  dVGS
    across the two core devices falls on Rbias.  The narrow device takes the
    diode's copy at its own VSD and the start-up device's trickle, the wide
    device's drain sits a diode's VSG under vdd, and its source sits at
    i Rbias over the substrate, so its threshold rises by body times that
    and the loop sees Rbias (1 + body) times larger."""
    key = (kc.n.path, kc.corner.name, kc.body, kc.i_start, w_core, w_wide, w_bp, l_bp, r_bias)
    if key in _CORE:
        return _CORE[key]
    vdd = kc.corner.vdd
    n_body = 1.0 + kc.body

    def err(i):
        v1 = _vgs_at(kc.n, 1.0, None, i / w_core)
        for _ in range(2):
            copy = i * _mirrored(kc, w_bp, l_bp, i, vdd - v1) + kc.i_start
            v1 = _vgs_at(kc.n, 1.0, None, copy / w_core)
        vsg_p = _diode(kc, w_bp, l_bp, i)
        vds2 = 0.5 if vsg_p is None else max(vdd - vsg_p - i * r_bias, 0.25)
        v2 = _vgs_at(kc.n, 1.0, vds2, i / w_wide)
        return v1 - v2 - i * r_bias * n_body

    # the operating point is the first fall of err through zero on a grid
    # of currents; points the tables cannot reach are passed over
    bracket, last = None, None
    for i in np.geomspace(1e-9, 1e-3, 25):
        try:
            value = err(i)
        except SizingError:
            continue
        if last is not None and last[1] > 0.0 >= value:
            bracket = (last[0], i)
            break
        last = (i, value)
    found = None if bracket is None else brentq(err, *bracket, xtol=1e-12)
    if len(_CORE) > 4096:
        _CORE.clear()
    _CORE[key] = found
    return found


def operating(kit: kits.Kit, plan: Plan, kc: KitCorner, vq: float | None = None) -> Op:
    d = plan.design["devices"]
    facts = kit.filter
    c = kc.corner
    lmin = facts.l_min_um
    vq = plan.design["controls"]["vq_nom"] if vq is None else vq

    # core: dVGS across the two core devices falls on Rbias
    res = plan.design["resistors"]["bias"]
    r_bias = res["l"] / res["w"] * facts.res_ohm_sq * facts.res_scale.get(c.name, 1.0)
    r_bias += 1.0 / (d["bias_foot"]["w"] * _triode(kc.n, lmin, c.vdd))
    w_core, w_wide = d["core"]["w"], d["core_wide"]["w"]
    w_bp, l_bp = d["bias_p"]["w"], d["bias_p"]["l"]
    i_core = _core_current(kc, w_core, w_wide, w_bp, l_bp, r_bias)
    if i_core is None:
        raise SizingError(f"the bias core has no operating point at {c.name}")
    i_core *= kc.iscale
    mirror_p = d["bias_out"]["w"] / d["bias_p"]["w"]
    mirror_n = d["input"]["w"] / d["ref"]["w"]
    # the bias output drives the reference device's gate, which sits at the
    # input pair's VGS
    vb = _vgs_at(kc.n, lmin, VDS_X[kit.name], i_core * mirror_p / d["ref"]["w"])
    i_side = i_core * mirror_p * _mirrored(kc, w_bp, l_bp, i_core, c.vdd - vb) * mirror_n

    # PMOS: every conducting device at one VSG
    w_u = plan.design["qbank"][0]["device"]["w"]
    w_pc = d["cross"]["w"] + (CODES - 1) * w_u
    vsg = _vgs_at(kc.p, lmin, None, i_side / w_pc)
    op_p = _pt(kc.p, lmin, vsg, vsg)
    r_t = 1.0 / (d["fine_q"]["w"] * _triode_g(kc, vq, facts.l_long_um))
    vout = c.vdd - vsg - d["cross"]["w"] * op_p.id * r_t

    # input pair under its cascode
    cas = plan.design["resistors"]
    ratio = cas["cas_bottom"]["l"] / (cas["cas_bottom"]["l"] + cas["cas_top"]["l"])
    vcas = ratio * c.vdd
    w1 = d["input"]["w"]
    vx = 0.3
    for _ in range(3):
        vgs2 = _vgs_at(kc.n, lmin, max(vout - vx, 0.06), i_side / w1)
        vx = min(max(vcas - vgs2, 0.06), c.vdd - 0.05)
    op_n = _pt(kc.n, lmin, _vgs_at(kc.n, lmin, vx, i_side / w1), vx)
    return Op(i_core, i_side, vsg, op_p, op_n, op_n.gm * w1, w_u * op_p.gm * kc.gscale, vout,
              vx, r_t)


def g_active(plan: Plan, op: Op, code: int) -> float:
    """Net negative conductance per side at a Q code and vq_nom."""
    w_m = plan.design["devices"]["cross"]["w"]
    gm_m = w_m * op.p.gm
    return gm_m / (1.0 + gm_m * op.r_t) + (2 * code - (CODES - 1)) * op.gm_u


def _idd(kit, plan, kc, op) -> float:
    """Supply current: both sides, the core and its mirrors, the cascode divider."""
    return (2.0 * op.i_side + op.i_core * (2.0 + MIRROR_P)
            + kc.corner.vdd / _cas_r(kit, plan.design))


def _cas_r(kit, d) -> float:
    r = d["resistors"]
    sq = (r["cas_top"]["l"] + r["cas_bottom"]["l"]) / r["cas_top"]["w"]
    return sq * kit.filter.res_ohm_sq


def _leakage(kit, plan, kc) -> float:
    """Subthreshold current of every device that holds vdd across it when
    en is low, from the tables at VGS = 0."""
    d = plan.design["devices"]
    vdd = kc.corner.vdd
    lmin = kit.filter.l_min_um
    n_off = _id(kc.n, lmin, 0.0, vdd)
    p_off = _id(kc.p, lmin, 0.0, vdd)
    w_n = 2 * d["input"]["w"] + d["ref"]["w"]
    w_p = d["bias_p"]["w"] * 2 + d["bias_out"]["w"] + d["bias_switch"]["w"]
    return n_off * w_n + p_off * w_p
