# =============================================================================
# netlist.py  --  design point files and the filter's schematic netlist
# =============================================================================
"""A design point (sizes.json) names its kit and holds every device size of
the filter, the spirals with the nets they join, the controls and the
calibration figures that the sizer states.  render() turns it into the
schematic netlist that signoff's lvs and spec read, through the template
templates/qfilter.spice.j2 and the kit's device macros."""

from __future__ import annotations

import json
import math
from pathlib import Path

from . import bench, centroid, kits, spiral

PORTS = ("vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 "
         "vq vt det gshort").split()
BITS = 4
KIT_MACROS = {"sky130": "kit_sky130.j2", "ihp-sg13g2": "kit_sg13g2.j2"}

# diffusion length beside a contacted SKY130 finger, um
SKY130_DIFF_UM = 0.29

DEVICES = ("logic_p", "logic_n", "bias_switch", "bias_foot", "tank_pullup", "start", "core",
           "core_wide",
           "bias_p",
           "bias_out", "ref", "ref_cascode", "input", "cascode", "cross", "fine_q",
           "varactor", "gate_short", "input_shunt", "det_source", "det_rect", "det_ref", "det_mirror")
# drawn as common-centroid pairs, as is each Q bank bit's device
MATCHED = ("input", "cascode", "cross")
RESISTORS = ("bias", "cas_top", "cas_bottom", "gate_bias", "det_bias")
CAPS = ("vb_decouple", "cas_decouple", "input_block", "balun_shunt", "balun_series",
        "tank_fixed", "det_decouple", "det_couple", "det_filter")
SPIRALS = {"tank": ("outp", "outn"), "balun_series": ("bin", "gp"),
           "balun_shunt": ("gn", "vb")}
FIELDS = ("generated", "kit", "f0_hz", "corners", "controls", "calibration", "devices",
          "resistors", "caps", "spirals", "qbank", "fbank", "predicted")


class DesignError(ValueError):
    """A design point that cannot be rendered."""


# -----------------------------------------------------------------------------
# Validation
# -----------------------------------------------------------------------------

def _size(record, key: str, where: str) -> float:
    if not isinstance(record, dict) or key not in record:
        raise DesignError(f"{where}: size {key} is missing")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: size {key} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0.0:
        raise DesignError(f"{where}: size {key} must be positive, got {value!r}")
    return float(value)


def _device(record, where: str) -> dict:
    w, l = _size(record, "w", where), _size(record, "l", where)
    nf = record.get("nf") if isinstance(record, dict) else None
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where}: finger count nf must be a whole number of at least 1, "
                          f"got {nf!r}")
    out = dict(record, w=w, l=l, nf=nf)
    return out


def _matched(record, where: str) -> dict:
    dev = _device(record, where)
    if dev["nf"] < 2 or dev["nf"] % 2:
        raise DesignError(f"{where}: a matched device needs an even finger count of at least "
                          f"two, got {dev['nf']}")
    return dev


def _plate(record, where: str) -> dict:
    return dict(w=_size(record, "w", where), l=_size(record, "l", where))


def check(design: dict) -> dict:
    """Validate a design point and return it; the first bad field is named."""
    if not isinstance(design, dict):
        raise DesignError("design point must be a mapping")
    for key in FIELDS:
        if key not in design:
            raise DesignError(f"design point field {key} is missing")
    try:
        kits.get(design["kit"])
    except kits.KitError as err:
        raise DesignError(str(err)) from None
    if design["kit"] not in KIT_MACROS:
        raise DesignError(f"no filter template for kit {design['kit']}")
    for section in ("devices", "resistors", "caps"):
        if not isinstance(design[section], dict):
            raise DesignError(f"design point field {section} must be a mapping")
    for name in DEVICES:
        check_device = _matched if name in MATCHED else _device
        check_device(design["devices"].get(name), f"device {name}")
    for name in RESISTORS:
        _plate(design["resistors"].get(name), f"resistor {name}")
    for name in CAPS:
        if name == "tank_fixed" and design["caps"].get(name) is None:
            continue
        _plate(design["caps"].get(name), f"capacitor {name}")
    for bank in ("qbank", "fbank"):
        if not isinstance(design[bank], list) or len(design[bank]) != BITS:
            raise DesignError(f"{bank} must hold {BITS} bits")
    for bank in ("qbank", "fbank"):
        for k, bit in enumerate(design[bank]):
            if not isinstance(bit, dict):
                raise DesignError(f"{bank} bit {k} must be a mapping")
    for k, bit in enumerate(design["qbank"]):
        _matched(bit.get("device"), f"qbank bit {k} device")
        _device(bit.get("switch"), f"qbank bit {k} switch")
    for k, bit in enumerate(design["fbank"]):
        if not isinstance(bit, dict) or "cap" not in bit:
            raise DesignError(f"fbank bit {k}: capacitor is missing")
        if bit["cap"] is not None:                       # a bit may carry no capacitor
            _plate(bit["cap"], f"fbank bit {k} capacitor")
        for part in ("switch", "pull_up"):
            _device(bit.get(part), f"fbank bit {k} {part}")
    roles = [s.get("name") if isinstance(s, dict) else None for s in design["spirals"]] \
        if isinstance(design["spirals"], list) else None
    if roles is None or sorted(roles) != sorted(SPIRALS):
        raise DesignError(f"spirals must be {', '.join(SPIRALS)}, got {roles}")
    for coil in design["spirals"]:
        spiral_geometry(design["kit"], coil)
    return design


