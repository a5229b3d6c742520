# =============================================================================
# cli.py  --  python -m qfilter
# =============================================================================

from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import (bench, cells, controller, equations, filterbench, gmid, kits, linearity, margins,
               montecarlo, netlist, postlayout, proof, sizer, spiral, wake)

SCHEMATICS = {"sky130": "spiral_tank_sky130.spice.j2",
              "ihp-sg13g2": "spiral_tank_sg13g2.spice.j2"}


def write_atomic(path: str, text: str):
    """Write through a temporary file so that a failure leaves nothing."""
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, tmp = tempfile.mkstemp(dir=out.parent, prefix=".tmp_")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

def cmd_spiral(args) -> int:
    if args.cell:
        cell = cells.load(args.cell)
        kit_name, geo = cell.kit, cell.geometry
    else:
        kit_name = args.kit
        record = {"shape": args.shape, "turns": args.turns, "width_um": args.width,
                  "space_um": args.space, "d_out_um": args.d_out}
        missing = ["--kit"] if kit_name is None else []
        missing += [f"--{k.replace('_um', '').replace('_', '-')}"
                    for k, v in record.items() if v is None]
        if missing:
            raise spiral.SpiralError(f"missing {', '.join(missing)} (or give --cell)")
        geo = spiral.geometry(record)
    mdl = spiral.model(kit_name, geo, q0=args.q0)
    text = spiral.spice(mdl, args.form, args.name)
    if args.output:
        write_atomic(args.output, text)
    s = mdl.summary()
    print(f"kit {mdl.kit}, {geo.shape}, {geo.turns:g} turns, w {geo.width_um:g} um, "
          f"s {geo.space_um:g} um, d_out {geo.d_out_um:g} um, d_in {geo.d_in_um:g} um")
    print(f"L {s['l_nh']:.4f} nH (current sheet {s['l_sheet_nh']:.4f} nH)")
    print(f"R {mdl.r0_ohm:.4f} ohm at Q0 {mdl.q0:g}, DC {mdl.r_dc_ohm:.4f} ohm (Q_dc {s['q_dc']:.2f})")
    print(f"C {s['c_ff']:.2f} fF to substrate")
    if not args.output:
        sys.stdout.write(text)
    return 0


def cmd_schematic(args) -> int:
    cell = cells.load(args.cell)
    if cell.kit not in SCHEMATICS:
        raise cells.CellError(f"no spiral schematic template for kit {cell.kit}")
    kit = kits.get(cell.kit)
    if isinstance(cell, cells.InductorCell):
        values = cell.pcell()
    else:
        values = dict(marker_device=kit.marker_device, marker_w=cell.marker_w_um,
                      marker_l=cell.marker_um)
    text = bench.render(SCHEMATICS[cell.kit], cell=cell.cell, kit=cell.kit,
                        source=args.cell, **values)
    write_atomic(args.output, text)
    return 0


def cmd_model(args) -> int:
    write_atomic(args.output, spiral.inductor2_spice(args.kit))
    return 0


def cmd_deck(args) -> int:
    if args.name == "filter":
        return filterbench.deck_command(args.cell, args.design, args.netlist, args.output,
                                        write_atomic)
    if args.name == "xpair":
        if args.cell != "offset" or not args.design:
            raise netlist.DesignError("the xpair deck is 'offset' and needs --design")
        write_atomic(args.output, netlist.render_offset(netlist.load(args.design), "sizes.json"))
        return 0
    write_atomic(args.output, bench.spiral_deck(args.cell))
    return 0


def cmd_proof(args) -> int:
    return proof.report(Path(args.workdir))


def cmd_gmid(args) -> int:
    kit = kits.get(args.kit)
    out = args.output or f"build/gmid/{kit.name}"
    command = f" --kit {kit.name} -o {out} -j {args.jobs}"
    command += "".join(f" --device {d}" for d in args.device or [])
    command += "".join(f" --corner {c}" for c in args.corner or [])
    gmid.build(kit.name, Path(out), jobs=args.jobs, devices=args.device, corners=args.corner,
               command=command)
    return 0


def cmd_size(args) -> int:
    kit = kits.get(args.kit)
    tables = args.tables or f"build/gmid/{kit.name}"
    out = Path(args.output or f"build/design/{kit.name}")
    plan = sizer.size(kit.name, Path(tables), Path(args.workdir or f"build/sizer/{kit.name}"),
                      jobs=args.jobs)
    sizer.write(plan, out, f"python -m qfilter size --kit {kit.name}")
    return 0


