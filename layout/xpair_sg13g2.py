#!/usr/bin/env python3
# =============================================================================
# xpair_sg13g2.py  --  common-centroid cross-coupled PMOS pair for SG13G2
# =============================================================================
"""Draw the filter's cross-coupled sg13_lv_pmos pair in the common-centroid
rows that qfilter.centroid plans, one or two, with a dummy finger at each
row end, inside a closed n+ tap ring on vdd."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db                                   # noqa: E402

from qfilter import centroid                              # noqa: E402

import gdsfile                                           # noqa: E402

KIT  = "ihp-sg13g2"
CELL = "xpair"
DBU  = 0.001

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1_text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2_text": (10, 25),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
}

# -----------------------------------------------------------------------------
# Rules of the kit's deck, nm
# -----------------------------------------------------------------------------

GRID            = 5
MIN_FINGER      = 150    # Act.a
MIN_L           = 130    # Gat.a2
CONT            = 160    # Cnt.a
CONT_SPACE      = 180    # Cnt.b
CONT_ACTIV      = 70     # Cnt.c
CONT_POLY       = 70     # Cnt.d
POLY_CONT_ACTIV = 140    # Cnt.e
CONT_GATE       = 110    # Cnt.f
POLY_ACTIV      = 70     # Gat.d
ENDCAP          = 180    # Gat.c
ACTIV_SPACE     = 210    # Act.b
PSD_ACTIV       = 180    # pSD.c
PSD_NTAP        = 30     # pSD.d1
M1_SPACE        = 180    # M1.b
M1_END          = 50     # M1.c1
VIA             = 190    # V1.a
VIA_END         = 50     # V1.c1 and M2.c1

# -----------------------------------------------------------------------------
# Drawing choices, nm
# -----------------------------------------------------------------------------

STRIP      = CONT                           # Metal1 over a source or drain column
END_DIFF   = CONT_ACTIV + CONT + CONT_GATE  # gate to the island's edge
MID_DIFF   = 2 * CONT_GATE + CONT           # gate to gate across a shared column
BAR        = CONT + 2 * CONT_POLY           # poly bar height, least poly bar width
TRACK      = 400                            # Metal2 track width
TRACK_GAP  = 600                            # 300 put 1.2 fF more on each tank node
RING       = 500                            # tap ring, Activ and Metal1
RING_GAP   = 300                            # outer track to the ring
NWELL_RING = 300                            # NWell past the ring (NW.e asks 240)
PSD_BAR    = 50                             # pSD past the poly bars
VIA_PAD    = VIA // 2 + VIA_END             # half a Metal1 pad around a Via1
LINK       = 2 * VIA_PAD                    # Metal1 link between a net's two tracks
SIDE_GAP   = 300                            # Metal1 around the links

# heights above the top of a row's fingers; the bottom side is their mirror
BAR_LO    = POLY_ACTIV
GATE_CONT = POLY_CONT_ACTIV
BAR_HI    = GATE_CONT + CONT + CONT_POLY
PAD_LO    = GATE_CONT - M1_END
PAD_HI    = GATE_CONT + CONT + M1_END
SHORT     = PAD_LO - M1_SPACE - M1_END     # last contact edge under a facing gate pad
NEAR_LO   = GATE_CONT + CONT - (TRACK - VIA) // 2 + GRID      # keeps Via1 off Cont
NEAR_HI   = NEAR_LO + TRACK
FAR_LO    = NEAR_HI + TRACK_GAP
FAR_HI    = FAR_LO + TRACK
RING_IN   = FAR_HI + RING_GAP

# A dummy's inner column faces a lone finger's drain, a tank node, so it is
# contacted at its tie end only, to keep its Metal1 off that drain.  One row
# has both dummies tied below it, along the row into the ring's sides, beside
# the lone fingers' gate pads.  Two rows have the links at the ring's sides,
# so each row's dummies are tied outward, straight across its tracks into
# the ring above or below.
DUMMY_STRAP = 2
DUMMY_TIE   = -1

# A one-row plan gives A both ends of the row, so outp has one drain column
# more than outn, and two with an open side.  The lone A fingers' gate pads
# (outn) reach this far toward the row ends, under the dummies' tie bars
# (vdd), which brings outn up to outp in Magic's extraction of 4.455 um
# fingers; without the reach outn carried 5 % less.  Arms are drawn only on
# a row whose ends are lone fingers of one side.  Each row of a two-row plan
# ends in A at one side and B at the other, and Magic extracts the same
# wiring on outp and outn without arms (13.33 and 13.32 fF at nf = 10).
BALANCE = 1180

# drain, gate and source of each side; the track each net takes (+1 above
# a row, -1 below); and where each side's gate bars lie
NETS   = {"A": ("outp", "outn", "sa"), "B": ("outn", "outp", "sb"), "D": ("vdd", "vdd", "vdd")}
TRACKS = {"outp": (1, "near"), "sa": (1, "far"), "outn": (-1, "near"), "sb": (-1, "far")}
BARS   = {"A": -1, "B": 1}

# Two rows are drawn alike, so the lower row is the upper one mirrored about
# the middle channel with A and B exchanged, and outp and outn see mirrored
# wiring.  Every net then has one track in the middle channel and one
# outside, joined by a Metal1 link beside the rows: outp and sa on the left,
# outn and sb on the right, each pair the other's image through the centre.
# Each link is given as its side of the cell and its slot counted outward.
LINKS  = {"outp": (-1, 0), "sa": (-1, 1), "outn": (1, 0), "sb": (1, 1)}


class LayoutError(ValueError):
    """A pair that this generator cannot draw."""


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def snap(value_um: float) -> int:
    return int(round(value_um * 1000 / GRID)) * GRID


@dataclass(frozen=True)
class Pair:
    nf: int
    finger: int                  # nm
    length: int                  # nm
    plan: centroid.Plan


def check_plan(plan, nf: int) -> None:
    """Refuse a plan that the floor plan below cannot draw."""
    rows = getattr(plan, "rows", None)
    if not isinstance(rows, tuple) or len(rows) not in (1, 2):
        count = len(rows) if isinstance(rows, (tuple, list)) else rows
        raise LayoutError(f"the finger plan has {count!r} rows; this generator draws one or two")
    for number, text in enumerate(rows, 1):
        if not isinstance(text, str) or set(text) - {centroid.DUMMY, *centroid.SIDES}:
            raise LayoutError(f"row {number} of the finger plan, {text!r}, holds fingers "
                              "other than A, B and D")
        if len(text) < 3 or text[0] != centroid.DUMMY or text[-1] != centroid.DUMMY \
                or centroid.DUMMY in text[1:-1]:
            raise LayoutError(f"row {number} of the finger plan, {text!r}, needs exactly one "
                              "dummy at each end and none between")
    for side in centroid.SIDES:
        count = sum(text.count(side) for text in rows)
        if count != nf:
            raise LayoutError(f"the finger plan gives side {side} {count} fingers; "
                              f"the design point has nf = {nf}")


def load(path) -> Pair:
    try:
        kit, cross = centroid.cross_pair(path)
    except centroid.PlanError as err:
        raise LayoutError(str(err)) from None
    if kit != KIT:
        raise LayoutError(f"design point {path} is for kit {kit!r}; this generator draws {KIT}")
    plan = centroid.plan(cross["nf"])
    check_plan(plan, cross["nf"])

    # Fingers are w/nf rounded to the nearest 5 nm grid point, so the drawn
    # width is w to within nf * 2.5 nm (exact for 44.55 um in 10 fingers).
    finger = snap(cross["w"] / cross["nf"])
    length = snap(cross["l"])
    if finger < MIN_FINGER:
        raise LayoutError(f"finger width w/nf = {cross['w'] / cross['nf']:g} um is under "
                          f"the kit's {MIN_FINGER / 1000:g} um")
    if length < MIN_L:
        raise LayoutError(f"gate length l = {cross['l']:g} um is under the kit's {MIN_L / 1000:g} um")
    return Pair(cross["nf"], finger, length, plan)


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

@dataclass
class Column:
    x: int                       # centre
    side: str
    net: str
    strap: int = 0               # contacts kept at the tie end, 0 for all


@dataclass
class Island:
    side: str
    left: int
    right: int
    gates: list                  # left edges
    columns: list


@dataclass
class Row:
    base: int                    # bottom edge of the fingers
    top: int                     # top edge of the fingers
    tie: int                     # side its dummies are tied on, +1 above, -1 below
    islands: list


def floor_plan(pair: Pair, number: int, base: int, tie: int) -> Row:
    """Islands of one row, left to right.  A run of two shares its drain in
    the middle; a lone finger turns its drain toward the nearer end of the
    row."""
    islands, x = [], 0
    runs = pair.plan.runs(number)
    for index, run in enumerate(runs):
        count = run.count
        width = 2 * END_DIFF + count * pair.length + (count - 1) * MID_DIFF
        gates = [x + END_DIFF + k * (pair.length + MID_DIFF) for k in range(count)]
        centres = [x + CONT_ACTIV + CONT // 2] + \
                  [g + pair.length + CONT_GATE + CONT // 2 for g in gates[:-1]] + \
                  [x + width - CONT_ACTIV - CONT // 2]
        drain, _, source = NETS[run.side]
        nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
        if count % 2 and index < len(runs) // 2:
            nets.reverse()
        columns = [Column(cx, run.side, net) for cx, net in zip(centres, nets)]
        if run.side == centroid.DUMMY:
            columns[-1 if index == 0 else 0].strap = tie * DUMMY_STRAP
        islands.append(Island(run.side, x, x + width, gates, columns))
        x += width + ACTIV_SPACE
    return Row(base, base + pair.finger, tie, islands)


def stack(pair: Pair) -> list:
    """Rows from the top down.  One row stands on y = 0.  Two rows stand
    either side of the middle channel, their far tracks a track gap apart."""
    if len(pair.plan.rows) == 1:
        return [floor_plan(pair, 0, 0, DUMMY_TIE)]
    base = FAR_HI + TRACK_GAP // 2
    return [floor_plan(pair, 0, base, 1),
            floor_plan(pair, 1, -base - pair.finger, -1)]


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def level(row: Row, offset: int, sense: int) -> int:
    """A height given as an offset past a row's fingers, above or below."""
    return row.top + offset if sense > 0 else row.base - offset


