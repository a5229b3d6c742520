# =============================================================================
# checks.py  --  check runs against ngspice
# =============================================================================
"""ngspice AC and noise runs of the rendered netlist, and the corrections
that move the model's bias current, capacitance, loss, bank step and
noise excess onto them."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import equations, kits, netlist, postlayout, spiral
from .spec import BITS, CODES, F0, LOAD_F, Plan, SizingError, W0
from .devices import _header, _ngspice
from .bias import _cas_r, _idd, g_active, operating
from .tank import c_side, centre, g_loss, vt_is_high_c
from .predict import figures


CHECK_DECK = """\
* sizer check of the tank at {corner}, Q code {qcode}, frequency code {fcode}
{header}
{models}
{netlist}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{qsources}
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
op
let idd = -i(vdd)
print idd
ac lin 801 {start} {stop}
let z = v(outp,outn)
let zi = imag(z)
let zre = real(z)
meas ac f0 when zi=0 fall=1
meas ac zr find zre at=f0
print f0 zr
.endc
.end
"""


def dut(design: dict) -> tuple[str, str]:
    """The schematic netlist with the spiral models in their before-layout
    form, and the model text to include with it."""
    kit = design["kit"]
    text = netlist.render(design, "sizer check")
    if kit == "ihp-sg13g2":
        return text, spiral.inductor2_spice(kit)
    markers, models = [], []
    for coil in design["spirals"]:
        mdl = spiral.model(kit, netlist.spiral_geometry(kit, coil))
        name = f"spiral_{coil['name']}"
        models.append(spiral.spice(mdl, "pre", name))
        markers.append(postlayout.Marker(coil["net_a"], coil["net_b"], name))
    text = postlayout.insert_spirals(text, "qfilter", kits.get(kit).marker_device, markers)
    return text, "\n".join(models)


def check(kit_name: str, plan: Plan, kcs: dict, folder: Path, jobs: int) -> dict:
    """ngspice AC of the tank at code 0 and the top code, frequency code 8."""
    kit = kits.get(kit_name)
    text, models = dut(plan.design)
    runs = []
    for name, kc in kcs.items():
        for qcode in (0, CODES - 1):
            runs.append((name, kc, qcode))

    def one(job):
        name, kc, qcode = job
        c = kc.corner
        deck = CHECK_DECK.format(
            corner=name, qcode=qcode, fcode=8, header=_header(kit, c), models=models,
            netlist=text, load=f"{LOAD_F:g}", vq=plan.design["controls"]["vq_nom"], vt=0,
            qsources="\n".join(f"Vq{k} qc{k} 0 {{vdd*{(qcode >> k) & 1}}}" for k in range(BITS)),
            fsources="\n".join(f"Vf{k} fc{k} 0 {{vdd*{(8 >> k) & 1}}}" for k in range(BITS)),
            start=0.7 * F0, stop=1.3 * F0)
        values = _ngspice(kit, deck, folder / f"{name}_q{qcode}")
        for key in ("f0", "zr", "idd"):
            if key not in values:
                raise SizingError(f"check run at {name}, Q code {qcode} printed no {key}")
        return name, qcode, values

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    out = {}
    for name, qcode, v in results:
        out.setdefault(name, {})[qcode] = v
    return out


def correct(kit_name: str, plan: Plan, kcs: dict, sim: dict) -> dict:
    """Move the model's bias current, capacitance, loss and bank step onto
    the check runs; returns the model's figures before the correction, for
    the report."""
    kit = kits.get(kit_name)
    before = {}
    for name, kc in kcs.items():
        op = operating(kit, plan, kc)
        l_half = plan.derived["l_half"]
        f_model = centre(kit, plan, kc, op, 0, 8, vt_is_high_c(kc, 0.0))
        g = g_loss(kit, plan, kc, op)
        net0_model = g - g_active(plan, op, 0)
        net15_model = g - g_active(plan, op, CODES - 1)
        step_model = (net0_model - net15_model) / (CODES - 1)
        f_sim = sim[name][0]["f0"]
        net0_sim = 2.0 / sim[name][0]["zr"]
        net15_sim = 2.0 / sim[name][CODES - 1]["zr"]
        step_sim = (net0_sim - net15_sim) / (CODES - 1)
        idd_model = _idd(kit, plan, kc, op)
        idd_sim = sim[name][0]["idd"]
        before[name] = dict(f_model=f_model, f_sim=f_sim, g0_model=net0_model, g0_sim=net0_sim,
                            step_model=step_model, step_sim=step_sim, idd_model=idd_model,
                            idd_sim=idd_sim)

        # the bias current first, since every other figure follows it
        fixed = kc.corner.vdd / _cas_r(kit, plan.design)
        if idd_sim > fixed and idd_model > fixed:
            kc.iscale *= (idd_sim - fixed) / (idd_model - fixed)
        op = operating(kit, plan, kc)
        c_model = c_side(kit, plan, kc, op, 0, 8, vt_is_high_c(kc, 0.0))
        c_sim = 1.0 / (l_half * (2 * math.pi * f_sim) ** 2)
        kc.dc += c_sim - c_model
        g = g_loss(kit, plan, kc, op)
        step_now = (g_active(plan, op, CODES - 1) - g_active(plan, op, 0)) / (CODES - 1)
        if step_now > 0 and step_sim > 0:
            kc.gscale *= step_sim / step_now
        op = operating(kit, plan, kc)
        kc.dg += net0_sim - (g_loss(kit, plan, kc, op) - g_active(plan, op, 0))
    return before


def correct_noise(kit_name: str, plan: Plan, kcs: dict, noise: dict) -> dict:
    """Scale the model's noise excess F - 1 onto the noise check runs;
    returns the model's NF before the correction, in dB, per corner."""
    fig = figures(kit_name, plan, kcs)
    before = {}
    for name, kc in kcs.items():
        f_model = 10.0 ** (fig[name]["nf_db"] / 10.0)
        f_sim = noise[name]["f_noise"]
        before[name] = (fig[name]["nf_db"], 10.0 * math.log10(f_sim) if f_sim > 0 else None)
        # only a run whose Q_eff lies near 25 tells the noise at Q_eff 25
        if f_model > 1.0 and f_sim > 1.0 and 18.0 <= noise[name]["q_eff"] <= 35.0:
            kc.fscale *= (f_sim - 1.0) / (f_model - 1.0)
    return before


