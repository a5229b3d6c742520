# =============================================================================
# reporting.py  --  report and files
# =============================================================================
"""sizing.md from its template, and the three files of a design point."""

from __future__ import annotations

import math
from pathlib import Path

from .. import bench, gmid, kits, netlist
from .spec import BANK_TIERS, KB, MARGIN, MISMATCH_SIGMA, Plan
from .detector import DWELL_MARGIN, SETTLE_MARGIN


def _fmt(value, spec="%.3f"):
    if value is None:
        return "none"
    if isinstance(value, float) and not math.isfinite(value):
        return "none"
    return spec % value


def report(plan: Plan) -> str:
    d = plan.design
    kit = d["kit"]
    fig = plan.derived["figures"]
    marg = plan.derived["margins"]
    limits = plan.derived["limits"]
    names = ("tt", "ss_hot", "ff_cold")

    def limit_text(row, unit=""):
        lo, hi = limits[row]
        parts = []
        if lo is not None:
            parts.append(f"at least {lo:g}{unit}")
        if hi is not None:
            parts.append(f"at most {hi:g}{unit}")
        return " and ".join(parts)

    spec_rows = [
        ("f_low", "f_low", 1e-9, "%.4f GHz", " GHz"), ("f_high", "f_high", 1e-9, "%.4f GHz", " GHz"),
        ("band_overlap", "overlap", 1e-6, "%.1f MHz", " MHz"), ("nf", "nf_db", 1, "%.2f dB", " dB"),
        ("p1db", "p1db_dbm", 1, "%.1f dBm", " dBm"), ("idd_on", "idd_ma", 1, "%.3f mA", " mA"),
        ("idd_off", "idd_off_ua", 1, "%.2e uA", " uA"),
    ]
    rows = []
    for row, key, scale, spec, unit in spec_rows:
        rows.append(dict(name=row, limit=limit_text(row, unit),
                         **{n: _fmt(fig[n][key] * scale, spec) for n in names},
                         margin=f"{marg[row] * 100:+.0f} %"))
    rows.append(dict(name="q_cal", limit=limit_text("q_cal"),
                     **{n: f"{fig[n]['q_window'][0]:.1f} to {_fmt(fig[n]['q_window'][1], '%.1f')}"
                        for n in names}, margin=f"{marg['q_cal'] * 100:+.0f} %"))
    rows.append(dict(name="nf_q", limit=limit_text("nf_q"),
                     **{n: f"{fig[n]['q_weakest']:.1f} to {_fmt(fig[n]['q_strongest'], '%.0f')}"
                        for n in names}, margin=f"{marg['nf_q'] * 100:+.0f} %"))

    cal = [
        ("net G of the tank's loss (mS)", lambda v: f"{v['g_loss_ms']:.3f}"),
        ("negative G at code 0 over loss, with mismatch, the worse of 2.44 GHz and the top "
         "of the range", lambda v: f"{v['code0_ratio']:.3f}"),
        ("mismatch rise of code-0 G", lambda v: f"{v['mismatch']:.2e}"),
        ("negative G at code 15 over loss", lambda v: f"{v['top_ratio']:.3f}"),
        ("step per code (mS)", lambda v: f"{v['step_ms']:.4f}"),
        ("first oscillating code", lambda v: _fmt(v["first_osc"], "%d")),
        ("highest code calibration can hold", lambda v: _fmt(v["held"], "%d")),
        ("Q_eff at the held code", lambda v: _fmt(v["q_held"], "%.1f")),
        ("Q_eff window", lambda v: f"{v['q_window'][0]:.1f} to {_fmt(v['q_window'][1], '%.1f')}"),
        ("fine-Q range above vq_nom, in codes", lambda v: f"{v['fine_up_steps']:.2f}"),
        ("centre shift of one Q step (MHz)", lambda v: f"{v['q_step_shift'] / 1e6:.2f}"),
        ("a tenth of the bandwidth at Q_eff 25 (MHz)", lambda v: f"{0.1 * v['bw'] / 1e6:.2f}"),
        ("band overlap at the worst Q code (MHz)", lambda v: f"{v['overlap'] / 1e6:.1f}"),
        ("supply current, every code (mA)", lambda v: f"{v['idd_ma']:.3f}"),
        ("output common mode (V)", lambda v: f"{v['vout']:.3f}"),
        ("input pair drain (V)", lambda v: f"{v['vx']:.3f}"),
        ("gain at Q_eff 25, the model's estimate (dB)", lambda v: f"{v['gain_db']:.1f}"),
        ("gamma of input and PMOS devices", lambda v: f"{v['gamma_n']:.2f}, {v['gamma_p']:.2f}"),
    ]
    calibration = [dict(name=label, **{n: fn(fig[n]) for n in names}) for label, fn in cal]
    sc = plan.derived["scan"]
    order = {n: list(sc["first"][n]) for n in names}        # the top of the range first

    def q_text(n, s):
        q = sc["q_held"][n][s]
        text = "none" if q is None else f"{q:.1f}"
        return text if s in sc["in_band"][n] else f"({text})"
    calibration += [
        dict(name="first unstable code in ngspice, per setting (fc, vt); the top of the "
                  "range first",
             **{n: ", ".join(f"{sc['first'][n][s]} ({s[0]}, {s[1]:g})" for s in order[n])
                for n in names}),
        dict(name="held code in ngspice, least over the settings",
             **{n: str(sc["held"][n]) for n in names}),
        dict(name="Q_eff at the held code in ngspice, per setting (top of the range, "
                  "out of band, in brackets)",
             **{n: ", ".join(q_text(n, s) for s in order[n]) for n in names}),
    ]

    det, times = plan.derived["detector"], plan.derived["timing"]
    wake = {c["name"]: c["wake"] for c in d["corners"]}
    temp = {c["name"]: c["temp"] for c in d["corners"]}
    thresholds = [det[n]["threshold_v"] * 1e3 for n in names]
    detector = [
        dict(name="calibration setting whose centre at its held code lies nearest "
                  "2.44 GHz in ngspice (fc, vt)",
             **{n: f"{wake[n]['fcode']}, {wake[n]['vt']:g} V" for n in names}),
        dict(name="held code at that setting", **{n: str(wake[n]["held_code"]) for n in names}),
        dict(name="centre at the held code, AC check of the sizer (GHz)",
             **{n: f"{wake[n]['f_held_ghz']:.4f}" for n in names}),
        dict(name="detector threshold, peak differential tank voltage (mV)",
             **{n: f"{det[n]['threshold_v'] * 1e3:.1f}" for n in names}),
        dict(name="bias settled to 1 % after en (ns)",
             **{n: f"{det[n]['settle_s'] * 1e9:.0f}" for n in names}),
        dict(name="tank thermal noise sqrt(kT/C), differential (uV rms)",
             **{n: f"{math.sqrt(KB * (temp[n] + 273.15) / wake[n]['tank_c_f']) * 1e6:.1f}"
                for n in names}),
    ]
    cal_d = d["calibration"]
    build_at = times["build_at"]

    history = []
    if plan.derived["history"]:
        for n, b in plan.derived["history"][0].items():
            history.append(dict(corner=n, f_model=f"{b['f_model'] / 1e9:.4f}",
                                f_sim=f"{b['f_sim'] / 1e9:.4f}", g0_model=f"{b['g0_model'] * 1e3:.3f}",
                                g0_sim=f"{b['g0_sim'] * 1e3:.3f}",
                                step_model=f"{b['step_model'] * 1e3:.4f}",
                                step_sim=f"{b['step_sim'] * 1e3:.4f}",
                                idd_model=f"{b['idd_model'] * 1e3:.3f}",
                                idd_sim=f"{b['idd_sim'] * 1e3:.3f}",
                                nf_model=f"{b['nf_model']:.2f}",
                                nf_sim=_fmt(b["nf_sim"], "%.2f")))
    errors = [_errors(n, b) for n, b in plan.derived["history"][0].items()] \
        if plan.derived["history"] else []
    before = {n: _errors(n, b) for n, b in FIRST_ROUND_2UM[kit].items()}
    compare = []
    final, noise = plan.derived["final_check"], plan.derived["noise_check"]
    for n in names:
        nf_sim = noise[n]["f_noise"]
        compare.append(dict(
            corner=n, f_pred=f"{fig[n]['f_centre'] / 1e9:.4f}", f_sim=f"{final[n][0]['f0'] / 1e9:.4f}",
            code=noise[n]["code"], q_pred=_fmt(noise[n]["q_model"], "%.1f"),
            q_sim=f"{noise[n]['q_eff']:.1f}", nf_pred=f"{fig[n]['nf_db']:.2f}",
            nf_sim=f"{10 * math.log10(nf_sim):.2f}" if nf_sim > 0 else "none",
            gain_pred=f"{fig[n]['gain_db']:.1f}", gain_sim=f"{noise[n]['gain_db']:.1f}",
            idd_pred=f"{fig[n]['idd_ma']:.3f}", idd_sim=f"{final[n][0]['idd'] * 1e3:.3f}"))
    tank = next(s for s in d["spirals"] if s["name"] == "tank")
    balun = next(s for s in d["spirals"] if s["name"] == "balun_series")
    return bench.render(
        "sizing.md.j2", kit=kit, limits_file=Path(gmid.LIMITS[kit]).name,
        tank_l=plan.derived["tank_model"].l_h, tank_text=_coil_text(tank),
        balun_text=_coil_text(balun), knobs=plan.knobs, n_balun=plan.derived["n_balun"], i_side=plan.derived["i_side"],
        step=plan.derived["step"], backoff=d["calibration"]["backoff"],
        vq_nom=d["controls"]["vq_nom"], margin=MARGIN, rows=rows, calibration=calibration,
        sigma=MISMATCH_SIGMA, matching=d["matching"], history=history, compare=compare,
        errors=errors, before=before, finger_um=kits.get(kit).filter.finger_um,
        tier=plan.derived["bank_tier"], tiers=BANK_TIERS + ((None, None, None),),
        p1db_unmet=marg["p1db"] < 0,
        scan_floor=sc["floor"], detector=detector,
        threshold_spread=(min(thresholds), max(thresholds)), cal=cal_d,
        clock_mhz=cal_d["clock_mhz"], build_ns=times["build_s"] * 1e9,
        build_at=f"{build_at[0]}, frequency code {build_at[1][0]}, vt {build_at[1][1]:g} V, "
                 f"Q code {build_at[2]}",
        dwell_margin=DWELL_MARGIN, settle_margin=SETTLE_MARGIN)


