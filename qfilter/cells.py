# =============================================================================
# cells.py  --  drawn-cell descriptions shared by layout and schematic
# =============================================================================
"""A spiral cell file names its kit and cell and holds the spiral geometry.
On SKY130 it gives the spiral's own geometry, the lead length and the
length of the met5 resistor marker.  On SG13G2 it gives the parameters of
the kit's inductor2 PCell and the size of the substrate tap.  The layout
generators, the schematics and the spiral model all read it through here."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import kits, spiral

CELL_FIELDS = ("kit", "cell", "spiral", "lead_um", "marker_um")
INDUCTOR_FIELDS = ("kit", "cell", "inductor2", "tap_um")
PCELL_FIELDS = ("w_um", "s_um", "d_um", "nr_r")
SPLIT_TEXT = "spiral_mid"             # winding midpoint, on the TEXT layer


class CellError(ValueError):
    """A cell file that cannot be served."""


@dataclass(frozen=True)
class SpiralCell:
    kit: str
    cell: str
    geometry: spiral.Geometry
    lead_um: float
    marker_um: float

    @property
    def marker_w_um(self) -> float:
        return self.geometry.width_um


@dataclass(frozen=True)
class InductorCell:
    kit: str
    cell: str
    w_um: float
    s_um: float
    d_um: float                 # inner diameter across flats
    nr_r: int
    tap_um: float

    @property
    def geometry(self) -> spiral.Geometry:
        n = self.nr_r
        d_out = self.d_um + 2.0 * n * self.w_um + 2.0 * (n - 1) * self.s_um
        return spiral.Geometry("octagonal", float(n), self.w_um, self.s_um, d_out)

    def pcell(self) -> dict:
        """PCell parameters as the kit's library takes them."""
        return {"w": f"{self.w_um:g}u", "s": f"{self.s_um:g}u", "d": f"{self.d_um:g}u",
                "nr_r": self.nr_r}


def inductor_cell(record: dict) -> InductorCell:
    """Validate an inductor2 cell record, naming the first bad field."""
    spiral.require_fields(record, INDUCTOR_FIELDS, "cell", CellError)
    try:
        kit = kits.get(record["kit"])
    except kits.KitError as err:
        raise CellError(str(err)) from None
    if kit.name != "ihp-sg13g2":
        raise CellError(f"inductor2 is a device of ihp-sg13g2, not of {kit.name}")
    cell = record["cell"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise CellError(f"cell must be a plain name, got {cell!r}")
    pcell = record["inductor2"]
    spiral.require_fields(pcell, PCELL_FIELDS, "inductor2", CellError)
    w, s, d = (spiral.positive(pcell, key, CellError) for key in ("w_um", "s_um", "d_um"))
    turns = pcell["nr_r"]
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise CellError(f"nr_r must be a whole number of at least 1, got {turns!r}")
    metal = kit.spiral
    if w < metal.min_width_um:
        raise CellError(f"w_um {w:g} is under the inductor2 minimum of {metal.min_width_um:g}")
    if s < metal.min_space_um:
        raise CellError(f"s_um {s:g} is under the inductor2 minimum of {metal.min_space_um:g}")
    for key, value in (("w_um", w), ("s_um", s), ("d_um", d)):
        if abs(value * 100.0 - round(value * 100.0)) > 1e-6:
            raise CellError(f"{key} {value:g} is off the 0.01 um grid")
    return InductorCell(kit.name, cell, w, s, d, turns,
                        spiral.positive(record, "tap_um", CellError))


def spiral_cell(record: dict) -> SpiralCell:
    """Validate a spiral cell record, naming the first bad field."""
    spiral.require_fields(record, CELL_FIELDS, "cell", CellError)
    try:
        kit = kits.get(record["kit"]).name
    except kits.KitError as err:
        raise CellError(str(err)) from None
    cell = record["cell"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise CellError(f"cell must be a plain name, got {cell!r}")
    try:
        geo = spiral.geometry(record["spiral"])
    except spiral.SpiralError as err:
        raise CellError(str(err)) from None
    return SpiralCell(kit, cell, geo, spiral.positive(record, "lead_um", CellError),
                      spiral.positive(record, "marker_um", CellError))


def load(path: str | Path) -> SpiralCell | InductorCell:
    """Read and validate a spiral cell file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CellError(f"cannot read cell file {path}: {err.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as err:
        raise CellError(f"cell file {path} is not JSON: {err.msg} at line {err.lineno}") from None
    if isinstance(record, dict) and "inductor2" in record:
        return inductor_cell(record)
    return spiral_cell(record)
