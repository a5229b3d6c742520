# =============================================================================
# qbank.py  --  Q bank and calibration window
# =============================================================================
"""The bank step, back-off and main pair from the oscillation, stability
and window rules; ngspice's scan of every Q code and the back-off and
held codes taken from it."""

from __future__ import annotations

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bench, gmid, kits
from .spec import BANK_TIERS, BITS, CODES, F0, F_BAND, LOAD_F, Plan, Q_TARGET, SizingError, W0
from .devices import KitCorner, _header
from .bias import operating
from .tank import centre, g_loss, vt_is_high_c
from .checks import dut


def bank_rules(g_loss: dict, spread: dict, l_half: float,
               g_top: dict | None = None) -> tuple[int, float, float, int]:
    """Back-off count, bank step and the main pair's gm.

    The step is the largest that keeps the bottom of the Q_eff window at
    Q_WINDOW_LOW at the corner where the step is largest; a larger back-off
    gives a narrower window (its top over its bottom is B/(B-1)).  The
    back-off is the largest for which the top code still oscillates and code
    B stays stable at every corner, each with its margin, so that the
    back-off never runs under code 0.  spread holds, per corner, the main
    pair's and the bank's gm over their design values.  The last value
    returned is the index of the tier of BANK_TIERS that was taken."""
    half = 0.5 * (CODES - 1)
    smax = max(b for _, b in spread.values())

    top = g_top or g_loss

    def window(step, floor, osc, stable):
        lo = max(((1.0 + osc) * g_loss[c] - half * spread[c][1] * step) / spread[c][0]
                 for c in g_loss)
        hi = min(((1.0 - stable) * g_loss[c] + (half - floor) * spread[c][1] * step)
                 / spread[c][0] for c in g_loss)
        # code 0 stays stable at the top of the tuning range, where the loss is least
        hi = min(hi, min(((1.0 - stable) * top[c] + half * spread[c][1] * step)
                         / spread[c][0] for c in g_loss))
        return lo, hi

    for tier, (floor_q, osc, stable) in enumerate(BANK_TIERS):
        best = None
        for backoff in range(2, CODES - 2):
            step = 1.0 / (backoff * floor_q * smax * W0 * l_half)
            lo, hi = window(step, backoff, osc, stable)
            if lo <= hi:
                best = (backoff, step, 0.5 * (lo + hi), tier)
        if best is not None:
            return best
    # no tier holds: back-off 2 at the last tier's step, with the main pair's
    # gm midway between the two bounds, so that the top code and code B miss
    # their margins alike; the margins say by how much, and ngspice's scan
    # of the final design decides
    floor_q, osc, stable = BANK_TIERS[-1]
    step = 1.0 / (2 * floor_q * smax * W0 * l_half)
    lo, hi = window(step, 2, osc, stable)
    return 2, step, 0.5 * (lo + hi), len(BANK_TIERS)


SCAN_DECK = """\
* sizer scan of the Q codes at {corner}, frequency code {fcode}, vt {vt}
{header}
{models}
{netlist}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vq0 qc0 0 0
Vq1 qc1 0 0
Vq2 qc2 0 0
Vq3 qc3 0 0
{fsources}
Vvq vq 0 {vq}
Vvt vt 0 {vt}
Vgs gshort 0 0
Vrf rfin 0 0
Rdet det 0 1meg
Clp outp 0 {load}
Cln outn 0 {load}
Izp 0 outp dc 0 ac 1
Izn outn 0 dc 0 ac 1
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
Xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
* state lives in the constants plot, where the first let puts it; each
* analysis plot is destroyed once read
let code = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let found = 0
let f_c = 0
let r_c = 0
while code lt 16
  let const.v0 = {vdd} * (code - 2 * floor(code / 2))
  let const.v1 = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  let const.v2 = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
  let const.v3 = {vdd} * (floor(code / 8) - 2 * floor(code / 16))
  alter vq0 dc = $&v0
  alter vq1 dc = $&v1
  alter vq2 dc = $&v2
  alter vq3 dc = $&v3
  ac lin 401 {start} {stop}
  let zi = imag(v(outp) - v(outn))
  let zre = real(v(outp) - v(outn))
  let zm = mag(v(outp) - v(outn))
  let ff = real(frequency)
  let nf = length(ff)
  let ix = vector(nf - 1)
  let score = (zi[0,nf-2] gt 0) * (zi[1,nf-1] le 0) * zm[0,nf-2]
  let const.found = vecmax(score) gt 0
  if found gt 0
    let ic = vecmax((score ge vecmax(score)) * ix)
    let tx = zi[ic] / (zi[ic] - zi[ic+1])
    let const.f_c = ff[ic] + tx * (ff[ic+1] - ff[ic])
    let const.r_c = zre[ic] + tx * (zre[ic+1] - zre[ic])
    echo scan: code $&code f $&f_c zr $&r_c
  else
    echo scan: code $&code none
  end
  destroy all
  let const.code = code + 1
end
echo scan: done
.endc
.end
"""
SCAN_LINE = re.compile(r"^scan: code (\d+) (?:f (\S+) zr (\S+)|(none))\s*$")


