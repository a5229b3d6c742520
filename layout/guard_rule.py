#!/usr/bin/env python3
# =============================================================================
# guard_rule.py  --  guard ring, dummies and centroid of a matched pair
# =============================================================================
"""Checks a matched pair in a SKY130 or SG13G2 layout: a closed n+ tap ring
on the well net around all of its gates, a dummy gate at both ends of every
row, and coinciding centroids of its two sides.  Exits 0 on a pass, 1 on a
violation and 2 when the layout cannot be judged."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# Both generators draw exactly symmetric cells on the 5 nm grid, so the two
# centroids of a clean cell coincide but for rounding.  One finger swapped
# with its neighbour moves them 2 * pitch / nf apart, some 6 nm on the SKY130
# cell (134 to 136 fingers a side at 0.43 um), so the limit sits well below.
CENTROID_TOL_NM = 2.0

# taps closer than this are taken as the two ends of a broken ring
GAP_SEARCH_UM = 2.0


class Undecided(Exception):
    """A layout on which the rule cannot reach a verdict."""


# -----------------------------------------------------------------------------
# Kit layer tables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    layers: dict                 # name -> (layer, datatype)
    required: tuple              # layers the pair cannot be traced without
    conductors: tuple            # layers joined to themselves
    links: tuple                 # (lower, upper) pairs that touch
    labels: dict                 # conductor -> text layers attached to it
    tap: str                     # layer of the ring's n+ tap
    not_tap: tuple               # layers cut from it: p+ diffusion and gates
    implant: str | None          # n+ implant that must cover the ring
    tap_net: str                 # conductor that carries the ring's net


SKY130 = Kit(
    name="sky130",
    layers={
        "nwell":  (64, 20),
        "diff":   (65, 20),
        "tap":    (65, 44),
        "poly":   (66, 20),
        "licon":  (66, 44),
        "li1":    (67, 20),
        "mcon":   (67, 44),
        "met1":   (68, 20),
        "via":    (68, 44),
        "met2":   (69, 20),
        "via2":   (69, 44),
        "met3":   (70, 20),
        "nsdm":   (93, 44),
    },
    required=("nwell", "diff", "poly", "licon", "li1", "mcon", "met1"),
    conductors=("poly", "sd", "tap", "li1", "met1", "met2", "met3"),
    links=(("poly", "licon"), ("sd", "licon"), ("tap", "licon"),
           ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
           ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")),
    labels={
        "li1":  ((67, 5), (67, 16), (67, 20)),
        "met1": ((68, 5), (68, 16), (68, 20)),
        "met2": ((69, 5), (69, 16), (69, 20)),
        "met3": ((70, 5), (70, 16), (70, 20)),
    },
    tap="tap",
    not_tap=(),
    implant="nsdm",
    tap_net="tap",
)

SG13G2 = Kit(
    name="sg13g2",
    layers={
        "nwell":  (31, 0),
        "diff":   (1, 0),            # Activ
        "poly":   (5, 0),            # GatPoly
        "psd":    (14, 0),
        "cont":   (6, 0),
        "met1":   (8, 0),
        "via1":   (19, 0),
        "met2":   (10, 0),
        "via2":   (29, 0),
        "met3":   (30, 0),
    },
    required=("nwell", "diff", "poly", "psd", "cont", "met1"),
    conductors=("poly", "sd", "met1", "met2", "met3"),
    links=(("poly", "cont"), ("sd", "cont"), ("cont", "met1"),
           ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")),
    labels={
        "met1": ((8, 25), (8, 2), (8, 0)),
        "met2": ((10, 25), (10, 2), (10, 0)),
        "met3": ((30, 25), (30, 2), (30, 0)),
    },
    tap="diff",
    not_tap=("psd", "poly"),
    implant=None,
    tap_net="sd",                # Activ carries both the taps and the sources and drains
)

KITS = {"sky130": SKY130, "sg13g2": SG13G2}


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside a polygon, holes excluded."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in polygon.decompose_trapezoids():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point
    raise Undecided(f"no inner point found in polygon at {polygon.bbox()}")


def centre(polygon: db.Polygon) -> tuple:
    """Area and centroid of a polygon's hull, in database units."""
    points = list(polygon.each_point_hull())
    twice, sx, sy = 0, 0, 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        twice += cross
        sx += (p.x + q.x) * cross
        sy += (p.y + q.y) * cross
    if twice == 0:
        raise Undecided(f"polygon of zero area at {polygon.bbox()}")
    return abs(twice) / 2, sx / (3 * twice), sy / (3 * twice)


