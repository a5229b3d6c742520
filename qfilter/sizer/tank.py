# =============================================================================
# tank.py  --  tank and frequency plan
# =============================================================================
"""Spiral candidates, the loss and capacitance per side of the tank, its
centre frequency, the frequency bank, fixed capacitor and varactor that
cover the band, the balun's step-up and the tank's thermal noise."""

from __future__ import annotations

import math

from .. import kits, netlist, spiral
from .spec import (BITS, CODES, Corner, DET_UNIT_A, F0, F_BAND, KB, LOAD_F, MARGIN, Plan, RS,
                   VARACTOR_FINGER_UM, W0)
from .devices import KitCorner, _dev, _fingers, _plate, _plate_c, _pt, _triode, _vgs_at
from .bias import Op, operating


def spiral_candidates(kit_name: str) -> list[dict]:
    """Every spiral entry of a coarse grid, with its model."""
    kit = kits.get(kit_name)
    found = []
    if kit.name == "ihp-sg13g2":
        for turns in (1, 2, 3, 4, 5, 6, 7):
            for w in (4.0, 6.0, 8.0, 10.0):
                for d in (40.0, 60.0, 80.0, 100.0, 120.0, 140.0, 160.0):
                    coil = {"inductor2": {"w_um": w, "s_um": 2.1, "d_um": d, "nr_r": turns}}
                    found.append(coil)
    else:
        for turns in (2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0):
            for w in (6.0, 8.0, 10.0, 12.0, 14.0):
                for d_out in (120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 240.0, 260.0, 300.0):
                    geo = {"shape": "square", "turns": turns, "width_um": w, "space_um": 2.0,
                           "d_out_um": d_out}
                    found.append({"geometry": geo, "marker_um": 2.0})
    out = []
    for coil in found:
        try:
            geo = netlist.spiral_geometry(kit.name, dict(coil, name="x"))
        except netlist.DesignError:
            continue
        if geo.d_in_um < 0.25 * geo.d_out_um:
            continue
        mdl = spiral.model(kit.name, geo)
        out.append(dict(coil=coil, model=mdl, l_h=mdl.l_h, d_out=geo.d_out_um))
    out.sort(key=lambda c: (c["l_h"], c["d_out"]))
    return out


def nearest_spiral(candidates: list[dict], l_h: float) -> dict:
    """Of the spirals whose L lies within 3 % of l_h, the one of the best
    model Q (held at the DC floor), then the smallest; else the nearest L."""
    close = [c for c in candidates if abs(c["l_h"] / l_h - 1.0) <= 0.03]
    if close:
        return min(close, key=lambda c: (-round(c["model"].q0, 2), c["d_out"],
                                         abs(c["l_h"] - l_h)))
    return min(candidates, key=lambda c: abs(math.log(c["l_h"] / l_h)))


def spiral_loss(mdl: spiral.Model, c: Corner) -> float:
    """Parallel conductance per side of half the differential tank spiral."""
    r_half = 0.5 * mdl.r_ohm(c.temp_c, c.rscale)
    l_half = 0.5 * mdl.l_h
    return r_half / (W0 * l_half) ** 2


def c_side(kit: kits.Kit, plan: Plan, kc: KitCorner, op: Op, qcode: int, fcode: int,
           vt_high_c: bool, parts: bool = False):
    """Capacitance per side to AC ground; parts=True returns the pieces."""
    facts = kit.filter
    d = plan.design
    lmin = facts.l_min_um
    w_u = d["qbank"][0]["device"]["w"]
    w_m = d["devices"]["cross"]["w"]
    w_pc = w_m + (CODES - 1) * w_u
    p_off = _pt(kc.p, lmin, 0.0, op.vsg)
    cross_on = w_m + qcode * w_u
    cross_off = (CODES - 1 - qcode) * w_u
    pieces = {
        "pmos_gate": (op.p.cgg - op.p.cgd) * w_pc,
        "pmos_miller": 4.0 * (op.p.cgd * cross_on + p_off.cgd * cross_off),
        "pmos_drain": kc.cj_p * (w_m + 2 * (CODES - 1) * w_u),
        "cascode": (kc.cj_n + _pt(kc.n, lmin, 0.5, op.vout - op.vx).cgd)
                   * d["devices"]["cascode"]["w"],
        "spiral": 0.5 * plan.derived["tank_c"] * kc.corner.cscale,
        "load": LOAD_F,
        "detector": _detector_c(kit, plan, kc),
    }
    scale = facts.mim_scale.get(kc.corner.cap, 1.0)
    dens = facts.mim_af_um2
    bank = 0.0
    for k, bit in enumerate(d["fbank"]):
        if bit["cap"] is None:
            continue
        ck = _plate_c(bit["cap"], dens) * scale
        if (fcode >> k) & 1:
            bank += ck
        else:
            cn = kc.cj_n * bit["switch"]["w"] + kc.cj_p * bit["pull_up"]["w"]
            bank += ck * cn / (ck + cn)
    pieces["fbank"] = bank
    if d["caps"]["tank_fixed"]:
        pieces["fixed"] = 2.0 * _plate_c(d["caps"]["tank_fixed"], dens) * scale
    w_var = d["devices"]["varactor"]["w"]
    pieces["varactor"] = w_var * (kc.var_hi if vt_high_c else kc.var_lo)
    pieces["correction"] = kc.dc
    if parts:
        return pieces
    return sum(pieces.values())


