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

from .. import bench, gmid, kits, netlist, postlayout
from .spec import CORE_GMID_FRACTION, Corner, F0, START_TRICKLE_UM, SizingError, W0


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
    i_start: float = 0.0         # trickle of the start-up device into the core, A


def tables(kit_name: str, folder: Path, corners: list[Corner]) -> dict[str, KitCorner]:
    """The tables of every corner, swept at the finger width that the sizer
    draws."""
    kit = kits.get(kit_name)
    finger = kit.filter.finger_um
    lo, hi = kit.filter.finger_range_um
    if not lo <= finger <= hi:
        raise SizingError(f"{kit.nmos} and {kit.pmos}: drawn finger width {finger:g} um lies "
                          f"outside the {lo:g} to {hi:g} um that the {kit.name} models cover")
    out = {}
    for c in corners:
        try:
            n = gmid.table(folder, kit.name, kit.nmos, c.name)
            p = gmid.table(folder, kit.name, kit.pmos, c.name)
        except (gmid.GmidError, OSError) as err:
            raise SizingError(f"gm/ID table: {err}") from None
        for table in (n, p):
            if not math.isclose(table.finger_um, finger, rel_tol=1e-6):
                raise SizingError(f"gm/ID table {table.path.name} was swept with fingers of "
                                  f"{table.finger_um:g} um, and the sizer draws {finger:g} um")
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
    w = gmid.width_um(kit)
    if kit.name == "sky130":
        d = netlist._sky130_diffusion({"w": w, "nf": gmid.FINGERS})
        size = (f"W={w:g} L={l} nf={gmid.FINGERS} ad={d['ad']:.4g} as={d['as_']:.4g} "
                f"pd={d['pd']:.4g} ps={d['ps']:.4g}")
        devs = (f"Xn dn 0 0 0 sky130_fd_pr__nfet_01v8 {size}\n"
                f"Xp dp vdd vdd vdd sky130_fd_pr__pfet_01v8 {size}\n"
                f"Xv vt gv vt 0 sky130_fd_pr__nfet_01v8 W={w:g} L=0.5 nf={gmid.FINGERS}\n")
    else:
        devs = (f"Xn dn 0 0 0 sg13_lv_nmos w={w:g}u l={l}u ng={gmid.FINGERS}\n"
                f"Xp dp vdd vdd vdd sg13_lv_pmos w={w:g}u l={l}u ng={gmid.FINGERS}\n"
                f"Xv vt gv vt vt sg13_lv_pmos w={w:g}u l=0.5u ng={gmid.FINGERS}\n")
    deck = (f"* characterisation at {c.name}\n{_header(kit, c)}Vdd vdd 0 {c.vdd:g}\n"
            f"Vn dn 0 dc {cm:.4g} ac 1\nVp dp 0 dc {cm:.4g} ac 1\nVv gv 0 dc {cm:.4g} ac 1\n"
            f"Vt vt 0 0\n{devs}.control\nset num_threads=1\nac lin 1 {F0} {F0}\n"
            f"let cj_n = imag(-i(vn))/{W0}/{w:g}\nlet cj_p = imag(-i(vp))/{W0}/{w:g}\n"
            f"let var_a = imag(-i(vv))/{W0}/{w:g}\nprint cj_n cj_p var_a\n"
            f"alter vt dc = {c.vdd:g}\nac lin 1 {F0} {F0}\n"
            f"let var_b = imag(-i(vv))/{W0}/{w:g}\nprint var_b\n.endc\n.end\n")
    values = _ngspice(kit, deck, folder)
    for key in ("cj_n", "cj_p", "var_a", "var_b"):
        if key not in values:
            raise SizingError(f"characterisation at {c.name} printed no {key}")
    kc.cj_n, kc.cj_p = values["cj_n"], values["cj_p"]
    kc.var_lo, kc.var_hi = sorted((values["var_a"], values["var_b"]))
    kc.var_zero_high = values["var_a"] > values["var_b"]
    kc.body = body_effect(kit, kc, folder / "body")
    kc.i_start = start_trickle(kit, kc, folder / "start")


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
    the device at the core's VGS, the same with its source, gate and drain
    raised by BODY_VSB, and the first with 5 mV more VGS for the slope."""
    c = kc.corner
    vg = _core_vgs(kc)
    w = gmid.width_um(kit)
    if kit.name == "sky130":
        dev = f"sky130_fd_pr__nfet_01v8 W={w:g} L=1 nf={gmid.FINGERS}"
    else:
        dev = f"sg13_lv_nmos w={w:g}u l=1u ng={gmid.FINGERS}"
    deck = (f"* body effect of the core NMOS at {c.name}\n{_header(kit, c)}"
            f"Vd d 0 0.5\nVdr dr 0 {0.5 + BODY_VSB:g}\nVg0 g0 0 {vg:.5f}\n"
            f"Vg1 g1 0 {vg + BODY_VSB:.5f}\nVg2 g2 0 {vg + 0.005:.5f}\nVs1 s1 0 {BODY_VSB:g}\n"
            f"Vm0 d d0 0\nVm1 dr d1 0\nVm2 d d2 0\n"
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


def start_trickle(kit: kits.Kit, kc: KitCorner, folder: Path) -> float:
    """Current of the start-up device (gate low) into the narrow core device,
    whose drain sits at the core's VGS, from one ngspice operating point."""
    c = kc.corner
    vg = _core_vgs(kc)
    w, l = START_TRICKLE_UM
    if kit.name == "sky130":
        dev = f"sky130_fd_pr__pfet_01v8 W={w:g} L={l:g} nf=1"
    else:
        dev = f"sg13_lv_pmos w={w:g}u l={l:g}u ng=1"
    deck = (f"* start-up trickle at {c.name}\n{_header(kit, c)}Vdd vdd 0 {c.vdd:g}\n"
            f"Vd d 0 {vg:.5f}\nX0 d 0 vdd vdd {dev}\n"
            ".control\nset num_threads=1\nop\nlet i_start = i(vd)\nprint i_start\n"
            ".endc\n.end\n")
    values = _ngspice(kit, deck, folder)
    if "i_start" not in values or not values["i_start"] > 0:
        raise SizingError(f"the start-up run at {c.name} printed no positive i_start")
    return values["i_start"]


