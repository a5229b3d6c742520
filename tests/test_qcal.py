# =============================================================================
# test_qcal.py  --  Icarus runs of the calibration controller's testbench
# =============================================================================
"""tests/rtl/qcal_tb.v runs once per parameter set below and must print a
PASS line for every case, no FAIL line and its closing line.  The parameter
checks of rtl/qcal.v must stop both Icarus and Verilator with their message,
and the source must lint clean in Verilator with every warning on."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "qcal.v"
BENCH = ROOT / "tests" / "rtl" / "qcal_tb.v"

# LAG is the bench's det delay in clock cycles
SETS = {
    "plain":    dict(START=0, SETTLE=4,  DWELL=6,  SAMPLES=3, BACKOFF=2, LAG=0),
    "tight":    dict(START=0, SETTLE=0,  DWELL=5,  SAMPLES=2, BACKOFF=3, LAG=1),
    "offset":   dict(START=3, SETTLE=9,  DWELL=12, SAMPLES=4, BACKOFF=5, LAG=2),
    "slow":     dict(START=0, SETTLE=40, DWELL=16, SAMPLES=4, BACKOFF=2, LAG=3),
}
CASES = ["gshort_follows_en", "det_high_at_en", "det_in_first_dwell", "det_after_first_dwell",
         "top_code_no_det", "short_pulse", "pulse_of_samples_length", "gapped_pulses",
         "quiet_run_broken", "run_split_by_code", "en_drop_in_search", "det_never_falls",
         "hold_after_ready"]

REFUSED = [
    (dict(BACKOFF=0),            "qcal: BACKOFF must be at least 1"),
    (dict(SAMPLES=0),            "qcal: SAMPLES must be at least 1"),
    (dict(DWELL=4, SAMPLES=4),   "qcal: DWELL must be greater than SAMPLES"),
    (dict(START=16),             "qcal: START must lie in 0 to 15"),
    (dict(START=-1),             "qcal: START must lie in 0 to 15"),
    (dict(SETTLE=-1),            "qcal: SETTLE must not be negative"),
]


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def _run(command, cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, check=False)


def expected_cases(start: int) -> list[str]:
    return CASES + [f"det_at_code_k{k:02d}" for k in range(max(start, 1), 16)]


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_bench(name, tmp_path):
    values = SETS[name]
    overrides = [f"-Pqcal_tb.{k}={v}" for k, v in values.items()]
    build = _run([_tool("iverilog"), "-g2005", "-Wall", "-o", "qcal_tb.vvp", *overrides,
                  str(SOURCE), str(BENCH)], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    run = _run([_tool("vvp"), "-n", "qcal_tb.vvp"], tmp_path)
    log = run.stdout + run.stderr
    (tmp_path / "qcal_tb.log").write_text(log)
    lines = log.splitlines()

    failed = [l for l in lines if l.startswith("FAIL")]
    passed = {l.split()[1] for l in lines if l.startswith("PASS ")}
    missing = sorted(set(expected_cases(values["START"])) - passed)
    assert run.returncode == 0, log
    assert not failed, "\n".join(failed)
    assert not missing, f"no PASS line for {missing}"
    assert len(passed) == len(expected_cases(values["START"]))
    assert "qcal_tb: done" in lines


# -----------------------------------------------------------------------------
# Parameter checks and lint
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", REFUSED)
def test_icarus_refuses_parameters(values, message, tmp_path):
    overrides = [f"-Pqcal.{k}={v}" for k, v in values.items()]
    run = _run([_tool("iverilog"), "-g2012", "-o", "qcal.vvp", *overrides, str(SOURCE)],
               tmp_path)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tmp_path / "qcal.vvp").exists()

    # Verilog-2005 mode refuses the elaboration task itself
    run = _run([_tool("iverilog"), "-g2005", "-o", "qcal.vvp", *overrides, str(SOURCE)],
               tmp_path)
    assert run.returncode != 0


@pytest.mark.parametrize("values, message", REFUSED)
def test_verilator_refuses_parameters(values, message, tmp_path):
    overrides = [f"-G{k}={v}" for k, v in values.items()]
    run = _run([_tool("verilator"), "--lint-only", *overrides, str(SOURCE)], tmp_path)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


@pytest.mark.parametrize("name", ["default", *SETS])
def test_lint_clean(name, tmp_path):
    values = {k: v for k, v in SETS.get(name, {}).items() if k != "LAG"}
    run = _run([_tool("verilator"), "--lint-only", "-Wall",
                *[f"-G{k}={v}" for k, v in values.items()], str(SOURCE)], tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    run = _run([_tool("iverilog"), "-g2005", "-Wall", "-o", "qcal.vvp",
                *[f"-Pqcal.{k}={v}" for k, v in values.items()], str(SOURCE)], tmp_path)
    assert run.returncode == 0 and not run.stderr.strip(), run.stderr
