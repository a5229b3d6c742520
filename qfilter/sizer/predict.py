# =============================================================================
# predict.py  --  predicted figures and margins
# =============================================================================
"""Every figure of a design point at every corner, and the margin of each
row at its worst corner."""

from __future__ import annotations

import math

from .. import equations, kits
from .spec import CODES, F0, F_BAND, OSC_MARGIN, Plan, RS, STABLE_MARGIN, W0
from .devices import _pt, _vgs_at
from .bias import _idd, _leakage, g_active, mismatch_rel, operating
from .tank import _balun_n_eff, centre, g_loss, spiral_loss
from .compression import amplitude_1db


def figures(kit_name: str, plan: Plan, kcs: dict) -> dict:
    """Predicted figures per corner and their margins against the limits."""
    kit = kits.get(kit_name)
    facts = kit.filter
    d = plan.design
    l_half = plan.derived["l_half"]
    backoff = d["calibration"]["backoff"]
    out = {}
    for name, kc in kcs.items():
        c = kc.corner
        op = operating(kit, plan, kc)
        g = g_loss(kit, plan, kc, op)
        act = [g_active(plan, op, code) for code in range(CODES)]
        osc = next((code for code in range(CODES) if act[code] >= g), None)
        held = None if osc is None else osc - backoff

        def q_of(ga):
            return 1.0 / (W0 * l_half * (g - ga)) if ga < g else math.inf

        window = (q_of(g - backoff * (act[1] - act[0])), q_of(g - (backoff - 1) * (act[1] - act[0])))
        q_held = q_of(act[held]) if held is not None and held >= 0 else None

        # fine range around vq_nom
        op0 = operating(kit, plan, kc, vq=0.0)
        fine_up = g_active(plan, op0, 0) - act[0]

        # weakest setting: vq at vdd, the main pair off, the bank alone
        w_u = d["qbank"][0]["device"]["w"]
        vsg_w = _vgs_at(kc.p, facts.l_min_um, None, op.i_side / ((CODES - 1) * w_u))
        gm_u_w = w_u * _pt(kc.p, facts.l_min_um, vsg_w, vsg_w).gm
        q_weakest = q_of(-(CODES - 1) * gm_u_w)
        q_strongest = q_of(g_active(plan, op0, CODES - 1))

        # centre frequencies
        f = {}
        for qcode in (0, CODES - 1):
            for fcode in range(CODES):
                for vt_hi in (False, True):
                    f[(qcode, fcode, vt_hi)] = centre(kit, plan, kc, op, qcode, fcode, vt_hi)
        f_low = max(f[(q, CODES - 1, True)] for q in (0, CODES - 1))
        f_high = min(f[(q, 0, False)] for q in (0, CODES - 1))
        overlap = math.inf
        for q in (0, CODES - 1):
            for k in range(CODES - 1):
                hi_next = f[(q, k + 1, False)]
                lo_this = f[(q, k, True)]
                if hi_next >= F_BAND[0] and lo_this <= F_BAND[1]:
                    overlap = min(overlap, hi_next - lo_this)
        shift = abs(centre(kit, plan, kc, op, 1, 8, False) - centre(kit, plan, kc, op, 0, 8, False))
        f_top = max(f[(0, 0, vt_hi)] for vt_hi in (False, True))
        g_top = g - spiral_loss(plan.derived["tank_model"], c) * (1.0 - (F0 / f_top) ** 2)

        # noise figure at Q_eff 25
        n_eff, r_loss = _balun_n_eff(plan, kc)
        w_pc = d["devices"]["cross"]["w"] + (CODES - 1) * w_u
        gamma_p = op.p.gamma
        gamma_n = op.n.gamma
        t_ratio = (c.temp_c + 273.15) / equations.T0
        side = t_ratio * (gamma_n * op.gm1 + gamma_p * op.p.gm * w_pc + g)
        f_noise = 1.0 + kc.fscale * (r_loss / RS + 2.0 * side / (op.gm1 ** 2 * n_eff ** 2 * RS))
        r25 = 25.0 * W0 * l_half
        gain = 2.0 * op.gm1 * n_eff * r25

        # compression at the top of the Q window
        q_top = window[1] if math.isfinite(window[1]) else 100.0
        g_net = 1.0 / (W0 * l_half * q_top)
        a_act = g - g_net
        need = (g - g_net / 0.891) / a_act if a_act > 0 else 1.0
        head = min(op.vout - op.vx - 0.1, c.vdd - op.vout - 0.1)
        amp = min(amplitude_1db(kc, facts.l_min_um, op.vsg, need), head)
        emf = 2.0 * max(amp, 1e-4) / (op.gm1 * n_eff / g_net)
        p1db = 10.0 * math.log10((emf / 2.0) ** 2 / (2.0 * RS) / 1e-3)

        idd = _idd(kit, plan, kc, op)
        leak = _leakage(kit, plan, kc)
        mm = mismatch_rel(kit, d["devices"]["input"]["w"], op.n.gm_id)
        out[name] = dict(
            idd_ma=idd * 1e3, idd_off_ua=leak * 1e6, i_side_ma=op.i_side * 1e3,
            vout=op.vout, vx=op.vx, vsg=op.vsg, g_loss_ms=g * 1e3,
            g_code0_ms=act[0] * 1e3, g_top_ms=act[-1] * 1e3, step_ms=(act[1] - act[0]) * 1e3,
            first_osc=osc, held=held, q_held=q_held, q_window=window,
            code0_ratio=max(act[0] * (1.0 + mm) / g, act[0] * (1.0 + mm) / g_top),
            top_ratio=act[-1] / g, mismatch=mm, f_top=f_top,
            fine_up_steps=fine_up / (act[1] - act[0]), q_weakest=q_weakest,
            q_strongest=q_strongest, f_low=f_low, f_high=f_high, overlap=overlap,
            q_step_shift=shift, bw=F0 / 25.0,
            nf_db=10.0 * math.log10(f_noise), gain_db=20.0 * math.log10(gain),
            p1db_dbm=p1db, amp_1db=amp, gm1_ms=op.gm1 * 1e3, gamma_n=gamma_n,
            gamma_p=gamma_p, f_centre=centre(kit, plan, kc, op, 0, 8, False))
    return out