BAND_POINTS = (F_BAND[0], F0, F_BAND[1])


def scan_settings(kit: kits.Kit, plan: Plan, kc: KitCorner) -> list[tuple[int, float]]:
    """The settings (frequency code, vt) that the scan takes at a corner:
    first the highest centre of the tuning range (frequency code 0 at the
    varactor's small-C end), where the loss is least and the tank starts to
    oscillate at the lowest code; then the settings whose model centre at Q
    code 0 lies nearest 2.40, 2.44 and 2.48 GHz, the band that calibration
    serves."""
    vdd = kc.corner.vdd
    small_c = vdd if kc.var_zero_high else 0.0
    out = [(0, small_c)]
    for f in BAND_POINTS:
        near = nearest_setting(kit, plan, kc, f)
        if near not in out:
            out.append(near)
    return out


def nearest_setting(kit: kits.Kit, plan: Plan, kc: KitCorner, f: float) -> tuple[int, float]:
    """The setting (frequency code, vt at either end) whose model centre at
    Q code 0 lies nearest f."""
    vdd = kc.corner.vdd
    op = operating(kit, plan, kc)
    centres = {(fcode, vt): centre(kit, plan, kc, op, 0, fcode, vt_is_high_c(kc, vt))
               for fcode in range(CODES) for vt in (0.0, vdd)}
    return min(centres, key=lambda s: abs(centres[s] - f))


def scan(kit_name: str, plan: Plan, kcs: dict, folder: Path, jobs: int) -> dict:
    """ngspice stability scan of every Q code at the settings of
    scan_settings().  Returns, per corner and setting, the centre and the
    net differential resistance of each code (None where Im Z has no falling
    zero)."""
    kit = kits.get(kit_name)
    runs = []
    for name, kc in kcs.items():
        for fcode, vt in scan_settings(kit, plan, kc):
            runs.append((name, kc, fcode, vt))

    def one(job):
        name, kc, fcode, vt = job
        # one folder per setting: two settings may share a frequency code
        codes = scan_one(kit, plan, kc, name, (fcode, vt), folder / f"{name}_f{fcode}_vt{vt:g}")
        return name, (fcode, vt), codes

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    out = {}
    for name, setting, codes in results:
        out.setdefault(name, {})[setting] = codes
    return out


def first_unstable(codes: dict) -> int:
    """The lowest code whose net resistance is not positive, or CODES."""
    for code in range(CODES):
        v = codes[code]
        if v is None or v[1] <= 0:
            return code
    return CODES


