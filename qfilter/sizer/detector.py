# =============================================================================
# detector.py  --  peak detector, wake setting and the controller's timing
# =============================================================================
"""Detector threshold and bias settling from ngspice, the calibration
setting nearest 2.44 GHz at its held code, and the controller's dwell and
settle counts."""

from __future__ import annotations

import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bench, filterbench, gmid, kits, recentre
from .spec import BITS, CODES, F0, LOAD_F, Plan, SizingError, W0
from .devices import KitCorner, _header, _ngspice
from .bias import g_active, operating
from .tank import g_loss, tank_noise
from .checks import dut
from .qbank import first_unstable, nearest_setting, scan_one


CLOCK_HZ = 50e6                  # controller clock of the benches
DET_SAMPLES = 3                  # consecutive high samples of det that count
DWELL_MARGIN = 1.5               # dwell over the slowest build-up to the threshold
SETTLE_MARGIN = 1.5              # settle wait over the slowest bias settling
DETECT_REST_S = 0.8e-6           # en high, no drive: bias settles, det must stay low
DETECT_RAMP_S = 1.0e-6           # drive ramp to twice the expected threshold
DETECT_GUESS_V = 0.25            # expected threshold, peak differential volts

DETECT_DECK = """\
* sizer run of the peak detector at {corner}, frequency code {fcode}, vt {vt}
{header}
{models}
{netlist}
Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 5n 0 6n {{vdd}})
Vq0 qc0 0 0
Vq1 qc1 0 0
Vq2 qc2 0 0
Vq3 qc3 0 0
{fsources}
Vvq vq 0 {vq}
Vvt vt 0 {vt}
Vgs gshort 0 {{vdd}}
Vrf rfin 0 0
Clp outp 0 {load}
Cln outn 0 {load}
Cdet det 0 10f
* differential drive whose amplitude ramps up after the rest
Bdrv outn outp I = {imax} * max(time - {t0}, 0) / {ramp} * sin({w0} * time)
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
Xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
save v(outp) v(outn) v(det) v(xdut.vb) v(xdut.vcas) v(xdut.vdet)
stop when time > {t0}
tran 10p {tstop} 0 20p
meas tran det_rest max v(det) from=6n to={t0}
meas tran vb_end find v(xdut.vb) at={t0}
meas tran vcas_end find v(xdut.vcas) at={t0}
meas tran vdet_end find v(xdut.vdet) at={t0}
let vb_99 = 0.99 * vb_end
let vcas_99 = 0.99 * vcas_end
let vdet_99 = 0.99 * vdet_end
meas tran t_vb when v(xdut.vb)=vb_99 rise=1
meas tran t_vcas when v(xdut.vcas)=vcas_99 rise=1
meas tran t_vdet when v(xdut.vdet)=vdet_99 rise=1
print det_rest t_vb t_vcas t_vdet
delete all
stop when v(det) > {half}
resume
let vd = abs(v(outp) - v(outn))
meas tran t_det when v(det)={half} rise=1 from={t0}
let t_look = t_det - 2n
meas tran a_det max vd from=$&t_look to=$&t_det
print t_det a_det
.endc
.end
"""


def detect(kit_name: str, plan: Plan, kcs: dict, settings: dict, folder: Path,
           jobs: int) -> dict:
    """Threshold of the peak detector and settling of the bias after en, at
    every corner, from a drive on the tank whose amplitude ramps up slowly.
    The threshold is the tank's peak differential voltage when det rises."""
    kit = kits.get(kit_name)
    text, models = dut(plan.design)
    vq = plan.design["controls"]["vq_nom"]

    def one(name):
        kc = kcs[name]
        fcode, vt = settings[name]
        op = operating(kit, plan, kc)
        g_net = g_loss(kit, plan, kc, op) - g_active(plan, op, 0)
        imax = 2.0 * DETECT_GUESS_V * g_net
        tstop = DETECT_REST_S + DETECT_RAMP_S
        deck = DETECT_DECK.format(
            corner=name, fcode=fcode, vt=f"{vt:g}", header=_header(kit, kc.corner),
            models=models, netlist=text, vq=vq, load=f"{LOAD_F:g}",
            fsources="\n".join(f"Vf{k} fc{k} 0 {{vdd*{(fcode >> k) & 1}}}"
                               for k in range(BITS)),
            imax=f"{imax:.6g}", t0=f"{DETECT_REST_S:g}", ramp=f"{DETECT_RAMP_S:g}",
            w0=f"{W0:.10g}", tstop=f"{tstop:g}", half=f"{0.5 * kc.corner.vdd:g}")
        values = _ngspice(kit, deck, folder / name)
        for key in ("det_rest", "t_vb", "t_vcas", "t_vdet", "t_det", "a_det"):
            if key not in values:
                raise SizingError(f"the detector run at {name} printed no {key}")
        if values["det_rest"] > 0.5 * kc.corner.vdd:
            raise SizingError(f"the peak detector at {name} rises with no drive on the tank")
        settle = max(values["t_vb"], values["t_vcas"], values["t_vdet"]) - 5e-9
        return name, dict(threshold_v=values["a_det"], settle_s=settle)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return dict(pool.map(one, list(kcs)))