def _detector_c(kit: kits.Kit, plan: Plan, kc: KitCorner) -> float:
    """Coupling capacitor in series with the rectifier's gate."""
    d = plan.design
    cc = _plate_c(d["caps"]["det_couple"], kit.filter.mim_af_um2)
    rect = d["devices"]["det_rect"]
    vg = _vgs_at(kc.n, rect["l"], None, DET_UNIT_A / rect["w"])
    cg = _pt(kc.n, rect["l"], vg, vg).cgg * rect["w"]
    return cc * cg / (cc + cg)


def centre(kit, plan, kc, op, qcode, fcode, vt_high_c) -> float:
    c = c_side(kit, plan, kc, op, qcode, fcode, vt_high_c)
    return 1.0 / (2.0 * math.pi * math.sqrt(plan.derived["l_half"] * c))


def g_loss(kit: kits.Kit, plan: Plan, kc: KitCorner, op: Op) -> float:
    """Loss conductance per side at 2.44 GHz."""
    d = plan.design
    mdl = plan.derived["tank_model"]
    g = spiral_loss(mdl, kc.corner)
    w_u = d["qbank"][0]["device"]["w"]
    g += op.p.gds * (d["devices"]["cross"]["w"] + (CODES - 1) * w_u)
    w_var = d["devices"]["varactor"]["w"]
    g += W0 * w_var * kc.var_hi / 40.0                       # varactor Q of 40
    g += 1.0 / (d["resistors"]["det_bias"]["l"] / kit.filter.res_width_um
                * kit.filter.res_ohm_sq)                     # detector bias resistor
    ron_um = 1.0 / _triode(kc.n, kit.filter.l_min_um, kc.corner.vdd)
    for bit in d["fbank"][2:]:                               # two MSBs at mid-band
        ck = _plate_c(bit["cap"], kit.filter.mim_af_um2)
        g += (W0 * ck) ** 2 * ron_um / bit["switch"]["w"]
    return g + kc.dg


