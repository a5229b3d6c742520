# =============================================================================
# flow.py  --  the whole sizing flow
# =============================================================================
"""The whole flow from the specification to a design point with its check
runs attached."""

from __future__ import annotations

from pathlib import Path

from .. import kits, matching
from .spec import BANK_TIERS, MISMATCH_SIGMA, Plan, SizingError, specification
from .devices import characterise, check_fingers, tables
from .bias import operating
from .tank import _frequency_plan, g_loss, spiral_candidates, spiral_loss, tank_noise
from .predict import _describe, figures, margins
from .checks import check, check_noise, correct, correct_noise
from .qbank import calibration_from_scan, scan
from .optimise import ESTIMATED, SCANNED, search
from .detector import CLOCK_HZ, DET_SAMPLES, detect, timing, wake_settings


CHECK_ROUNDS = 2
RESEARCH_TANKS = 2               # tank choices searched again after a check round
TRIM_ROUNDS = 2                  # corrections and frequency plans on the final design


def size(kit_name: str, tables_dir: Path, workdir: Path, jobs: int = 3, log=print) -> Plan:
    """Design point of the kit, with the check runs and the figures attached."""
    kit = kits.get(kit_name)
    if kit.filter is None:
        raise SizingError(f"kit {kit.name} has no filter facts")
    limits, corners = specification(kit.name)
    kcs = tables(kit.name, tables_dir, corners)
    tanks = spiral_candidates(kit.name)
    baluns = tanks
    for kc in kcs.values():
        characterise(kit.name, kc, 0.5 * kc.corner.vdd, workdir / f"char_{kc.corner.name}")

    extra = None
    history = []
    plan = None
    only = None
    for round_ in range(CHECK_ROUNDS + 1):
        try:
            plan, fig, marg = search(kit.name, kcs, limits, tanks, baluns, extra, log=log,
                                     only=only, jobs=jobs)
        except SizingError:
            if only is None:
                raise
            log("sizer: no point of the best tank choices could be evaluated after the "
                "correction; every tank choice is searched again")
            plan, fig, marg = search(kit.name, kcs, limits, tanks, baluns, extra, log=log,
                                     jobs=jobs)
        check_fingers(kit, plan.design)
        # after the first round only the best tank choices are searched again
        ranked = sorted(plan.derived["tank_scores"], key=plan.derived["tank_scores"].get)
        only = ranked[:RESEARCH_TANKS]
        if round_ == CHECK_ROUNDS:
            break
        sim = check(kit.name, plan, kcs, workdir / f"check{round_}", jobs)
        before = correct(kit.name, plan, kcs, sim)
        nf_before = correct_noise(kit.name, plan, kcs,
                                  check_noise(kit.name, plan, kcs, workdir / f"check{round_}",
                                              jobs))
        for name in before:
            before[name]["nf_model"], before[name]["nf_sim"] = nf_before[name]
        history.append(before)
        extra = {}
        for name, kc in kcs.items():
            op = operating(kit, plan, kc)
            base = spiral_loss(plan.derived["tank_model"], kc.corner)
            extra[name] = (g_loss(kit, plan, kc, op) - kc.dg) / base - 1.0
        log(f"sizer: check round {round_ + 1}: " + ", ".join(
            f"{n} f {b['f_sim'] / 1e9:.4f} GHz (model {b['f_model'] / 1e9:.4f}), "
            f"G0 {b['g0_sim'] * 1e3:.3f} mS (model {b['g0_model'] * 1e3:.3f})"
            for n, b in before.items()))

    # the last search moved the design away from the point the corrections
    # were taken at: correct again on this design and re-plan the MIM bank,
    # the fixed capacitor and the varactor, which nothing else depends on
    for trim in range(TRIM_ROUNDS):
        sim = check(kit.name, plan, kcs, workdir / f"trim{trim}", jobs)
        before = correct(kit.name, plan, kcs, sim)
        correct_noise(kit.name, plan, kcs,
                      check_noise(kit.name, plan, kcs, workdir / f"trim{trim}", jobs))
        _frequency_plan(kit, kcs, plan)
        log(f"sizer: trim {trim + 1}: " + ", ".join(
            f"{n} f {b['f_sim'] / 1e9:.4f} GHz (model {b['f_model'] / 1e9:.4f})"
            for n, b in before.items()))
    fig = figures(kit.name, plan, kcs)
    marg = margins(fig, limits)

    held_rows = {k: v for k, v in marg.items() if k not in ESTIMATED + SCANNED}
    worst = min(held_rows, key=held_rows.get)
    for row in ESTIMATED:
        if marg[row] < 0:
            log(f"sizer: row {row} is unmet by the sizer's estimate ({_describe(row, fig)})")
    if marg[worst] < 0:
        raise SizingError(f"the specification cannot be met: row {worst} misses by "
                          f"{-marg[worst] * 100:.1f} % of its limit at the best design point "
                          f"found ({_describe(worst, fig)})")
    # the back-off and the held codes come from ngspice's scan of every code
    # at both ends of the tuning range; the model's figures are then taken
    # again at that back-off
    d = plan.design
    cal = calibration_from_scan(plan, scan(kit.name, plan, kcs, workdir / "scan", jobs))
    if cal["backoff"] != d["calibration"]["backoff"]:
        log(f"sizer: ngspice's scan sets the back-off to {cal['backoff']} "
            f"(the model's was {d['calibration']['backoff']})")
    d["calibration"]["backoff"] = cal["backoff"]
    fig = figures(kit.name, plan, kcs)
    marg = margins(fig, limits)
    plan.derived["figures"] = fig
    plan.derived["margins"] = marg
    plan.derived["history"] = history
    plan.derived["limits"] = limits
    plan.derived["scan"] = cal
    plan.derived["final_check"] = check(kit.name, plan, kcs, workdir / "final", jobs)
    plan.derived["noise_check"] = check_noise(kit.name, plan, kcs, workdir / "final", jobs)
    plan.derived["kcs"] = kcs

    # the wake bench calibrates at the setting whose centre at its held code
    # lies nearest 2.44 GHz in ngspice; the detector's threshold and the bias
    # settling set the controller's counts
    wake = wake_settings(kit.name, plan, kcs, cal, workdir / "centre", jobs)
    det = detect(kit.name, plan, kcs, {n: (w["fcode"], w["vt"]) for n, w in wake.items()},
                 workdir / "detect", jobs)
    times = timing(kit, plan, kcs, cal, det)
    plan.derived["detector"] = det
    plan.derived["timing"] = times

    d["corners"] = []
    for n, kc in kcs.items():
        noise = tank_noise(kit, plan, kc, wake[n]["fcode"], wake[n]["vt"])
        d["corners"].append({
            "name": n, "temp": kc.corner.temp_c, "vdd": kc.corner.vdd,
            "held_code": cal["held"][n],
            "wake": dict(fcode=wake[n]["fcode"], vt=round(wake[n]["vt"], 4),
                         held_code=wake[n]["code"],
                         f_held_ghz=round(wake[n]["f_held"] / 1e9, 5),
                         tank_g_s=float(f"{noise['g_s']:.6g}"),
                         tank_c_f=float(f"{noise['c_f']:.6g}"),
                         det_threshold_mv=round(det[n]["threshold_v"] * 1e3, 2))})
    d["calibration"] = {
        "start_code": 0, "settle_cycles": times["settle"], "dwell_cycles": times["dwell"],
        "samples": DET_SAMPLES, "backoff": cal["backoff"],
        "clock_mhz": int(round(CLOCK_HZ / 1e6)),
        "held_code": {n: cal["held"][n] for n in kcs}}
    d["predicted"] = {n: {k: (round(v, 6) if isinstance(v, float) else v)
                          for k, v in fig[n].items() if k in PREDICTED}
                      for n in kcs}
    d["matching"] = _matching(plan, fig, workdir / "matching")
    check_fingers(kit, d)
    return plan


