# =============================================================================
# wake.py  --  wake bench: calibration in d_cosim and ring-down
# =============================================================================
"""The wake bench calibrates the filter with qcal running in ngspice's
d_cosim.  The tank starts from its own thermal noise, a current source of
4kTG across the tank whose G is the design point's loss conductance at the
corner, sampled every NOISE_TS.  Once ready rises the noise stops and a
small tone is applied for the gain settling; the tone then stops, and the
tank rings down.  The deck (xschem/wake.sch) prints the held code and
osc_mv, and writes the differential voltage from ready to the end of the
ring-down, from which this module takes the gain settling and Q_eff.

Periods are delimited by the rising zero crossings of the signed
differential voltage, and each period's peak is its largest positive value,
so a period is never counted twice."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, controller, filterbench, kits, recentre

KB = 1.380649e-23
RS = 50.0

# run plan
T_EN = 20e-9                     # en rises
T_LIMIT = 8e-6                   # calibration given up after this, from en
T_TONE = 300e-9                  # tone on after the window, for the gain settling
T_QUIET = 500e-9                 # oscillation window starts after ready
T_WINDOW = 150e-9                # length of the oscillation window
T_RING = 100e-9                  # ring-down kept after the tone stops
T_STEP_MAX = 25e-12              # largest time step, 16 a period
# A live tone must sit where the circuit puts it against the tank, and the
# trapezoidal rule pulls the simulated tank down by (w h)^2 / 12: 30 MHz at
# 25 ps, more than half the half-bandwidth at Q_eff 25, and 3.1 MHz at 8 ps.
T_STEP_TONE = 8e-12              # largest time step of a run with a live tone
T_STORE_BEFORE = 1e-9            # a re-centring run keeps its points from this before en rises
# Each sample of the noise source is a breakpoint that costs ngspice steps, so
# the samples are held for 1.47 periods of the tank and their amplitude is
# raised by the sinc at 2.44 GHz; the tank sees only the density near its
# centre.  The sample time is prime in tenths of a picosecond, so that no
# sample falls on a breakpoint of another source: ngspice stalls on two
# breakpoints that coincide to rounding.
NOISE_TS = 600.7e-12             # sample time of the tank's noise source
TONE_DBM = -55.0                 # tone at ready, far under compression
F_TONE = 2.44e9

# measurements
SETTLE_DB = 1.0                  # gain settled within this of its final value
FINAL_PERIODS = 8                # periods averaged for the final amplitude
FINAL_DRIFT_DB = 0.1             # largest change of that mean over the periods before
RING_SKIP = 5e-9                 # ring-down taken from this after the tone stops
RING_DROP = 4.0                  # fit down to exp(-RING_DROP) of the first peak
RING_FLOOR = 1e-7                # peaks under this volt are numerical noise
MIN_PERIODS = 8


FAIL_NOTE = re.compile(r"^wake: fail rose at \S+ s at code (\S+) with det risen (\S+) so ")


class MeasureError(ValueError):
    """A waveform from which a figure cannot be taken."""


# -----------------------------------------------------------------------------
# Waveform measures
# -----------------------------------------------------------------------------

def _checked(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("the waveform needs equal time and voltage columns of at "
                           "least three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's time does not rise")
    return t, v


def rising_crossings(t, v) -> np.ndarray:
    """Times at which v crosses zero going up, by linear interpolation."""
    t, v = _checked(t, v)
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def period_peaks(t, v, t_from: float, t_to: float) -> tuple[np.ndarray, np.ndarray]:
    """Start time and positive peak of each whole period in [t_from, t_to]."""
    t, v = _checked(t, v)
    edges = rising_crossings(t, v)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    starts, peaks = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t >= a) & (t < b)
        if not np.any(inside):
            continue
        starts.append(a)
        peaks.append(float(np.max(v[inside])))
    return np.array(starts), np.array(peaks)


def gain_settling(t, v, t_on: float, t_off: float) -> float:
    """Time from t_on after which every period's peak stays within
    SETTLE_DB of the final amplitude, the mean of the last periods."""
    starts, peaks = period_peaks(t, v, t_on, t_off)
    if len(peaks) < 2 * FINAL_PERIODS + MIN_PERIODS:
        raise MeasureError(f"the tone gave {len(peaks)} whole periods, too few to tell "
                           "the gain settling")
    final = float(np.mean(peaks[-FINAL_PERIODS:]))
    before = float(np.mean(peaks[-2 * FINAL_PERIODS:-FINAL_PERIODS]))
    if final <= 0 or before <= 0:
        raise MeasureError("the tone gave no amplitude on the tank")
    if abs(20.0 * math.log10(final / before)) > FINAL_DRIFT_DB:
        raise MeasureError("the gain had not settled when the tone stopped: its last "
                           f"periods still move by {20.0 * math.log10(final / before):+.2f} dB")
    low, high = final * 10 ** (-SETTLE_DB / 20), final * 10 ** (SETTLE_DB / 20)
    outside = np.nonzero((peaks < low) | (peaks > high))[0]
    if len(outside) == 0:
        return float(starts[0] - t_on)
    last = outside[-1]
    if last >= len(peaks) - FINAL_PERIODS:
        raise MeasureError("the gain had not settled when the tone stopped")
    return float(starts[last + 1] - t_on)


def ring_down(t, v, t_off: float) -> tuple[float, float]:
    """Q_eff and frequency of the ring-down after t_off: the slope of the
    logarithm of each period's peak against the period count is -pi/Q."""
    starts, peaks = period_peaks(t, v, t_off + RING_SKIP, float(np.asarray(t)[-1]))
    if len(peaks) == 0:
        raise MeasureError("the ring-down has no whole period")
    first = peaks[0]
    if first <= RING_FLOOR:
        raise MeasureError(f"the ring-down starts at {first:.3g} V, under the floor")
    keep = np.nonzero((peaks >= first * math.exp(-RING_DROP)) & (peaks > RING_FLOOR))[0]
    run = keep[:np.argmax(np.diff(np.append(keep, -1)) != 1) + 1] if len(keep) else keep
    if len(run) < MIN_PERIODS:
        raise MeasureError(f"the ring-down gave {len(run)} periods above "
                           f"exp(-{RING_DROP:g}) of its first peak, too few to fit")
    n = np.arange(len(run), dtype=float)
    slope = np.polyfit(n, np.log(peaks[run]), 1)[0]
    if slope >= 0:
        raise MeasureError("the ring-down does not decay")
    span = starts[run[-1]] - starts[run[0]]
    return float(-math.pi / slope), float((len(run) - 1) / span)


