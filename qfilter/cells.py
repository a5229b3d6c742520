# =============================================================================
# cells.py  --  drawn-cell descriptions shared by layout and schematic
# =============================================================================
"""A spiral cell file names its kit and cell and holds the spiral geometry,
the lead length and the length of the resistor marker.  The layout
generator, the schematic and the spiral model all read it through here."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import kits, spiral

CELL_FIELDS = ("kit", "cell", "spiral", "lead_um", "marker_um")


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


def load(path: str | Path) -> SpiralCell:
    """Read and validate a spiral cell file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CellError(f"cannot read cell file {path}: {err.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as err:
        raise CellError(f"cell file {path} is not JSON: {err.msg} at line {err.lineno}") from None
    return spiral_cell(record)
