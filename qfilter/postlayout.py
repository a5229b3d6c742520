# =============================================================================
# postlayout.py  --  spiral models placed beside extracted marker resistors
# =============================================================================
"""On SKY130 Magic extracts each spiral as its met5 marker resistor.  The
functions here find each marker by the two schematic nets that it joins
and put the spiral's after-layout model (L and series R) in series with
it, so that the extracted winding capacitance stays where Magic put it."""

from __future__ import annotations

import re
from dataclasses import dataclass


class NetlistError(ValueError):
    """An extracted netlist that does not hold what a bench needs."""


@dataclass(frozen=True)
class Marker:
    net_a: str                  # schematic net names on either side
    net_b: str
    model: str                  # after-layout spiral subcircuit
    substrate: str = "0"


def _logical_lines(text: str) -> list[str]:
    """Join SPICE continuation lines."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def insert_spirals(text: str, cell: str, device: str, markers: list[Marker]) -> str:
    """Return the netlist with each marker resistor in series with its model.

    Every resistor of type `device` inside `cell` must match exactly one
    marker, and every marker exactly one resistor; anything else would
    leave a spiral shorted or lost, so it is an error."""
    lines = _logical_lines(text)
    inside = False
    found_cell = False
    matched: set[int] = set()
    out: list[str] = []
    for line in lines:
        words = line.split()
        lower = [w.lower() for w in words]
        if lower[:1] == [".subckt"] and len(lower) > 1 and lower[1] == cell.lower():
            inside, found_cell = True, True
        elif lower[:1] == [".ends"]:
            inside = False
        if not inside or not words or words[0][0] not in "rRxX" or len(words) < 4:
            out.append(line)
            continue
        if lower[3] != device.lower():
            out.append(line)
            continue
        nets = {words[1], words[2]}
        hits = [i for i, m in enumerate(markers) if {m.net_a, m.net_b} == nets]
        if len(hits) != 1:
            raise NetlistError(f"marker {words[0]} between {words[1]} and {words[2]} "
                               f"matches {len(hits)} spirals, not one")
        index = hits[0]
        if index in matched:
            raise NetlistError(f"spiral between {markers[index].net_a} and "
                               f"{markers[index].net_b} has more than one marker")
        matched.add(index)
        marker = markers[index]
        inner = f"{words[1]}__spiral{index}"
        out.append(" ".join([words[0], inner] + words[2:]))
        out.append(f"Xspiral{index} {words[1]} {inner} {marker.substrate} {marker.model}")
    if not found_cell:
        raise NetlistError(f"netlist holds no subcircuit {cell}")
    missing = [m for i, m in enumerate(markers) if i not in matched]
    if missing:
        raise NetlistError(f"no {device} marker between {missing[0].net_a} and "
                           f"{missing[0].net_b} in {cell}")
    return "\n".join(out) + "\n"


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(log: str, names: list[str]) -> dict[str, float]:
    """Read 'name = number' lines; each name must appear once, as a number."""
    values: dict[str, float] = {}
    for line in log.splitlines():
        m = _FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in values:
            raise NetlistError(f"figure {m.group(1)} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise NetlistError(f"figure {m.group(1)} is not a number: {m.group(2)!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise NetlistError(f"figure {m.group(1)} is not finite: {m.group(2)!r}")
        values[m.group(1)] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise NetlistError(f"figure {missing[0]} was not printed")
    return values
