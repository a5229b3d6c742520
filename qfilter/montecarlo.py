# =============================================================================
# montecarlo.py  --  summary of a mismatch run of the wake bench
# =============================================================================

from __future__ import annotations

import csv
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCH         = "wake"
FIGURES       = ["q_eff", "t_ready_us", "osc_mv", "code", "q_ratio", "f_ac_ghz", "recentred"]
LINE          = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)", re.I)
CSV_HEAD      = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8


class ReportError(ValueError):
    """A run folder or limits file that the report cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str

    def margin(self, value: float) -> float:
        """Distance inside the nearer limit, negative outside it."""
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max))
                   if bar is not None)

    @property
    def limit(self) -> str:
        words = [f"at least {self.min:g}" if self.min is not None else "",
                 f"at most {self.max:g}" if self.max is not None else ""]
        return ", ".join(w for w in words if w)


@dataclass(frozen=True)
class Sample:
    name: str
    log: Path
    figures: dict[str, float]
    note: str


@dataclass(frozen=True)
class Run:
    folder: Path
    corner: str
    nominal: Sample
    samples: list[Sample]
    values: list[dict[str, str]]
    status: dict[str, str]


@dataclass(frozen=True)
class Spread:
    count: int
    least: float | None
    mean: float | None
    sigma: float | None
    greatest: float | None


@dataclass(frozen=True)
class Verdict:
    row: Row
    worst: Sample | None
    worst_value: float | None
    worst_margin: float | None
    outside: int
    without: list[str]

    @property
    def failed(self) -> int:
        return self.outside + len(self.without)

    @property
    def met(self) -> bool:
        return self.failed == 0 and self.worst is not None


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err.strerror}") from None


def read_limits(path: Path) -> tuple[str, dict[str, str], list[Row]]:
    """The kit, the figure of every wake row by name, and the rows with samples."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise ReportError(f"{path}: {err}") from None
    judged, rows = {}, []
    for entry in data.get("spec", []):
        source, _, figure = entry.get("figure", "").lower().partition(".")
        if source != BENCH:
            continue
        judged[entry.get("name", "")] = figure
        if "samples" not in entry:
            continue
        if entry.get("statistic", "worst") != "worst":
            raise ReportError(f"{path}: row {entry.get('name')} takes statistic "
                              f"{entry['statistic']}, and only the worst sample is summarised")
        if figure not in FIGURES:
            raise ReportError(f"{path}: row {entry.get('name')} names {figure}, "
                              f"which the summary does not read")
        if "min" not in entry and "max" not in entry:
            raise ReportError(f"{path}: row {entry.get('name')} has no limit")
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", "")))
    if not rows:
        raise ReportError(f"{path} has no {BENCH} row with samples")
    return data.get("kit", ""), judged, rows


def read_log(path: Path) -> Sample:
    """Figures that one run of the bench printed, non-finite ones left out."""
    text = read_text(path)
    figures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1).lower() not in FIGURES:
            continue
        name, word = match.group(1).lower(), match.group(2).strip()
        if not NUMBER.fullmatch(word):
            raise ReportError(f"{path}:{number}: garbled figure line {line.strip()!r}")
        if name in figures:
            raise ReportError(f"{path}:{number}: {name} printed a second time")
        value = float(word)
        if math.isfinite(value):
            figures[name] = value
    return Sample(path.parent.name, path, figures, last_note(text))


def last_note(text: str) -> str:
    """Last line of a log that is not a finite figure, which says why one is missing."""
    for line in reversed(text.splitlines()):
        match = LINE.match(line)
        word = match.group(2).strip() if match else ""
        if line.strip() and not (NUMBER.fullmatch(word) and math.isfinite(float(word))):
            return line.strip()
    return ""


def read_values(path: Path) -> list[dict[str, str]]:
    """Rows of signoff's values.csv, each value checked to be a number."""
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != CSV_HEAD:
        raise ReportError(f"{path}:1: header is not {','.join(CSV_HEAD)}")
    found = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(CSV_HEAD) or not NUMBER.fullmatch(record[2].strip()):
            raise ReportError(f"{path}:{number}: garbled line {lines[number - 1]!r}")
        found.append(dict(zip(CSV_HEAD, record)))
    return found


