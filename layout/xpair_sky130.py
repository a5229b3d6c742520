#!/usr/bin/env python3
# =============================================================================
# xpair_sky130.py  --  cross-coupled PMOS pair cell for SKY130
# =============================================================================
"""Draw the filter's cross-coupled pfet_01v8 pair in the common-centroid rows
that qfilter.centroid plans, with an n-well tap ring on vdd."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db                                   # noqa: E402

from qfilter import centroid                              # noqa: E402

import gdsfile                                           # noqa: E402

CELL = "xpair"
KIT  = "sky130"
DBU  = 0.001
GRID = 5                         # nm

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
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
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# -----------------------------------------------------------------------------
# Rules and drawn sizes, nm
# -----------------------------------------------------------------------------

L_MIN          = 150
DIFF_SPACE     = 270             # difftap.3, also between islands
GATE_END       = 130             # poly past diffusion
LICON          = 170
LICON_SPACE    = 170
LICON_GATE     = 55
DIFF_LICON     = 40              # across the finger
DIFF_LICON_END = 60              # along the finger
LI_LICON_END   = 80
MCON           = 170
MCON_SPACE     = 190
M1_MCON_END    = 60
VIA            = 150
VIA_ENC        = 55
VIA2           = 200
M3_VIA2        = 65
NPC_LICON      = 100
PSDM_ENC       = 125
NSDM_ENC       = 125
NWELL_ENC      = 180

# gate contact stack beside the diffusion, measured from the diffusion edge;
# the poly licon keeps licon.9's 0.11 um from psdm, which ends 0.125 past
# the diffusion
PAD_POLY       = (190, 460)
PAD_LICON      = (240, 410)
PAD_LI         = (230, 420)
PAD_NPC        = (140, 510)
GATE_BUS       = (190, 500)      # met1 and met2
PAD_HALF       = 165             # poly and li1 pad half width, 0.08 past the licon

SD_END         = DIFF_LICON + LICON + LICON_GATE     # 265, island edge to gate
SD_INNER       = 2 * LICON_GATE + LICON              # 280, between gates
STRAP          = VIA + 2 * VIA_ENC                   # 260, met1 over a source or drain
STRAP3         = VIA2 + 2 * M3_VIA2                  # 330, met3 strap
STRAP_END      = 50              # met3 past the outer gate buses
BUS_END        = 40              # buses past the outer straps' vias
TRACKS         = ("outp", "sa", "sb", "outn")        # met2, bottom to top in every row
TRACK          = 320             # holds a via1 and a via2, spread over the finger
TRACK_SPACE    = 140
ROW_GAP        = 1300            # diffusion to diffusion across the centre
RING_CLEAR     = 300             # gate stack to the tap ring
RING_SIDE      = 400             # dummy diffusion to the tap ring
RING           = 410             # tap, li1 and met1 ring width, 0.12 around the licon

SIDES = {
    "A": {"source": "sa", "drain": "outp", "gate": "outn", "up": True},
    "B": {"source": "sb", "drain": "outn", "gate": "outp", "up": False},
}


class LayoutError(ValueError):
    """A pair that this generator cannot draw."""


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def sizes(kit, cross) -> tuple:
    """Finger width and length in nm, and the finger plan."""
    if kit != KIT:
        raise LayoutError(f"kit {kit!r} is not drawn here; this generator draws {KIT} only")
    plan = centroid.plan(cross["nf"])

    # Fingers are w/nf rounded to the 5 nm grid: 267.94 um over 134 fingers
    # is 1.99955 um, drawn 2.000 um, 0.02 % more width than the schematic.
    width = int(round(cross["w"] / cross["nf"] * 1000 / GRID)) * GRID
    length = cross["l"] * 1000
    if abs(length - round(length / GRID) * GRID) > 1e-6:
        raise LayoutError(f"gate length l {cross['l']:g} um is off the 5 nm grid")
    length = int(round(length))
    if length < L_MIN:
        raise LayoutError(f"gate length l {cross['l']:g} um is under {L_MIN / 1000:g} um")
    need = 4 * TRACK + 3 * TRACK_SPACE
    if width < need:
        raise LayoutError(f"finger width w/nf {width / 1000:g} um leaves no room for the four "
                          f"met2 buses over each row; {need / 1000:g} um is needed")
    return width, length, plan


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

class Shapes:
    """Regions of the cell, by layer name, in nm."""

    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def column(low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2 // GRID * GRID
    return [start + size // 2 + k * (size + space) for k in range(count)]


def beside(value, width, up):
    """A distance past the diffusion's top edge, or past its bottom edge."""
    return width + value if up else -value


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def island_width(count, length):
    return 2 * SD_END + count * length + (count - 1) * SD_INNER


