# =============================================================================
# spiral_tank_sg13g2.py  --  lone TopMetal2 tank spiral for SG13G2
# =============================================================================
# Run inside KLayout, which holds the kit's PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -rd cell_file=CELL.json -rd out=OUT.gds -r layout/spiral_tank_sg13g2.py

import os
import sys

import pya

sys.path.insert(0, os.getcwd())

from qfilter import cells, kits                          # noqa: E402

TAP_GAP = 5.0                   # tap edge to the IND marker, um


class LayoutError(ValueError):
    """A spiral that the PCell cannot draw as asked."""


def fail(message):
    sys.stderr.write(f"spiral_tank_sg13g2: {message}\n")
    sys.exit(2)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def region(layout, cell, spec):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def draw(cell):
    kit = kits.get(cell.kit)
    lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if lib is None:
        raise LayoutError("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH "
                          "to the kit's klayout folder")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell.cell)
    coil = layout.create_cell("inductor2", "SG13_dev", cell.pcell())
    if coil is None:
        raise LayoutError("the inductor2 PCell could not be placed")
    top.insert(pya.CellInstArray(coil.cell_index(), pya.Trans()))

    # the PCell raises d silently to its minimum, so the drawn width must agree
    tm2 = region(layout, top, kit.layers["TopMetal2"])
    drawn = tm2.bbox().width() * layout.dbu
    expected = cell.geometry.d_out_um
    if abs(drawn - expected) > 0.5:
        raise LayoutError(f"d_um {cell.d_um:g} is under the PCell's minimum for w "
                          f"{cell.w_um:g}, s {cell.s_um:g} and {cell.nr_r} turns "
                          f"(drawn {drawn:.2f} um across, {expected:.2f} um asked)")

    # port labels on the TopMetal1 pins of the PCell
    pins = region(layout, top, kit.layers["TopMetal1_pin"]).merged()
    if pins.count() != 2:
        raise LayoutError(f"the PCell drew {pins.count()} TopMetal1 pins, not 2")
    boxes = sorted((p.bbox() for p in pins.each()), key=lambda b: b.center().x)
    label = layout.layer(*kit.layers["TopMetal1_label"])
    for name, box in zip(("LA", "LB"), boxes):
        top.shapes(label).insert(pya.Text(name, pya.Trans(box.center())))

    # substrate tap beside the IND marker, labelled on Metal1
    ind = region(layout, top, kit.layers["IND"]).bbox()
    side = cell.tap_um
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    if tap is None:
        raise LayoutError("the ptap1 PCell could not be placed")
    x = ind.left * layout.dbu - TAP_GAP - side
    y = ind.bottom * layout.dbu
    top.insert(pya.CellInstArray(tap.cell_index(), pya.DTrans(x, y).to_itype(layout.dbu)))
    m1 = region(layout, top, kit.layers["Metal1"]).bbox()
    top.shapes(layout.layer(*kit.layers["Metal1_label"])).insert(
        pya.Text("vss", pya.Trans(m1.center())))

    # electrical midpoint of the winding, for the project's extraction
    point = midpoint(layout, top, kit, cell.nr_r)
    top.shapes(layout.layer(*kit.layers["TEXT"])).insert(
        pya.Text(cells.SPLIT_TEXT, pya.Trans(point)))
    return layout


def midpoint(layout, top, kit, turns):
    """Crossing of the symmetry axis with the outermost turn, which carries
    the winding's middle: the PCell starts both halves at the innermost turn
    and closes the outermost at the top for an odd turn count, at the bottom
    for an even one."""
    tm2 = region(layout, top, kit.layers["TopMetal2"]).merged()
    tm1 = region(layout, top, kit.layers["TopMetal1"])
    axis = pya.Region(pya.Box(-1, tm2.bbox().bottom, 1, tm2.bbox().top))
    bars = list(((tm2 & axis) - tm1.sized(1)).each())
    if not bars:
        raise LayoutError("no TopMetal2 crosses the symmetry axis clear of TopMetal1")
    pick = max if turns % 2 else min
    best = pick(bars, key=lambda p: p.bbox().center().y)
    return pya.Point(0, best.bbox().center().y)


def main():
    try:
        source = cell_file                               # noqa: F821 (from -rd)
        target = out                                     # noqa: F821 (from -rd)
    except NameError:
        fail("give -rd cell_file=... -rd out=...")
    try:
        cell = cells.load(source)
        if not isinstance(cell, cells.InductorCell):
            raise LayoutError(f"{source} does not describe an inductor2 cell")
        layout = draw(cell)
    except (cells.CellError, kits.KitError, LayoutError) as err:
        fail(err)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    tmp = target + ".tmp.gds"
    layout.write(tmp)
    os.replace(tmp, target)


main()