def read_table(path: Path) -> dict[str, str]:
    """Status column of signoff's table.md, by the row's about text."""
    status = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        cells = [c.strip().replace(r"\|", "|")
                 for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if not line.lstrip().startswith("|") or len(cells) != TABLE_COLUMNS:
            raise ReportError(f"{path}:{number}: garbled line {line!r}")
        if number > 2:
            status[cells[0]] = cells[-1]
    return status


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def spread(values: list[float]) -> Spread:
    if not values:
        return Spread(0, None, None, None, None)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Spread(len(values), min(values), statistics.fmean(values), sigma, max(values))


def judge(row: Row, samples: list[Sample]) -> Verdict:
    """Worst sample of a row; a sample with no figure fails the row."""
    worst, worst_margin = None, None
    outside, without = 0, []
    for sample in samples:
        if row.figure not in sample.figures:
            without.append(sample.name)
            continue
        margin = row.margin(sample.figures[row.figure])
        outside += margin < 0
        if worst_margin is None or margin < worst_margin:
            worst, worst_margin = sample, margin
    value = worst.figures[row.figure] if worst else None
    return Verdict(row, worst, value, worst_margin, outside, without)


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def read_run(folder: Path, samples: int, corner: str = "tt") -> Run:
    """Logs and tables of `signoff sim CONFIG wake --corner C --samples N`.
    signoff's fixed seeds are 1 to N, and each run has its own folder
    spec/wake/C_sample_SEED."""
    runs = folder / "spec" / BENCH
    nominal = read_log(runs / corner / "command.log")
    found = [read_log(runs / f"{corner}_sample_{seed}" / "command.log")
             for seed in range(1, samples + 1)]
    extra = sorted(p.name for p in runs.glob(f"{corner}_sample_*")
                   if p.name not in {s.name for s in found})
    if extra:
        raise ReportError(f"{runs} holds {', '.join(extra)}, past the {samples} samples asked for")
    return Run(folder, corner, nominal, found, read_values(folder / "spec" / "values.csv"),
               read_table(folder / "spec" / "table.md"))


def check_values(run: Run, judged: dict[str, str]):
    """Every value that signoff judged must be the one read from its log."""
    logs = {f"{run.corner} sample {i}": s for i, s in enumerate(run.samples, 1)}
    logs[run.corner] = run.nominal
    path = run.folder / "spec" / "values.csv"
    for record in run.values:
        sample, figure = logs.get(record["where"]), judged.get(record["row"])
        if sample is None or figure is None:
            continue
        value = float(record["value"])
        if sample.figures.get(figure) != value:
            raise ReportError(f"{path}: {record['row']} at {record['where']} is {value:g}, "
                              f"and {sample.log} prints {sample.figures.get(figure)}")


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def number(value: float | None, digits: int = 5) -> str:
    return "" if value is None else f"{value:.{digits}g}"


def summary(run: Run, kit: str, rows: list[Row], command: str) -> tuple[str, list[Verdict]]:
    count = len(run.samples)
    lines = [f"<!-- generated by {command}; do not edit -->",
             f"# Mismatch of the {BENCH} bench, {kit}", "",
             f"{count} samples at {run.corner} on signoff's fixed seeds 1 to {count}, "
             f"read from {run.folder}.", "",
             "## Figures", "",
             "Every figure of the bench over the samples, beside the run without mismatch:", "",
             "| Figure | Samples | None | Least | Mean | Sigma | Greatest | Nominal |",
             "|---|---|---|---|---|---|---|---|"]
    for figure in FIGURES:
        values = [s.figures[figure] for s in run.samples if figure in s.figures]
        s = spread(values)
        lines.append(f"| {figure} | {s.count} | {count - s.count} | {number(s.least)} | "
                     f"{number(s.mean)} | {number(s.sigma, 3)} | {number(s.greatest)} | "
                     f"{number(run.nominal.figures.get(figure))} |")

    verdicts = [judge(row, run.samples) for row in rows]
    lines += ["", "## Mismatch rows", "",
              "Each row against its limit, with the sample of least margin "
              "(negative outside the limit):", "",
              "| Row | Figure | Limit | Unit | Worst sample | Worst | Margin | Failed | "
              "signoff | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for v in verdicts:
        lines.append(f"| {v.row.name} | {v.row.figure} | {v.row.limit} | {v.row.unit} | "
                     f"{v.worst.name if v.worst else ''} | {number(v.worst_value)} | "
                     f"{number(v.worst_margin, 4)} | {v.failed} of {count} | "
                     f"{run.status.get(v.row.about, 'not in table.md')} | "
                     f"{'met' if v.met else 'missed'} |")

    silent = [s for s in run.samples if any(f not in s.figures for f in FIGURES)]
    lines += ["", "## Samples without a figure", ""]
    if not silent:
        lines.append("Every sample printed every figure.")
    else:
        lines += ["These samples left figures out, each with the last line of its log that "
                  "is not a figure:", "",
                  "| Sample | Missing | Log |", "|---|---|---|"]
        for s in silent:
            missing = ", ".join(f for f in FIGURES if f not in s.figures)
            lines.append(f"| {s.name} | {missing} | {s.note.replace('|', '/')} |")
    return "\n".join(lines) + "\n", verdicts


def report(limits: Path, folder: Path, samples: int, corner: str,
           command: str) -> tuple[str, list[Verdict]]:
    kit, judged, rows = read_limits(limits)
    run = read_run(folder, samples, corner)
    check_values(run, judged)
    return summary(run, kit, rows, command)
