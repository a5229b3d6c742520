# =============================================================================
# bench.py  --  command benches run by signoff on extracted netlists
# =============================================================================
"""The spiral bench reads $SIGNOFF_NETLIST, puts the spiral's after-layout
model beside the marker resistor, includes $SIGNOFF_HEADER, runs one AC
point in ngspice and prints the spiral's L, Q and shunt C."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import jinja2

from . import cells, kits, postlayout, spiral

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
SPIRAL_FIGURES = ["l_nh", "q", "c_ff"]


class BenchError(RuntimeError):
    """A bench that could not produce its figures."""


def environment(names) -> dict[str, str]:
    values = {}
    for name in names:
        value = os.environ.get(name, "")
        if not value:
            raise BenchError(f"{name} is not set; this bench runs under signoff")
        values[name] = value
    return values


def render(template: str, **values) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**values)


def ngspice(deck: Path, workdir: Path, extra_env: dict | None = None) -> str:
    """Run one batch ngspice job on one thread and return its output."""
    env = dict(os.environ, OMP_NUM_THREADS="1", **(extra_env or {}))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                             capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = run.stdout + run.stderr
    (workdir / (deck.stem + ".out")).write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited {run.returncode} on {deck.name}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "singular matrix" in lower:
            raise BenchError(f"ngspice reported: {line.strip()}")
    return log


def spiral_deck(cell_file: str) -> str:
    """Plain spiral deck for a kit whose extracted netlist holds the spiral
    model already; signoff supplies the models and the cell."""
    cell = cells.load(cell_file)
    if kits.get(cell.kit).marker_device is not None:
        raise BenchError(f"kit {cell.kit} runs the spiral bench as a command")
    return render("bench_spiral_ac.spice.j2", cell=cell.cell, f_hz=spiral.F_DESIGN,
                  header="", model="", netlist="", extra_ports="0 ")


def spiral_bench(cell_file: str) -> dict[str, float]:
    env = environment(["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
    cell = cells.load(cell_file)
    kit = kits.get(cell.kit)
    if kit.marker_device is None:
        raise BenchError(f"kit {kit.name} has no marker resistor; its spiral is "
                         "simulated from the project's own extraction")
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    # after-layout model and the netlist with it beside the marker
    mdl = spiral.model(cell.kit, cell.geometry)
    model_file = workdir / "spiral_post.spice"
    model_file.write_text(spiral.spice(mdl, "post", "spiral_post"))
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as err:
        raise BenchError(f"cannot read {env['SIGNOFF_NETLIST']}: {err.strerror}") from None
    marker = postlayout.Marker("la", "lb", "spiral_post")
    dut = workdir / "dut.spice"
    dut.write_text(postlayout.insert_spirals(text, cell.cell, kit.marker_device, [marker]))

    deck = workdir / "spiral_ac.spice"
    deck.write_text(render("bench_spiral_ac.spice.j2", cell=cell.cell, f_hz=spiral.F_DESIGN,
                           header=env["SIGNOFF_HEADER"], model=model_file.name,
                           netlist=dut.name, extra_ports=""))
    return postlayout.figures(ngspice(deck, workdir), SPIRAL_FIGURES)
