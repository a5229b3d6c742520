# =============================================================================
# devices.py  --  kit data at a corner and device helpers
# =============================================================================
"""gm/ID tables and ngspice characterisation at each corner (drain junctions,
varactor, body effect), and the helpers that turn a width into a device
with its finger count, a capacitance into a MIM plate and a resistance
into a poly resistor."""

from __future__ import annotations

import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import bench, gmid, kits, postlayout
from .spec import CORE_GMID_FRACTION, Corner, F0, SizingError, W0


@dataclass
class KitCorner:
    corner: Corner
    n: gmid.Table
    p: gmid.Table
    cj_n: float = 0.0            # drain junction, F per um
    cj_p: float = 0.0
    var_lo: float = 0.0          # varactor, F per um at its two ends
    var_hi: float = 0.0
    var_zero_high: bool = False  # vt = 0 gives the larger capacitance
    dc: float = 0.0              # correction of the model's C per side, F
    dg: float = 0.0              # correction of G_loss per side, S
    gscale: float = 1.0          # correction of the bank step
    body: float = 0.0            # threshold rise per volt of source over substrate, core NMOS
    iscale: float = 1.0          # correction of the bias current
    fscale: float = 1.0          # correction of the noise factor's excess, F - 1


def tables(kit_name: str, folder: Path, corners: list[Corner]) -> dict[str, KitCorner]:
    kit = kits.get(kit_name)
    out = {}
    for c in corners:
        try:
            n = gmid.table(folder, kit.name, kit.nmos, c.name)
            p = gmid.table(folder, kit.name, kit.pmos, c.name)
        except (gmid.GmidError, OSError) as err:
            raise SizingError(f"gm/ID table: {err}") from None
        out[c.name] = KitCorner(c, n, p)
    return out


def _header(kit: kits.Kit, c: Corner) -> str:
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    corner = gmid.Corner(c.name, c.process, c.vdd, c.temp_c,
                         None if c.res in ("nom", "typ") else c.res,
                         None if c.cap in ("nom", "typ") else c.cap)
    lines = [gmid._models(kit, corner, pdk_root)]
    if kit.name == "ihp-sg13g2":
        base = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
        lines += [f".lib {base}/cornerRES.lib res_{c.res}", f".lib {base}/cornerCAP.lib cap_{c.cap}"]
    lines += [f".temp {c.temp_c:g}", f".param vdd={c.vdd:g}",
              f".param spiral_rscale={c.rscale:g}", f".param spiral_cscale={c.cscale:g}"]
    return "\n".join(lines) + "\n"