def bar_sense(row: Row, side: str) -> int:
    return row.tie if side == centroid.DUMMY else BARS[side]


def spread(lo: int, hi: int) -> list:
    """Centres of the most contacts that fit between edges lo and hi, evenly
    spaced on the grid."""
    n = (hi - lo + CONT_SPACE) // (CONT + CONT_SPACE)
    if n < 1:
        raise LayoutError(f"no contact fits in {(hi - lo) * DBU:g} um")
    if n == 1:
        return [(lo + hi) // 2 // GRID * GRID]
    gap = (hi - lo - n * CONT) // (n - 1) // GRID * GRID
    start = lo + (hi - lo - n * CONT - (n - 1) * gap) // 2 // GRID * GRID
    return [start + CONT // 2 + k * (CONT + gap) for k in range(n)]


def track_centre(row: Row, net: str) -> int:
    sense, reach = TRACKS[net]
    lo, hi = (NEAR_LO, NEAR_HI) if reach == "near" else (FAR_LO, FAR_HI)
    return level(row, (lo + hi) // 2, sense)


def link_reach(slot: int) -> int:
    """Distance of a link's centre outward from the Activ of the row ends,
    a side gap past the dummies' outer strips."""
    strip = CONT_ACTIV + CONT // 2 - STRIP // 2
    return SIDE_GAP + LINK // 2 - strip + slot * (LINK + SIDE_GAP)


def draw_gates(canvas: Canvas, row: Row, island: Island, length: int,
               stacked: bool, ring_x: int) -> db.Box:
    """Fingers, their poly bar and its contacts, and the Metal1 that takes
    the bar to its track; returns that Metal1."""
    sense = bar_sense(row, island.side)
    for g in island.gates:
        canvas.box("GatPoly", g, level(row, BAR_HI, sense), g + length, level(row, ENDCAP, -sense))
    x1, x2 = island.gates[0], island.gates[-1] + length
    if x2 - x1 < BAR:
        middle = (x1 + x2) // 2
        x1, x2 = middle - BAR // 2, middle + BAR // 2
    canvas.box("GatPoly", x1, level(row, BAR_LO, sense), x2, level(row, BAR_HI, sense))
    centres = spread(x1 + CONT_POLY, x2 - CONT_POLY)
    for cx in centres:
        canvas.square("Cont", cx, level(row, GATE_CONT + CONT // 2, sense), CONT)
    pad = (centres[0] - CONT // 2 - M1_END, centres[-1] + CONT // 2 + M1_END)

    # dummies: in one row a bar from the inner column into the ring's side;
    # in two, a pad over both columns and a strap from the outer column
    # straight out into the ring
    if island.side == centroid.DUMMY:
        if stacked:
            x1, x2 = island.columns[0].x - STRIP // 2, island.columns[-1].x + STRIP // 2
            outer = island.columns[0 if island.left == 0 else -1].x
            canvas.box("Metal1", outer - STRIP // 2, level(row, PAD_LO, sense),
                       outer + STRIP // 2, level(row, RING_IN + RING // 2, sense))
        elif island.left == 0:
            x1, x2 = -ring_x - RING // 2, island.columns[-1].x + STRIP // 2
        else:
            x1, x2 = island.columns[0].x - STRIP // 2, island.right + ring_x + RING // 2
        box = db.Box(x1, level(row, PAD_LO, sense), x2, level(row, PAD_HI, sense))
    else:
        centre = track_centre(row, NETS[island.side][1])
        middle = (island.gates[0] + island.gates[-1] + length) // 2
        canvas.square("Via1", middle, centre, VIA)
        box = db.Box(pad[0], level(row, PAD_LO, sense), pad[1], centre + VIA_PAD * sense)
    canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
    return box


def draw_columns(canvas: Canvas, row: Row, island: Island):
    """Contacts of each source and drain column and its Metal1 strip, which
    runs to the column's track, or for a dummy to its tie."""
    for column in island.columns:
        lo, hi = row.base + CONT_ACTIV, row.top - CONT_ACTIV
        if column.side != centroid.DUMMY:
            if BARS[column.side] > 0:
                hi = row.top + SHORT
            else:
                lo = row.base - SHORT
        rows = spread(lo, hi)
        if column.strap:
            rows = rows[-column.strap:] if column.strap > 0 else rows[:-column.strap]
        for cy in rows:
            canvas.square("Cont", column.x, cy, CONT)
        bottom, top = rows[0] - CONT // 2 - M1_END, rows[-1] + CONT // 2 + M1_END
        if column.side == centroid.DUMMY:
            end = level(row, PAD_HI, row.tie)
            bottom, top = min(bottom, end), max(top, end)
        else:
            centre = track_centre(row, column.net)
            canvas.square("Via1", column.x, centre, VIA)
            canvas.square("Metal1", column.x, centre, 2 * VIA_PAD)
            if centre > row.top:
                top = centre + VIA_PAD
            else:
                bottom = centre - VIA_PAD
        canvas.box("Metal1", column.x - STRIP // 2, bottom, column.x + STRIP // 2, top)


def draw_arms(canvas: Canvas, row: Row, stubs: list):
    """Balance arms on the gate pads of lone fingers of one side at both
    ends of a row, each overlapping its pad's track end."""
    first, last = row.islands[1], row.islands[-2]
    if first is last or first.side != last.side or len(first.gates) != 1 or len(last.gates) != 1:
        return
    sense = BARS[first.side]
    for stub, outward in ((stubs[1], -1), (stubs[-2], 1)):
        end = stub.bottom if sense < 0 else stub.top
        if outward < 0:
            x1, x2 = stub.left - BALANCE, stub.right
        else:
            x1, x2 = stub.left, stub.right + BALANCE
        canvas.box("Metal1", x1, end - 2 * GRID * sense, x2, end + (PAD_HI - PAD_LO) * sense)


def draw_ring(canvas: Canvas, inner: db.Box):
    """One Activ polygon with a hole, its contacts, and the same ring in
    Metal1, labelled vdd."""
    outer = inner.enlarged(RING, RING)
    ring = db.Polygon(outer)
    ring.insert_hole(inner)
    canvas.top.shapes(canvas.index["Activ"]).insert(ring)
    canvas.top.shapes(canvas.index["Metal1"]).insert(ring)
    middle = RING // 2
    for y in (inner.bottom - middle, inner.top + middle):
        for x in spread(outer.left + CONT_ACTIV, outer.right - CONT_ACTIV):
            canvas.square("Cont", x, y, CONT)
    for x in (inner.left - middle, inner.right + middle):
        for y in spread(inner.bottom + CONT_SPACE - CONT_ACTIV, inner.top - CONT_SPACE + CONT_ACTIV):
            canvas.square("Cont", x, y, CONT)
    canvas.label("Metal1_text", "vdd", inner.left - middle, inner.center().y)
    well = outer.enlarged(NWELL_RING, NWELL_RING)
    canvas.box("NWell", well.left, well.bottom, well.right, well.top)


def draw(pair: Pair) -> db.Layout:
    canvas = Canvas()
    rows = stack(pair)
    stacked = len(rows) > 1
    width = max(row.islands[-1].right for row in rows)
    ring_x = PSD_ACTIV + PSD_NTAP
    if stacked:
        ring_x = link_reach(max(slot for _, slot in LINKS.values())) + LINK // 2 + SIDE_GAP

    # islands, gates and columns
    for row in rows:
        stubs = []
        for island in row.islands:
            canvas.box("Activ", island.left, row.base, island.right, row.top)
            stubs.append(draw_gates(canvas, row, island, pair.length, stacked, ring_x))
            draw_columns(canvas, row, island)
        draw_arms(canvas, row, stubs)

    # Metal2 tracks over the span of the pair's columns, in two rows each
    # reaching out to its net's link; labels on the outer tracks only
    xs = [c.x for row in rows for island in row.islands
          if island.side != centroid.DUMMY for c in island.columns]
    span = (min(xs) - VIA_PAD - M1_END, max(xs) + VIA_PAD + M1_END)
    for row in rows:
        for net, (sense, _) in TRACKS.items():
            centre = track_centre(row, net)
            x1, x2 = span
            if stacked:
                side, slot = LINKS[net]
                if side < 0:
                    x1 = -link_reach(slot) - VIA_PAD
                else:
                    x2 = width + link_reach(slot) + VIA_PAD
            canvas.box("Metal2", x1, centre - TRACK // 2, x2, centre + TRACK // 2)
            if not stacked or sense == row.tie:
                canvas.label("Metal2_text", net, (span[0] + span[1]) // 2, centre)

    # links beside the rows
    if stacked:
        for net, (side, slot) in LINKS.items():
            x = width + link_reach(slot) if side > 0 else -link_reach(slot)
            ys = [track_centre(row, net) for row in rows]
            for y in ys:
                canvas.square("Via1", x, y, VIA)
            canvas.box("Metal1", x - LINK // 2, min(ys) - VIA_PAD, x + LINK // 2, max(ys) + VIA_PAD)

    # implant, ring and well
    for row in rows:
        canvas.box("pSD", -PSD_ACTIV, level(row, BAR_HI + PSD_BAR, -1),
                   width + PSD_ACTIV, level(row, BAR_HI + PSD_BAR, 1))
    draw_ring(canvas, db.Box(-ring_x, level(rows[-1], RING_IN, -1),
                             width + ring_x, level(rows[0], RING_IN, 1)))
    return canvas.layout


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point sizes.json")
    parser.add_argument("-o", "--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout = draw(load(args.design))
    except (LayoutError, centroid.PlanError) as err:
        print(f"xpair_sg13g2: {err}", file=sys.stderr)
        return 2
    gdsfile.write(layout, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