def read_waveform(path: Path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """Time and differential voltage from the first `count` rows of the
    deck's wrdata file, whose rows hold scale, time, scale, voltage.  A time
    point that ngspice stored twice at a breakpoint is kept once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None
    if count < 3 or len(lines) < count:
        raise MeasureError(f"{Path(path).name} holds {len(lines)} rows; the deck wrote "
                           f"{count}")
    rows = []
    for number, line in enumerate(lines[:count], 1):
        try:
            fields = [float(x) for x in line.split()]
        except ValueError:
            raise MeasureError(f"{Path(path).name} line {number} is not numbers") from None
        if len(fields) != 4:
            raise MeasureError(f"{Path(path).name} line {number} holds {len(fields)} "
                               "columns, not 4")
        rows.append((fields[1], fields[3]))
    data = np.array(rows)
    t, v = data[:, 0], data[:, 1]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{Path(path).name}: time falls within the rows the deck wrote")
    keep = np.append(np.diff(t) > 0, True)
    return _checked(t[keep], v[keep])


# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

def tone_volts(dbm: float) -> float:
    """Open-circuit peak voltage of a 50 ohm source of available power dbm."""
    return 2.0 * math.sqrt(2.0 * RS * 10 ** (dbm / 10.0) * 1e-3)


def noise_amps(temp_c: float, g_s: float) -> float:
    """Standard deviation of the sampled current source whose one-sided
    density at the tank's frequency is 4kTG: a source held for ts has the
    density 2 sigma^2 ts sinc^2(f ts)."""
    x = math.pi * F_TONE * NOISE_TS
    sinc2 = (math.sin(x) / x) ** 2
    return math.sqrt(4.0 * KB * (temp_c + 273.15) * g_s / (2.0 * NOISE_TS * sinc2))


def calibration_parameters(design: filterbench.Design, corner: filterbench.Corner,
                           temp: float, live_dbm: float | None, first: recentre.Setting,
                           plan: recentre.Plan | None) -> dict[str, float]:
    """Values of the calibration part that the wake and linearity decks share."""
    w = corner.wake
    t_start = plan.t_en_on if plan else T_EN
    values = dict(t_en=T_EN, f_clk=design.clock_mhz * 1e6, t_limit=t_start + T_LIMIT,
                  t_store=plan.t_en_on - T_STORE_BEFORE if plan else 0.0,
                  t_step_max=T_STEP_MAX if live_dbm is None else T_STEP_TONE,
                  noise_ts=NOISE_TS, noise_i=noise_amps(temp, w.tank_g_s),
                  tone_v_en=0.0 if live_dbm is None else tone_volts(live_dbm))
    values.update(recentre.schedule_parameters(first, plan))
    return values


def parameters(design: filterbench.Design, corner: filterbench.Corner,
               live_dbm: float | None, temp: float | None = None,
               first: recentre.Setting | None = None,
               plan: recentre.Plan | None = None) -> list[str]:
    """The wake run's .param lines."""
    w = corner.wake
    if w is None:
        raise filterbench.DesignError(f"corner {corner.name} of {design.path} holds no "
                                      "wake setting; the sizer writes it")
    first = first or recentre.Setting(w.fcode, w.vt)
    values = calibration_parameters(design, corner, corner.temp if temp is None else temp,
                                    live_dbm, first, plan)
    values.update(t_tone=T_TONE, t_quiet=T_QUIET, t_window=T_WINDOW, t_ring=T_RING,
                  f_tone=F_TONE, tone_v=tone_volts(TONE_DBM))
    return [f".param {k} = {v:.10g}" for k, v in values.items()]


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def _log_value(log: str, name: str) -> float | None:
    values, missing = filterbench.read_figures(log, [name])
    return values.get(name)


SEED_LINE = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*(\S+)", re.I | re.M)


def run_seed(header_path: str) -> int:
    """The run's seed: signoff's SIGNOFF_SEED for a mismatch sample, else the
    seed option of its header."""
    value = os.environ.get("SIGNOFF_SEED", "")
    where = "SIGNOFF_SEED"
    if not value:
        try:
            m = SEED_LINE.search(Path(header_path).read_text())
        except OSError as err:
            raise bench.BenchError(f"cannot read {header_path}: {err.strerror}") from None
        if not m:
            raise bench.BenchError(f"neither SIGNOFF_SEED nor a seed option in {header_path} "
                                   "sets the noise source's seed")
        value, where = m.group(1), f"the seed option of {header_path}"
    if not value.isdigit():
        raise bench.BenchError(f"{where} must be a whole number, got {value!r}")
    return int(value)


@dataclass
class Context:
    """What every run of a calibrated bench at signoff's corner shares."""
    design: filterbench.Design
    corner: filterbench.Corner
    temp: float
    workdir: Path
    deck_text: str
    includes: list[str]
    options: list[str]


def prepare(deck_name: str, design_path) -> Context:
    """Read signoff's environment and the design point, and write the DUT
    with its spiral models into the run folder."""
    env = bench.environment(["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR",
                             "SIGNOFF_CORNER"])
    seed = run_seed(env["SIGNOFF_HEADER"])
    design = filterbench.load_design(design_path)
    by_name = {c.name: c for c in design.corners}
    if env["SIGNOFF_CORNER"] not in by_name:
        raise filterbench.DesignError(f"{design.path} holds no corner "
                                      f"{env['SIGNOFF_CORNER']}")
    corner = by_name[env["SIGNOFF_CORNER"]]
    if corner.wake is None:
        raise filterbench.DesignError(f"corner {corner.name} of {design.path} holds no "
                                      "wake setting; the sizer writes it")
    temp = corner.temp
    if os.environ.get("SIGNOFF_TEMP"):
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise bench.BenchError("SIGNOFF_TEMP must be a number, got "
                                   f"{os.environ['SIGNOFF_TEMP']!r}") from None
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    kit_dir = filterbench.KIT_DIRS[design.kit]
    library = filterbench.ROOT / "build" / "cosim" / kit_dir
    try:
        controller.check_library(library, design_path)
    except controller.LibraryError as err:
        raise bench.BenchError(str(err)) from None

    deck_text = filterbench.kit_deck(deck_name, design)
    netlist = filterbench.read_netlist(env["SIGNOFF_NETLIST"])
    includes = [env["SIGNOFF_HEADER"]]
    if kits.get(design.kit).marker_device is not None:
        form, models, netlist = filterbench.place_spirals(netlist, design, workdir)
        includes += models
    dut = workdir / "dut.spice"
    dut.write_text(netlist)
    includes.append(dut.name)
    # the run's own seed, so that the noise source repeats for each sample
    options = [f".option seed={seed}",
               f'.model qcal d_cosim simulation="{library / controller.LIBRARY}"']
    return Context(design, corner, temp, workdir, deck_text, includes, options)


def calibration_notes(log: str, prefix: str) -> list[str]:
    """The deck's own notes, with the reason of a failed calibration."""
    notes = [line.strip() for line in log.splitlines() if line.startswith(prefix)]
    for note in list(notes):
        failed = FAIL_NOTE.match(note.replace(prefix, "wake: ", 1))
        if failed:
            code, risen = int(float(failed.group(1))), float(failed.group(2)) > 0
            notes.append(prefix + ("code 0 oscillates, or det never fell after a back-off "
                                   "to code 0" if risen and code == 0 else
                                   "det never fell after the back-off" if risen else
                                   "the top code was reached with no det"))
    return notes


def calibrate(ctx: Context, deck_name: str, params, prefix: str):
    """Run the bench's deck, re-centring once where the held centre lies off
    2.44 GHz.  params(first, plan) gives the run's .param lines.  Returns the
    log of the run whose figures count (None where no calibration held or
    the centre could not be brought in), the notes and a dict of the held
    state: code, f_ac, q_ac, recentred."""
    w = ctx.corner.wake
    first = recentre.Setting(w.fcode, w.vt)
    deck = ctx.workdir / f"{deck_name}.spice"
    notes = []

    def simulate(plan):
        lines = params(first, plan)
        deck.write_text(filterbench.compose(ctx.deck_text, ctx.includes,
                                            ctx.options[:1] + lines + ctx.options[1:]))
        log = bench.ngspice(deck, ctx.workdir)
        notes.extend(calibration_notes(log, prefix))
        t_cal, code = _log_value(log, "t_cal"), _log_value(log, "code")
        if t_cal is None or code is None:
            return log, None, None, None
        return log, t_cal, int(round(code)), recentre.Checker(
            ctx.workdir, ctx.includes, lines, int(round(code)), ctx.design.vq_nom)

    log, t_cal, code, check = simulate(None)
    if check is None:
        return None, notes, {}
    f_ac, q_ac = check(first)
    held = dict(code=code, f_ac=f_ac, q_ac=q_ac, recentred=0, setting=first)
    if not recentre.off_centre(f_ac):
        return log, notes, held

    notes.append(f"{prefix}held centre {recentre.describe_shift(f_ac)} at "
                 f"{first.describe()}, so the filter is re-centred")
    try:
        setting, f_aim = recentre.retune(check, first, f_ac, ctx.corner.vdd
                                         if not os.environ.get("SIGNOFF_VDD")
                                         else float(os.environ["SIGNOFF_VDD"]))
    except recentre.CentreError as err:
        notes.append(f"{prefix}{err}, so no figure is printed")
        return None, notes, held
    notes.append(f"{prefix}re-centred to {setting.describe()}, {f_aim / 1e9:.4f} GHz at "
                 f"code {code} by {check.runs} AC checks; the second calibration starts "
                 f"{(recentre.T_COUNT + recentre.T_EN_LOW) * 1e9:.0f} ns after the first "
                 "ready")
    log, t_cal2, code2, check2 = simulate(recentre.plan_after(t_cal, setting))
    if check2 is None:
        return None, notes, {}
    f_ac, q_ac = check2(setting)
    held = dict(code=code2, f_ac=f_ac, q_ac=q_ac, recentred=1, setting=setting)
    if recentre.off_centre(f_ac):
        notes.append(f"{prefix}after the second calibration the held centre is still "
                     f"{recentre.describe_shift(f_ac)}, so no figure is printed")
        return None, notes, held
    return log, notes, held


def run(design_path, live_dbm: float | None = None) -> tuple[dict, list[str]]:
    """Run the wake bench at signoff's corner; return its figures and the
    bench's notes."""
    ctx = prepare("wake", design_path)
    waveform = ctx.workdir / "wake_vd.txt"
    waveform.unlink(missing_ok=True)

    def params(first, plan):
        return parameters(ctx.design, ctx.corner, live_dbm, ctx.temp, first, plan)

    log, notes, held = calibrate(ctx, "wake", params, "wake: ")
    w = ctx.corner.wake
    notes.append(f"wake: tank noise {noise_amps(ctx.temp, w.tank_g_s):.4g} A rms a sample "
                 f"of {NOISE_TS * 1e12:g} ps (4kTG with G {w.tank_g_s * 1e3:.4g} mS), "
                 f"sqrt(kT/C) {math.sqrt(KB * (ctx.temp + 273.15) / w.tank_c_f) * 1e6:.1f} "
                 "uV rms")
    figures = {}
    if log is None:
        return figures, notes
    t_cal, t_on, t_off = (_log_value(log, name) for name in ("t_cal", "t_on", "t_off"))
    code, osc = _log_value(log, "code"), _log_value(log, "osc_mv")
    rows = _log_value(log, "wake_rows")
    if None in (t_cal, t_on, t_off, code, osc, rows):
        return figures, notes

    # the deck printed its figures only with ready high, fail low and det
    # risen; a figure that cannot be taken from the waveform is left out
    figures.update(osc_mv=osc, code=code, f_ac_ghz=held["f_ac"] / 1e9,
                   recentred=held["recentred"])
    t, v = read_waveform(waveform, int(round(rows)))
    waveform.unlink()
    try:
        settle = gain_settling(t, v, t_on, t_off)
        figures["t_ready_us"] = (t_cal - T_EN + settle) * 1e6
        notes.append(f"wake: ready {(t_cal - T_EN) * 1e6:.3f} us after the first rise of en, "
                     f"gain within {SETTLE_DB:g} dB {settle * 1e9:.1f} ns after a tone starts")
    except MeasureError as err:
        notes.append(f"wake: no t_ready_us: {err}")
    try:
        figures["q_eff"], f_ring = ring_down(t, v, t_off)
        figures["f_ring_ghz"] = f_ring / 1e9
    except MeasureError as err:
        notes.append(f"wake: no q_eff: {err}")

    # a second simulation: AC at the held code, Q_eff from the -3 dB
    # bandwidth as the ac bench takes it
    figures["q_ac"] = held["q_ac"]
    if "q_eff" in figures:
        figures["q_ratio"] = figures["q_eff"] / held["q_ac"]
    return figures, notes


def bench_command(design_path, live_dbm: float | None = None) -> int:
    """python -m qfilter bench filter wake DESIGN [--tone-dbm P]"""
    try:
        figures, notes = run(design_path, live_dbm)
    except (filterbench.DesignError, MeasureError, controller.CalibrationError,
            recentre.CentreError) as err:
        print(f"qfilter bench: {err}", file=sys.stderr)
        return 2
    for note in notes:
        print(note, file=sys.stderr)
    for name in filterbench.FIGURES["wake"]:
        if name in figures:
            print(f"{name} = {figures[name]:.10g}")
    sys.stdout.flush()
    missing = [n for n in filterbench.FIGURES["wake"] if n not in figures]
    if missing:
        print(f"qfilter bench: wake printed no {', '.join(missing)}", file=sys.stderr)
    # as in the other filter benches, a run that printed some figures ends
    # well and signoff fails the rows of the missing ones; so does a run whose
    # calibration ended without a held code, which the deck says, because the
    # simulation itself did not fail
    if figures or any(note.endswith("so no figure is printed") for note in notes):
        return 0
    return 1
