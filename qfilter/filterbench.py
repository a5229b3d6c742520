# =============================================================================
# filterbench.py  --  tune, ac and dc benches of the filter
# =============================================================================
"""The benches are xschem testbenches (xschem/*.sch) whose control blocks
take the measurements.  deck() turns an xschem netlist into a kit's deck by
writing the design point's values as .param lines after a new title; on
SG13G2 that deck is signoff's bench.  On SKY130 run() is the command bench:
it puts the spiral model beside each marker resistor of $SIGNOFF_NETLIST,
includes $SIGNOFF_HEADER and runs the kit's deck.

The spiral model takes its before-layout form (L, series R and shunt C) on
the schematic netlist and its after-layout form (L and R, plus the corner
shift of C) on the extracted one.  The netlist is read as extracted when
its qfilter subcircuit holds C elements, which Magic writes for every
capacitance it extracts, and as schematic when the file holds no C element
at all, because LVS refuses ideal capacitors in a schematic.  A file whose
qfilter holds none while another subcircuit holds some is refused."""

from __future__ import annotations

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bench, kits, postlayout, spiral

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"             # kit decks, one folder per kit
CELL = "qfilter"
FIGURES = {
    "tune": ["top_code", "f_low_ghz", "f_high_ghz", "overlap_mhz"],
    "ac":   ["nf_db", "q_eff", "gain_db", "f0_ghz", "q_code", "vq"],
    "dc":   ["idd_on_ma", "idd_off_ua"],
    "wake": ["t_ready_us", "q_eff", "osc_mv", "code", "f_ring_ghz", "q_ac", "q_ratio",
             "f_ac_ghz", "recentred"],
    "linearity": ["p1db_dbm", "iip3_dbm", "gain_db", "code", "f_ac_ghz", "recentred"],
}
KIT_DIRS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
SLOTS = 4                       # corners the tune deck can match
UNUSED_TEMP = -1000.0           # temperature of a slot that no corner fills
TOP_CODE = 15                   # highest coarse Q code of the 4-bit bank
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DUT = "xdut"                    # instance of the filter in every bench

# Newton's starting voltages on SKY130 nets of the filter, in volts. At -40 C
# the first iteration never settles (not in 5000 iterations) on the
# weak-inversion core or on the switch node of each frequency bit that is
# on, so every operating point fell back to gmin stepping and, past that,
# to ngspice's transient operating point, which stops after 10 us before
# the bias has settled. The core starts from its ff_cold solution and each
# switch node from ground, where it rests while its bit is on and from
# which it rises to vdd without trouble while the bit is off. At the warmer
# corners Newton converges from its own start; a nodeset there would only
# move the solution within reltol, which the ac bench's vq search can carry
# past 0.1 % in Q_eff, so the lines go in only under COLD_C.
COLD_C = 0.0
NODESETS = {
    "sky130": [("pc", 0.68), ("pg", 0.80), ("rs", 0.079), ("rb", 0.0002),
               ("fa0", 0.0), ("fb0", 0.0), ("fa1", 0.0), ("fb1", 0.0),
               ("fa2", 0.0), ("fb2", 0.0), ("fa3", 0.0), ("fb3", 0.0)],
}


class DesignError(ValueError):
    """A design point that the benches cannot use."""


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wake:
    fcode: int
    vt: float
    held_code: int
    tank_g_s: float
    tank_c_f: float


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float
    held_code: int
    wake: Wake | None = None


@dataclass(frozen=True)
class Coil:
    name: str
    net_a: str
    net_b: str
    geometry: spiral.Geometry


@dataclass(frozen=True)
class Design:
    path: str
    kit: str
    corners: tuple
    vq_nom: float
    spirals: tuple
    clock_mhz: float = 0.0


def _field(record, key: str, where: str):
    if not isinstance(record, dict):
        raise DesignError(f"{where} must be a mapping, got {type(record).__name__}")
    if key not in record:
        raise DesignError(f"{where} field {key} is missing")
    return record[key]


def _number(record, key: str, where: str, positive: bool = True) -> float:
    value = _field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise DesignError(f"{where} field {key} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where} field {key} must be positive, got {value!r}")
    return float(value)


