# =============================================================================
# margins.py  --  worst schematic figure of each binding row against its limit
# =============================================================================
"""The margins report: for every binding row of a kit's specification (a
row with a limit that is not a stretch row), the worst schematic figure
over the corners and the mismatch samples that the sign-off runs printed,
its limit and its margin.  The figures are read from the values.csv that
signoff leaves in each run's spec folder; a kit may take more than one run
(the CI sign-off and a longer mismatch run), and the worst over all counts.
A margin is the distance inside the nearer limit; its share is that
distance over half the window for a row with both limits, else over the
limit's size, and a row under 10 % is flagged.  A row with
no schematic figure in any run is printed as such."""

from __future__ import annotations

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CSV_HEAD = ["row", "where", "value", "unit", "netlist"]
NETLIST = "schematic"
THIN = 0.10                      # a margin under this share of its limit is flagged


class MarginError(ValueError):
    """A limits file or a run's values that the report cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    min: float | None
    max: float | None
    unit: str

    def margin(self, value: float) -> tuple[float, float | None]:
        """Distance inside the nearer limit (negative outside it) and that
        distance as a share: of half the window for a row with both limits,
        else of the limit's size, and None for a lone limit of 0."""
        dist = [(sign * (value - bar), bar) for sign, bar in ((1, self.min), (-1, self.max))
                if bar is not None]
        d, bar = min(dist, key=lambda x: x[0])
        if self.min is not None and self.max is not None:
            scale = 0.5 * (self.max - self.min)
        else:
            scale = abs(bar)
        return d, (d / scale if scale > 0 else None)

    @property
    def limit(self) -> str:
        words = [f"at least {self.min:g}" if self.min is not None else "",
                 f"at most {self.max:g}" if self.max is not None else ""]
        return ", ".join(w for w in words if w)


@dataclass(frozen=True)
class Worst:
    row: Row
    value: float | None
    where: str
    run: str
    margin: float | None
    share: float | None
    count: int

    @property
    def thin(self) -> bool:
        return self.margin is not None and (self.margin < 0 or
                                            (self.share is not None and self.share < THIN))


def read_rows(path: Path) -> list[Row]:
    """The binding rows of a limits file, in its order."""
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise MarginError(f"cannot read {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise MarginError(f"{path}: {err}") from None
    rows = []
    for entry in data.get("spec", []):
        if entry.get("stretch", False):
            continue
        if "min" not in entry and "max" not in entry:
            continue
        for key in ("min", "max"):
            if key in entry and (isinstance(entry[key], bool) or
                                 not isinstance(entry[key], (int, float))):
                raise MarginError(f"{path}: row {entry.get('name')} has a {key} that is "
                                  f"not a number: {entry[key]!r}")
        if not entry.get("name"):
            raise MarginError(f"{path}: a spec entry has no name")
        rows.append(Row(entry["name"], entry.get("min"), entry.get("max"),
                        entry.get("unit", "")))
    if not rows:
        raise MarginError(f"{path} has no binding row")
    return rows


def read_values(folder: Path) -> list[dict[str, str]]:
    """Every line of a run's spec/values.csv; a missing file, a wrong
    header or a value that is not a number stops the report."""
    path = folder / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as err:
        raise MarginError(f"cannot read {path}: {err.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != CSV_HEAD:
        raise MarginError(f"{path} does not start with the header {','.join(CSV_HEAD)}")
    out = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(CSV_HEAD):
            raise MarginError(f"{path} line {number} has {len(cells)} fields, not "
                              f"{len(CSV_HEAD)}")
        record = dict(zip(CSV_HEAD, cells))
        try:
            value = float(record["value"])
        except ValueError:
            raise MarginError(f"{path} line {number}: value {record['value']!r} is not a "
                              "number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path} line {number}: value {record['value']} is not finite")
        record["number"] = value
        out.append(record)
    return out


def worst(rows: list[Row], runs: dict[str, list[dict[str, str]]]) -> list[Worst]:
    """Per row the schematic figure with the least margin over every run."""
    out = []
    for row in rows:
        best = None
        count = 0
        for run, records in runs.items():
            for r in records:
                if r["row"] != row.name or r["netlist"] != NETLIST:
                    continue
                count += 1
                m, share = row.margin(r["number"])
                if best is None or m < best.margin:
                    best = Worst(row, r["number"], r["where"], run, m, share, 0)
        if best is None:
            out.append(Worst(row, None, "", "", None, None, 0))
        else:
            out.append(Worst(row, best.value, best.where, best.run, best.margin, best.share,
                             count))
    return out


def _fmt(x: float | None, spec: str = ".4g") -> str:
    return "" if x is None else format(x, spec)


def table(kit: str, found: list[Worst]) -> list[str]:
    lines = [f"## {kit}", "",
             "| Row | Limit | Worst | Unit | Where | Run | Figures | Margin | Share | |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for w in found:
        if w.value is None:
            lines.append(f"| {w.row.name} | {w.row.limit} | no schematic figure | "
                         f"{w.row.unit} | | | 0 | | | |")
            continue
        share = "" if w.share is None else f"{w.share * 100:.1f} %"
        flag = "missed" if w.margin < 0 else ("under 10 %" if w.thin else "")
        lines.append(f"| {w.row.name} | {w.row.limit} | {_fmt(w.value)} | {w.row.unit} | "
                     f"{w.where} | {w.run} | {w.count} | {_fmt(w.margin)} | {share} | {flag} |")
    return lines + [""]


def report(kits: list[tuple[str, Path, dict[str, Path]]], command: str) -> tuple[str, dict]:
    """kits: (kit name, limits file, {run name: run folder}).  Returns the
    markdown text and, per kit, the rows found."""
    text = [f"<!-- generated by {command}; do not edit -->", "",
            "# Margins of the binding rows on the schematic", "",
            "Per binding row (a row with a limit that is not a stretch row), the worst "
            "schematic figure over the corners and mismatch samples of the named sign-off "
            "runs, its limit and its margin: the distance inside the nearer limit, and that "
            "distance as a share of half the window for a row with both limits, else of the "
            "limit. Rows under 10 % are flagged; a missed row shows a negative margin. A "
            "lone limit of 0 has no share.", ""]
    found = {}
    for kit, limits, runs in kits:
        rows = read_rows(limits)
        values = {name: read_values(folder) for name, folder in runs.items()}
        found[kit] = worst(rows, values)
        text += [f"Runs of {kit}: " + ", ".join(f"{n} ({f})" for n, f in runs.items()), ""]
        text += table(kit, found[kit])
    return "\n".join(text), found
