# =============================================================================
# test_wake_bench.py  --  wake command bench on the behavioural stub
# =============================================================================

import contextlib
import io
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from qfilter import bench, controller, filterbench, postlayout, recentre, wake
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "sizes_wake_stub.json"
STUB = CASES / "stub_wake.spice"
KIT = "sky130"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}
HEADER = ("* header of the wake test run\n.temp 27\n.param vdd=1.8\n"
          ".param spiral_rscale=1.0\n.param spiral_cscale=1.0\n"
          ".model sky130_fd_pr__res_generic_m5 r rsh=0.0285\n")

# controller timing of doc/qfilter.md section 3, in clk edges from the rise of en
LOAD_EDGE = 3                    # qc takes START
LOOK = 2                         # det sampled at edge n is acted on at edge n + 2
CODES = 16


# -----------------------------------------------------------------------------
# Stub and design point
# -----------------------------------------------------------------------------

def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def _header_span(text: str) -> tuple[int, int]:
    start = text.index(".subckt")
    return start, text.index("\n\n", start)


def leak_span() -> tuple[float, float]:
    """The leak covers the oscillation window, from halfway between ready and
    the window, and stops 10 ns before the window's end, where the tone that
    the gain settling reads begins."""
    return wake.T_QUIET / 2, wake.T_QUIET + wake.T_WINDOW - 10e-9


def stub_params(**changes) -> dict:
    """Stub parameters: the file's defaults, the leak span of the bench's
    present run plan and `changes`."""
    text = STUB.read_text()
    start, end = _header_span(text)
    params = {k: spice_number(v) for k, v in re.findall(r"(\w+)=(\S+)", text[start:end])}
    params["t_leak"], params["t_leak_end"] = leak_span()
    for key, value in changes.items():
        assert key in params, key
        params[key] = value
    return params


def stub_text(params: dict) -> str:
    text = STUB.read_text()
    start, end = _header_span(text)
    header = text[start:end]
    for key, value in params.items():
        header = re.sub(rf"\b{key}=\S+", f"{key}={value!r}", header)
    return text[:start] + header + text[end:]


def calibration() -> dict:
    return json.loads(SIZES.read_text())["calibration"]


def design_file(folder: Path, edit) -> Path:
    record = json.loads(SIZES.read_text())
    edit(record)
    path = folder / "sizes.json"
    path.write_text(json.dumps(record))
    return path


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def clock_hz() -> float:
    return calibration()["clock_mhz"] * 1e6


def edge_time(n: int) -> float:
    """Rising clk edge n after en.  The bench's clock is a sine from 0 V,
    so it crosses mid-supply going up a quarter period into each period."""
    period = 1.0 / clock_hz()
    first = math.ceil((wake.T_EN - period / 4) / period)
    return period / 4 + (first + n - 1) * period


def lag(p) -> int:
    """L: whole clock cycles from a code change to det crossing mid-supply."""
    return math.floor(math.log(2) * p["t_det"] * clock_hz())


def seen_edge(k: int, p) -> int:
    c = calibration()
    return (LOAD_EDGE + c["settle_cycles"] + (k - c["start_code"]) * c["dwell_cycles"]
            + c["samples"] + lag(p) + LOOK)


def ready_edge(k: int, p) -> int:
    c = calibration()
    return (LOAD_EDGE + c["settle_cycles"] + (k - c["start_code"]) * c["dwell_cycles"]
            + 2 * (c["samples"] + lag(p) + LOOK))


def q_eff(p, code: int) -> float:
    return p["q0"] / (1.0 - p["x_code"] * code)


def r_p(p) -> float:
    return p["q0"] * 2 * math.pi * p["f0"] * p["l_h"]


def settling(p, code: int) -> float:
    """1 dB settling of the tank's envelope, 1 - exp(-t/tau), driven at f0."""
    tau = 2 * q_eff(p, code) / (2 * math.pi * p["f0"])
    return tau * math.log(1.0 / (1.0 - 10 ** (-wake.SETTLE_DB / 20)))


