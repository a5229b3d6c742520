# =============================================================================
# linearity.py  --  linearity bench: compression and two-tone intercept
# =============================================================================
"""The linearity bench calibrates the filter as the wake bench does, with
the same re-centring, and then runs the deck (xschem/linearity.sch) twice
more with the held code and setting applied and rfin driven from a 50 ohm
source.  In the first a single tone at 2.44 GHz rises in steps of STEP_DB
up to TOP_DBM; in the second a pair of tones 10 MHz either side of 2.44 GHz
runs at two levels under the p1db that the steps gave.  The deck writes the differential output, and this module takes
every amplitude from it by a Fourier integral over whole periods, each
window following a settling time:

  step        20 periods of 2.44 GHz (8.2 ns) after 40 ns, 3 dB apart,
              the first after 150 ns
  tone pair   100 ns after 150 ns, then after 60 ns (a period of 10 MHz)

A held tank of high Q_eff settles for longer: at least 8, 6 and 6 of its
time constants 2 Q_eff / w, from the AC check's Q_eff.

The trapezoidal rule at a step h answers at f as the circuit does at
tan(pi f h) / (pi h), which pulls the simulated tank's resonance down by
(w h)^2 / 12, 0.44 % (10.7 MHz) at the tones run's 15 ps.  The tones are
therefore driven at the frequencies that the rule maps onto 2.43, 2.44 and
2.45 GHz, every frequency of the run scaled by the same factor, and each
window holds whole periods of the driven tones.  The tank then stands
against the tones as the circuit does against 2.44 GHz.

The waveform is integrated exactly as the straight lines between ngspice's
time points, so that the uneven time step leaks little of the tones into
the empty bins that the floor is read from.  The tones run holds the code
with the controller out of the loop, as the receiver does once ready is
high, and the figures print only where the calibration run held a code
with ready high, fail low and det risen."""

from __future__ import annotations

import json
import math
import sys

import numpy as np

from . import bench, controller, filterbench, recentre, wake
from .wake import MeasureError

# tones
F_TONE = 2.44e9                  # single tone, the centre
F_ONE = 2.43e9                   # the pair, 10 MHz either side
F_TWO = 2.45e9
F_SPACING = F_TWO - F_ONE
FLOOR_BINS = (2.42e9, 2.44e9, 2.46e9)    # no product of the pair falls here

# run plan
T_PAIR_SETTLE = (150e-9, 60e-9)  # least settling of the pair's two levels
T_PAIR_WINDOW = 2.0 / F_SPACING    # 100 ns, a period of 10 MHz, the tones' common divisor
PAIR_BELOW = (14.0, 10.0)        # each tone's level under the measured p1db
T_STEP_SETTLE = 40e-9            # least settling of a step
SETTLE_TAUS = (8.0, 6.0, 6.0)    # and at least this many tank time constants
STEP_PERIODS = 20
T_STEP_WINDOW = STEP_PERIODS / F_TONE
STEP_DB = 3.0
START_BELOW = 15.0               # first step under the sizer's p1db estimate
TOP_DBM = -10.0                  # last step
T_END_MARGIN = 1e-9              # the tones run ends this long after the last window
T_TONES_STEP_MAX = 15e-12        # largest step of the tones runs
T_EN_TONES = -1e-6               # en already high when the tones run starts
NOISE_TS_TONES = 1.0             # noise source's sample time in the tones runs

# measures
REFERENCE_DB = 0.2               # the first two steps agree within this
SHORTFALL_1DB = 1 - 10 ** (-1 / 20)
DRIFT_DB = 0.2                   # a step's last two windows agree within this
SLOPE = (2.4, 3.6)               # dB of a product per dB of the pair
FLOOR_MARGIN_DB = 20.0           # empty bins this far under the weaker product
PAIR_DRIFT_DB = 0.2              # the pair's halves of window agree within this


# -----------------------------------------------------------------------------
# Fourier measure
# -----------------------------------------------------------------------------