class CentreCheck:
    """AC check of the filter at one Q code and any setting, by the deck of
    the wake bench's own check (templates/wake_ac.spice.j2): the centre is
    the geometric mean of the -3 dB points of the differential impedance,
    with rfin on 50 ohm and the benches' output loads."""

    def __init__(self, kit: kits.Kit, kc: KitCorner, text: str, models: str, code: int,
                 vq: float, folder: Path):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(os.environ["PDK_ROOT"]) / gmid.SPICEINIT[kit.name],
                        folder / ".spiceinit")
        dut_path = folder / "dut.spice"
        dut_path.write_text(_header(kit, kc.corner) + models + "\n" + text)
        self.kit, self.folder, self.code, self.vq = kit, folder, code, vq
        self.includes = [str(dut_path.resolve())]
        self.runs = 0

    def __call__(self, setting) -> tuple[float, float]:
        params = [f".param vq_nom = {self.vq:.10g}", f".param wake_vt = {setting.vt:.10g}"]
        params += [f".param wake_fc{k} = {(setting.fcode >> k) & 1}" for k in range(BITS)]
        deck = self.folder / f"ac_{self.runs}.spice"
        deck.write_text(bench.render(
            "wake_ac.spice.j2", code=self.code,
            bits=[(self.code >> k) & 1 for k in range(BITS)], includes=self.includes,
            params=params))
        self.runs += 1
        log = bench.ngspice(deck, self.folder, self.kit.spice_env)
        values, missing = filterbench.read_figures(log, ["f_ac", "q_ac"])
        if missing:
            raise recentre.CentreError(f"the sizer's AC check at code {self.code}, "
                                       f"{setting.describe()}, printed no {', '.join(missing)}")
        return values["f_ac"], values["q_ac"]


CENTRE_ROUNDS = 3                # setting and held code found again at most this often
# the design point aims closer than the benches' re-centring (half the
# tolerance), since the code that calibration holds in a transient may lie
# one above the scan's, about 1.7 MHz lower
CENTRE_AIM_HZ = 0.2 * recentre.TOLERANCE_HZ


def wake_settings(kit_name: str, plan: Plan, kcs: dict, cal: dict, folder: Path,
                  jobs: int) -> dict:
    """Per corner the calibration setting (frequency code, vt) whose centre
    at the code that calibration holds there lies nearest 2.44 GHz in
    ngspice, so that the benches need no second calibration at the named
    corners.  It starts from the model's setting nearest 2.44 GHz at code 0,
    takes the held code there from the scan, finds the setting by the
    benches' own retuning (recentre.retune) at that code, aiming within
    CENTRE_AIM_HZ, scans the codes at the new setting for its held code, and
    repeats while the held code moves, at most CENTRE_ROUNDS times."""
    kit = kits.get(kit_name)
    text, models = dut(plan.design)
    vq = plan.design["controls"]["vq_nom"]
    backoff = cal["backoff"]

    def one(name):
        kc = kcs[name]
        start = nearest_setting(kit, plan, kc, F0)
        first = cal["first"][name].get(start)
        if first is None:
            first = first_unstable(scan_one(kit, plan, kc, name, start, folder / name / "scan0"))
        code = max(min(first, CODES) - backoff, 0)
        setting = recentre.Setting(*start)
        for rnd in range(CENTRE_ROUNDS):
            check = CentreCheck(kit, kc, text, models, code, vq, folder / name / f"ac{rnd}")
            f_held, _ = check(setting)
            if abs(f_held - F0) > CENTRE_AIM_HZ:
                try:
                    setting, f_held = recentre.retune(check, setting, f_held, kc.corner.vdd,
                                                      aim=CENTRE_AIM_HZ)
                except recentre.CentreError as err:
                    raise SizingError(f"at {name}: {err}") from None
            key = (setting.fcode, setting.vt)
            if key in cal["first"][name]:
                new_first = cal["first"][name][key]
            else:
                new_first = first_unstable(scan_one(kit, plan, kc, name, key,
                                                    folder / name / f"scan{rnd + 1}"))
            new_code = max(min(new_first, CODES) - backoff, 0)
            if new_code == code:
                return name, dict(fcode=setting.fcode, vt=setting.vt, code=code,
                                  f_held=f_held, rounds=rnd + 1)
            code = new_code
        raise SizingError(f"at {name} the held code still moves after {CENTRE_ROUNDS} "
                          f"rounds of centring (code {code}, {setting.describe()})")

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return dict(pool.map(one, list(kcs)))


def timing(kit: kits.Kit, plan: Plan, kcs: dict, cal: dict, det: dict,
           noise=None) -> dict:
    """Dwell and settle counts of the controller.  The dwell covers the
    slowest build-up from the tank's thermal noise to the detector's
    threshold at the code above the first oscillating one, over every corner
    and setting of the scan, then the samples and the synchroniser."""
    period = 1.0 / CLOCK_HZ
    l_tank = plan.derived["tank_model"].l_h
    slowest = (0.0, None)
    for name, by in cal["codes"].items():
        for setting, codes in by.items():
            first = cal["first"][name][setting]
            if first >= CODES:
                continue
            code = min(first + 1, CODES - 1)
            if codes[code] is None:
                continue
            f, zr = codes[code]
            if zr >= 0:
                continue
            q_neg = -zr / (2.0 * math.pi * f * l_tank)
            v_rms = (noise or tank_noise)(kit, plan, kcs[name], *setting)["v_rms"]
            build = 2.0 * q_neg / (2.0 * math.pi * f) \
                * math.log(det[name]["threshold_v"] / v_rms)
            if build > slowest[0]:
                slowest = (build, (name, setting, code))
    if slowest[1] is None:
        raise SizingError("no corner and setting of the scan oscillates above its first "
                          "unstable code, so the dwell cannot be set")
    dwell = math.ceil((DWELL_MARGIN * slowest[0]) / period) + DET_SAMPLES + 2
    settle = math.ceil(SETTLE_MARGIN * max(v["settle_s"] for v in det.values()) / period)
    return dict(dwell=dwell, settle=settle, build_s=slowest[0], build_at=slowest[1])