# -----------------------------------------------------------------------------
# Harness: what signoff does, on the stub
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def tools():
    missing = [t for t in ("xschem", "ngspice", "verilator") if shutil.which(t) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH")


@pytest.fixture(scope="session")
def decks(tmp_path_factory, tools) -> Path:
    """Kit deck folder holding the wake deck of the stub's design point."""
    out = tmp_path_factory.mktemp("xschem")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                          "-o", str(out), "wake.sch"], cwd=ROOT / "xschem",
                         env=dict(os.environ, HOME=str(home)), capture_output=True, text=True,
                         check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    folder = tmp_path_factory.mktemp("benches")
    (folder / KIT).mkdir()
    deck = filterbench.deck("wake", filterbench.load_design(SIZES),
                            (out / "wake.spice").read_text(), "xschem/wake.sch")
    (folder / KIT / "wake.spice").write_text(deck)
    return folder


@pytest.fixture(scope="session")
def library_root(tmp_path_factory, tools) -> Path:
    """A tree like the repository's, with qcal built into build/cosim/KIT."""
    root = tmp_path_factory.mktemp("root")
    controller.build(SIZES, root / "build" / "cosim" / filterbench.KIT_DIRS[KIT])
    return root


@dataclass
class Outcome:
    status: int | None
    out: str
    err: str
    error: Exception | None
    log: str
    workdir: Path

    def check(self):
        if self.error is not None:
            raise self.error