def drive_scale(step: float) -> float:
    """Driven over wanted frequency at 2.44 GHz for a fixed step: the
    trapezoidal rule answers at f_d as the circuit does at
    tan(pi f_d h) / (pi h), so f_d = atan(pi f h) / (pi h)."""
    if not step > 0:
        raise MeasureError(f"a largest step of {step!r} s sets no drive frequency")
    x = math.pi * F_TONE * step
    return math.atan(x) / x


def phasor(t, v, f: float, t_from: float, t_to: float) -> complex:
    """Complex amplitude at f of the waveform over [t_from, t_to]: twice
    the mean of v(t) exp(-j 2 pi f t), the waveform taken as straight lines
    between its points, so that the integral is exact for that form."""
    t, v = wake._checked(t, v)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"the window {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns lies "
                           f"outside the waveform's {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    w = 2.0 * math.pi * f
    e = np.exp(-1j * w * tt)
    h = np.diff(tt)
    s = np.diff(vv) / h
    de = e[1:] - e[:-1]
    total = np.sum(vv[:-1] * de / (-1j * w) + s * (h * e[1:] / (-1j * w) + de / w ** 2))
    return complex(2.0 * total / (t_to - t_from))


def amplitude(t, v, f: float, t_from: float, t_to: float) -> float:
    return abs(phasor(t, v, f, t_from, t_to))


def db(x: float) -> float:
    if not x > 0:
        raise MeasureError("an amplitude of zero has no level in dB")
    return 20.0 * math.log10(x)


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------

def settling(q_eff: float) -> tuple[float, float, float]:
    """Settling before the pair's two windows and before each step's: the
    least times, or a number of time constants 2 Q_eff / w of the held
    tank, whichever is longer (a time constant is 16 ns at Q_eff 120)."""
    if not q_eff > 0:
        raise MeasureError(f"the held Q_eff {q_eff!r} sets no settling time")
    tau = q_eff / (math.pi * F_TONE)
    least = T_PAIR_SETTLE + (T_STEP_SETTLE,)
    return tuple(max(t, n * tau) for t, n in zip(least, SETTLE_TAUS))


SETTLE_LEAST = T_PAIR_SETTLE + (T_STEP_SETTLE,)


def step_windows(t_start: float, count: int, settle=SETTLE_LEAST,
                 scale: float = 1.0) -> list[tuple[float, float]]:
    """End of the previous window and end of the last window of each step,
    with the tone driven at scale times 2.44 GHz."""
    window = T_STEP_WINDOW / scale
    span = settle[2] + window
    return [(t_start + (k + 1) * span - window, t_start + (k + 1) * span)
            for k in range(count)]


def step_gains(t, v, t_start: float, levels_dbm, settle=SETTLE_LEAST, scale: float = 1.0
               ) -> tuple[list[float], list[float]]:
    """Gain of each step in dB, from the source EMF to the differential
    fundamental, and the change of that gain over the window before."""
    gains, drifts = [], []
    f, window = F_TONE * scale, T_STEP_WINDOW / scale
    for (a, b), level in zip(step_windows(t_start, len(levels_dbm), settle, scale),
                             levels_dbm):
        emf = wake.tone_volts(level)
        last = amplitude(t, v, f, a, b)
        before = amplitude(t, v, f, a - window, a)
        gains.append(db(last / emf))
        drifts.append(db(last) - db(before))
    return gains, drifts


