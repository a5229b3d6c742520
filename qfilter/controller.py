# =============================================================================
# controller.py  --  qcal's Verilator library for ngspice's d_cosim
# =============================================================================
"""build() turns rtl/qcal.v, with the parameters of a design point's
calibration object, into the shared library that ngspice's d_cosim code
model loads.  ngspice's own vlnggen script runs Verilator and links the
library in a scratch folder under the output folder; the library and a
stamp of its source and parameters are then moved into place.
check_library() is the test that a bench makes before it loads the
library."""

from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "qcal.v"
LIBRARY = "qcal.so"
STAMP = "qcal.stamp"
LOG = "qcal.log"

# calibration keys that are Verilog parameters, and the others
PARAMETERS = {"start_code":    "START",
              "settle_cycles": "SETTLE",
              "dwell_cycles":  "DWELL",
              "samples":       "SAMPLES",
              "backoff":       "BACKOFF"}
OTHERS = ("clock_mhz", "held_code")
CLOCK_MHZ = (20, 50)

# make and compiler variables that the environment could pass to Verilator's
# build (an exported CXXFLAGS=-march=native would reach every object)
CLEARED = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "LDLIBS", "OPT", "OPT_FAST",
           "OPT_SLOW", "OPT_GLOBAL", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "GNUMAKEFLAGS")


class CalibrationError(ValueError):
    """A design point whose calibration object cannot build the library."""


class BuildError(RuntimeError):
    """A Verilator build that did not give a library."""


class LibraryError(RuntimeError):
    """A library that is missing or does not match its source."""


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def _whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def calibration(design_path: Path) -> dict[str, int]:
    """Verilog parameters of a design point, by parameter name."""
    design_path = Path(design_path)
    try:
        design = json.loads(design_path.read_text())
    except FileNotFoundError:
        raise CalibrationError(f"{design_path} does not exist") from None
    except (OSError, json.JSONDecodeError) as err:
        raise CalibrationError(f"{design_path} cannot be read: {err}") from None
    record = design.get("calibration") if isinstance(design, dict) else None
    if not isinstance(record, dict):
        raise CalibrationError(f"{design_path}: object calibration is missing")

    for key in record:
        if key not in PARAMETERS and key not in OTHERS:
            raise CalibrationError(f"{design_path}: calibration key {key} is unknown")
    for key in (*PARAMETERS, "clock_mhz", "held_code"):
        if key not in record:
            raise CalibrationError(f"{design_path}: calibration key {key} is missing")
    for key in (*PARAMETERS, "clock_mhz"):
        if not _whole(record[key]):
            raise CalibrationError(f"{design_path}: calibration key {key} must be a whole "
                                   f"number, got {record[key]!r}")

    low, high = CLOCK_MHZ
    if not low <= record["clock_mhz"] <= high:
        raise CalibrationError(f"{design_path}: calibration key clock_mhz must lie in "
                               f"{low} to {high}, got {record['clock_mhz']}")
    return {name: record[key] for key, name in PARAMETERS.items()}


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build_environment() -> dict[str, str]:
    env = {k: v for k, v in os.environ.items() if k not in CLEARED}
    env["OMP_NUM_THREADS"] = "1"
    return env


def _vlnggen(parameters: dict[str, int], scratch: Path) -> str:
    """Run vlnggen on one job in the scratch folder and return its log."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not on PATH")
    command = ["ngspice", "--", "vlnggen", "-j", "1"]
    command += [f"-G{name}={value}" for name, value in parameters.items()]
    command.append(str(SOURCE))
    run = subprocess.run(command, cwd=scratch, env=build_environment(),
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr

    # vlnggen quits with status 0 after a failed step, so the log decides
    problems = [line.strip() for line in log.splitlines()
                if line.startswith(("%Error", "%Warning")) or " error:" in line]
    if "march=native" in log:
        problems.insert(0, "a compile line holds -march=native")
    if run.returncode != 0 or problems or not (scratch / LIBRARY).is_file():
        detail = "\n  ".join(problems[:8] or log.strip().splitlines()[-3:])
        raise BuildError(f"vlnggen gave no {LIBRARY} from {SOURCE.relative_to(ROOT)} "
                         f"(status {run.returncode}):\n  {detail}")
    return log


def stamp_record(parameters: dict[str, int], library: Path, command: str) -> dict:
    return {"generated": f"generated by {command}; do not edit",
            "source": str(SOURCE.relative_to(ROOT)),
            "source_sha256": _sha256(SOURCE),
            "parameters": parameters,
            "library_sha256": _sha256(library)}


def stamp_text(record: dict) -> str:
    """JSON with the generated line first, one key a line."""
    lines = [f"{json.dumps(key)}: {json.dumps(value)}" for key, value in record.items()]
    return "{" + ",\n ".join(lines) + "}\n"


def build(design_path: Path, out_dir: Path) -> Path:
    """Build OUT/qcal.so and OUT/qcal.stamp from a design point."""
    parameters = calibration(design_path)
    if not SOURCE.is_file():
        raise BuildError(f"{SOURCE} does not exist")
    out_dir = Path(out_dir)
    created = not out_dir.exists()
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=out_dir, prefix=".vlnggen-"))
    command = f"python -m qfilter controller {design_path} -o {out_dir}"
    try:
        log = _vlnggen(parameters, scratch)
        (scratch / LOG).write_text(f"# generated by {command}: vlnggen's output\n{log}")
        os.replace(scratch / LOG, out_dir / LOG)
        library = out_dir / LIBRARY
        os.replace(scratch / LIBRARY, library)
        record = stamp_record(parameters, library, command)
        tmp = scratch / STAMP
        tmp.write_text(stamp_text(record))
        os.replace(tmp, out_dir / STAMP)
    except BaseException:
        shutil.rmtree(scratch, ignore_errors=True)
        if created and not any(out_dir.iterdir()):
            out_dir.rmdir()
        raise
    shutil.rmtree(scratch, ignore_errors=True)
    return library


# -----------------------------------------------------------------------------
# Check before use
# -----------------------------------------------------------------------------

def check_library(out_dir: Path, design_path: Path) -> Path:
    """Return OUT/qcal.so when its stamp matches rtl/qcal.v and the design
    point's parameters; raise LibraryError otherwise."""
    out_dir = Path(out_dir)
    library, stamp = out_dir / LIBRARY, out_dir / STAMP
    if not library.is_file():
        raise LibraryError(f"{library} is missing; run make")
    try:
        record = json.loads(stamp.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{stamp} is missing, so {library} cannot be matched to its "
                           "source; run make") from None
    except (OSError, json.JSONDecodeError) as err:
        raise LibraryError(f"{stamp} cannot be read ({err}); run make") from None
    if not isinstance(record, dict):
        raise LibraryError(f"{stamp} is not a stamp; run make")

    try:
        parameters = calibration(design_path)
    except CalibrationError as err:
        raise LibraryError(str(err)) from None
    if record.get("source_sha256") != _sha256(SOURCE):
        detail = f"{SOURCE.name} differs from the one in {stamp.name}"
    elif record.get("parameters") != parameters:
        detail = f"parameters {record.get('parameters')}, {design_path} gives {parameters}"
    elif record.get("library_sha256") != _sha256(library):
        detail = f"the library differs from the one in {stamp.name}"
    else:
        return library
    raise LibraryError(f"{library} was built from another source; run make ({detail})")
