# =============================================================================
# spiral.py  --  lumped model of an on-chip spiral inductor
# =============================================================================
"""Lumped spiral model: L from geometry, series R from a stated Q0, shunt C.

L is the modified Wheeler formula of "Simple Accurate Expressions for
Planar Spiral Inductances" (Mohan, Hershenson, Boyd, Lee), section II,
with the coefficients of its Table I.  The current-sheet expression of
section III of the same paper is kept as a second estimate.

The series resistance is wL/Q0 at the design frequency and 27 C, scaled
by the metal's temperature coefficient and the corner parameter
spiral_rscale.  It is never less than the DC resistance of the winding and
underpass at any corner of the kit's specification: where wL/Q0 would lie
under that floor, R0 is raised to the floor at the corner whose sheet
resistance grows most against its spiral_rscale, so the model's Q0 is then
lower than the kit's stated figure.  The floor is a DC one; skin effect and
substrate loss are not in it.  The shunt capacitance to substrate is the kit's per-area
capacitance over the winding plus its per-length edge capacitance on the
two edges that face no other turn (the outer edge of the outermost turn
and the inner edge of the innermost); it is scaled by spiral_cscale.

Two SPICE forms are written.  The before-layout form carries L, R and the
shunt C split between the two ends.  The after-layout form carries L and R
only, because extraction supplies the winding's capacitance; it adds
(spiral_cscale - 1) times half the model's C at each end, so that the
capacitance corner still acts on an extracted netlist.
"""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass, asdict

from . import kits

MU0 = 4e-7 * math.pi
F_DESIGN = 2.44e9
T_REF_C = 27.0

# Table I (modified Wheeler) and Table II (current sheet) of the paper
WHEELER = {"square": (2.34, 2.75), "octagonal": (2.25, 3.55)}
SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagonal": (1.07, 2.29, 0.0, 0.19)}

# perimeter of the outline over its width across flats
PERIMETER = {"square": 4.0, "octagonal": 8.0 * math.tan(math.pi / 8.0)}

FIELDS = ("shape", "turns", "width_um", "space_um", "d_out_um")


class SpiralError(ValueError):
    """A geometry or model request that cannot be served."""


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    shape: str
    turns: float
    width_um: float
    space_um: float
    d_out_um: float

    @property
    def d_in_um(self) -> float:
        n, w, s = self.turns, self.width_um, self.space_um
        return self.d_out_um - 2.0 * n * w - 2.0 * (n - 1.0) * s

    @property
    def d_avg_um(self) -> float:
        return 0.5 * (self.d_out_um + self.d_in_um)

    @property
    def fill_ratio(self) -> float:
        return (self.d_out_um - self.d_in_um) / (self.d_out_um + self.d_in_um)

    @property
    def length_um(self) -> float:
        """Centre-line length of the winding, leads excluded."""
        return PERIMETER[self.shape] * self.turns * self.d_avg_um


def require_fields(record, names, what: str, error=None):
    """Refuse a record that is no mapping, lacks a field or has a stray one."""
    error = error or SpiralError
    if not isinstance(record, dict):
        raise error(f"{what} must be a mapping, got {type(record).__name__}")
    for key in names:
        if key not in record:
            raise error(f"{what} field {key} is missing")
    unknown = sorted(set(record) - set(names))
    if unknown:
        raise error(f"unknown {what} field {unknown[0]}")


def positive(record: dict, key: str, error=None) -> float:
    """The field `key` as a positive finite number."""
    error = error or SpiralError
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise error(f"{key} must be positive and finite, got {value!r}")
    return value


def geometry(record: dict) -> Geometry:
    """Build a Geometry from a mapping, naming the first bad field."""
    require_fields(record, FIELDS, "geometry")
    shape = record["shape"]
    if shape not in WHEELER:
        raise SpiralError(f"shape must be square or octagonal, got {shape!r}")
    turns = positive(record, "turns")
    if turns < 1.0 or abs(turns * 4.0 - round(turns * 4.0)) > 1e-9:
        raise SpiralError(f"turns must be a multiple of 0.25 and at least 1, got {turns!r}")
    geo = Geometry(shape, turns, positive(record, "width_um"),
                   positive(record, "space_um"), positive(record, "d_out_um"))
    if geo.d_in_um <= 0.0:
        raise SpiralError(f"d_out_um {geo.d_out_um:g} is too small for {turns:g} turns "
                          f"of width {geo.width_um:g} and space {geo.space_um:g}")
    return geo