def compression_point(levels_dbm, gains_db, drifts_db) -> float:
    """Input level at which the gain has fallen 1 dB under that of the
    first step, between the two steps that bracket it."""
    if not len(levels_dbm) == len(gains_db) == len(drifts_db):
        raise MeasureError("levels, gains and drifts differ in count")
    if len(gains_db) < 3:
        raise MeasureError(f"the deck ran {len(gains_db)} steps, too few to find compression")
    g0 = gains_db[0]
    if abs(gains_db[1] - g0) > REFERENCE_DB:
        raise MeasureError(f"the gain moves by {gains_db[1] - g0:+.2f} dB between the first "
                           f"two steps at {levels_dbm[0]:.1f} and {levels_dbm[1]:.1f} dBm, so "
                           "the small-signal gain is not found")
    for k in range(1, len(gains_db)):
        if gains_db[k] <= g0 - 1.0:
            for j in range(k + 1):
                if abs(drifts_db[j]) > DRIFT_DB:
                    raise MeasureError(f"the step at {levels_dbm[j]:.1f} dBm had not settled: "
                                       f"its last window differs by {drifts_db[j]:+.2f} dB "
                                       "from the one before")
            # the shortfall of the gain, 1 - g/g0, is taken as straight in
            # the input power between the two steps, as a third-order term
            # makes it, so that 3 dB steps lose little to the curvature
            x0, x1 = 10 ** (levels_dbm[k - 1] / 10), 10 ** (levels_dbm[k] / 10)
            y0 = 1 - 10 ** ((gains_db[k - 1] - g0) / 20)
            y1 = 1 - 10 ** ((gains_db[k] - g0) / 20)
            x = x0 + (SHORTFALL_1DB - y0) * (x1 - x0) / (y1 - y0)
            return float(10 * math.log10(x))
    raise MeasureError(f"no compression within the input range: the gain at "
                       f"{levels_dbm[-1]:.1f} dBm is {gains_db[-1] - g0:+.2f} dB from that of "
                       "the first step")


# -----------------------------------------------------------------------------
# Two-tone intercept
# -----------------------------------------------------------------------------

def pair_window(t_start: float, index: int, settle=SETTLE_LEAST,
                scale: float = 1.0) -> tuple[float, float]:
    window = T_PAIR_WINDOW / scale
    end = t_start + sum(settle[:index + 1]) + (index + 1) * window
    return end - window, end


def pair_products(t, v, t_from: float, t_to: float, scale: float = 1.0) -> dict[str, float]:
    """Amplitudes of the tones, the third-order products and the floor, with
    every frequency driven at scale times its own."""
    one, two = F_ONE * scale, F_TWO * scale
    values = {"one": amplitude(t, v, one, t_from, t_to),
              "two": amplitude(t, v, two, t_from, t_to),
              "lower": amplitude(t, v, 2 * one - two, t_from, t_to),
              "upper": amplitude(t, v, 2 * two - one, t_from, t_to),
              "floor": max(amplitude(t, v, f * scale, t_from, t_to) for f in FLOOR_BINS)}
    middle = 0.5 * (t_from + t_to)
    values["one_drift"] = (db(amplitude(t, v, one, middle, t_to))
                           - db(amplitude(t, v, one, t_from, middle)))
    return values


def intercept(levels_dbm, products) -> tuple[float, list[str]]:
    """Input third-order intercept from two levels of the pair: at the lower
    level, P + (fundamental - product) / 2 for each product, each taken
    against the tone next to it, and the lesser of the two.  The products
    must rise 3 dB a dB between the levels and stand clear of the floor."""
    if len(levels_dbm) != 2 or len(products) != 2:
        raise MeasureError("the intercept needs the pair at two levels")
    notes = []
    for level, p in zip(levels_dbm, products):
        if abs(p["one_drift"]) > PAIR_DRIFT_DB:
            raise MeasureError(f"the pair at {level:.1f} dBm had not settled: the tone at "
                               f"{F_ONE / 1e9:g} GHz moves by {p['one_drift']:+.2f} dB within "
                               "its window")
        weaker = min(p["lower"], p["upper"])
        if db(weaker) - db(max(p["floor"], 1e-30)) < FLOOR_MARGIN_DB:
            raise MeasureError(f"the products at {level:.1f} dBm lie within "
                               f"{FLOOR_MARGIN_DB:g} dB of the numerical floor "
                               f"({db(weaker) - db(max(p['floor'], 1e-30)):.1f} dB above it)")
    rise = levels_dbm[1] - levels_dbm[0]
    if rise <= 0:
        raise MeasureError("the pair's second level must lie over its first")
    for name in ("lower", "upper"):
        slope = (db(products[1][name]) - db(products[0][name])) / rise
        notes.append(f"{name} product rises {slope:.2f} dB a dB")
        if not SLOPE[0] <= slope <= SLOPE[1]:
            raise MeasureError(f"the {name} product rises {slope:.2f} dB a dB of the pair, "
                               f"outside {SLOPE[0]:g} to {SLOPE[1]:g}, so it is not third order")
    p = products[0]
    lower = levels_dbm[0] + (db(p["one"]) - db(p["lower"])) / 2.0
    upper = levels_dbm[0] + (db(p["two"]) - db(p["upper"])) / 2.0
    notes.append(f"intercept {lower:.2f} dBm from the lower product, {upper:.2f} dBm from "
                 "the upper")
    return min(lower, upper), notes


# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

def estimate_dbm(design_path, corner: str) -> float:
    """The sizer's p1db estimate at the corner, or at tt where the design
    point has none for it."""
    try:
        predicted = json.loads(open(design_path).read())["predicted"]
        table = predicted[corner] if corner in predicted else predicted["tt"]
        value = float(table["p1db_dbm"])
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise filterbench.DesignError(f"{design_path} holds no p1db estimate for corner "
                                      f"{corner} or tt ({err})") from None
    if not math.isfinite(value):
        raise filterbench.DesignError(f"{design_path}: the p1db estimate is not finite")
    return value


def plan(estimate: float) -> dict[str, float]:
    """Levels of the steps, and of the pair where no p1db is measured, in
    dBm a tone."""
    start = STEP_DB * math.floor((estimate - START_BELOW) / STEP_DB)
    steps = int(math.floor((TOP_DBM - start) / STEP_DB + 1e-9)) + 1
    return dict(start=start, steps=steps, **pair_levels(estimate))


def pair_levels(p1db: float) -> dict[str, float]:
    return dict(pair1=round(p1db - PAIR_BELOW[0], 1), pair2=round(p1db - PAIR_BELOW[1], 1))


def parameters(ctx: wake.Context, levels: dict, first, plan_, code: int | None = None,
               settle=SETTLE_LEAST, part: str = "steps",
               step: float = T_TONES_STEP_MAX) -> list[str]:
    """The .param lines of a calibration run, or, where `code` is given, of
    a tones run at the held code with the given largest step: the steps from
    the operating point, or the pair at its two levels."""
    values = wake.calibration_parameters(ctx.design, ctx.corner, ctx.temp, None, first, plan_)
    scale = 1.0 if code is None else drive_scale(step)
    t_span = settle[2] + T_STEP_WINDOW / scale
    if part == "steps":
        t_pair1, t_steps = 0.0, settle[0]
        t_done = t_steps + levels["steps"] * t_span + T_END_MARGIN
    elif part == "pair":
        t_pair1 = settle[0] + T_PAIR_WINDOW / scale
        t_steps = pair_window(0.0, 1, settle, scale)[1] + T_END_MARGIN
        t_done = t_steps
    else:
        raise ValueError(f"no tones run {part!r}")
    values.update(tones=0 if code is None else 1, f_tone=F_TONE * scale,
                  f_one=F_ONE * scale, f_two=F_TWO * scale,
                  pair_v1=wake.tone_volts(levels["pair1"]),
                  pair_v2=wake.tone_volts(levels["pair2"]),
                  step_v0=wake.tone_volts(levels["start"]), step_ratio=10 ** (STEP_DB / 20.0),
                  step_max=levels["steps"], t_pair1=t_pair1, t_steps=t_steps, t_span=t_span,
                  t_done=t_done)
    if part == "steps":
        values.update(pair_v1=0.0, pair_v2=0.0)
    for k in range(4):
        values[f"held_qc{k}"] = 0 if code is None else (code >> k) & 1
    if code is not None:
        # en high from the operating point, so that the bias starts settled.
        # The noise source is off here, and its breakpoints would cut the
        # step every sample, so it samples once in the run.
        values.update(t_step_max=step, t_en=T_EN_TONES, noise_ts=NOISE_TS_TONES)
    return [f".param {k} = {v:.10g}" for k, v in values.items()]


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def tones_run(ctx: wake.Context, held: dict, levels: dict, settle, part: str,
              step: float = T_TONES_STEP_MAX):
    """One tones run at the held code; its waveform, or None."""
    waveform = ctx.workdir / "linearity_vd.txt"
    waveform.unlink(missing_ok=True)
    deck = ctx.workdir / f"linearity_{part}.spice"
    lines = parameters(ctx, levels, held["setting"], None, held["code"], settle, part, step)
    deck.write_text(filterbench.compose(ctx.deck_text, ctx.includes,
                                        ctx.options[:1] + lines + ctx.options[1:]))
    rows = wake._log_value(bench.ngspice(deck, ctx.workdir), "lin_rows")
    if rows is None:
        return None
    t, v = wake.read_waveform(waveform, int(round(rows)))
    waveform.unlink()
    return t, v