def _name(record, key: str, where: str) -> str:
    value = _field(record, key, where)
    if not isinstance(value, str) or not value.strip():
        raise DesignError(f"{where} field {key} must be a name, got {value!r}")
    return value


def _corner(record, index: int) -> Corner:
    where = f"corners[{index}]"
    name = _name(record, "name", where)
    where = f"corner {name}"
    held = _field(record, "held_code", where)
    if isinstance(held, bool) or not isinstance(held, int) or held < 0:
        raise DesignError(f"{where} field held_code must be a whole number from 0, "
                          f"got {held!r}")
    if held > TOP_CODE:
        raise DesignError(f"{where} field held_code {held} is above the top code {TOP_CODE}")
    wake = None
    if "wake" in record:
        wake = _wake(record["wake"], f"{where} wake")
    return Corner(name, _number(record, "temp", where, positive=False),
                  _number(record, "vdd", where), held, wake)


def _code(record, key: str, where: str) -> int:
    value = _field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= TOP_CODE:
        raise DesignError(f"{where} field {key} must be a code from 0 to {TOP_CODE}, "
                          f"got {value!r}")
    return value


def _wake(record, where: str) -> Wake:
    return Wake(_code(record, "fcode", where), _number(record, "vt", where, positive=False),
                _code(record, "held_code", where), _number(record, "tank_g_s", where),
                _number(record, "tank_c_f", where))


def _coil(record, index: int) -> Coil:
    where = f"spirals[{index}]"
    name = _name(record, "name", where)
    where = f"spiral {name}"
    net_a, net_b = _name(record, "net_a", where), _name(record, "net_b", where)
    if net_a == net_b:
        raise DesignError(f"{where} joins {net_a} to itself")
    try:
        geo = spiral.geometry(_field(record, "geometry", where))
    except spiral.SpiralError as err:
        raise DesignError(f"{where}: {err}") from None
    return Coil(name, net_a, net_b, geo)


def load_design(path) -> Design:
    """Read the fields of a design point that the benches use."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DesignError(f"cannot read design point {path}: {err.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as err:
        raise DesignError(f"design point {path} is not JSON: {err.msg} at line {err.lineno}") \
            from None
    where = f"design point {path}"
    _name(record, "generated", where)
    if next(iter(record)) != "generated":
        raise DesignError(f"{where}: the first field must be generated")
    kit_name = _name(record, "kit", where)
    try:
        kit = kits.get(kit_name)
    except kits.KitError as err:
        raise DesignError(f"{where}: {err}") from None
    if kit.name not in KIT_DIRS:
        raise DesignError(f"{where}: no filter benches for kit {kit.name}")

    corners = _field(record, "corners", where)
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"{where} field corners must be a list of corners")
    if len(corners) > SLOTS:
        raise DesignError(f"{where} holds {len(corners)} corners; the tune deck matches "
                          f"at most {SLOTS}")
    corners = tuple(_corner(c, i) for i, c in enumerate(corners))
    seen = {}
    for c in corners:
        key = (c.temp, c.vdd)
        if key in seen:
            raise DesignError(f"corners {seen[key]} and {c.name} share temperature "
                              f"{c.temp:g} C and supply {c.vdd:g} V")
        seen[key] = c.name

    vq_nom = _number(_field(record, "controls", where), "vq_nom", "controls", positive=False)
    if vq_nom < 0:
        raise DesignError(f"controls field vq_nom {vq_nom:g} V is under ground")
    low = min(corners, key=lambda c: c.vdd)
    if vq_nom >= low.vdd:
        raise DesignError(f"controls field vq_nom {vq_nom:g} V is not under the supply "
                          f"{low.vdd:g} V of corner {low.name}")

    coils = ()
    if kit.marker_device is not None:
        entries = _field(record, "spirals", where)
        if not isinstance(entries, list) or not entries:
            raise DesignError(f"{where} field spirals must be a list of spirals")
        coils = tuple(_coil(s, i) for i, s in enumerate(entries))
    clock = 0.0
    cal = record.get("calibration")
    if isinstance(cal, dict) and "clock_mhz" in cal:
        clock = _number(cal, "clock_mhz", "calibration")
    return Design(str(path), kit.name, corners, vq_nom, coils, clock)


# -----------------------------------------------------------------------------
# Kit deck
# -----------------------------------------------------------------------------

def _check_bench(name: str):
    if name not in FIGURES:
        raise bench.BenchError(f"no filter bench {name}; the benches are "
                               f"{', '.join(FIGURES)}")


def parameters(design: Design) -> list[str]:
    """The design point's values as .param lines."""
    lines = [f".param vq_nom = {design.vq_nom:.10g}"]
    for slot in range(SLOTS):
        if slot < len(design.corners):
            c = design.corners[slot]
            temp, vdd, held = c.temp, c.vdd, c.held_code
        else:
            temp, vdd, held = UNUSED_TEMP, 0.0, 0
        n = slot + 1
        lines.append(f".param held{n}_temp = {temp:.10g} held{n}_vdd = {vdd:.10g} "
                     f"held{n}_code = {held}")
    return lines