def _ngspice(kit: kits.Kit, deck: str, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / gmid.SPICEINIT[kit.name], folder / ".spiceinit")
    (folder / "deck.spice").write_text(deck)
    log = bench.ngspice(folder / "deck.spice", folder, kit.spice_env)
    values = {}
    for line in log.splitlines():
        m = postlayout._FIGURE.match(line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return values


def characterise(kit_name: str, kc: KitCorner, cm: float, folder: Path):
    """Drain junction per um of each polarity and the varactor per um at its
    two control ends, from one ngspice AC run at the corner."""
    kit = kits.get(kit_name)
    c, l = kc.corner, kit.filter.l_min_um
    if kit.name == "sky130":
        devs = (f"Xn dn 0 0 0 sky130_fd_pr__nfet_01v8 W=10 L={l} nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58\n"
                f"Xp dp vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L={l} nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58\n"
                "Xv vt gv vt 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2\n")
    else:
        devs = (f"Xn dn 0 0 0 sg13_lv_nmos w=10u l={l}u ng=2\n"
                f"Xp dp vdd vdd vdd sg13_lv_pmos w=10u l={l}u ng=2\n"
                "Xv vt gv vt vt sg13_lv_pmos w=10u l=0.5u ng=2\n")
    deck = (f"* characterisation at {c.name}\n{_header(kit, c)}Vdd vdd 0 {c.vdd:g}\n"
            f"Vn dn 0 dc {cm:.4g} ac 1\nVp dp 0 dc {cm:.4g} ac 1\nVv gv 0 dc {cm:.4g} ac 1\n"
            f"Vt vt 0 0\n{devs}.control\nset num_threads=1\nac lin 1 {F0} {F0}\n"
            f"let cj_n = imag(-i(vn))/{W0}/10\nlet cj_p = imag(-i(vp))/{W0}/10\n"
            f"let var_a = imag(-i(vv))/{W0}/10\nprint cj_n cj_p var_a\n"
            f"alter vt dc = {c.vdd:g}\nac lin 1 {F0} {F0}\n"
            f"let var_b = imag(-i(vv))/{W0}/10\nprint var_b\n.endc\n.end\n")
    values = _ngspice(kit, deck, folder)
    for key in ("cj_n", "cj_p", "var_a", "var_b"):
        if key not in values:
            raise SizingError(f"characterisation at {c.name} printed no {key}")
    kc.cj_n, kc.cj_p = values["cj_n"], values["cj_p"]
    kc.var_lo, kc.var_hi = sorted((values["var_a"], values["var_b"]))
    kc.var_zero_high = values["var_a"] > values["var_b"]
    kc.body = body_effect(kit, kc, folder / "body")


BODY_VSB = 0.1                   # source over substrate of the body-effect run, V


def _core_vgs(kc: KitCorner) -> float:
    """VGS of the narrow core device (L 1 um, diode) at CORE_GMID_FRACTION of
    the table's weak-inversion peak of gm/ID."""
    grid = np.linspace(0.2, 0.5, 13)
    values = [_pt(kc.n, 1.0, v, v).gm_id for v in grid]
    top = int(np.argmax(values))
    target = CORE_GMID_FRACTION * values[top]
    hi = kc.n.vdd - 0.02

    # on the strong-inversion side of the peak: at the coldest corner gm/ID
    # falls again at the lowest VGS, where leakage carries the current
    def err(v):
        return _pt(kc.n, 1.0, v, v).gm_id - target
    if err(hi) > 0:
        raise SizingError(f"gm/ID {target:g} lies under the table's reach at L 1")
    return brentq(err, float(grid[top]), hi, xtol=1e-5)


def body_effect(kit: kits.Kit, kc: KitCorner, folder: Path) -> float:
    """Threshold rise per volt of source over substrate of the core NMOS
    (L 1 um) at its operating density, from three ngspice operating points:
    the device at the core's VGS, the same with its source and gate raised
    by BODY_VSB, and the first with 5 mV more VGS for the slope."""
    c = kc.corner
    vg = _core_vgs(kc)
    if kit.name == "sky130":
        dev = "sky130_fd_pr__nfet_01v8 W=10 L=1 nf=5"
    else:
        dev = "sg13_lv_nmos w=10u l=1u ng=2"
    deck = (f"* body effect of the core NMOS at {c.name}\n{_header(kit, c)}"
            f"Vd d 0 0.5\nVg0 g0 0 {vg:.5f}\nVg1 g1 0 {vg + BODY_VSB:.5f}\n"
            f"Vg2 g2 0 {vg + 0.005:.5f}\nVs1 s1 0 {BODY_VSB:g}\n"
            f"Vm0 d d0 0\nVm1 d d1 0\nVm2 d d2 0\n"
            f"X0 d0 g0 0 0 {dev}\nX1 d1 g1 s1 0 {dev}\nX2 d2 g2 0 0 {dev}\n"
            ".control\nset num_threads=1\nop\n"
            "let id0 = i(vm0)\nlet id1 = i(vm1)\nlet id2 = i(vm2)\nprint id0 id1 id2\n"
            ".endc\n.end\n")
    values = _ngspice(kit, deck, folder)
    for key in ("id0", "id1", "id2"):
        if key not in values or not values[key] > 0:
            raise SizingError(f"the body-effect run at {c.name} printed no positive {key}")
    id0, id1, id2 = values["id0"], values["id1"], values["id2"]
    if not id2 > id0 > id1:
        raise SizingError(f"the body-effect run at {c.name} gave currents out of order: "
                          f"{id0:.3e}, {id1:.3e}, {id2:.3e} A")
    dvth = 0.005 * math.log(id0 / id1) / math.log(id2 / id0)
    return dvth / BODY_VSB

def _fingers(w: float, finger: float) -> int:
    return max(1, int(math.ceil(w / finger - 1e-9)))


def _dev(w: float, l: float, finger: float) -> dict:
    w = round(max(w, 0.5), 2)
    return {"w": w, "l": l, "nf": _fingers(w, finger)}


def _matched(w: float, l: float, finger: float) -> dict:
    """A device of a common-centroid pair.  Its finger count is even and at
    least two, because each side's fingers must split evenly about the
    pair's centre; the fingers grow no wider than `finger`."""
    dev = _dev(w, l, finger)
    dev["nf"] = max(2, 2 * math.ceil(dev["nf"] / 2))
    return dev


def _plate(c_f: float, density_af_um2: float, min_um: float) -> dict:
    """Square MIM plate of capacitance c_f."""
    side = max(min_um, math.sqrt(c_f / (density_af_um2 * 1e-18)))
    return {"w": round(side, 2), "l": round(side, 2)}


def _plate_c(plate: dict, density_af_um2: float) -> float:
    return plate["w"] * plate["l"] * density_af_um2 * 1e-18


def _resistor(r_ohm: float, facts) -> dict:
    squares = r_ohm / facts.res_ohm_sq
    return {"w": facts.res_width_um, "l": round(max(squares * facts.res_width_um, 1.0), 2)}


def _pt(table: gmid.Table, l: float, vgs: float, vds: float):
    """Table point with VDS held inside the table's grid."""
    vds = min(max(vds, table.vds.start), table.vds.stop)
    return table.point(l, min(max(vgs, 0.0), table.vgs.stop), vds)


def _triode(table: gmid.Table, l: float, vgs: float) -> float:
    """Channel conductance per um near VDS = 0."""
    vds = table.vds.start
    return table.point(l, min(max(vgs, 0.0), table.vgs.stop), vds).id / vds


def _vgs_for_gmid(table: gmid.Table, l: float, vds: float | None, target: float) -> float:
    """VGS at which gm/ID equals target (VDS = VGS where vds is None)."""
    def err(v):
        return _pt(table, l, v, v if vds is None else vds).gm_id - target
    lo, hi = 0.15, table.vdd - 0.02
    if err(lo) < 0:
        raise SizingError(f"gm/ID {target:g} lies above the table's reach at L {l:g}")
    if err(hi) > 0:
        raise SizingError(f"gm/ID {target:g} lies under the table's reach at L {l:g}")
    return brentq(err, lo, hi, xtol=1e-5)


def _vgs_at(table: gmid.Table, l: float, vds: float | None, id_um: float) -> float:
    def err(v):
        return math.log(_pt(table, l, v, v if vds is None else vds).id / id_um)
    lo, hi = 0.05, table.vdd - 0.02
    if err(lo) > 0 or err(hi) < 0:
        raise SizingError(f"current density {id_um:.3g} A/um lies outside the table at L {l:g}")
    return brentq(err, lo, hi, xtol=1e-6)