# First check round of the design points of commit c39b348, whose gm/ID
# tables were swept with 2 um fingers while the design drew about 5 um on
# SG13G2 and 2 um on SKY130: centre (Hz), net G at code 0 and code step (S),
# supply (A) and NF (dB), model then ngspice, as their sizing reports gave them.
FIRST_ROUND_2UM = {
    "ihp-sg13g2": {
        "tt":      (2.4428e9, 2.4569e9, 9.462e-3, 7.485e-3, 1.1376e-3, 1.0832e-3,
                    4.336e-3, 5.307e-3, 6.61, 7.50),
        "ss_hot":  (2.3478e9, 2.3549e9, 13.492e-3, 12.431e-3, 1.0932e-3, 0.9148e-3,
                    4.651e-3, 4.892e-3, 9.71, 11.98),
        "ff_cold": (2.5499e9, 2.5643e9, 5.925e-3, 4.050e-3, 1.1736e-3, 1.2512e-3,
                    3.825e-3, 5.272e-3, 5.16, 5.65),
    },
    "sky130": {
        "tt":      (2.3863e9, 2.5403e9, 3.315e-3, 3.250e-3, 0.4504e-3, 0.3514e-3,
                    4.303e-3, 4.216e-3, 7.91, 9.83),
        "ss_hot":  (2.2911e9, 2.4230e9, 5.007e-3, 5.447e-3, 0.4052e-3, 0.3002e-3,
                    4.124e-3, 3.912e-3, 9.81, 12.61),
        "ff_cold": (2.4919e9, 2.6541e9, 1.964e-3, 1.563e-3, 0.4964e-3, 0.4040e-3,
                    4.510e-3, 4.574e-3, 5.75, 6.99),
    },
}
ROUND_KEYS = ("f_model", "f_sim", "g0_model", "g0_sim", "step_model", "step_sim",
              "idd_model", "idd_sim", "nf_model", "nf_sim")