# -----------------------------------------------------------------------------
# Device helpers
# -----------------------------------------------------------------------------

GRID_UM = 0.005                  # layout grid of both kits


def _fingers(w: float, finger: float) -> int:
    return max(1, int(math.ceil(w / finger - 1e-9)))


def _dev(w: float, l: float, finger: float) -> dict:
    w = round(max(w, 0.5), 2)
    return {"w": w, "l": l, "nf": _fingers(w, finger)}


def _even(w: float, finger: float) -> int:
    return max(2, 2 * math.ceil(_fingers(w, finger) / 2))


def _nearest_even(w: float, finger: float) -> int:
    """The even finger count, at least two, whose fingers come nearest
    `finger`."""
    return max(2, 2 * round(w / finger / 2))


def _on_grid(w: float, nf: int) -> float:
    """Total width of nf fingers each on the layout grid."""
    return round(nf * max(1, round(w / nf / GRID_UM)) * GRID_UM, 2)


def _matched(w: float, l: float, finger: float) -> dict:
    """A device of a common-centroid pair: an even finger count of at least
    two, because each side's fingers must split evenly about the pair's
    centre, chosen so that the fingers come nearest `finger`, the width of
    the gm/ID tables, each finger on the layout grid."""
    w = max(w, 0.5)
    nf = _nearest_even(w, finger)
    return {"w": _on_grid(w, nf), "l": l, "nf": nf}


def _mirror(w: float, l: float, finger: float, ratio: int) -> tuple[dict, dict]:
    """A matched output device and its mirror's reference, which repeats the
    output's finger about 1/ratio as many times."""
    out = _matched(w, l, finger)
    nf = max(1, round(out["nf"] / ratio))
    return out, {"w": round(out["w"] / out["nf"] * nf, 2), "l": l, "nf": nf}


def _bank(w_unit: float, l: float, finger: float, bits: int) -> list[dict]:
    """Devices of a binary bank whose least bit is w_unit wide.  Every bit is
    built of one unit finger, repeated, so that the bits' widths and their
    per-um figures stand exactly in the ratio 2^k: the least bit takes the
    even finger count of a matched device, bit k 2^k times as many."""
    w_unit = max(w_unit, 0.5)
    nf = _even(w_unit, finger)
    finger_w = _on_grid(w_unit, nf) / nf
    return [{"w": round(finger_w * nf * 2 ** k, 2), "l": l, "nf": nf * 2 ** k}
            for k in range(bits)]


def _ratioed(w: float, l: float, finger: float, ratio: int) -> tuple[dict, dict]:
    """A device and its copy `ratio` times as wide, built of one unit finger
    so that the pair's current ratio holds at every finger width."""
    w = max(w, 0.5)
    nf = _fingers(w, finger)
    finger_w = _on_grid(w, nf) / nf
    return ({"w": round(finger_w * nf, 2), "l": l, "nf": nf},
            {"w": round(finger_w * nf * ratio, 2), "l": l, "nf": nf * ratio})


def check_fingers(kit: kits.Kit, design: dict):
    """Every device's finger width inside the kit's model range, and an even
    finger count of at least two on every matched device."""
    lo, hi = kit.filter.finger_range_um
    parts = [(f"device {name}", dev) for name, dev in design["devices"].items()]
    for k, bit in enumerate(design["qbank"]):
        parts += [(f"qbank bit {k} device", bit["device"]),
                  (f"qbank bit {k} switch", bit["switch"])]
    for k, bit in enumerate(design["fbank"]):
        parts += [(f"fbank bit {k} switch", bit["switch"]),
                  (f"fbank bit {k} pull_up", bit["pull_up"])]
    for where, dev in parts:
        finger = dev["w"] / dev["nf"]
        if not lo <= finger <= hi:
            raise SizingError(f"{where}: finger width {finger:.4g} um lies outside the "
                              f"{lo:g} to {hi:g} um that the {kit.name} models cover")
    matched = [(f"device {name}", design["devices"][name]) for name in netlist.MATCHED]
    matched += [(f"qbank bit {k} device", bit["device"]) for k, bit in enumerate(design["qbank"])]
    for where, dev in matched:
        if dev["nf"] < 2 or dev["nf"] % 2:
            raise SizingError(f"{where}: {dev['nf']} fingers; a matched device needs an even "
                              "finger count of at least two")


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


def _id(table: gmid.Table, l: float, vgs: float, vds: float) -> float:
    """Drain current per um of the table point that _pt gives."""
    vds = min(max(vds, table.vds.start), table.vds.stop)
    return table.current(l, min(max(vgs, 0.0), table.vgs.stop), vds)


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
        return math.log(_id(table, l, v, v if vds is None else vds) / id_um)
    lo, hi = 0.05, table.vdd - 0.02
    if err(lo) > 0 or err(hi) < 0:
        raise SizingError(f"current density {id_um:.3g} A/um lies outside the table at L {l:g}")
    return brentq(err, lo, hi, xtol=1e-6)
