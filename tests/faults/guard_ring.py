# Deliberate test bug: deletes the guard ring of the cross-coupled pair from a
# built xpair layout, so the guard-ring rule must fail on it with "no closed
# guard ring".  Planted by signoff as the fault guard_ring on its own copy.
# =============================================================================
# guard_ring.py  --  planted fault, xpair without its tap ring
# =============================================================================
"""Removes the n+ tap ring around the pair, the contacts standing on it and
its n+ implant from the GDS named on the command line, in place."""

import argparse
import sys

import klayout.db as db

# layers of the tap ring, of what stands on it, and of the gates it encloses
KITS = {
    "sky130": {"tap": (65, 44), "nwell": (64, 20), "psd": None,    "contact": (66, 44),
               "implant": (93, 44), "poly": (66, 20), "diff": (65, 20)},
    "sg13g2": {"tap": (1, 0),   "nwell": (31, 0),  "psd": (14, 0), "contact": (6, 0),
               "implant": None,     "poly": (5, 0),   "diff": (1, 0)},
}

# reach of the n+ implant past the tap, a little over SKY130's 0.125 um
IMPLANT_REACH = 200


def region(layout, cell, spec):
    index = layout.find_layer(*spec) if spec else None
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rings(layout, cell, kit):
    """Tap polygons in the n-well whose hole holds every gate of the cell."""
    tap = region(layout, cell, kit["tap"])
    nwell = region(layout, cell, kit["nwell"])
    psd = region(layout, cell, kit["psd"])
    gates = region(layout, cell, kit["poly"]) & region(layout, cell, kit["diff"])
    poly = region(layout, cell, kit["poly"])
    found = db.Region()
    if gates.is_empty():
        return found
    for polygon in ((tap & nwell) - psd - poly).merged().each():
        for n in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            if (gates - hole).is_empty():
                found.insert(polygon)
                break
    return found


def delete_inside(layout, cell, index, area):
    """Delete every shape of a layer, in the cell and below, that lies within
    area; returns how many went."""
    it = cell.begin_shapes_rec(index)
    doomed = []
    while not it.at_end():
        shape = it.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            placed = db.Region(shape.polygon.transformed(it.trans()))
            if (placed - area).is_empty():
                doomed.append(shape)
        it.next()
    for shape in doomed:
        shape.delete()
    return len(doomed)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="built xpair layout, changed in place")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--cell", default="xpair")
    args = parser.parse_args(argv)
    kit = KITS[args.kit]

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as err:                              # noqa: BLE001
        print(f"guard_ring: cannot read {args.gds}: {str(err).splitlines()[0]}", file=sys.stderr)
        return 2
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"guard_ring: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 2
    ring = rings(layout, cell, kit)
    if ring.is_empty():
        print(f"guard_ring: no tap ring around the pair in {args.gds}", file=sys.stderr)
        return 2

    # The metal over the ring stays: it carries the vdd label and the dummies'
    # ties, so deleting it would take vdd off the cell as well.
    taps = delete_inside(layout, cell, layout.find_layer(*kit["tap"]), ring)
    contacts = delete_inside(layout, cell, layout.find_layer(*kit["contact"]), ring)
    implants = 0
    if kit["implant"] and layout.find_layer(*kit["implant"]) is not None:
        implants = delete_inside(layout, cell, layout.find_layer(*kit["implant"]),
                                 ring.sized(IMPLANT_REACH))
    if not rings(layout, cell, kit).is_empty():
        print(f"guard_ring: a tap ring is left in {args.gds}", file=sys.stderr)
        return 2

    layout.write(args.gds)
    print(f"guard_ring: deleted {taps} tap, {contacts} contact and {implants} implant "
          f"shape(s) of the guard ring from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