def _errors(corner: str, b) -> dict:
    """First-round model error against ngspice: relative for the supply,
    centre, net G at code 0 and step, in dB for NF."""
    if not isinstance(b, dict):
        b = dict(zip(ROUND_KEYS, b))

    def rel(key):
        return f"{(b[key + '_model'] / b[key + '_sim'] - 1.0) * 100:+.1f}"
    nf = "none" if b["nf_sim"] is None else f"{b['nf_model'] - b['nf_sim']:+.2f}"
    return dict(corner=corner, idd=rel("idd"), f=rel("f"), g0=rel("g0"), step=rel("step"), nf=nf)


def _coil_text(coil: dict) -> str:
    if "inductor2" in coil:
        p = coil["inductor2"]
        return f"inductor2, {p['nr_r']} turns, w {p['w_um']:g} um, d {p['d_um']:g} um"
    g = coil["geometry"]
    return (f"{g['turns']:g} turns, w {g['width_um']:g} um, s {g['space_um']:g} um, "
            f"d_out {g['d_out_um']:g} um")


def write(plan: Plan, out_dir: Path, command: str):
    """sizes.json, qfilter.spice and sizing.md of the design point."""
    d = plan.design
    d["generated"] = f"generated by {command}; do not edit"
    files = {
        "sizes.json": netlist.dumps(d),
        "qfilter.spice": netlist.render(d, "sizes.json"),
        "sizing.md": report(plan),
    }
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out_dir / name).write_text(text)