def _matching(plan: Plan, fig: dict, workdir: Path) -> dict:
    """Offset figures of both pairs from the kit's whole mismatch model, and
    code 0 checked once more with the input pair's figure; the search took
    its threshold term alone."""
    d = plan.design
    w_side = d["devices"]["cross"]["w"] + sum(b["device"]["w"] for b in d["qbank"])
    cross_id = plan.derived["i_side"] * d["devices"]["cross"]["w"] / w_side
    out = matching.stated(d, cross_id, plan.derived["i_side"], workdir)
    scale = (out["input_sigma_mv"] / out["input_vt_sigma_mv"]) ** 2
    ratio = max(v["code0_ratio"] / (1.0 + v["mismatch"]) * (1.0 + v["mismatch"] * scale)
                for v in fig.values())
    stable = BANK_TIERS[min(plan.derived["bank_tier"], len(BANK_TIERS) - 1)][2]
    if ratio > 1.0 - stable:
        raise SizingError(f"code 0 is not stable with the input pair's offset of "
                          f"{out['input_sigma_mv']:.3f} mV: negative G at {ratio:.3f} of the "
                          f"loss, over {1.0 - stable:.2f}")
    return dict(out, code0_sigma=MISMATCH_SIGMA, code0_ratio=round(ratio, 4),
                cross_id_ua=round(cross_id * 1e6, 2))


PREDICTED = ("idd_ma", "idd_off_ua", "f_low", "f_high", "overlap", "first_osc", "held",
             "q_held", "nf_db", "gain_db", "p1db_dbm", "q_step_shift", "f_centre")
