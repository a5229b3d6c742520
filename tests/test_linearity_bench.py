# =============================================================================
# test_linearity_bench.py  --  linearity command bench on the behavioural stub
# =============================================================================

import contextlib
import io
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from qfilter import filterbench, linearity, postlayout
from qfilter.cli import main

from test_wake_bench import (HEADER, KIT, ROOT, SIZES, Outcome, library_root,  # noqa: F401
                             stub_params, stub_text, tools)

# The stub's input current is gm_in*(v - a3*v^3) of the matched v(rfin), and
# its tank is linear, so the hand figures are those of a memoryless cubic:
# the fundamental falls by 1 dB where 3/4*a3*A^2 = 1 - 10^(-1/20), and the
# products meet the tones where A^2 = 4/(3*a3), with P = A^2/(2*50 ohm).
A3 = 14497.0                     # puts p1db at -40 dBm
RS = 50.0


def dbm(amplitude_sq: float) -> float:
    return 10 * math.log10(amplitude_sq / (2 * RS) / 1e-3)


def hand_p1db(a3: float) -> float:
    return dbm((1 - 10 ** (-1 / 20)) * 4 / (3 * a3))


def hand_iip3(a3: float) -> float:
    return dbm(4 / (3 * a3))


def tank_db(p, f: float) -> float:
    """Response of the stub's held tank at f against its centre.  The bench
    drives the tones where the trapezoidal rule maps them onto their own
    frequencies, so the tank stands against them at its own centre."""
    q = p["q0"] / (1 - p["x_code"] * 4)
    x = q * (f / p["f0"] - p["f0"] / f)
    return -10 * math.log10(1 + x * x)


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def decks(tmp_path_factory, tools) -> Path:  # noqa: F811
    """Kit deck folder holding the linearity deck of the stub's design point."""
    out = tmp_path_factory.mktemp("xschem_linearity")
    home = tmp_path_factory.mktemp("home_linearity")
    (home / ".xschem").mkdir()
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                          "-o", str(out), "linearity.sch"], cwd=ROOT / "xschem",
                         env=dict(os.environ, HOME=str(home)), capture_output=True, text=True,
                         check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    folder = tmp_path_factory.mktemp("benches_linearity")
    (folder / KIT).mkdir()
    deck = filterbench.deck("linearity", filterbench.load_design(SIZES),
                            (out / "linearity.spice").read_text(), "xschem/linearity.sch")
    (folder / KIT / "linearity.spice").write_text(deck)
    return folder


def run_linearity(folder: Path, root: Path, decks: Path, params: dict) -> Outcome:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(stub_text(params))
    workdir = folder / "run"
    out, err = io.StringIO(), io.StringIO()
    status, error = None, None
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(filterbench, "ROOT", root)
        patch.setattr(filterbench, "DECKS", decks)
        patch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        patch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        patch.setenv("SIGNOFF_DIR", str(workdir))
        patch.setenv("SIGNOFF_CORNER", "tt")
        patch.setenv("SIGNOFF_SEED", "1")
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                status = main(["bench", "filter", "linearity", str(SIZES)])
            except Exception as caught:
                error = caught
    log_file = workdir / "linearity.out"
    log = log_file.read_text() if log_file.is_file() else ""
    return Outcome(status, out.getvalue(), err.getvalue(), error, log, workdir)


@pytest.fixture(scope="module")
def cubic(tmp_path_factory, library_root, decks) -> Outcome:  # noqa: F811
    return run_linearity(tmp_path_factory.mktemp("cubic"), library_root, decks,
                         stub_params(a3=A3, a_leak=0.0))


# -----------------------------------------------------------------------------
# Hand checks
# -----------------------------------------------------------------------------

def test_hand_figures_of_the_stub():
    assert hand_p1db(A3) == pytest.approx(-40.0, abs=0.01)
    assert hand_iip3(A3) - hand_p1db(A3) == pytest.approx(9.64, abs=0.01)


def test_cubic_figures(cubic):
    cubic.check()
    assert cubic.status == 0, cubic.err
    names = [line.split(" = ")[0] for line in cubic.out.splitlines()]
    assert names == filterbench.FIGURES["linearity"], cubic.err
    values = postlayout.figures(cubic.out, filterbench.FIGURES["linearity"])
    assert values["recentred"] == 0
    # the first step at -57 dBm is itself 0.02 dB compressed, which moves the
    # figure 0.2 dB up; a power off by 2 would move it by 3 dB
    assert values["p1db_dbm"] == pytest.approx(hand_p1db(A3), abs=0.5), cubic.err


def test_cubic_intercept_against_each_product(cubic):
    # each product is read against the tone next to it, so the tank's
    # response at the product and at that tone enters the intercept
    cubic.check()
    p = stub_params(a3=A3)
    f1, f2 = linearity.F_ONE, linearity.F_TWO
    lower = hand_iip3(A3) + (tank_db(p, f1) - tank_db(p, 2 * f1 - f2)) / 2
    upper = hand_iip3(A3) + (tank_db(p, f2) - tank_db(p, 2 * f2 - f1)) / 2
    m = re.search(r"intercept (\S+) dBm from the lower product, (\S+) dBm from the upper",
                  cubic.err)
    assert m, cubic.err
    read_lower, read_upper = float(m.group(1)), float(m.group(2))
    assert read_lower == pytest.approx(lower, abs=0.3)
    assert read_upper == pytest.approx(upper, abs=0.3)
    values = postlayout.figures(cubic.out, ["iip3_dbm"])
    assert values["iip3_dbm"] == pytest.approx(min(read_lower, read_upper), abs=0.01)


def test_cubic_gain(cubic):
    # gain_m*R_p from the matched input, as the ac bench takes it
    cubic.check()
    p = stub_params(a3=A3)
    q = p["q0"] / (1 - p["x_code"] * 4)
    r = q * 2 * math.pi * p["f0"] * p["l_h"]
    values = postlayout.figures(cubic.out, ["gain_db"])
    assert values["gain_db"] == pytest.approx(20 * math.log10(p["gm_in"] * r), abs=0.3)


# -----------------------------------------------------------------------------
# No figure on a guess
# -----------------------------------------------------------------------------

def test_linear_stub_prints_neither_figure(tmp_path, library_root, decks):  # noqa: F811
    result = run_linearity(tmp_path, library_root, decks, stub_params(a3=0.0, a_leak=0.0))
    result.check()
    assert result.status == 0, result.err
    values = postlayout.figures(result.out, ["gain_db", "code"])
    assert values["code"] == 4
    assert "p1db_dbm" not in result.out and "iip3_dbm" not in result.out
    assert "no p1db_dbm: no compression within the input range" in result.err
    assert "no iip3_dbm: the products at" in result.err and "numerical floor" in result.err