def _frequency_plan(kit: kits.Kit, kcs: dict, plan: Plan):
    """Fixed MIM, bank LSB and varactor so that the band is covered with
    its margin at the extreme corners and adjacent bands overlap."""
    facts = kit.filter
    d = plan.design
    tank = next(s for s in d["spirals"] if s["name"] == "tank")
    geo = netlist.spiral_geometry(kit.name, tank)
    mdl = spiral.model(kit.name, geo)
    plan.derived["tank_model"] = mdl
    plan.derived["tank_c"] = mdl.c_f
    dens = facts.mim_af_um2
    margin = MARGIN * (F_BAND[1] - F_BAND[0])
    l_half = plan.derived["l_half"]
    ron_target = {}

    # placeholder bank, so that c_side() sees the switch widths
    d["devices"]["varactor"] = {"w": 10.0, "l": 0.5, "nf": 2}
    d["caps"]["tank_fixed"] = None
    tt = kcs["tt"]
    ron_um = 1.0 / _triode(tt.n, facts.l_min_um, tt.corner.vdd)

    def bank(c_u):
        bits = []
        for k in range(BITS):
            ck = c_u * 2 ** k
            ron = 1.0 / (W0 * ck * 40.0)                     # Q of each side's switched cap 40
            w_sw = max(1.0, ron_um / ron)
            bits.append({"cap": _plate(ck, dens, facts.mim_min_um),
                         "switch": _dev(w_sw, facts.l_min_um, facts.finger_um),
                         "pull_up": _dev(0.5, facts.l_min_um, facts.finger_um)})
        return bits

    ss, ff = kcs["ss_hot"], kcs["ff_cold"]
    op_ss, op_ff = operating(kit, plan, ss), operating(kit, plan, ff)
    c_hi = 1.0 / (l_half * (2 * math.pi * (F_BAND[1] + margin)) ** 2)
    c_lo = 1.0 / (l_half * (2 * math.pi * (F_BAND[0] - margin)) ** 2)
    c_u = 40e-15
    for _ in range(6):
        d["fbank"] = bank(c_u)
        d["devices"]["varactor"]["w"] = 1.0
        # f_high holds at the Q code with more capacitance, f_low at the one
        # with less, as the tune bench takes each at the worse of its codes
        p_ss = max(sum(v for k, v in c_side(kit, plan, ss, op_ss, q, 0, False,
                                            parts=True).items() if k != "varactor")
                   for q in (0, CODES - 1))
        p_ff = min(sum(v for k, v in c_side(kit, plan, ff, op_ff, q, CODES - 1, True,
                                            parts=True).items()
                       if k not in ("varactor", "fbank"))
                   for q in (0, CODES - 1))
        m_ss = facts.mim_scale.get(ss.corner.cap, 1.0)
        m_ff = facts.mim_scale.get(ff.corner.cap, 1.0)
        span = min(kc.var_hi - kc.var_lo for kc in kcs.values())
        c_overlap = 2.0 * c_lo * margin / F0          # the overlap margin, as capacitance
        w_var = (c_u * max(facts.mim_scale.get(kc.corner.cap, 1.0) for kc in kcs.values())
                 + c_overlap) / span
        # fixed part from the f_high corner, bank from the f_low corner
        c_fix = (c_hi - p_ss - w_var * ss.var_lo) / m_ss
        need = c_lo - p_ff - c_fix * m_ff - w_var * ff.var_hi
        c_u_new = max(need / ((CODES - 1) * m_ff), 2e-15)
        if abs(c_u_new / c_u - 1.0) < 1e-3:
            c_u = c_u_new
            break
        c_u = c_u_new
    d["fbank"] = bank(c_u)
    d["devices"]["varactor"] = {"w": round(max(w_var, 1.0), 2), "l": 0.5,
                                "nf": _fingers(w_var, VARACTOR_FINGER_UM)}
    if c_fix <= 0:
        plan.derived["c_fix_short"] = -c_fix
        d["caps"]["tank_fixed"] = None
    else:
        d["caps"]["tank_fixed"] = _plate(0.5 * c_fix, dens, facts.mim_min_um)
    plan.derived["c_u"] = c_u
    plan.derived["c_fix"] = c_fix


def _balun_n_eff(plan: Plan, kc: KitCorner) -> tuple[float, float]:
    """Differential step-up and series loss of the lattice balun."""
    coil = next(s for s in plan.design["spirals"] if s["name"] == "balun_series")
    kit = plan.design["kit"]
    mdl = spiral.model(kit, netlist.spiral_geometry(kit, coil))
    n = W0 * mdl.l_h / RS
    r = mdl.r_ohm(kc.corner.temp_c, kc.corner.rscale)
    r_loss = 0.5 * r                                         # the two branches in parallel
    return n * RS / (RS + r_loss), r_loss


def vt_is_high_c(kc: KitCorner, vt: float) -> bool:
    """Whether vt at 0 or at vdd gives the varactor's larger capacitance."""
    return kc.var_zero_high if vt == 0.0 else not kc.var_zero_high


def tank_noise(kit: kits.Kit, plan: Plan, kc: KitCorner, fcode: int, vt: float) -> dict:
    """Loss conductance and capacitance of the differential tank at code 0,
    and its thermal noise voltage sqrt(kT/C)."""
    op = operating(kit, plan, kc)
    g_diff = 0.5 * g_loss(kit, plan, kc, op)
    # a varactor voltage between the ends takes the capacitance in proportion
    c_ends = {v: 0.5 * c_side(kit, plan, kc, op, 0, fcode, vt_is_high_c(kc, v))
              for v in (0.0, kc.corner.vdd)}
    share = min(max(vt / kc.corner.vdd, 0.0), 1.0)
    c_diff = c_ends[0.0] + share * (c_ends[kc.corner.vdd] - c_ends[0.0])
    kelvin = kc.corner.temp_c + 273.15
    return dict(g_s=g_diff, c_f=c_diff, v_rms=math.sqrt(KB * kelvin / c_diff))