def hole_region(polygon: db.Polygon, n: int) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hole(n))))


# -----------------------------------------------------------------------------
# Tracing
# -----------------------------------------------------------------------------

@dataclass
class Gate:
    polygon: db.Polygon
    net: str

    @property
    def box(self) -> db.Box:
        return self.polygon.bbox()


class Trace:
    """Nets of the cell's gates and taps from its conductors and labels."""

    def __init__(self, kit: Kit, layout: db.Layout, cell: db.Cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

        index = {}
        for name, (layer, datatype) in kit.layers.items():
            found = layout.find_layer(layer, datatype)
            if found is None:
                if name in kit.required:
                    raise Undecided(f"layer {name} {layer}/{datatype} is missing from the GDS")
                found = layout.layer(layer, datatype)
            index[name] = found
        self.index = index

        # flat shapes for the checks
        flat = {name: db.Region(cell.begin_shapes_rec(i)).merged() for name, i in index.items()}
        self.gates = flat["poly"] & flat["diff"]
        taps = flat[kit.tap] & flat["nwell"]
        for name in kit.not_tap:
            taps -= flat[name]
        self.taps = taps.merged()
        self.implant = flat[kit.implant] if kit.implant else None

        # connectivity
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        deep = {name: l2n.make_polygon_layer(i, name) for name, i in index.items()}
        deep["sd"] = deep["diff"] - deep["poly"]
        l2n.register(deep["sd"], "sd")
        for name in kit.conductors:
            l2n.connect(deep[name])
        for lower, upper in kit.links:
            l2n.connect(deep[lower], deep[upper])

        self.texts = []
        for conductor, specs in kit.labels.items():
            for layer, datatype in specs:
                i = layout.find_layer(layer, datatype)
                if i is None:
                    continue
                texts = l2n.make_text_layer(i, f"text_{layer}_{datatype}")
                l2n.connect(deep[conductor], texts)
                for text in db.Texts(cell.begin_shapes_rec(i)).each():
                    self.texts.append((text.string, conductor, text.position()))

        l2n.extract_netlist()
        self.l2n = l2n
        self.deep = deep
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise Undecided(f"extraction gave no circuit for cell {cell.name}")

    def um(self, point) -> str:
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def net_at(self, layer: str, point: db.Point) -> str | None:
        net = self.l2n.probe_net(self.deep[layer], point)
        return None if net is None else net.expanded_name()

    def require_label(self, name: str) -> None:
        """A port label that must name a traced net."""
        places = [(conductor, p) for text, conductor, p in self.texts if text == name]
        if not places:
            raise Undecided(f"label '{name}' is missing: no text of that name on "
                            f"the {self.kit.name} metal label layers of {self.cell.name}")
        for conductor, point in places:
            net = self.net_at(conductor, point)
            if net is None:
                raise Undecided(f"label '{name}' at {self.um(point)} sits on no "
                                f"{conductor} shape, so it names no net")
            if net != name:
                raise Undecided(f"label '{name}' at {self.um(point)} shorts nets: "
                                f"its net carries the labels {net}")

    def gate_list(self) -> list:
        out = []
        for polygon in self.gates.each():
            net = self.net_at("poly", inner_point(polygon))
            out.append(Gate(polygon, net if net is not None else "(no net)"))
        return out


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

@dataclass
class Report:
    violations: list
    figures: dict


def check_ring(trace: Trace, gates: list, well: str, report: Report) -> None:
    """A closed n+ tap ring on the well net around every gate of the pair."""
    inside = db.Region([g.polygon for g in gates])
    enclosing = []
    for ring in trace.taps.each():
        for n in range(ring.holes()):
            if (inside - hole_region(ring, n)).is_empty():
                enclosing.append(ring)
                break

    if not enclosing:
        place = inside.bbox().center()
        if trace.taps.is_empty():
            why = "there is no n+ tap in the n-well"
        else:
            gaps = sorted(trace.taps.space_check(round(GAP_SEARCH_UM / trace.dbu)).each(),
                          key=lambda pair: pair.distance())
            if gaps:
                place = gaps[0].bbox().center()
                why = f"the tap ring is open, its ends {gaps[0].distance() * trace.dbu * 1e3:.0f} nm apart"
            else:
                why = "no tap in the n-well closes around the gates"
        report.violations.append(
            f"ring: no closed guard ring encloses the pair, {why}, at {trace.um(place)}")
        report.figures["ring"] = "none"
        return

    nets = []
    for ring in enclosing:
        point = inner_point(ring)
        net = trace.net_at(trace.kit.tap_net, point)
        nets.append((net, ring, point))
    on_well = [item for item in nets if item[0] == well]
    if not on_well:
        for net, ring, point in nets:
            name = f"net '{net}'" if net is not None else "no net"
            report.violations.append(
                f"ring: closed guard ring around the pair is on {name}, "
                f"not on the well net '{well}', at {trace.um(point)}")
        report.figures["ring"] = "wrong net"
        return

    ring = on_well[0][1]
    if trace.implant is not None:
        bare = db.Region(ring) - trace.implant
        if not bare.is_empty():
            place = inner_point(next(iter(bare.each())))
            report.violations.append(f"ring: guard ring tap lacks the n+ implant, at {trace.um(place)}")
    box = ring.bbox()
    report.figures["ring"] = (f"closed on {well} "
                              f"({box.width() * trace.dbu:.2f} x {box.height() * trace.dbu:.2f} um)")


def rows_of(gates: list) -> list:
    """Gates grouped into rows of overlapping y spans, bottom row first."""
    rows, top = [], None
    for gate in sorted(gates, key=lambda g: (g.box.bottom, g.box.left)):
        if rows and gate.box.bottom < top:
            rows[-1].append(gate)
            top = max(top, gate.box.top)
        else:
            rows.append([gate])
            top = gate.box.top
    return rows


def check_dummies(trace: Trace, gates: list, well: str, pair: tuple, report: Report) -> None:
    """Dummy gates on the well net at both ends of every row."""
    rows = rows_of(gates)
    dummies = 0
    for number, row in enumerate(rows, 1):
        if not any(g.net in pair for g in row):
            continue
        left = min(g.box.left for g in row)
        right = max(g.box.right for g in row)
        ends = (("left", [g for g in row if g.box.left == left]),
                ("right", [g for g in row if g.box.right == right]))
        for end, outer in ends:
            for gate in outer:
                if gate.net != well:
                    report.violations.append(
                        f"dummy: row {number} has no dummy at its {end} end, its outermost "
                        f"gate is on '{gate.net}', not '{well}', at {trace.um(gate.box.center())}")
        lefts = [g for g in row if g.net == well and g.box.left == left]
        rights = [g for g in row if g.net == well and g.box.right == right]
        if lefts and rights:
            dummies += 2
            inner_left = max(g.box.right for g in lefts)
            inner_right = min(g.box.left for g in rights)
            for gate in row:
                if gate.net in pair and not (gate.box.left >= inner_left
                                             and gate.box.right <= inner_right):
                    report.violations.append(
                        f"dummy: row {number} gate on '{gate.net}' is not between its "
                        f"dummies, at {trace.um(gate.box.center())}")
    report.figures["rows"] = len([r for r in rows if any(g.net in pair for g in r)])
    report.figures["dummies"] = dummies


def check_centroid(trace: Trace, gates: list, pair: tuple, report: Report) -> None:
    """Equal gate count and area of both sides, and coinciding centroids."""
    sums = {}
    for side in pair:
        area = sx = sy = 0.0
        count = 0
        for gate in gates:
            if gate.net == side:
                a, x, y = centre(gate.polygon)
                area += a
                sx += a * x
                sy += a * y
                count += 1
        if count == 0:
            raise Undecided(f"no gate is on the pair net '{side}'")
        sums[side] = (count, area, sx / area, sy / area)

    (na, aa, xa, ya), (nb, ab, xb, yb) = sums[pair[0]], sums[pair[1]]
    mid = db.Point(round((xa + xb) / 2), round((ya + yb) / 2))
    if na != nb:
        report.violations.append(
            f"centroid: side '{pair[0]}' has {na} gates, side '{pair[1]}' {nb}, at {trace.um(mid)}")
    if aa != ab:
        report.violations.append(
            f"centroid: gate area of side '{pair[0]}' is {aa * trace.dbu ** 2:.4f} um2, "
            f"of side '{pair[1]}' {ab * trace.dbu ** 2:.4f} um2, at {trace.um(mid)}")
    distance = math.hypot(xa - xb, ya - yb) * trace.dbu * 1e3
    if distance > CENTROID_TOL_NM:
        report.violations.append(
            f"centroid: centroids of '{pair[0]}' and '{pair[1]}' are {distance:.1f} nm apart "
            f"(dx {(xa - xb) * trace.dbu * 1e3:.1f} nm, dy {(ya - yb) * trace.dbu * 1e3:.1f} nm, "
            f"limit {CENTROID_TOL_NM:.1f} nm), at {trace.um(mid)}")
    report.figures.update(count_a=na, count_b=nb, area=aa * trace.dbu ** 2, distance=distance)


# -----------------------------------------------------------------------------
# Rule
# -----------------------------------------------------------------------------

def judge(kit: Kit, path: str, cell_name: str, well: str, pair: tuple) -> Report:
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:                              # noqa: BLE001
        raise Undecided(f"cannot read GDS {path}: {str(err).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise Undecided(f"cell {cell_name} is missing from {path} (cells: {names})")

    trace = Trace(kit, layout, cell)
    for name in (well,) + pair:
        trace.require_label(name)

    gates = trace.gate_list()
    if not gates:
        raise Undecided(f"cell {cell_name} has no gate (poly over active)")
    report = Report([], {})
    for gate in gates:
        if gate.net not in pair and gate.net != well:
            report.violations.append(
                f"gate: gate on '{gate.net}' is on neither side of the pair nor the "
                f"well net, at {trace.um(gate.box.center())}")

    check_centroid(trace, gates, pair, report)
    check_dummies(trace, gates, well, pair, report)
    check_ring(trace, gates, well, report)
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--cell", default="xpair", help="cell holding the pair")
    parser.add_argument("--well", default="vdd", help="net of the n-well and its ring")
    parser.add_argument("--pair", default="outn,outp",
                        help="gate nets of side A and side B, comma separated")
    args = parser.parse_args(argv)

    pair = tuple(name.strip() for name in args.pair.split(","))
    if len(pair) != 2 or not all(pair) or len(set(pair + (args.well,))) != 3:
        print(f"guard_rule: --pair must name two nets other than each other and "
              f"the well net '{args.well}', got '{args.pair}'")
        return 2

    where = f"{args.kit} {args.cell}"
    try:
        report = judge(KITS[args.kit], args.gds, args.cell, args.well, pair)
    except Undecided as err:
        print(f"guard_rule: {where}: cannot decide: {err}")
        return 2
    except Exception as err:                              # noqa: BLE001
        print(f"guard_rule: {where}: cannot decide: {type(err).__name__}: {err}")
        return 2

    if report.violations:
        for line in report.violations:
            print(f"guard_rule: {where}: {line}")
        print(f"guard_rule: {where}: FAIL, {len(report.violations)} violation(s)")
        return 1

    f = report.figures
    print(f"guard_rule: {where}: PASS, gates {pair[0]} {f['count_a']} and {pair[1]} "
          f"{f['count_b']} of {f['area']:.4f} um2 each, {f['dummies']} dummies in "
          f"{f['rows']} row(s), centroid difference {f['distance']:.2f} nm "
          f"(limit {CENTROID_TOL_NM:.1f} nm), ring {f['ring']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