def margins(fig: dict, limits: dict) -> dict:
    """Relative margin of every row at its worst corner (negative: unmet)."""
    band = F_BAND[1] - F_BAND[0]
    m = {}
    m["f_low"] = min((limits["f_low"][1] * 1e9 - v["f_low"]) / band for v in fig.values())
    m["f_high"] = min((v["f_high"] - limits["f_high"][0] * 1e9) / band for v in fig.values())
    m["band_overlap"] = min(v["overlap"] / band for v in fig.values())
    lows = [v["q_window"][0] for v in fig.values()]
    m["q_cal"] = min(lows) / limits["q_cal"][0] - 1.0
    m["nf"] = min(1.0 - v["nf_db"] / limits["nf"][1] for v in fig.values())
    m["nf_q"] = min(min(25.0 / v["q_weakest"] - 1.0, v["q_strongest"] / 25.0 - 1.0)
                    for v in fig.values())
    m["p1db"] = min(v["p1db_dbm"] - limits["p1db"][0] for v in fig.values()) / 10.0
    m["idd_on"] = min(1.0 - v["idd_ma"] / limits["idd_on"][1] for v in fig.values())
    m["idd_off"] = min(1.0 - v["idd_off_ua"] / limits["idd_off"][1] for v in fig.values())
    m["stable_code0"] = min(STABLE_MARGIN + 1.0 - v["code0_ratio"] for v in fig.values()) \
        / STABLE_MARGIN - 1.0
    m["oscillates_top"] = min(v["top_ratio"] - 1.0 - OSC_MARGIN for v in fig.values()) \
        / OSC_MARGIN + 1.0
    m["q_step_shift"] = min(1.0 - v["q_step_shift"] / (0.1 * v["bw"]) for v in fig.values())
    held = [v["held"] for v in fig.values()]
    m["backoff"] = -1.0 if any(h is None or h < 0 for h in held) else 1.0
    return m


def _describe(row: str, fig: dict) -> str:
    keys = {"f_low": "f_low", "f_high": "f_high", "band_overlap": "overlap",
            "nf": "nf_db", "p1db": "p1db_dbm", "idd_on": "idd_ma", "idd_off": "idd_off_ua"}
    if row in keys:
        return ", ".join(f"{n} {v[keys[row]]:.4g}" for n, v in fig.items())
    if row == "q_cal":
        return ", ".join(f"{n} window {v['q_window'][0]:.1f} to {v['q_window'][1]:.1f}"
                         for n, v in fig.items())
    return "see the sizing report"