def run_wake(folder: Path, library_root: Path, decks: Path, params: dict,
             design: Path = SIZES) -> Outcome:
    """python -m qfilter bench filter wake under signoff's environment."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(stub_text(params))
    workdir = folder / "run"
    out, err = io.StringIO(), io.StringIO()
    status, error = None, None
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(filterbench, "ROOT", library_root)
        patch.setattr(filterbench, "DECKS", decks)
        patch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        patch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        patch.setenv("SIGNOFF_DIR", str(workdir))
        patch.setenv("SIGNOFF_CORNER", "tt")
        patch.setenv("SIGNOFF_SEED", "1")
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                status = main(["bench", "filter", "wake", str(design)])
            except Exception as caught:
                error = caught
    log_file = workdir / "wake.out"
    log = log_file.read_text() if log_file.is_file() else ""
    return Outcome(status, out.getvalue(), err.getvalue(), error, log, workdir)


@pytest.fixture(scope="module")
def held(tmp_path_factory, library_root, decks) -> Outcome:
    """One run of the default stub, which holds a code."""
    return run_wake(tmp_path_factory.mktemp("held"), library_root, decks, stub_params())


# -----------------------------------------------------------------------------
# Test inputs
# -----------------------------------------------------------------------------

def test_design_point_matches_stub():
    p = stub_params()
    c = calibration()
    corner = filterbench.load_design(SIZES).corners[0]
    assert p["x_code"] * (CODES - 1) < 1, "every code must be stable"
    assert corner.wake.held_code == corner.held_code == p["k_osc"] - c["backoff"]
    assert corner.wake.tank_g_s == pytest.approx(1 / r_p(p), rel=1e-6)
    assert corner.wake.tank_c_f == pytest.approx(
        1 / ((2 * math.pi * p["f0"]) ** 2 * p["l_h"]), rel=1e-6)
    # det's RC and the bridges' few ns stay far inside one clock period
    assert lag(p) == 0 and p["t_det"] * clock_hz() < 0.1


# -----------------------------------------------------------------------------
# Held code
# -----------------------------------------------------------------------------

def test_held_run_deck_log(held):
    # the transient's own printout, which comes before the AC check
    p = stub_params()
    k = int(p["k_osc"])
    assert "wake: ready" in held.log, held.err
    values, missing = filterbench.read_figures(held.log, ["code", "osc_mv", "t_cal"])
    assert not missing, missing
    assert values["code"] == k - calibration()["backoff"]
    assert values["osc_mv"] == pytest.approx(p["a_leak"] * 1e3, rel=0.05)
    assert values["t_cal"] == pytest.approx(edge_time(ready_edge(k, p)), abs=1 / clock_hz())


def test_held_run_figures(held):
    held.check()
    assert held.status == 0, held.err
    names = [line.split(" = ")[0] for line in held.out.splitlines()]
    assert names == filterbench.FIGURES["wake"], held.err
    values = postlayout.figures(held.out, filterbench.FIGURES["wake"])

    p = stub_params()
    k = int(p["k_osc"])
    code = k - calibration()["backoff"]
    q = q_eff(p, code)
    assert values["code"] == code
    ready = edge_time(ready_edge(k, p)) - wake.T_EN + settling(p, code)
    assert values["t_ready_us"] == pytest.approx(ready * 1e6, abs=1e6 / clock_hz())
    assert values["q_eff"] == pytest.approx(q, rel=0.05)
    assert values["q_ac"] == pytest.approx(q, rel=0.05)
    assert values["q_ratio"] == pytest.approx(1.0, rel=0.05)
    assert values["osc_mv"] == pytest.approx(p["a_leak"] * 1e3, rel=0.05)
    # the trapezoidal rule at the bench's 20 ps step reads the ring about 0.8 % low
    assert values["f_ring_ghz"] == pytest.approx(p["f0"] / 1e9, rel=0.02)


def test_run_deck_fixes_the_noise_seed(held):
    text = (held.workdir / "wake.spice").read_text()
    assert re.search(r"^\.options?\b.*\bseed\s*=\s*\d", text, re.M | re.I)


# -----------------------------------------------------------------------------
# Re-centring
# -----------------------------------------------------------------------------

# The bare tank sits at 2.52 GHz.  At the design point's frequency code 0 and
# vt 0.9 V the varactor pulls it to 2.50 GHz and, over the whole of vt, to no
# lower than 2.48 GHz, so retune() must move to code 1, where 2.44 GHz lies
# near vt 1.5 V.
RECENTRE = dict(f0=2.52e9, c_vt=35.6e-15, c_fc=80e-15)


def stub_centre(p, fcode: int, vt: float) -> float:
    added = p["c_vt"] * vt + p["c_fc"] * fcode
    return p["f0"] / math.sqrt(1.0 + added * (2 * math.pi * p["f0"]) ** 2 * p["l_h"])


@pytest.fixture(scope="module")
def recentred(tmp_path_factory, library_root, decks) -> Outcome:
    return run_wake(tmp_path_factory.mktemp("recentred"), library_root, decks,
                    stub_params(**RECENTRE))


def test_recentre_case_needs_a_code_move():
    p = stub_params(**RECENTRE)
    w = filterbench.load_design(SIZES).corners[0].wake
    assert stub_centre(p, w.fcode, w.vt) > recentre.F0 + 4 * recentre.TOLERANCE_HZ
    assert stub_centre(p, w.fcode, 1.8) > recentre.F0 + recentre.TOLERANCE_HZ
    assert stub_centre(p, w.fcode + 1, 0.0) > recentre.F0 > stub_centre(p, w.fcode + 1, 1.8)


def test_recentred_run_figures(recentred):
    recentred.check()
    assert recentred.status == 0, recentred.err
    names = [line.split(" = ")[0] for line in recentred.out.splitlines()]
    assert names == filterbench.FIGURES["wake"], recentred.err
    values = postlayout.figures(recentred.out, filterbench.FIGURES["wake"])
    assert values["recentred"] == 1
    assert abs(values["f_ac_ghz"] * 1e9 - recentre.F0) <= recentre.TOLERANCE_HZ
    assert "re-centred to frequency code 1" in recentred.err, recentred.err


def test_recentred_run_counts_from_the_first_en(recentred):
    # the second calibration starts T_COUNT + T_EN_LOW after the first ready,
    # and takes as long as the first one on the stub
    recentred.check()
    p = stub_params(**RECENTRE)
    k = int(p["k_osc"])
    first = edge_time(ready_edge(k, p))
    values, missing = filterbench.read_figures(recentred.log, ["t_cal"])
    assert not missing
    second = first + recentre.T_COUNT + recentre.T_EN_LOW + (first - wake.T_EN)
    assert values["t_cal"] == pytest.approx(second, abs=2 / clock_hz())
    figures = postlayout.figures(recentred.out, ["t_ready_us"])
    assert figures["t_ready_us"] * 1e-6 > values["t_cal"] - wake.T_EN


def test_centre_out_of_reach_prints_nothing(tmp_path, library_root, decks):
    result = run_wake(tmp_path, library_root, decks, stub_params(f0=2.60e9))
    result.check()
    assert result.status == 0, result.err
    assert result.out.strip() == ""
    assert "no setting brings the held centre within" in result.err
    assert "so no figure is printed" in result.err


# -----------------------------------------------------------------------------
# Calibration without a held code
# -----------------------------------------------------------------------------

def _fail_top(p):
    c = calibration()
    return LOAD_EDGE + c["settle_cycles"] + (CODES - c["start_code"]) * c["dwell_cycles"]


def _fail_code0(p):
    c = calibration()
    return LOAD_EDGE + c["settle_cycles"] + c["samples"]


def _fail_stuck(p):
    return seen_edge(int(p["k_osc"]), p) + calibration()["dwell_cycles"]


def _top_code(p):
    return CODES - 1


def _code_0(p):
    return 0


def _backed_off(p):
    return p["k_osc"] - calibration()["backoff"]


FAILS = {
    "never_rises":    dict(changes={"k_osc": 16}, code=_top_code, risen=0, edge=_fail_top,
                           cause="the top code was reached with no det"),
    "high_at_code_0": dict(changes={"k_osc": 0}, code=_code_0, risen=1, edge=_fail_code0,
                           cause="code 0 oscillates"),
    "never_falls":    dict(changes={"det_latch": 1}, code=_backed_off, risen=1,
                           edge=_fail_stuck, cause="det never fell after the back-off"),
}


@pytest.fixture(scope="module", params=list(FAILS))
def failed(request, tmp_path_factory, library_root, decks):
    case = FAILS[request.param]
    p = stub_params(**case["changes"])
    result = run_wake(tmp_path_factory.mktemp(request.param), library_root, decks, p)
    return case, p, result


def test_calibration_fails(failed):
    case, p, result = failed
    result.check()
    assert result.status == 0, result.err
    assert result.out.strip() == ""
    m = re.search(r"wake: fail rose at (\S+) s at code (\S+) with det risen (\S+)", result.err)
    assert m, result.err
    assert float(m.group(1)) == pytest.approx(edge_time(case["edge"](p)), abs=1 / clock_hz())
    assert float(m.group(2)) == case["code"](p)
    assert float(m.group(3)) == case["risen"]
    assert "wake printed no t_ready_us" in result.err


def test_fail_note_names_the_cause(failed):
    case, p, result = failed
    result.check()
    assert f"wake: {case['cause']}" in result.err, result.err


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_missing_library(tmp_path, decks):
    bare = tmp_path / "bare"
    bare.mkdir()
    result = run_wake(tmp_path / "case", bare, decks, stub_params())
    result.check()
    library = bare / "build" / "cosim" / filterbench.KIT_DIRS[KIT] / controller.LIBRARY
    assert result.status != 0
    assert f"{library} is missing" in result.err
    assert not (result.workdir / "wake.spice").exists()


def test_library_of_another_source(tmp_path, library_root, decks):
    kit_dir = filterbench.KIT_DIRS[KIT]
    other = tmp_path / "other"
    (other / "build" / "cosim" / kit_dir).mkdir(parents=True)
    for name in (controller.LIBRARY, controller.STAMP):
        shutil.copy(library_root / "build" / "cosim" / kit_dir / name,
                    other / "build" / "cosim" / kit_dir / name)
    stamp = other / "build" / "cosim" / kit_dir / controller.STAMP
    record = json.loads(stamp.read_text())
    record["source_sha256"] = "0" * 64
    stamp.write_text(controller.stamp_text(record))
    result = run_wake(tmp_path / "case", other, decks, stub_params())
    result.check()
    assert result.status != 0
    assert "built from another source" in result.err
    assert not (result.workdir / "wake.spice").exists()


def test_corner_without_wake(tmp_path, library_root, decks):
    design = design_file(tmp_path, lambda r: r["corners"][0].pop("wake"))
    result = run_wake(tmp_path / "case", library_root, decks, stub_params(), design=design)
    result.check()
    assert result.status == 2
    assert "corner tt" in result.err and "holds no wake setting" in result.err
    assert not (result.workdir / "wake.spice").exists()


@pytest.mark.parametrize("name", ["tune", "ac", "dc"])
def test_tone_dbm_refused_on_other_benches(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main(["bench", "filter", name, str(SIZES), "--tone-dbm", "-30"]) == 1
    assert "--tone-dbm applies to the wake bench only" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("seed, header, message", [
    (None, "* no seed\n", "neither SIGNOFF_SEED nor a seed option"),
    ("7x", "* no seed\n", "SIGNOFF_SEED must be a whole number"),
    (None, ".option seed=x3\n", "must be a whole number, got 'x3'"),
])
def test_seed_missing_or_garbled(tmp_path, monkeypatch, seed, header, message):
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(bench.BenchError, match=message):
        wake.run(SIZES)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("seed, header, expected", [("12", ".option seed=5\n", 12),
                                                    (None, ".option seed=5\n", 5)])
def test_seed_of_sample_before_header(tmp_path, monkeypatch, seed, header, expected):
    (tmp_path / "header.spice").write_text(header)
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert wake.run_seed(str(tmp_path / "header.spice")) == expected