def calibration_from_scan(plan: Plan, scanned: dict) -> dict:
    """Back-off count and held codes from the simulated scan.  B is the
    largest count, from 2, for which every corner and setting holds a code at
    or above 0 with a Q_eff at or above the first tier that any count
    reaches; the held code of a corner is its least over the settings."""
    l_tank = plan.derived["tank_model"].l_h
    first = {n: {s: first_unstable(c) for s, c in by.items()} for n, by in scanned.items()}
    # the first setting of each corner is the top of the tuning range, outside
    # the band: its held code counts, its Q_eff and its top code do not
    in_band = {n: list(by)[1:] if len(by) > 1 else list(by) for n, by in scanned.items()}
    for n, by in first.items():
        for s, k in by.items():
            if k >= CODES and s in in_band[n]:
                raise SizingError(f"the specification cannot be met: row q_cal: at {n}, "
                                  f"frequency code {s[0]}, vt {s[1]:g} V the top code does not "
                                  "oscillate in ngspice, so calibration cannot find det")
            if k == 0:
                raise SizingError(f"the specification cannot be met: row q_cal: at {n}, "
                                  f"frequency code {s[0]}, vt {s[1]:g} V code 0 is unstable in "
                                  "ngspice")

    def q_at(n, s, code):
        f, zr = scanned[n][s][code]
        return zr / (2.0 * math.pi * f * l_tank)

    def q_held(backoff):
        return {n: {s: (q_at(n, s, min(k, CODES) - backoff)
                        if min(k, CODES) - backoff >= 0 else None)
                    for s, k in by.items()} for n, by in first.items()}

    def holds(qs, floor_q):
        # in band every setting must hold a code at or above 0 with its Q_eff;
        # at the top of the range the controller's code saturates at 0
        return all((q is not None and q >= floor_q) or s not in in_band[n]
                   for n, by in qs.items() for s, q in by.items())

    chosen = None
    for floor_q, _, _ in BANK_TIERS:
        for backoff in range(CODES - 1, 1, -1):
            qs = q_held(backoff)
            if holds(qs, floor_q):
                chosen = (backoff, floor_q, qs)
                break
        if chosen:
            break
    if chosen is None:
        qs = q_held(2)
        worst = min((q if q is not None else -1.0, n, s) for n, by in qs.items()
                    for s, q in by.items() if s in in_band[n] or q is None)
        raise SizingError(f"the specification cannot be met: row q_cal: no back-off from 2 "
                          f"holds Q_eff {Q_TARGET:g} at every corner and setting in ngspice; "
                          f"with back-off 2 the least is {worst[0]:.1f} at {worst[1]}, "
                          f"frequency code {worst[2][0]}")
    backoff, floor_q, qs = chosen
    held = {n: min(max(min(k, CODES) - backoff, 0) for k in by.values())
            for n, by in first.items()}
    return dict(backoff=backoff, floor=floor_q, held=held, first=first, q_held=qs,
                in_band=in_band, codes=scanned)


def scan_one(kit: kits.Kit, plan: Plan, kc: KitCorner, name: str, setting: tuple,
             folder: Path) -> dict:
    """ngspice scan of every Q code at one setting."""
    text, models = dut(plan.design)
    fcode, vt = setting
    deck = SCAN_DECK.format(
        corner=name, fcode=fcode, vt=f"{vt:.10g}", header=_header(kit, kc.corner),
        models=models, netlist=text, vq=plan.design["controls"]["vq_nom"],
        vdd=f"{kc.corner.vdd:g}",
        fsources="\n".join(f"Vf{k} fc{k} 0 {{vdd*{(fcode >> k) & 1}}}" for k in range(BITS)),
        load=f"{LOAD_F:g}", start=0.6 * F0, stop=1.4 * F0)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / gmid.SPICEINIT[kit.name],
                    folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)
    log = bench.ngspice(folder / "deck.spice", folder, kit.spice_env)
    codes = {}
    for line in log.splitlines():
        m = SCAN_LINE.match(line.strip())
        if m:
            codes[int(m.group(1))] = None if m.group(4) else (float(m.group(2)),
                                                              float(m.group(3)))
    if "scan: done" not in log or sorted(codes) != list(range(CODES)):
        raise SizingError(f"the code scan at {name}, frequency code {fcode}, vt {vt:.4g} V "
                          f"printed {len(codes)} of {CODES} codes")
    return codes