def run(design_path) -> tuple[dict, list[str]]:
    """Run the linearity bench at signoff's corner; return its figures and
    the bench's notes."""
    ctx = wake.prepare("linearity", design_path)
    estimate = estimate_dbm(design_path, ctx.corner.name)
    levels = plan(estimate)
    log, notes, held = wake.calibrate(
        ctx, "linearity", lambda first, plan_: parameters(ctx, levels, first, plan_),
        "linearity: ")
    notes.append(f"linearity: sizer's p1db estimate {estimate:.1f} dBm, so the steps run "
                 f"from {levels['start']:.1f} to {TOP_DBM:.0f} dBm by {STEP_DB:g} dB")
    figures = {}
    if log is None:
        return figures, notes
    figures.update(code=held["code"], f_ac_ghz=held["f_ac"] / 1e9,
                   recentred=held["recentred"])
    settle = settling(held["q_ac"])
    scale = drive_scale(T_TONES_STEP_MAX)

    # compression from the single tone's steps
    waveform = tones_run(ctx, held, levels, settle, "steps")
    if waveform is None:
        notes.append("linearity: the steps run printed no lin_rows, so no figure is printed")
        return {}, notes
    t, v = waveform
    step_levels = [levels["start"] + k * STEP_DB for k in range(levels["steps"])]
    try:
        gains, drifts = step_gains(t, v, settle[0], step_levels, settle, scale)
        figures["gain_db"] = gains[0] + db(2.0)
        notes.append("linearity: steps " + ", ".join(
            f"{p:.0f} dBm {g - gains[0]:+.2f} dB" for p, g in zip(step_levels, gains)))
        figures["p1db_dbm"] = compression_point(step_levels, gains, drifts)
    except MeasureError as err:
        notes.append(f"linearity: no p1db_dbm: {err}")

    # intercept from the pair, under the measured p1db where there is one
    levels.update(pair_levels(figures.get("p1db_dbm", estimate)))
    notes.append(f"linearity: the pair runs at {levels['pair1']:.1f} and "
                 f"{levels['pair2']:.1f} dBm a tone, {PAIR_BELOW[0]:g} and {PAIR_BELOW[1]:g} dB "
                 f"under the {'measured p1db' if 'p1db_dbm' in figures else 'estimate'}")
    waveform = tones_run(ctx, held, levels, settle, "pair")
    if waveform is None:
        notes.append("linearity: the pair run printed no lin_rows, so no iip3_dbm")
        return figures, notes
    t, v = waveform
    try:
        products = [pair_products(t, v, *pair_window(0.0, i, settle, scale), scale)
                    for i in range(2)]
        figures["iip3_dbm"], more = intercept([levels["pair1"], levels["pair2"]], products)
        notes += [f"linearity: {line}" for line in more]
    except MeasureError as err:
        notes.append(f"linearity: no iip3_dbm: {err}")
    return figures, notes


def bench_command(design_path) -> int:
    """python -m qfilter bench filter linearity DESIGN"""
    if not design_path:
        print("qfilter bench: the filter benches need the design point", file=sys.stderr)
        return 2
    try:
        figures, notes = run(design_path)
    except (filterbench.DesignError, MeasureError, controller.CalibrationError,
            recentre.CentreError) as err:
        print(f"qfilter bench: {err}", file=sys.stderr)
        return 2
    for note in notes:
        print(note, file=sys.stderr)
    names = filterbench.FIGURES["linearity"]
    for name in names:
        if name in figures:
            print(f"{name} = {figures[name]:.10g}")
    sys.stdout.flush()
    missing = [n for n in names if n not in figures]
    if missing:
        print(f"qfilter bench: linearity printed no {', '.join(missing)}", file=sys.stderr)
    if figures or any(note.endswith("so no figure is printed") for note in notes):
        return 0
    return 1
