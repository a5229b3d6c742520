# =============================================================================
# centroid.py  --  common-centroid finger plan of a matched pair
# =============================================================================
"""Finger order of a matched pair drawn in two rows.  Each row holds the
same number of fingers of both sides, A and B, with one dummy finger D at
each end.  The second row is the first reversed, so every finger of a side
has its point image about the pair's centre on the same side, and the
centroids coincide for any count per row.  Within a row, fingers of one side
share diffusion in runs of one or two, and both sides get the same runs, so
their drains (the tank nodes) carry the same junction capacitance.  A single
row would have to be a palindrome, which gives one side an extra drain."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

DUMMY = "D"
SIDES = ("A", "B")
ROWS = 2


class PlanError(ValueError):
    """A pair that cannot be drawn common-centroid."""


@dataclass(frozen=True)
class Run:
    """Fingers of one side that share their diffusion."""
    side: str
    start: int                   # finger index in the row, dummies counted
    count: int


@dataclass(frozen=True)
class Plan:
    nf: int                      # fingers of each side
    rows: tuple                  # strings over A, B and D, dummies included

    def runs(self, row: int) -> list:
        """Runs of one row, left to right, dummies included."""
        out, text, i = [], self.rows[row], 0
        while i < len(text):
            j = i
            while j < len(text) and text[j] == text[i]:
                j += 1
            out.append(Run(text[i], i, j - i))
            i = j
        return out

    def centroid(self, side: str) -> tuple:
        """Mean finger position of a side, in finger pitches and rows."""
        points = [(x, y) for y, text in enumerate(self.rows)
                  for x, c in enumerate(text) if c == side]
        return (sum(p[0] for p in points) / len(points),
                sum(p[1] for p in points) / len(points))


# -----------------------------------------------------------------------------
# Planning
# -----------------------------------------------------------------------------

def _count(nf) -> int:
    if isinstance(nf, bool) or not isinstance(nf, int):
        raise PlanError(f"finger count must be a whole number, got {nf!r}")
    if nf < 2 or nf % 2:
        raise PlanError(f"finger count {nf} cannot be split common-centroid: "
                        "each side needs an even count of at least 2")
    return nf


def row_body(count: int) -> str:
    """One row of count fingers a side, A first and B last, in runs whose
    lengths read the same from either end: A1 B2 A2 ... B2 A2 B1 for an odd
    count, A1 B1 A2 B2 ... A2 B2 A1 B1 for an even one."""
    if count % 2:
        return "ABBA" * (count // 2) + "AB"
    return "AB" + "AABB" * (count // 2 - 1) + "AB"


def plan(nf: int, rows: int = ROWS) -> Plan:
    """Finger order of a pair of nf fingers a side.  Two rows are drawn; one
    row, a palindrome of ABBA blocks, is kept for short test cells."""
    nf = _count(nf)
    if rows == 1:
        return Plan(nf, (DUMMY + "ABBA" * (nf // 2) + DUMMY,))
    if rows != ROWS:
        raise PlanError(f"a pair is drawn in 1 or 2 rows, not {rows!r}")
    body = row_body(nf // ROWS)
    return Plan(nf, tuple(DUMMY + t + DUMMY for t in (body, body[::-1])))


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def cross_pair(path) -> tuple:
    """Kit name and the cross-coupled device of a design point, checked."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as err:
        raise PlanError(f"cannot read design point {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise PlanError(f"design point {path} is not JSON: {err.msg}") from None
    kit = design.get("kit") if isinstance(design, dict) else None
    devices = design.get("devices") if isinstance(design, dict) else None
    cross = devices.get("cross") if isinstance(devices, dict) else None
    if not isinstance(cross, dict):
        raise PlanError(f"design point {path} has no cross-coupled pair (devices.cross)")
    for key in ("w", "l"):
        value = cross.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise PlanError(f"cross-coupled pair size {key} must be positive, got {value!r}")
    _count(cross.get("nf"))
    return kit, dict(cross)