# -----------------------------------------------------------------------------
# Inductance
# -----------------------------------------------------------------------------

def inductance_wheeler(geo: Geometry) -> float:
    """Modified Wheeler formula, henry."""
    k1, k2 = WHEELER[geo.shape]
    return k1 * MU0 * geo.turns ** 2 * geo.d_avg_um * 1e-6 / (1.0 + k2 * geo.fill_ratio)


def inductance_sheet(geo: Geometry) -> float:
    """Current-sheet expression, henry."""
    c1, c2, c3, c4 = SHEET[geo.shape]
    rho = geo.fill_ratio
    return (MU0 * geo.turns ** 2 * geo.d_avg_um * 1e-6 * c1 / 2.0
            * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2))


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def floor_corners(kit_name: str, path=None) -> list[tuple[str, float, str, float]]:
    """(name, temperature, resistor corner, spiral_rscale) of every corner of
    the kit's specification copy, or of `path`, as gmid.corners reads them."""
    kit = kits.get(kit_name)
    if path is None:
        return list(_spec_corners(kit.name))
    return _floor_corners(kit, path)


@functools.lru_cache(maxsize=None)
def _spec_corners(kit_name: str) -> tuple:
    return tuple(_floor_corners(kits.get(kit_name), None))


def _floor_corners(kit: kits.Kit, path) -> list:
    from . import gmid              # gmid imports bench, which imports this module
    try:
        held = gmid.corners(kit.name, path)
    except gmid.GmidError as err:
        raise SpiralError(f"cannot read the specification's corners: {err}") from None
    found = []
    for c in held:
        res = c.res or "typical"
        if res not in kit.spiral.rsh_corner_ohm:
            raise SpiralError(f"corner {c.name} has resistor corner {res!r}, for which kit "
                              f"{kit.name} has no {kit.spiral.layer} sheet resistance")
        found.append((c.name, c.temp_c, res, c.rscale))
    return found


def floor_factor(kit_name: str, corners=None) -> float:
    """Greatest ratio, over the corners, of the spiral metal's sheet
    resistance (against its typical value) to spiral_rscale: R0 at least
    this times the typical DC resistance keeps R above the DC floor at
    every corner, since both carry the same temperature factor."""
    metal = kits.get(kit_name).spiral
    corners = floor_corners(kit_name) if corners is None else corners
    return max(metal.rsh_corner_ohm[res] / metal.rsh_ohm / rscale
               for _, _, res, rscale in corners)


@dataclass(frozen=True)
class Model:
    kit: str
    geometry: Geometry
    l_h: float                  # inductance
    r0_ohm: float               # series R at 27 C, spiral_rscale 1
    c_f: float                  # shunt C to substrate, both ends together
    r_dc_ohm: float             # DC resistance of winding and underpass
    q0: float                   # Q0 that the model carries at 27 C, spiral_rscale 1
    tc1: float
    tc2: float
    f_hz: float
    q0_stated: float = 0.0      # the kit's stated Q0, or the one asked for
    floor: float = 1.0          # floor_factor of the kit's specification

    @property
    def at_floor(self) -> bool:
        """Whether R0 is set by the DC floor rather than the stated Q0."""
        return self.q0 < self.q0_stated

    def r_ohm(self, temp_c: float = T_REF_C, rscale: float = 1.0) -> float:
        dt = temp_c - T_REF_C
        return self.r0_ohm * rscale * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)

    def r_dc_at(self, temp_c: float = T_REF_C, res_corner: str = "typical") -> float:
        metal = kits.get(self.kit).spiral
        if res_corner not in metal.rsh_corner_ohm:
            raise SpiralError(f"kit {self.kit} has no sheet resistance for corner {res_corner!r}")
        dt = temp_c - T_REF_C
        scale = metal.rsh_corner_ohm[res_corner] / metal.rsh_ohm
        return self.r_dc_ohm * scale * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)

    def q(self, temp_c: float = T_REF_C, rscale: float = 1.0) -> float:
        return 2.0 * math.pi * self.f_hz * self.l_h / self.r_ohm(temp_c, rscale)

    def summary(self) -> dict:
        record = asdict(self)
        record["geometry"] = asdict(self.geometry)
        record["l_nh"] = self.l_h * 1e9
        record["l_sheet_nh"] = inductance_sheet(self.geometry) * 1e9
        record["c_ff"] = self.c_f * 1e15
        record["q_dc"] = 2.0 * math.pi * self.f_hz * self.l_h / self.r_dc_ohm
        return record


