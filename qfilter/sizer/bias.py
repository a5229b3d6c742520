# =============================================================================
# bias.py  --  operating point at a corner
# =============================================================================
"""Bias core, mirrors, the PMOS devices at one VSG and the input pair under
its cascode; the net negative conductance per code; supply current and
leakage; the code-0 rise under the input pair's mismatch."""

from __future__ import annotations

from dataclasses import dataclass

from scipy.optimize import brentq

from .. import kits, matching
from .spec import CODES, MIRROR_P, MISMATCH_SIGMA, Plan, SizingError
from .devices import KitCorner, _pt, _triode, _vgs_at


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
    # the wide core device's source sits at i*Rbias over the substrate, so its
    # threshold rises by body times that, and the loop sees Rbias (1 + body)
    # times larger
    n_body = 1.0 + kc.body

    def err(i):
        v1 = _vgs_at(kc.n, 1.0, None, i / w_core)
        v2 = _vgs_at(kc.n, 1.0, 0.5, i / w_wide)
        return v1 - v2 - i * r_bias * n_body
    i_lo = 1.05 * w_wide * _pt(kc.n, 1.0, kc.n.vgs.start + 0.1, 0.5).id
    i_hi = 0.95 * w_core * _pt(kc.n, 1.0, kc.corner.vdd - 0.05, kc.corner.vdd - 0.05).id
    try:
        i_core = brentq(err, i_lo, i_hi, xtol=1e-12) * kc.iscale
    except (ValueError, SizingError):
        raise SizingError(f"the bias core has no operating point at {c.name}") from None
    mirror_p = d["bias_out"]["w"] / d["bias_p"]["w"]
    mirror_n = d["input"]["w"] / d["ref"]["w"]
    i_side = i_core * mirror_p * mirror_n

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
    n_off = _pt(kc.n, lmin, 0.0, vdd).id
    p_off = _pt(kc.p, lmin, 0.0, vdd).id
    w_n = 2 * d["input"]["w"] + d["ref"]["w"]
    w_p = d["bias_p"]["w"] * 2 + d["bias_out"]["w"] + d["bias_switch"]["w"]
    return n_off * w_n + p_off * w_p
