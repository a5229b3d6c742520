# =============================================================================
# test_controller.py  --  qcal's d_cosim library, its stamp and its refusals
# =============================================================================
"""One Verilator build of rtl/qcal.v per session, with the parameters of
tests/cases/calibration_ok.json, runs in the deck tests/cases/qcal_cosim.cir.
Every qc bit, ready, fail and gshort is held against the codes and edges that
the parameters and the deck's en and det times give.  The stamp check and the
refusals of bad calibration objects need no ngspice run."""

import json
import re
import shutil
from bisect import bisect_left
from pathlib import Path

import pytest

from qfilter import bench, controller
from qfilter.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "calibration_ok.json"
DECK = CASES / "qcal_cosim.cir"

# controller latencies, in clock edges counted from the rise of en
FIRST = 3           # edge that loads START
LOOK = 2            # det at edge n is acted on at edge n + LOOK
SCALE = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "": 1.0}


@pytest.fixture(scope="session")
def library(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("cosim") / "lib"
    controller.build(DESIGN, out)
    return out


def _variant(tmp_path: Path, **changes) -> Path:
    design = json.loads(DESIGN.read_text())
    design["calibration"].update(changes)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


# -----------------------------------------------------------------------------
# Co-simulation
# -----------------------------------------------------------------------------

def _deck_params() -> dict[str, float]:
    line = next(l for l in DECK.read_text().splitlines() if l.startswith(".param"))
    values = {}
    for name, number, unit in re.findall(r"(\w+)=([0-9.]+)([a-z]?)", line):
        values[name] = float(number) * SCALE[unit]
    return values


def _expected(p: dict[str, int], deck: dict[str, float]):
    """Clock edge times and the expected outputs after each edge."""
    period = deck["tclk"]
    rises = [period / 2 + m * period for m in range(int(deck["tenoff"] / period) + 2)]
    edges = [t for t in rises if deck["ten"] < t < deck["tenoff"]]
    start, dwell, samples = p["START"], p["DWELL"], p["SAMPLES"]
    dwell0 = FIRST + p["SETTLE"]

    # det rises between edges p_rise and p_rise + 1, falls after edge p_fall
    p_rise = sum(1 for t in edges if t < deck["tdet"])
    p_fall = sum(1 for t in edges if t < deck["tdetoff"])
    first = max(p_rise + 1 + LOOK, dwell0 + 1)
    j = (first - dwell0 - 1) // dwell
    seen = first + samples - 1
    assert seen <= dwell0 + (j + 1) * dwell, "deck's det rise does not fit a dwell"
    k = start + j
    held = max(k - p["BACKOFF"], 0)
    ready = max(p_fall + 1 + LOOK, seen + 1) + samples - 1
    assert ready <= seen + dwell, "deck's det fall does not fit the quiet wait"
    assert k > 0 and ready < len(edges) - 4, "deck's times do not give a held code"

    def state(n: int) -> tuple[int, int, int, int]:
        if n < seen:
            code = 0 if n < FIRST else start + max(n - dwell0, 0) // dwell
        else:
            code = held
        on = int(n >= ready)
        return code, on, 0, 1 - on

    return edges, state, k, held, seen, ready


def _read(path: Path):
    times, rows = [], []
    for line in path.read_text().splitlines():
        cols = [float(x) for x in line.split()]
        times.append(cols[0])
        rows.append(cols[1::2])
    return times, rows


def test_cosim_steps_codes_and_holds(library, tmp_path):
    p = controller.calibration(DESIGN)
    deck = _deck_params()
    vdd = deck["vdd"]
    edges, state, k, held, seen, ready = _expected(p, deck)
    assert held != k and held not in (0, 15), "case should hold a code inside the range"

    shutil.copy(DECK, tmp_path / DECK.name)
    (tmp_path / controller.LIBRARY).symlink_to(controller.check_library(library, DESIGN))
    bench.ngspice(tmp_path / DECK.name, tmp_path)
    times, rows = _read(tmp_path / "qcal_cosim.txt")
    assert times and times[-1] >= deck["tenoff"] + deck["tclk"]

    # mid-cycle after every edge of interest, and before and after en
    period = deck["tclk"]
    dwell0 = FIRST + p["SETTLE"]
    marks = {1, FIRST - 1, FIRST, seen - 1, seen, seen + 1, ready - 1, ready, ready + 3}
    marks |= {dwell0 + j * p["DWELL"] + p["DWELL"] // 2 for j in range(k - p["START"] + 1)}
    checks = [(edges[n - 1] + period / 2, state(n), f"after edge {n}") for n in sorted(marks)]
    checks.append((deck["ten"] / 2, (0, 0, 0, 0), "before en"))
    checks.append((deck["tenoff"] + 2 * period, (0, 0, 0, 0), "after en fell"))

    codes_seen = set()
    for t, (code, on, failed, short), where in checks:
        volts = rows[min(bisect_left(times, t), len(times) - 1)]
        for v in volts:
            assert v < 0.1 * vdd or v > 0.9 * vdd, f"{where}: {v:.3f} V is not a logic level"
        bits = [int(v > vdd / 2) for v in volts]
        want = [(code >> b) & 1 for b in (3, 2, 1, 0)] + [on, failed, short]
        assert bits == want, (f"{where} ({t * 1e9:.1f} ns): qc3..qc0 ready fail gshort "
                              f"{bits}, expected {want}")
        codes_seen.add(code)
    assert set(range(p["START"], k + 1)) <= codes_seen


# -----------------------------------------------------------------------------
# Library check
# -----------------------------------------------------------------------------

def _copy(library: Path, tmp_path: Path) -> Path:
    out = tmp_path / "lib"
    out.mkdir()
    for name in (controller.LIBRARY, controller.STAMP):
        shutil.copy(library / name, out / name)
    return out


def test_check_accepts_fresh_library(library, tmp_path):
    out = _copy(library, tmp_path)
    assert controller.check_library(out, DESIGN) == out / controller.LIBRARY


def test_check_refuses_missing_library(tmp_path):
    with pytest.raises(controller.LibraryError, match="missing; run make"):
        controller.check_library(tmp_path, DESIGN)


def test_check_refuses_missing_stamp(library, tmp_path):
    out = _copy(library, tmp_path)
    (out / controller.STAMP).unlink()
    with pytest.raises(controller.LibraryError, match="run make"):
        controller.check_library(out, DESIGN)


def test_check_refuses_stamp_of_another_source(library, tmp_path):
    out = _copy(library, tmp_path)
    stamp = out / controller.STAMP
    record = json.loads(stamp.read_text())
    record["source_sha256"] = "0" * 64
    stamp.write_text(controller.stamp_text(record))
    with pytest.raises(controller.LibraryError, match="built from another source; run make"):
        controller.check_library(out, DESIGN)


def test_check_refuses_changed_source(library, tmp_path, monkeypatch):
    out = _copy(library, tmp_path)
    source = tmp_path / "qcal.v"
    source.write_text(controller.SOURCE.read_text() + "// changed\n")
    monkeypatch.setattr(controller, "SOURCE", source)
    with pytest.raises(controller.LibraryError, match="built from another source"):
        controller.check_library(out, DESIGN)


def test_check_refuses_other_parameters(library, tmp_path):
    out = _copy(library, tmp_path)
    with pytest.raises(controller.LibraryError, match="built from another source"):
        controller.check_library(out, _variant(tmp_path, dwell_cycles=9))


def test_check_refuses_other_library(library, tmp_path):
    out = _copy(library, tmp_path)
    with open(out / controller.LIBRARY, "ab") as stream:
        stream.write(b"\0")
    with pytest.raises(controller.LibraryError, match="built from another source"):
        controller.check_library(out, DESIGN)


def test_build_log_has_no_native_arch(library):
    log = (library / controller.LOG).read_text()
    compiles = [l for l in log.splitlines() if " -c " in l and "-fpic" in l]
    assert compiles, "vlnggen's log shows no compile line"
    assert not any("march=native" in l for l in compiles)


def test_build_environment_drops_compiler_flags(monkeypatch):
    monkeypatch.setenv("CXXFLAGS", "-march=native")
    monkeypatch.setenv("MAKEFLAGS", "-j8")
    env = controller.build_environment()
    assert "CXXFLAGS" not in env and "MAKEFLAGS" not in env
    assert env["OMP_NUM_THREADS"] == "1"


# -----------------------------------------------------------------------------
# Refusals: nothing is written
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [("calibration_missing_key.json", "dwell_cycles"),
                                       ("calibration_unknown_key.json", "dwell_time"),
                                       ("calibration_not_whole.json", "samples")])
def test_bad_calibration_writes_nothing(case, key, tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["controller", str(CASES / case), "-o", str(out)]) == 2
    err = capsys.readouterr().err
    assert key in err and case in err
    assert not out.exists()


@pytest.mark.parametrize("value", [19, 51, 40.0, "40"])
def test_clock_refused(value, tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["controller", str(_variant(tmp_path, clock_mhz=value)), "-o", str(out)]) == 2
    err = capsys.readouterr().err
    assert "clock_mhz" in err and "design.json" in err
    assert not out.exists()


@pytest.mark.parametrize("value", [20, 50])
def test_clock_accepted(value, tmp_path):
    assert controller.calibration(_variant(tmp_path, clock_mhz=value))["DWELL"] == 8


def test_held_code_is_ignored(tmp_path):
    assert controller.calibration(_variant(tmp_path, held_code="any")) == \
        controller.calibration(DESIGN)


def test_rtl_check_stops_the_build(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["controller", str(_variant(tmp_path, backoff=0)), "-o", str(out)]) == 1
    assert "qcal: BACKOFF must be at least 1" in capsys.readouterr().err
    assert not out.exists()
