#!/usr/bin/env python3
# =============================================================================
# spiral_tank_sky130.py  --  lone met5 tank spiral for SKY130
# =============================================================================
"""Draw a square met5 spiral with a met4 underpass and a met5 resistor
marker (72/13) across the winding at its electrical midpoint."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db                                   # noqa: E402

from qfilter import cells, kits, spiral                  # noqa: E402

import gdsfile                                           # noqa: E402

DBU = 0.001
GRID = 0.01                      # half of it stays on the 5 nm grid
VIA = 0.8
VIA_SPACE = 0.8
VIA_M4_ENC = 0.19
VIA_M5_ENC = 0.31
DIRECTIONS = ((1, 0), (0, 1), (-1, 0), (0, -1))


class LayoutError(ValueError):
    """A spiral that this generator cannot draw."""


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def winding(cell: cells.SpiralCell):
    """Centre-line corners of the met5 winding, outer end first."""
    geo = cell.geometry
    a = 0.5 * (geo.d_out_um - geo.width_um)
    pitch = geo.width_um + geo.space_um
    x, y = -a, -a
    points = [(x, y)]
    for i in range(int(round(4 * geo.turns))):
        length = 2.0 * a - pitch * max(0, (i - 1) // 2)
        dx, dy = DIRECTIONS[i % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    return points


def midpoint(points, width, marker):
    """Point halfway along the winding, and the direction of its segment."""
    lengths = [math.dist(p, q) for p, q in zip(points, points[1:])]
    half = 0.5 * sum(lengths)
    for (p, q), length in zip(zip(points, points[1:]), lengths):
        if half <= length:
            clear = 0.5 * width + 0.5 * marker
            if half < clear or length - half < clear:
                raise LayoutError(
                    f"the electrical midpoint lies {min(half, length - half):.2f} um from a "
                    f"corner, under the {clear:.2f} um that the marker needs")
            ux, uy = (q[0] - p[0]) / length, (q[1] - p[1]) / length
            return (p[0] + ux * half, p[1] + uy * half), (ux, uy)
        half -= length
    raise LayoutError("winding has no length")


def check(cell: cells.SpiralCell):
    if cell.kit != "sky130":
        raise LayoutError(f"this generator draws for sky130, not {cell.kit}")
    geo = cell.geometry
    metal = kits.get(cell.kit).spiral
    if geo.shape != "square":
        raise LayoutError(f"shape {geo.shape} is not drawn here; use square")
    if abs(geo.turns - round(geo.turns)) > 1e-9:
        raise LayoutError(f"turns must be whole here, got {geo.turns:g}")
    for name, value in (("width_um", geo.width_um), ("space_um", geo.space_um),
                        ("d_out_um", geo.d_out_um), ("lead_um", cell.lead_um),
                        ("marker_um", cell.marker_um)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise LayoutError(f"{name} {value:g} is off the {GRID:g} um grid")
    try:
        spiral.model(cell.kit, geo)
    except spiral.SpiralError as err:
        raise LayoutError(str(err)) from None
    if cell.lead_um < geo.width_um + 2 * geo.space_um:
        raise LayoutError(f"lead_um {cell.lead_um:g} leaves no room for the underpass pad")
    if cell.marker_um < metal.min_width_um:
        raise LayoutError(f"marker_um {cell.marker_um:g} is under {metal.min_width_um:g}")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def via_array(region: db.Region, cx: float, cy: float, size: float):
    usable = size - 2.0 * VIA_M5_ENC
    count = int((usable + VIA_SPACE) // (VIA + VIA_SPACE))
    span = count * VIA + (count - 1) * VIA_SPACE
    start_x, start_y = cx - 0.5 * span, cy - 0.5 * span
    for i in range(count):
        for j in range(count):
            x0 = start_x + i * (VIA + VIA_SPACE)
            y0 = start_y + j * (VIA + VIA_SPACE)
            region.insert(db.DBox(x0, y0, x0 + VIA, y0 + VIA).to_itype(DBU))


def draw(cell: cells.SpiralCell) -> db.Layout:
    check(cell)
    geo = cell.geometry
    kit = kits.get(cell.kit)
    w = geo.width_um
    a = 0.5 * (geo.d_out_um - w)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.cell)
    layer = {name: layout.layer(*spec) for name, spec in kit.layers.items()}

    # met5 winding with the outer lead
    points = winding(cell)
    start = (-a - cell.lead_um, -a)
    end = points[-1]
    path = db.DPath([db.DPoint(*p) for p in [start] + points[1:]], w, 0.0, 0.5 * w)
    met5 = db.Region(path.polygon().to_itype(DBU))

    # met4 underpass from the inner end to the outer pad
    pad = (-a - cell.lead_um, end[1])
    under = db.DPath([db.DPoint(*end), db.DPoint(*pad)], w, 0.5 * w, 0.5 * w)
    met4 = db.Region(under.polygon().to_itype(DBU))
    met5.insert(db.DBox(pad[0] - 0.5 * w, pad[1] - 0.5 * w,
                        pad[0] + 0.5 * w, pad[1] + 0.5 * w).to_itype(DBU))

    via4 = db.Region()
    via_array(via4, end[0], end[1], w)
    via_array(via4, pad[0], pad[1], w)

    # resistor marker across the winding at its midpoint
    (mx, my), (ux, uy) = midpoint(points, w, cell.marker_um)
    mx, my = round(mx / GRID) * GRID, round(my / GRID) * GRID
    half_along, half_across = 0.5 * cell.marker_um, 0.5 * w
    hx = abs(ux) * half_along + abs(uy) * half_across
    hy = abs(uy) * half_along + abs(ux) * half_across
    marker = db.Region(db.DBox(mx - hx, my - hy, mx + hx, my + hy).to_itype(DBU))

    top.shapes(layer["met5"]).insert(met5.merged())
    top.shapes(layer["met4"]).insert(met4.merged())
    top.shapes(layer["via4"]).insert(via4)
    top.shapes(layer["met5_res"]).insert(marker)

    # port labels on met5
    la = (start[0] + 0.5 * w, start[1])
    top.shapes(layer["met5_label"]).insert(db.DText("la", db.DTrans(db.DVector(*la))))
    top.shapes(layer["met5_label"]).insert(db.DText("lb", db.DTrans(db.DVector(*pad))))
    return layout


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_file", help="spiral cell description (JSON)")
    parser.add_argument("-o", "--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout = draw(cells.load(args.cell_file))
    except (cells.CellError, LayoutError, kits.KitError) as err:
        print(f"spiral_tank_sky130: {err}", file=sys.stderr)
        return 2
    gdsfile.write(layout, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