def deck(name: str, design: Design, netlist: str, source: str) -> str:
    """Kit deck of bench `name` from xschem's netlist text."""
    _check_bench(name)
    lines = netlist.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise postlayout.NetlistError(f"{source} does not start with a title line")
    lower = [line.strip().lower() for line in lines]
    for line in lower:
        words = line.split()
        if words[:1] in ([".include"], [".inc"], [".lib"]):
            raise postlayout.NetlistError(f"{source} has a {words[0]} line; signoff supplies "
                                          "models and cells")
        if words[:2] == [".subckt", CELL]:
            raise postlayout.NetlistError(f"{source} defines the {CELL} subcircuit")
    if ".control" not in lower or ".endc" not in lower:
        raise postlayout.NetlistError(f"{source} holds no control block")
    title = (f"* {name} bench deck for {design.kit}, generated by python -m qfilter deck "
             f"filter from {source} and {design.path}; do not edit")
    return "\n".join([title] + parameters(design) + lines[1:]) + "\n"


def nodesets(kit: str, temp: float) -> list[str]:
    """.nodeset lines of the kit at temperature `temp`, one a net, so that a
    net that a netlist lacks costs ngspice's warning and no more."""
    if temp >= COLD_C:
        return []
    return [f".nodeset v({DUT}.{net})={volts:g}" for net, volts in NODESETS.get(kit, ())]


def corner_temp() -> float:
    """Temperature of signoff's corner; a run without one counts as warm."""
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError:
        return COLD_C


def compose(deck_text: str, includes: list[str], options: list[str] = ()) -> str:
    """A run deck: the kit deck with the given files included after its
    title, and the given option lines after them."""
    lines = deck_text.splitlines()
    return "\n".join(lines[:1] + [f'.include "{path}"' for path in includes] + list(options)
                     + lines[1:]) + "\n"


# -----------------------------------------------------------------------------
# Spirals beside the markers
# -----------------------------------------------------------------------------

