# =============================================================================
# synthesis.py  --  design equations
# =============================================================================
"""Every size of the design point from the search's choices (tank, gm/ID of
each polarity, balun step-up)."""

from __future__ import annotations


from .. import kits, netlist
from .spec import (BIAS_FOOT_UM, BIAS_P_DENSITY, BITS, CODES, CORE_K, Choice, DEGENERATION,
                   DET_BIAS_OHM, DET_COUPLE_F, DET_DECOUPLE_F, DET_FILTER_F, DET_L_UM,
                   DET_MIRROR_UM, DET_RATIO, DET_RECT_UM, DET_UNIT_A, F0, F_TOP_RATIO,
                   GATE_SHORT_OHM, INPUT_SHUNT_OHM, MIRROR_N, MIRROR_P, Plan, RS, START_TRICKLE_UM, SizingError,
                   VDS_X, W0)
from .devices import (KitCorner, _bank, _core_vgs, _dev, _id, _matched, _mirror, _plate, _pt,
                      _ratioed, _resistor, _triode, _vgs_at, _vgs_for_gmid)
from .bias import g_active, operating
from .tank import _frequency_plan, g_loss, nearest_spiral, spiral_loss
from .qbank import bank_rules


def synthesise(kit_name: str, kcs: dict[str, KitCorner], tanks: list[dict],
               baluns: list[dict], choice: Choice, extra_loss: dict | None = None) -> Plan:
    """Every size from the choices.  The loss and the gm of the devices at each
    corner come from the operating point of the previous pass, three passes."""
    kit = kits.get(kit_name)
    mdl = tanks[int(choice.tank)]["model"]
    extra_loss = extra_loss or {}
    g_est = {name: spiral_loss(mdl, kc.corner) * (1.0 + extra_loss.get(name, 0.15)) + kc.dg
             for name, kc in kcs.items()}
    spread = {name: (1.0, 1.0) for name in kcs}
    plan = None
    for _ in range(3):
        plan = _build(kit, kcs, tanks, baluns, choice, g_est, spread)
        unit, gm_main = plan.derived["unit"], plan.derived["gm_main"]
        for name, kc in kcs.items():
            op = operating(kit, plan, kc)
            main = g_active(plan, op, 0) + (CODES - 1) * op.gm_u
            spread[name] = (main / gm_main, op.gm_u / unit)
            g_est[name] = g_loss(kit, plan, kc, op)
    return plan


