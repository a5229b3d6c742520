#!/usr/bin/env python3
# =============================================================================
# ownpex.py  --  own extraction of an SG13G2 spiral cell
# =============================================================================
"""Cut the winding at the spiral_mid text, extract the cell with Magic and
put the inductor2 instance, after-layout form, between the two halves."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from qfilter import cells, kits                          # noqa: E402

CUT_UM = 2.2                    # gap across the winding, above the TopMetal2 space
PORTS = ("LA", "LB", "vss")
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


class PexError(RuntimeError):
    """A layout that cannot be extracted with its spiral split."""


# -----------------------------------------------------------------------------
# Split
# -----------------------------------------------------------------------------

def texts(layout: db.Layout, top: db.Cell, spec) -> dict[str, list[db.Point]]:
    found: dict[str, list[db.Point]] = {}
    it = top.begin_shapes_rec(layout.layer(*spec))
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            point = it.trans() * shape.text.trans.disp.to_p()
            found.setdefault(shape.text.string, []).append(point)
        it.next()
    return found


def split(gds: Path, cell: cells.InductorCell, out: Path) -> db.Point:
    """Write a flat copy of `gds` with the winding cut at its midpoint."""
    kit = kits.get(cell.kit)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise PexError(f"cannot read {gds}: {err}") from None
    top = layout.cell(cell.cell)
    if top is None:
        raise PexError(f"{gds} holds no cell {cell.cell}")

    # every port label on metal in the top cell
    labels = {}
    for spec in (kit.layers["TopMetal1_label"], kit.layers["Metal1_label"]):
        for name, points in texts(layout, top, spec).items():
            labels.setdefault(name, []).extend(points)
    for port in PORTS:
        if port not in labels:
            raise PexError(f"port label {port} is missing from {cell.cell}")

    marks = texts(layout, top, kit.layers["TEXT"]).get(cells.SPLIT_TEXT, [])
    if len(marks) != 1:
        raise PexError(f"{cell.cell} holds {len(marks)} {cells.SPLIT_TEXT} texts, not one: "
                       "the split point is missing or unclear")
    mid = marks[0]

    top.flatten(True)
    tm2 = layout.layer(*kit.layers["TopMetal2"])
    metal = db.Region(top.shapes(tm2)).merged()
    probe = db.Region(db.Box(mid, mid).enlarged(1, 1))
    turn = metal.interacting(probe)
    if turn.count() != 1:
        raise PexError(f"the split point {mid.x * layout.dbu:g}, {mid.y * layout.dbu:g} "
                       "is not on the TopMetal2 winding")
    half = int(round(0.5 * CUT_UM / layout.dbu))
    # across the one trace, short of its neighbours half a pitch away
    reach = int(round(0.5 * (cell.w_um + cell.s_um) / layout.dbu))
    cut = db.Region(db.Box(mid.x - half, mid.y - reach, mid.x + half, mid.y + reach)) & turn
    top.shapes(tm2).clear()
    top.shapes(tm2).insert(metal - cut)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return mid


# -----------------------------------------------------------------------------
# Magic and the finished netlist
# -----------------------------------------------------------------------------

def magic(split_gds: Path, cell: str, workdir: Path) -> str:
    pdk = os.environ.get("PDK_ROOT", "")
    rc = Path(pdk) / MAGICRC
    if not pdk or not rc.exists():
        raise PexError(f"the kit's Magic set-up {MAGICRC} is not found under PDK_ROOT")
    env = dict(os.environ, OWNPEX_GDS=str(split_gds.resolve()), OWNPEX_CELL=cell)
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                              str(ROOT / "pex" / "extract.tcl")],
                             cwd=workdir, env=env, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PexError("magic is not on PATH") from None
    (workdir / "magic.out").write_text(run.stdout + run.stderr)
    netlist = workdir / f"{cell}.spice"
    if run.returncode != 0 or not netlist.exists():
        raise PexError(f"Magic did not extract {cell} (see {workdir / 'magic.out'})")
    return netlist.read_text()


def finish(raw: str, cell: cells.InductorCell) -> str:
    """Add the inductor2 instance between the two halves of the winding."""
    header = re.search(rf"^\.subckt\s+{cell.cell}\s+(.*)$", raw, re.M | re.I)
    if not header:
        raise PexError(f"Magic's netlist holds no subcircuit {cell.cell}")
    ports = header.group(1).split()
    for port in PORTS:
        if port not in ports:
            raise PexError(f"port {port} is not a separate net after the split; "
                           "the spiral would be shorted")
    if not re.search(r"^\.ends", raw, re.M):
        raise PexError("Magic's netlist is cut short")
    p = cell.pcell()
    instance = (f"XL1 LA LB vss inductor2 w={p['w']} s={p['s']} d={p['d']} "
                f"nr_r={p['nr_r']} post=1")
    body = re.sub(r"^\.ends.*$", instance + "\n.ends " + cell.cell, raw, count=1, flags=re.M)
    lines = body.splitlines()
    lines[0] = (f"* {cell.cell}, extracted by Magic with the winding split at its midpoint; "
                "generated by pex/ownpex.py")
    return "\n".join(lines) + "\n"


def run(cell_file: str, gds: str, out: str) -> None:
    cell = cells.load(cell_file)
    if not isinstance(cell, cells.InductorCell):
        raise PexError(f"{cell_file} does not describe an inductor2 cell")
    target = Path(out)
    target.unlink(missing_ok=True)
    workdir = target.parent / f"{cell.cell}_pex"
    workdir.mkdir(parents=True, exist_ok=True)
    split_gds = workdir / f"{cell.cell}_split.gds"
    split(Path(gds), cell, split_gds)
    text = finish(magic(split_gds, cell.cell, workdir), cell)
    tmp = target.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, target)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell_file")
    parser.add_argument("gds")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        run(args.cell_file, args.gds, args.out)
    except (PexError, cells.CellError) as err:
        print(f"ownpex: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