def cmd_netlist(args) -> int:
    write_atomic(args.output, netlist.render(netlist.load(args.design), "sizes.json"))
    return 0


def cmd_cell(args) -> int:
    write_atomic(args.output, netlist.render_xpair(netlist.load(args.design), "sizes.json"))
    return 0


def cmd_controller(args) -> int:
    controller.build(Path(args.design), Path(args.output))
    return 0


def cmd_bench(args) -> int:
    if args.name == "filter" and args.cell == "wake":
        return wake.bench_command(args.design, args.tone_dbm)
    if args.tone_dbm is not None:
        raise bench.BenchError("--tone-dbm applies to the wake bench only")
    if args.name == "filter" and args.cell == "linearity":
        return linearity.bench_command(args.design)
    if args.name == "filter":
        return filterbench.bench_command(args.cell, args.design)
    values = bench.spiral_bench(args.cell)
    for name in bench.SPIRAL_FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


def cmd_mc_report(args) -> int:
    command = (f"python -m qfilter mc-report --limits {args.limits} --run {args.folder} "
               f"--samples {args.samples} --corner {args.corner} -o {args.output}")
    text, verdicts = montecarlo.report(Path(args.limits), Path(args.folder), args.samples,
                                       args.corner, command)
    write_atomic(args.output, text)
    for v in verdicts:
        print(f"{args.folder}: {v.row.name} {'met' if v.met else 'missed'}, "
              f"{v.failed} of {args.samples} samples failed")
    return 0