def _build(kit: kits.Kit, kcs: dict, tanks: list[dict], baluns: list[dict], choice: Choice,
           g_loss: dict, spread: dict) -> Plan:
    """One pass of the design equations at the given loss and gm spread."""
    facts = kit.filter
    lmin = facts.l_min_um
    finger = facts.finger_um
    tt = kcs["tt"]
    tank = tanks[int(choice.tank)]
    mdl = tank["model"]
    l_half = 0.5 * mdl.l_h

    # PMOS density at tt
    vsg = _vgs_for_gmid(tt.p, lmin, None, choice.gmid_p)
    op_p = _pt(tt.p, lmin, vsg, vsg)

    # bank step, back-off and main pair from the oscillation, stability and
    # window rules
    g_top = {name: g_loss[name] - spiral_loss(mdl, kc.corner) * (1.0 - 1.0 / F_TOP_RATIO ** 2)
             for name, kc in kcs.items()}
    backoff, step, gm_main, tier = bank_rules(g_loss, spread, l_half, g_top)
    unit = 0.5 * step

    # fine-Q devices: fully on at vq_nom = 0, where they degenerate the pair
    # only a little, so that their spread over the corners barely moves the
    # pair's gm; raising vq turns the pair off and covers every code's gap
    long_l = facts.l_long_um
    vq_nom = 0.0
    degeneration = DEGENERATION
    gm_raw = gm_main * (1.0 + degeneration)
    r_t = degeneration / gm_raw
    w_t = 1.0 / (r_t * _triode(tt.p, long_l, tt.corner.vdd - vq_nom))

    # widths and the current they carry
    w_u = unit / op_p.gm
    w_m = gm_raw / op_p.gm
    i_side = (w_m + (CODES - 1) * w_u) * op_p.id

    # input pair, cascode and bias
    vds_x = VDS_X[kit.name]
    vgs_n = _vgs_for_gmid(tt.n, lmin, vds_x, choice.gmid_n)
    op_n = _pt(tt.n, lmin, vgs_n, vds_x)
    w1 = i_side / op_n.id
    gm1 = op_n.gm * w1
    # the reference repeats the input device's finger, about MIRROR_N times
    # fewer of them, and the drawn ratio sets the bias
    input_dev, ref = _mirror(w1, lmin, finger, MIRROR_N)
    i_ref = i_side * ref["nf"] / input_dev["nf"]
    i_core = i_ref / MIRROR_P
    vgs_core = _core_vgs(tt)
    w_core = i_core / _id(tt.n, 1.0, vgs_core, vgs_core)
    vgs_wide = _vgs_at(tt.n, 1.0, 0.5, i_core / (CORE_K * w_core))
    # the switch at Rbias's foot adds its channel resistance, so Rbias
    # carries the rest
    r_foot = 1.0 / (BIAS_FOOT_UM * _triode(tt.n, lmin, tt.corner.vdd))
    r_bias = (vgs_core - vgs_wide) / (i_core * (1.0 + tt.body)) - r_foot
    if r_bias <= 0.1 * r_foot:
        raise SizingError(f"Rbias of {r_bias:.0f} ohm is too small beside its switch")
    vgs2 = _vgs_at(tt.n, lmin, 0.3, i_side / w1)
    cas_ratio = (vds_x + vgs2) / tt.corner.vdd
    r_cas_total = tt.corner.vdd / 20e-6
    w_bp = max(2.0, i_core / BIAS_P_DENSITY)

    # gate short: its junctions add to the gates' capacitance
    w_gs = 1.0 / (GATE_SHORT_OHM * _triode(tt.n, lmin, tt.corner.vdd - vgs_n))
    # input shunt: while gshort is high it takes rfin to vss in front of the
    # input block, so an in-band tone is reflected at the port rather than
    # reaching the tank; its source sits at vss, so it sees the whole supply.
    # Its junctions hang on rfin, outside the balun, and are not folded into it
    w_sh = 1.0 / (INPUT_SHUNT_OHM * _triode(tt.n, lmin, tt.corner.vdd))

    # balun: lattice of two spirals and two MIMs at the gates
    cgg1 = (op_n.cgg + 2.0 * op_n.cgd) * w1 + tt.cj_n * w_gs
    # the step-up is held where the balun's capacitance still exceeds the
    # gates' by a fifth, so that the search sees a flat cost past it
    # instead of a point that cannot be evaluated
    n_balun = min(choice.n_balun, 1.0 / (1.2 * W0 * RS * cgg1))
    coil_s = nearest_spiral(baluns, n_balun * RS / W0)
    l_bs = coil_s["l_h"]
    c_total = 1.0 / (W0 ** 2 * l_bs)
    if c_total < 1.05 * cgg1:
        raise SizingError(f"balun step-up {n_balun:.2f}: the gates' {cgg1 * 1e15:.0f} fF "
                          f"exceed the balun's {c_total * 1e15:.0f} fF")
    coil_sh = nearest_spiral(baluns, l_bs / (1.0 + W0 ** 2 * l_bs * cgg1))
    c_bsh = c_total - cgg1
    c_in = 1.0 / (W0 * 0.2 * RS)
    c_vb = 1.0 / (W0 * 0.1 * RS)

    # mirrors and the bias core of repeated unit fingers, so that their
    # ratios hold whatever the finger width does to the current per um
    core, core_wide = _ratioed(w_core, 1.0, finger, CORE_K)
    bias_p, bias_out = _ratioed(w_bp, 0.5, finger, MIRROR_P)

    dens = facts.mim_af_um2
    design = {
        "generated": "",
        "kit": kit.name,
        "f0_hz": F0,
        "corners": [],
        "controls": {"vq_nom": round(vq_nom, 3)},
        "calibration": {"backoff": backoff, "start_code": 0},
        "devices": {
            "logic_p": _dev(1.0, lmin, finger), "logic_n": _dev(0.5, lmin, finger),
            "bias_switch": _dev(4.0, lmin, finger),
            "bias_foot": _dev(BIAS_FOOT_UM, lmin, finger),
            "tank_pullup": _dev(1.0, lmin, finger),
            "start": {"w": START_TRICKLE_UM[0], "l": START_TRICKLE_UM[1], "nf": 1},
            "core": core, "core_wide": core_wide, "bias_p": bias_p, "bias_out": bias_out,
            "ref": ref, "ref_cascode": dict(ref), "input": input_dev, "cascode": dict(input_dev),
            "cross": _matched(w_m, lmin, finger),
            "fine_q": _dev(w_t, long_l, finger),
            "varactor": {"w": 10.0, "l": 0.5, "nf": 2},
            "gate_short": _dev(w_gs, lmin, finger),
            "input_shunt": _dev(w_sh, lmin, finger),
            "det_source": _dev(w_bp * DET_UNIT_A / i_core, 0.5, finger),
            "det_rect": _dev(DET_RECT_UM, DET_L_UM, finger),
            "det_ref": _dev(2 * DET_RATIO * DET_RECT_UM, DET_L_UM, finger),
            "det_mirror": _dev(DET_MIRROR_UM, DET_L_UM, finger),
        },
        "resistors": {
            "bias": _resistor(r_bias, facts),
            "cas_top": _resistor(r_cas_total * (1.0 - cas_ratio), facts),
            "cas_bottom": _resistor(r_cas_total * cas_ratio, facts),
            "gate_bias": _resistor(20e3, facts),
            "det_bias": _resistor(DET_BIAS_OHM, facts),
        },
        "caps": {
            "vb_decouple": _plate(c_vb, dens, facts.mim_min_um),
            "cas_decouple": _plate(2e-12, dens, facts.mim_min_um),
            "input_block": _plate(c_in, dens, facts.mim_min_um),
            "balun_shunt": _plate(c_bsh, dens, facts.mim_min_um),
            "balun_series": _plate(c_total, dens, facts.mim_min_um),
            "tank_fixed": None,
            "det_decouple": _plate(DET_DECOUPLE_F, dens, facts.mim_min_um),
            "det_couple": _plate(DET_COUPLE_F, dens, facts.mim_min_um),
            "det_filter": _plate(DET_FILTER_F, dens, facts.mim_min_um),
        },
        "spirals": [dict(tank["coil"], name="tank"), dict(coil_s["coil"], name="balun_series"),
                    dict(coil_sh["coil"], name="balun_shunt")],
        "qbank": [{"device": dev, "switch": _dev(max(2.0, 0.2 * w_u * 2 ** k * 4), lmin, finger)}
                  for k, dev in enumerate(_bank(w_u, lmin, finger, BITS))],
        "fbank": [],
        "predicted": {},
    }
    for coil in design["spirals"]:
        role = coil["name"]
        if kit.name == "sky130":
            coil["net_a"], coil["net_b"] = netlist.SPIRALS[role]
    derived = dict(g_loss=dict(g_loss), step=step, unit=unit, gm_main=gm_main, gm_raw=gm_raw,
                   backoff=backoff, vq_nom=vq_nom, i_side=i_side, gm1=gm1, spread=dict(spread), l_half=l_half, cgg1=cgg1, l_bs=l_bs,
                   vsg=vsg, degeneration=degeneration, bank_tier=tier, n_balun=n_balun)
    plan = Plan(design, choice, derived)
    _frequency_plan(kit, kcs, plan)
    return plan