def model(kit_name: str, geo: Geometry, q0: float | None = None,
          f_hz: float = F_DESIGN) -> Model:
    """Lumped model of `geo` drawn in the spiral metal of `kit_name`, held at
    the DC floor over the corners of the kit's specification."""
    kit = kits.get(kit_name)
    metal = kit.spiral
    if metal.tc1 is None or metal.tc2 is None:
        raise SpiralError(f"kit {kit.name} has no temperature coefficient recorded "
                          f"for {metal.layer}")
    if q0 is None:
        q0 = metal.q0
    if q0 is None:
        raise SpiralError(f"kit {kit.name} has no stated Q0 for {metal.layer}")
    if isinstance(q0, bool) or not isinstance(q0, (int, float)) or not q0 > 0.0 \
            or not math.isfinite(q0):
        raise SpiralError(f"Q0 must be positive and finite, got {q0!r}")
    if not f_hz > 0.0:
        raise SpiralError(f"frequency must be positive, got {f_hz!r}")
    if geo.width_um < metal.min_width_um:
        raise SpiralError(f"width_um {geo.width_um:g} is under the {metal.layer} "
                          f"minimum of {metal.min_width_um:g}")
    if geo.space_um < metal.min_space_um:
        raise SpiralError(f"space_um {geo.space_um:g} is under the {metal.layer} "
                          f"minimum of {metal.min_space_um:g}")

    l_h = inductance_wheeler(geo)
    length = geo.length_um
    underpass = 0.5 * (geo.d_out_um - geo.d_in_um) + geo.width_um
    r_dc = (metal.rsh_ohm * length + metal.underpass_rsh_ohm * underpass) / geo.width_um
    k = floor_factor(kit.name)
    r0, q_model = 2.0 * math.pi * f_hz * l_h / q0, float(q0)
    if k * r_dc > r0:
        r0 = k * r_dc
        q_model = 2.0 * math.pi * f_hz * l_h / r0

    # two open edges: outer edge of the first turn, inner edge of the last
    open_edges = PERIMETER[geo.shape] * (geo.d_out_um + geo.d_in_um)
    c_f = (metal.area_cap_af_um2 * geo.width_um * length
           + metal.edge_cap_af_um * open_edges) * 1e-18
    return Model(kit.name, geo, l_h, r0, c_f, r_dc, q_model, metal.tc1, metal.tc2, f_hz,
                 float(q0), k)


# -----------------------------------------------------------------------------
# SPICE forms
# -----------------------------------------------------------------------------