def _subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Element lines of each subcircuit, continuation lines joined."""
    blocks: dict[str, list[list[str]]] = {}
    current = None
    joined: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in blocks:
                raise postlayout.NetlistError(f"subcircuit {words[1]} is defined twice")
            blocks[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(words)
    return blocks


def netlist_form(text: str) -> str:
    """'schematic' or 'extracted', by the C elements of the netlist."""
    blocks = _subcircuits(text)
    if CELL not in blocks:
        raise postlayout.NetlistError(f"netlist holds no subcircuit {CELL}")
    own = sum(1 for words in blocks[CELL] if words[0][0] in "cC")
    if own:
        return "extracted"
    others = {name: sum(1 for words in body if words[0][0] in "cC")
              for name, body in blocks.items() if name != CELL}
    holding = sorted(name for name, count in others.items() if count)
    if holding:
        raise postlayout.NetlistError(
            f"cannot tell schematic from extracted: {CELL} holds no C element but "
            f"{holding[0]} holds {others[holding[0]]}")
    return "schematic"


def place_spirals(text: str, design: Design, workdir: Path) -> tuple[str, list[str], str]:
    """Write each spiral's model in the form that the netlist needs and
    return (form, model files, netlist with the models beside the markers)."""
    kit = kits.get(design.kit)
    if kit.marker_device is None:
        raise bench.BenchError(f"kit {kit.name} has no marker resistor; its filter benches "
                               "run as decks")
    form = netlist_form(text)
    model_form = "pre" if form == "schematic" else "post"
    files, markers = [], []
    for coil in design.spirals:
        name = f"spiral_{coil.name}_{model_form}"
        path = workdir / f"{name}.spice"
        path.write_text(spiral.spice(spiral.model(kit.name, coil.geometry), model_form, name))
        files.append(path.name)
        markers.append(postlayout.Marker(coil.net_a, coil.net_b, name, substrate="vss"))
    placed = postlayout.insert_spirals(text, CELL, kit.marker_device, markers)
    return form, files, placed


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def read_figures(log: str, names: list[str]) -> tuple[dict[str, float], list[str]]:
    """The figures that the log prints, and the names that it leaves out."""
    printed = {m.group(1) for m in map(FIGURE_LINE.match, log.splitlines()) if m}
    values = postlayout.figures(log, [n for n in names if n in printed])
    return values, [n for n in names if n not in values]


def kit_deck(name: str, design: Design) -> str:
    """Text of the kit deck that make built for bench `name`."""
    deck_file = DECKS / KIT_DIRS[design.kit] / f"{name}.spice"
    try:
        deck_text = deck_file.read_text()
    except OSError as err:
        raise bench.BenchError(f"cannot read the kit deck {deck_file}: {err.strerror}") \
            from None
    if not deck_text.startswith(f"* {name} bench deck for {design.kit},"):
        raise bench.BenchError(f"{deck_file} is not the {name} deck of kit {design.kit}")
    return deck_text


def read_netlist(path: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as err:
        raise bench.BenchError(f"cannot read {path}: {err.strerror}") from None


def run(name: str, design_path) -> tuple[dict[str, float], list[str], list[str]]:
    """Run bench `name` under signoff; return its figures, the missing
    names and the bench's own notes from the log."""
    _check_bench(name)
    env = bench.environment(["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
    design = load_design(design_path)
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    deck_text = kit_deck(name, design)
    netlist = read_netlist(env["SIGNOFF_NETLIST"])

    form, models, placed = place_spirals(netlist, design, workdir)
    dut = workdir / "dut.spice"
    dut.write_text(placed)
    run_deck = workdir / f"{name}.spice"
    run_deck.write_text(compose(deck_text, [env["SIGNOFF_HEADER"]] + models + [dut.name],
                                nodesets(design.kit, corner_temp())))
    print(f"{name}: {CELL} read as {form}, spiral models in their "
          f"{'before' if form == 'schematic' else 'after'}-layout form", file=sys.stderr)

    log = bench.ngspice(run_deck, workdir)
    values, missing = read_figures(log, FIGURES[name])
    notes = [line.strip() for line in log.splitlines() if line.startswith(f"{name}: ")]
    return values, missing, notes


def bench_command(name: str, design_path) -> int:
    """python -m qfilter bench filter NAME DESIGN"""
    if not design_path:
        print("qfilter bench: the filter benches need the design point", file=sys.stderr)
        return 2
    try:
        values, missing, notes = run(name, design_path)
    except DesignError as err:
        print(f"qfilter bench: {err}", file=sys.stderr)
        return 2
    for figure in FIGURES[name]:
        if figure in values:
            print(f"{figure} = {values[figure]:.10g}")
    sys.stdout.flush()
    if missing:
        for note in notes:
            print(note, file=sys.stderr)
        print(f"qfilter bench: {name} printed no {', '.join(missing)}", file=sys.stderr)
    # a run that printed some figures ends well, so that signoff fails the
    # rows of the missing ones and judges the rest; one that printed none fails
    return 1 if not values else 0


def deck_command(name: str, design_path, netlist_path, output, write) -> int:
    """python -m qfilter deck filter NAME --design DESIGN --netlist NETLIST -o FILE"""
    missing = [flag for flag, value in (("--design", design_path), ("--netlist", netlist_path))
               if not value]
    if missing:
        print(f"qfilter deck: the filter decks need {' and '.join(missing)}", file=sys.stderr)
        return 2
    try:
        design = load_design(design_path)
    except DesignError as err:
        print(f"qfilter deck: {err}", file=sys.stderr)
        return 2
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as err:
        raise bench.BenchError(f"cannot read {netlist_path}: {err.strerror}") from None
    write(output, deck(name, design, netlist, os.fspath(netlist_path)))
    return 0