def cmd_margins(args) -> int:
    limits = dict(args.limits)
    runs: dict[str, dict[str, Path]] = {}
    for kit, name, folder in args.runs:
        if kit not in limits:
            raise margins.MarginError(f"--run names kit {kit}, which no --limits gives")
        runs.setdefault(kit, {})[name] = Path(folder)
    missing = [k for k in limits if k not in runs]
    if missing:
        raise margins.MarginError(f"no --run for kit {', '.join(missing)}")
    command = "python -m qfilter margins " + " ".join(
        [f"--limits {k} {f}" for k, f in args.limits] +
        [f"--run {k} {n} {f}" for k, n, f in args.runs]) + f" -o {args.output}"
    text, found = margins.report([(k, Path(f), runs[k]) for k, f in args.limits], command)
    write_atomic(args.output, text + "\n")
    for kit, rows in found.items():
        for w in rows:
            if w.value is None:
                print(f"{kit}: {w.row.name} has no schematic figure")
            elif w.thin:
                print(f"{kit}: {w.row.name} margin {w.margin:.4g} {w.row.unit}"
                      + ("" if w.share is None else f" ({w.share * 100:.1f} %)")
                      + f" at {w.where} in {w.run}")
    return 0


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python -m qfilter",
                                  description="Sizing tool for Q-enhanced LC bandpass filters")
    sub = top.add_subparsers(dest="command", required=True)

    p = sub.add_parser("spiral", help="lumped spiral model and its SPICE forms")
    p.add_argument("--cell", help="spiral cell file (JSON) in place of the options below")
    p.add_argument("--kit")
    p.add_argument("--shape", default="square")
    p.add_argument("--turns", type=float)
    p.add_argument("--width", type=float, help="um")
    p.add_argument("--space", type=float, help="um")
    p.add_argument("--d-out", type=float, help="outer diameter, um")
    p.add_argument("--q0", type=float, help="stated Q0 (default: the kit's)")
    p.add_argument("--form", choices=["pre", "post"], default="pre")
    p.add_argument("--name", help="subcircuit name")
    p.add_argument("-o", "--output", help="SPICE file to write")
    p.set_defaults(run=cmd_spiral)

    p = sub.add_parser("schematic", help="schematic netlist of a spiral cell")
    p.add_argument("cell")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=cmd_schematic)

    p = sub.add_parser("model", help="parametric SPICE model of a kit's spiral device")
    p.add_argument("device", choices=["inductor2"])
    p.add_argument("--kit", default="ihp-sg13g2")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=cmd_model)

    p = sub.add_parser("deck", help="plain bench deck, for a kit that signoff simulates directly")
    p.add_argument("name", choices=["spiral", "filter", "xpair"])
    p.add_argument("cell", metavar="CELL|BENCH", help="spiral cell file, filter bench "
                   "(tune, ac, dc), or the xpair bench (offset)")
    p.add_argument("--design", help="design point sizes.json (filter decks)")
    p.add_argument("--netlist", help="xschem netlist of the bench (filter decks)")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=cmd_deck)

    p = sub.add_parser("proof", help="the equation core against independent numbers")
    p.add_argument("--workdir", default="build/proof", help="run folders of ngspice")
    p.set_defaults(run=cmd_proof)

    p = sub.add_parser("gmid", help="gm/ID tables of the kit's transistors at its corners")
    p.add_argument("--kit", required=True)
    p.add_argument("-o", "--output", help="table folder (default: build/gmid/KIT)")
    p.add_argument("-j", "--jobs", type=int, default=gmid.JOBS, help="ngspice runs at once")
    p.add_argument("--device", action="append", help="one device only (repeatable)")
    p.add_argument("--corner", action="append", help="one corner only (repeatable)")
    p.set_defaults(run=cmd_gmid)

    p = sub.add_parser("size", help="design point of the filter from the gm/ID tables")
    p.add_argument("--kit", required=True)
    p.add_argument("--tables", help="gm/ID table folder (default: build/gmid/KIT)")
    p.add_argument("-o", "--output", help="design folder (default: build/design/KIT)")
    p.add_argument("--workdir", help="ngspice run folders (default: build/sizer/KIT)")
    p.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    p.set_defaults(run=cmd_size)

    p = sub.add_parser("netlist", help="the filter's schematic netlist of a design point")
    p.add_argument("design")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=cmd_netlist)

    p = sub.add_parser("cell", help="schematic of a layout cell of the filter")
    p.add_argument("name", choices=["xpair"])
    p.add_argument("design")
    p.add_argument("-o", "--output", required=True)
    p.set_defaults(run=cmd_cell)

    p = sub.add_parser("controller", help="qcal's Verilator library for d_cosim")
    p.add_argument("design", help="design point sizes.json with a calibration object")
    p.add_argument("-o", "--output", required=True, help="library folder (build/cosim/KIT)")
    p.set_defaults(run=cmd_controller)

    p = sub.add_parser("bench", help="a command bench, run under signoff")
    p.add_argument("name", choices=["spiral", "filter"])
    p.add_argument("cell", metavar="CELL|BENCH", help="spiral cell file, or filter bench "
                   "(tune, ac, dc, wake, linearity)")
    p.add_argument("design", nargs="?", help="design point sizes.json (filter benches)")
    p.add_argument("--tone-dbm", type=float, help="wake bench: an in-band tone of this "
                   "power on rfin from en onward")
    p.set_defaults(run=cmd_bench)

    p = sub.add_parser("mc-report", help="summary of a mismatch run of the wake bench")
    p.add_argument("--limits", required=True, help="limits file with the mismatch rows")
    p.add_argument("--run", dest="folder", required=True, help="--out folder of signoff sim")
    p.add_argument("--samples", type=int, required=True, help="samples that signoff ran")
    p.add_argument("--corner", default="tt")
    p.add_argument("-o", "--output", required=True, help="summary to write (markdown)")
    p.set_defaults(run=cmd_mc_report)

    p = sub.add_parser("margins", help="worst schematic figure of each binding row "
                       "against its limit, from sign-off runs")
    p.add_argument("--limits", nargs=2, action="append", required=True,
                   metavar=("KIT", "FILE"), help="a kit's limits file")
    p.add_argument("--run", dest="runs", nargs=3, action="append", required=True,
                   metavar=("KIT", "NAME", "FOLDER"), help="a sign-off run folder of the kit")
    p.add_argument("-o", "--output", required=True, help="report to write (markdown)")
    p.set_defaults(run=cmd_margins)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (spiral.SpiralError, cells.CellError, kits.KitError, equations.EquationError,
            gmid.GmidError, netlist.DesignError, filterbench.DesignError,
            controller.CalibrationError, montecarlo.ReportError,
            margins.MarginError) as err:
        print(f"qfilter {args.command}: {err}", file=sys.stderr)
        return 2
    except (bench.BenchError, postlayout.NetlistError, proof.ProofError,
            gmid.SweepError, sizer.SizingError, controller.BuildError) as err:
        print(f"qfilter {args.command}: {err}", file=sys.stderr)
        return 1