def spice(m: Model, form: str, name: str | None = None) -> str:
    """SPICE subcircuit of the model, form 'pre' or 'post' layout."""
    if form not in ("pre", "post"):
        raise SpiralError(f"form must be pre or post, got {form!r}")
    name = name or f"spiral_{form}"
    half_c = 0.5 * m.c_f
    lines = [
        f"* {name}, generated by qfilter.spiral (python -m qfilter spiral); do not edit",
        f"* {m.kit} spiral, {m.geometry.turns:g} turns, {m.geometry.shape}, "
        f"w {m.geometry.width_um:g} um, s {m.geometry.space_um:g} um, "
        f"d_out {m.geometry.d_out_um:g} um",
        f"* L {m.l_h * 1e9:.4f} nH, Q0 {m.q0:.4g} at {m.f_hz / 1e9:g} GHz and 27 C, "
        f"R0 {m.r0_ohm:.4f} ohm, C {m.c_f * 1e15:.2f} fF",
    ]
    if m.at_floor:
        lines.append(f"* R0 is {m.floor:.4f} times the DC resistance {m.r_dc_ohm:.4f} ohm, "
                     f"under the stated Q0 {m.q0_stated:g}, so that R stays above the DC "
                     f"floor at every corner")
    lines += [
        f".subckt {name} a b sub",
        f"Ls a mid {m.l_h:.6e}",
        f".model {name}_metal r tc1={m.tc1:.4e} tc2={m.tc2:.4e} tnom={T_REF_C:g}",
        f"Rs mid b {name}_metal r={{{m.r0_ohm:.6e}*spiral_rscale}}",
    ]
    if form == "pre":
        lines += [
            f"Ca a sub c={{{half_c:.6e}*spiral_cscale}}",
            f"Cb b sub c={{{half_c:.6e}*spiral_cscale}}",
        ]
    else:
        lines += [
            "* extraction owns the winding capacitance; only its corner shift is added",
            f"Ca a sub c={{{half_c:.6e}*(spiral_cscale-1)}}",
            f"Cb b sub c={{{half_c:.6e}*(spiral_cscale-1)}}",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def inductor2_spice(kit_name: str = "ihp-sg13g2") -> str:
    """Parametric model of the SG13G2 inductor2, keyed by the PCell's w, s,
    d and nr_r.  post=0 gives the before-layout form and post=1 the
    after-layout one; LVS compares the geometry only."""
    kit = kits.get(kit_name)
    metal = kit.spiral
    if metal.tc1 is None or metal.tc2 is None or metal.q0 is None:
        raise SpiralError(f"kit {kit.name} has no temperature coefficient or Q0 recorded")
    k1, k2 = WHEELER["octagonal"]
    perimeter = PERIMETER["octagonal"]
    k = floor_factor(kit.name)
    return "\n".join([
        "* inductor2, generated by qfilter.spiral (python -m qfilter model inductor2); do not edit",
        f"* {kit.name} inductor2: modified Wheeler L of an octagonal spiral, series R",
        f"* from Q0 {metal.q0:g} at {F_DESIGN / 1e9:g} GHz and 27 C, shunt C from the "
        f"{metal.layer} capacitance.",
        f"* R0 is never under {k:.5f} times the DC resistance of winding and underpass",
        "* (rdc), which keeps R above that floor at every corner of the specification.",
        "* d is the inner diameter across flats; post=1 keeps only the corner shift of C.",
        ".subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 post=0",
        ".param din = {d*1e6}",
        ".param dout = {din + 2*nr_r*w*1e6 + 2*(nr_r-1)*s*1e6}",
        ".param davg = {0.5*(dout+din)}",
        ".param rho = {(dout-din)/(dout+din)}",
        f".param lval = {{{k1:g}*{MU0:.10e}*nr_r*nr_r*davg*1e-6/(1+{k2:g}*rho)}}",
        f".param rdc = {{({metal.rsh_ohm:g}*{perimeter:.8f}*nr_r*davg"
        f" + {metal.underpass_rsh_ohm:g}*(0.5*(dout-din)+w*1e6))/(w*1e6)}}",
        f".param rval = {{max({2.0 * math.pi * F_DESIGN:.10e}*lval/{metal.q0:g}, {k:.6f}*rdc)}}",
        f".param cval = {{({metal.area_cap_af_um2:g}*w*1e6*{perimeter:.8f}*nr_r*davg"
        f" + {metal.edge_cap_af_um:g}*{perimeter:.8f}*(dout+din))*1e-18}}",
        "L1 LA mid {lval}",
        f".model inductor2_metal r tc1={metal.tc1:.4e} tc2={metal.tc2:.4e} tnom={T_REF_C:g}",
        "R1 mid LB inductor2_metal r={rval*spiral_rscale}",
        "C1 LA SUB c={0.5*cval*(spiral_cscale-post)}",
        "C2 LB SUB c={0.5*cval*(spiral_cscale-post)}",
        ".ends inductor2",
    ]) + "\n"