def spiral_geometry(kit_name: str, coil: dict) -> spiral.Geometry:
    """Geometry of one spiral entry; the kit decides which form it takes."""
    where = f"spiral {coil.get('name')}"
    try:
        if kit_name == "ihp-sg13g2":
            ind = coil.get("inductor2")
            w, s, d = (_size(ind, k, where) for k in ("w_um", "s_um", "d_um"))
            turns = ind.get("nr_r")
            if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
                raise DesignError(f"{where}: nr_r must be a whole number, got {turns!r}")
            d_out = d + 2.0 * turns * w + 2.0 * (turns - 1) * s
            return spiral.Geometry("octagonal", float(turns), w, s, d_out)
        geo = spiral.geometry(coil.get("geometry"))
        _size(coil, "marker_um", where)
        return geo
    except spiral.SpiralError as err:
        raise DesignError(f"{where}: {err}") from None


# -----------------------------------------------------------------------------
# Rendering
# -----------------------------------------------------------------------------

def _sky130_diffusion(dev: dict) -> dict:
    """Drain and source areas of a multi-finger SKY130 device, so that the
    schematic carries its junction capacitance before layout."""
    nf, w = dev["nf"], dev["w"]
    finger = w / nf
    drains, sources = (nf + 1) // 2, nf // 2 + 1
    return dict(dev,
                ad=drains * finger * SKY130_DIFF_UM, pd=2 * drains * (finger + SKY130_DIFF_UM),
                as_=sources * finger * SKY130_DIFF_UM, ps=2 * sources * (finger + SKY130_DIFF_UM))


def context(design: dict, source: str) -> dict:
    """Template values of a validated design point."""
    kit = design["kit"]
    fix = _sky130_diffusion if kit == "sky130" else (lambda dev: dev)
    devices = {name: fix(_device(design["devices"][name], name)) for name in DEVICES}
    devices["varactor"] = _device(design["devices"]["varactor"], "varactor")
    qbank = [dict(device=fix(_device(b["device"], "q")), switch=fix(_device(b["switch"], "q")))
             for b in design["qbank"]]
    fbank = [dict(cap=None if b["cap"] is None else _plate(b["cap"], "f"),
                  switch=fix(_device(b["switch"], "f")),
                  pull_up=fix(_device(b["pull_up"], "f"))) for b in design["fbank"]]
    spirals = {}
    for coil in design["spirals"]:
        geo = spiral_geometry(kit, coil)
        if kit == "ihp-sg13g2":
            spirals[coil["name"]] = dict(coil["inductor2"])
        else:
            spirals[coil["name"]] = dict(marker_w_um=geo.width_um, marker_um=coil["marker_um"])
    return dict(kit=kit, kit_macros=KIT_MACROS[kit], source=source, f0_hz=design["f0_hz"],
                devices=devices, resistors=design["resistors"], caps=design["caps"],
                spirals=spirals, qbank=qbank, fbank=fbank)


def render(design: dict, source: str) -> str:
    """Schematic netlist of the filter."""
    return bench.render("qfilter.spice.j2", **context(check(design), source))


def render_xpair(design: dict, source: str) -> str:
    """Schematic of the cross-coupled pair cell, with the dummies that its
    layout draws at the ends of each row."""
    design = check(design)
    kit = design["kit"]
    fix = _sky130_diffusion if kit == "sky130" else (lambda dev: dev)
    cross = _device(design["devices"]["cross"], "device cross")
    try:
        pair = centroid.plan(cross["nf"])
    except centroid.PlanError as err:
        raise DesignError(f"device cross: {err}") from None
    finger = round(cross["w"] / cross["nf"], 4)
    dummy = fix(dict(w=finger, l=cross["l"], nf=1))
    return bench.render("xpair.spice.j2", kit=kit, kit_macros=KIT_MACROS[kit], source=source,
                        rows=len(pair.rows), cross=fix(cross), dummy=dummy,
                        dummies=2 * len(pair.rows))


def render_offset(design: dict, source: str) -> str:
    """Offset bench of the cross-coupled pair at the design point's current."""
    design = check(design)
    figures = design.get("matching")
    current = figures.get("cross_id_ua") if isinstance(figures, dict) else None
    if isinstance(current, bool) or not isinstance(current, (int, float)) or current <= 0:
        raise DesignError(f"design point has no drain current of the cross-coupled pair "
                          f"(matching.cross_id_ua), got {current!r}")
    # the sweep runs past the highest corner supply, where both devices are off
    return bench.render("xpair_offset.spice.j2", source=source, id_ua=float(current),
                        sweep_top=1.2 * kits.get(design["kit"]).vdd)


def load(path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DesignError(f"cannot read design point {path}: {err.strerror}") from None
    try:
        return check(json.loads(text))
    except json.JSONDecodeError as err:
        raise DesignError(f"design point {path} is not JSON: {err.msg} at line {err.lineno}") \
            from None


def dumps(design: dict) -> str:
    """JSON text whose first line says that the file is generated."""
    body = json.dumps({k: v for k, v in design.items() if k != "generated"}, indent=1,
                      sort_keys=False)
    first = json.dumps(design["generated"])
    return "{" + f'"generated": {first},\n' + body[1:].lstrip("\n") + "\n"