NOISE_DECK = """\
* sizer check of the noise figure at {corner}, Q code {qcode}
{header}
{models}
{netlist}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{qsources}
{fsources}
Vvq vq 0 {vq}
Vvt vt 0 0
Vgs gshort 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 dtemp={dtemp}
Rdet det 0 1meg
Clp outp 0 {load}
Cln outn 0 {load}
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
Xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
ac lin 801 {start} {stop}
let mag = vm(outp,outn)
let dmag = deriv(mag)
meas ac fpk when dmag=0 fall=1
meas ac pk find mag at=fpk
let z3 = pk/sqrt(2)
meas ac flo when mag=z3 rise=1
meas ac fhi when mag=z3 fall=1
let q_eff = fpk/(fhi-flo)
let gain_db = 20 * log10(2 * pk)
print q_eff fpk gain_db
noise v(outp,outn) vsrc lin 1 {f0} {f0}
let f_noise = noise1.inoise_spectrum^2 / (4 * {kb} * 290 * 50)
print f_noise
.endc
.end
"""


def check_noise(kit_name: str, plan: Plan, kcs: dict, folder: Path, jobs: int) -> dict:
    """Q_eff and NF at each corner at the code whose Q_eff the model puts
    nearest 25."""
    kit = kits.get(kit_name)
    text, models = dut(plan.design)
    out = {}
    jobs_list = []
    for name, kc in kcs.items():
        op = operating(kit, plan, kc)
        g = g_loss(kit, plan, kc, op)
        l_half = plan.derived["l_half"]
        qs = [1.0 / (W0 * l_half * (g - g_active(plan, op, c))) if g_active(plan, op, c) < g
              else math.inf for c in range(CODES)]
        code = min(range(CODES), key=lambda c: abs(qs[c] - 25.0))
        jobs_list.append((name, kc, code, qs[code]))

    def one(job):
        name, kc, code, q_model = job
        c = kc.corner
        deck = NOISE_DECK.format(
            corner=name, qcode=code, header=_header(kit, c), models=models, netlist=text,
            vq=plan.design["controls"]["vq_nom"], load=f"{LOAD_F:g}",
            qsources="\n".join(f"Vq{k} qc{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(BITS)),
            fsources="\n".join(f"Vf{k} fc{k} 0 {{vdd*{(8 >> k) & 1}}}" for k in range(BITS)),
            dtemp=f"{equations.T0 - 273.15 - c.temp_c:.2f}", start=0.8 * F0, stop=1.2 * F0,
            f0=F0, kb=equations.K_B)
        values = _ngspice(kit, deck, folder / f"{name}_noise")
        for key in ("q_eff", "f_noise", "fpk", "gain_db"):
            if key not in values:
                raise SizingError(f"noise check at {name} printed no {key}")
        return name, dict(code=code, q_model=q_model, **values)

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for name, values in pool.map(one, jobs_list):
            out[name] = values
    return out