def islands(plan, length):
    """Left edge, run and width of every island of a row; equal in all rows."""
    spans = []
    for row in range(len(plan.rows)):
        x, out = 0, []
        for run in plan.runs(row):
            width = island_width(run.count, length)
            out.append((x, run, width))
            x += width + DIFF_SPACE
        spans.append(out)
    widths = [[w for _, _, w in row] for row in spans]
    if any(w != widths[0] for w in widths):
        raise LayoutError("the plan's rows do not have the same runs; they cannot be stacked")
    return spans


def terminals(x0, run, length, centre):
    """Centre and role of each source or drain of an island, left to right."""
    xs = [x0 + DIFF_LICON + LICON // 2]
    for k in range(run.count):
        gate_right = x0 + SD_END + (k + 1) * length + k * SD_INNER
        xs.append(gate_right + LICON_GATE + LICON // 2)
    if run.count % 2 == 0:
        roles = ["source" if k % 2 == 0 else "drain" for k in range(run.count + 1)]
    else:
        # a lone finger turns its drain to the row's centre
        left = x0 + island_width(run.count, length) / 2 < centre
        first = "source" if left else "drain"
        other = "drain" if left else "source"
        roles = [first if k % 2 == 0 else other for k in range(run.count + 1)]
    return list(zip(xs, roles))


def gates(x0, run, length):
    return [x0 + SD_END + k * (length + SD_INNER) for k in range(run.count)]


def draw_row(shapes, spans, base, width, length, up_dummy, centre, active):
    """One row with its diffusion bottom at base."""
    pads = []
    for x0, run, iw in spans:
        dummy = run.side == centroid.DUMMY
        up = up_dummy if dummy else SIDES[run.side]["up"]
        shapes.box("diff", x0, base, x0 + iw, base + width)

        # gates and their contact pad
        lefts = gates(x0, run, length)
        for g in lefts:
            if up:
                shapes.box("poly", g, base - GATE_END, g + length, base + width + PAD_POLY[0])
            else:
                shapes.box("poly", g, base - PAD_POLY[0], g + length, base + width + GATE_END)
        ends = terminals(x0, run, length, centre)
        if run.count == 1:
            spots = [lefts[0] + length // 2]
        else:
            spots = [ends[k][0] for k in range(1, run.count, 2)]
        pad_left = min(lefts[0], spots[0] - PAD_HALF)
        pad_right = max(lefts[-1] + length, spots[-1] + PAD_HALF)
        y1, y2 = (base + beside(v, width, up) for v in PAD_POLY)
        shapes.box("poly", pad_left, y1, pad_right, y2)
        for x in spots:
            ly = base + (beside(PAD_LICON[0], width, up) + beside(PAD_LICON[1], width, up)) // 2
            shapes.square("licon", x, ly, LICON)
            y1, y2 = (base + beside(v, width, up) for v in PAD_LI)
            shapes.box("li1", x - PAD_HALF, y1, x + PAD_HALF, y2)
            pads.append((x, ly, up, dummy))

        # sources and drains
        licons = column(base + DIFF_LICON_END, base + width - DIFF_LICON_END, LICON, LICON_SPACE)
        li_low = licons[0] - LICON // 2 - LI_LICON_END
        li_high = licons[-1] + LICON // 2 + LI_LICON_END
        # mcon cuts inside both the li1 strip and the met1 strap
        mcons = column(max(base + M1_MCON_END, li_low), min(base + width - M1_MCON_END, li_high),
                       MCON, MCON_SPACE)
        for x, role in ends:
            for y in licons:
                shapes.square("licon", x, y, LICON)
            shapes.box("li1", x - LICON // 2, li_low, x + LICON // 2, li_high)
            if dummy:
                continue
            net = SIDES[run.side][role]
            for y in mcons:
                shapes.square("mcon", x, y, MCON)
            shapes.box("met1", x - STRAP // 2, base, x + STRAP // 2, base + width)
            shapes.square("via", x, track_centre(net, base, width), VIA)

        # dummy: every terminal on one li1 block
        if dummy:
            top = base + width + PAD_LI[1] if up else li_high
            bottom = li_low if up else base - PAD_LI[1]
            shapes.box("li1", ends[0][0] - LICON // 2, bottom, ends[-1][0] + LICON // 2, top)

    # met2 buses over the diffusion and gate buses beside it
    left, right = active[0] - BUS_END, active[1] + BUS_END
    for net in TRACKS:
        y1, y2 = track_span(net, base, width)
        shapes.box("met2", left, y1, right, y2)
    for up in (True, False):
        y1, y2 = (base + beside(v, width, up) for v in GATE_BUS)
        shapes.box("met1", left, y1, right, y2)
        shapes.box("met2", left, y1, right, y2)
    for x, y, up, dummy in pads:
        if not dummy:
            shapes.square("mcon", x, y, MCON)
            shapes.square("via", x, y, VIA)

    # nitride cut over each side's poly licons
    for up in (True, False):
        xs = [x for x, _, u, _ in pads if u == up]
        if xs:
            y1, y2 = (base + beside(v, width, up) for v in PAD_NPC)
            reach = LICON // 2 + NPC_LICON
            shapes.box("npc", min(xs) - reach, y1, max(xs) + reach, y2)

    first, last = spans[0][0], spans[-1][0] + spans[-1][2]
    shapes.box("psdm", first - PSDM_ENC, base - PSDM_ENC, last + PSDM_ENC,
               base + width + PSDM_ENC)


def track_span(net, base, width):
    space = (width - 4 * TRACK) // 3 // GRID * GRID
    start = base + (width - 4 * TRACK - 3 * space) // 2 // GRID * GRID
    k = TRACKS.index(net)
    return start + k * (TRACK + space), start + k * (TRACK + space) + TRACK


def track_centre(net, base, width):
    y1, y2 = track_span(net, base, width)
    return (y1 + y2) // 2 // GRID * GRID


# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------

def strap_sites(spans, length, active):
    """Centre and net of each met3 strap.

    Straps come in pairs, a drain strap on a two-finger run's drain and a
    source strap on the gap after that run.  Pairs of A (outp, sa) and of
    B (outn, sb) alternate, the next pair's drain at least three strap
    pitches on, so that each tank strap has one source strap beside it and
    lies over one drain of each tank net, counting both rows.  Straps in
    groups of four left outn between sa and sb and outp beside sa alone,
    which gave outn 3.6 % more wiring capacitance than outp."""
    row = spans[0]
    step = (island_width(2, length) + DIFF_SPACE) // 2
    pairs = []
    for k in range(len(row) - 1):
        (x0, run, iw), (_, after, _) = row[k], row[k + 1]
        if run.count != 2 or run.side not in SIDES or after.side not in SIDES:
            continue
        side, drain = SIDES[run.side], terminals(x0, run, length, 0)[1][0]
        if pairs and (run.side == pairs[-1][0] or drain < pairs[-1][1] + 3 * step):
            continue
        pairs.append((run.side, drain, side["drain"], x0 + iw + DIFF_SPACE // 2,
                      side["source"]))
    pairs = pairs[:len(pairs) // 2 * 2]
    straps = []
    for _, drain, drain_net, gap, source_net in pairs:
        straps += [(drain, drain_net), (gap, source_net)]
    if straps:
        return straps

    # too few runs for pairs: one group outp, sa, sb, outn in the middle
    left, right = active
    first = ((left + right) // 2 - 3 * step // 2) // GRID * GRID
    if first - STRAP3 // 2 < left:
        raise LayoutError("the rows are too short for one group of met3 straps")
    return [(first + k * step, net) for k, net in enumerate(("outp", "sa", "sb", "outn"))]


def draw_straps(shapes, straps, bases, width):
    low = min(bases) - GATE_BUS[1] - STRAP_END
    high = max(bases) + width + GATE_BUS[1] + STRAP_END
    for x, net in straps:
        shapes.box("met3", x - STRAP3 // 2, low, x + STRAP3 // 2, high)
        for base in bases:
            shapes.square("via2", x, track_centre(net, base, width), VIA2)
            for side in SIDES.values():
                if side["gate"] == net:
                    y1, y2 = (base + beside(v, width, side["up"]) for v in GATE_BUS)
                    shapes.square("via2", x, (y1 + y2) // 2, VIA2)

    # port labels on the middle strap of each net
    centre = (low + high) // 2 // GRID * GRID
    for net in TRACKS:
        xs = [x for x, n in straps if n == net]
        shapes.label("met3", net, xs[len(xs) // 2], centre)


# -----------------------------------------------------------------------------
# Tap ring
# -----------------------------------------------------------------------------

def ring_cuts(x1, y1, x2, y2, pitch):
    """Cut centres along a rectangle's perimeter, each side from its first
    corner, none nearer than pitch to the next corner."""
    corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
    out = []
    for k in range(4):
        (ax, ay), (bx, by) = corners[k], corners[(k + 1) % 4]
        length = abs(bx - ax) + abs(by - ay)
        dx, dy = (bx > ax) - (bx < ax), (by > ay) - (by < ay)
        d = 0
        while d <= length - pitch:
            out.append((ax + dx * d, ay + dy * d))
            d += pitch
    return out


def draw_ring(shapes, inner):
    x1, y1, x2, y2 = inner
    outer = db.Box(x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    hole = db.Box(x1, y1, x2, y2)
    ring = db.Region(outer) - db.Region(hole)
    for layer in ("tap", "li1", "met1"):
        shapes.regions[layer].insert(ring)
    shapes.regions["nsdm"].insert(db.Region(outer.enlarged(NSDM_ENC, NSDM_ENC))
                                  - db.Region(hole.enlarged(-NSDM_ENC, -NSDM_ENC)))
    half = RING // 2
    for x, y in ring_cuts(x1 - half, y1 - half, x2 + half, y2 + half, LICON + LICON_SPACE):
        shapes.square("licon", x, y, LICON)
    for x, y in ring_cuts(x1 - half, y1 - half, x2 + half, y2 + half, MCON + MCON_SPACE):
        shapes.square("mcon", x, y, MCON)
    shapes.box("nwell", outer.left - NWELL_ENC, outer.bottom - NWELL_ENC,
               outer.right + NWELL_ENC, outer.top + NWELL_ENC)
    shapes.label("met1", "vdd", (x1 + x2) // 2, y2 + half)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def draw(kit, cross) -> db.Layout:
    width, length, plan = sizes(kit, cross)
    spans = islands(plan, length)
    row = spans[0]
    actives = [(x0, x0 + w) for x0, run, w in row if run.side != centroid.DUMMY]
    active = (actives[0][0], actives[-1][1])
    centre = (active[0] + active[1]) / 2

    # rows from the top down; two rows mirror each other about y = 0 with
    # A and B exchanged
    if len(plan.rows) == 2:
        bases = [ROW_GAP // 2, -ROW_GAP // 2 - width]
        dummy_up = [True, False]
    else:
        bases = [-width // 2 // GRID * GRID]
        dummy_up = [True]

    shapes = Shapes()
    for k, base in enumerate(bases):
        draw_row(shapes, spans[k], base, width, length, dummy_up[k], centre, active)

    draw_straps(shapes, strap_sites(spans, length, active), bases, width)

    # tap ring, and each dummy's li1 tied to it
    first, last = row[0][0], row[-1][0] + row[-1][2]
    top = max(bases) + width + PAD_NPC[1] + RING_CLEAR
    bottom = min(bases) - PAD_NPC[1] - RING_CLEAR
    inner = (first - RING_SIDE, bottom, last + RING_SIDE, top)
    draw_ring(shapes, inner)
    for k, base in enumerate(bases):
        for x0, run, iw in (spans[k][0], spans[k][-1]):
            y = base + width // 2 // GRID * GRID
            if x0 == first:
                shapes.box("li1", inner[0], y - 100, x0 + DIFF_LICON, y + 100)
            else:
                shapes.box("li1", x0 + iw - DIFF_LICON, y - 100, inner[2], y + 100)

    # lower-left corner of the n-well at the origin
    well = shapes.regions["nwell"].bbox()
    shift = db.Trans(db.Vector(-well.left, -well.bottom))
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    for name, region in shapes.regions.items():
        cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged().transformed(shift))
    for layer, text, x, y in shapes.labels:
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, shift * db.Trans(x, y)))
    return layout


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="design point (sizes.json)")
    parser.add_argument("-o", "--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        kit, cross = centroid.cross_pair(args.design)
        layout = draw(kit, cross)
    except (centroid.PlanError, LayoutError) as err:
        print(f"xpair_sky130: {err}", file=sys.stderr)
        return 2
    except UnicodeDecodeError:
        print(f"xpair_sky130: design point {args.design} is not text", file=sys.stderr)
        return 2
    gdsfile.write(layout, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
