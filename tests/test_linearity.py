# =============================================================================
# test_linearity.py  --  Fourier, compression and intercept measures
# =============================================================================

import math
import os
import subprocess

import numpy as np
import pytest

from qfilter import linearity, wake
from qfilter.linearity import F_ONE, F_TONE, F_TWO
from qfilter.wake import MeasureError


def uneven_grid(t_end: float, step: float, seed: int = 3) -> np.ndarray:
    """Time points with steps between a fifth of `step` and `step`, as
    ngspice's step control leaves them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, int(2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


# -----------------------------------------------------------------------------
# Fourier measure
# -----------------------------------------------------------------------------

def test_phasor_of_a_sine_on_an_uneven_grid():
    t = uneven_grid(120e-9, 25e-12)
    v = 0.3 * np.sin(2 * math.pi * F_TONE * t + 0.4)
    a, b = 10e-9, 10e-9 + 20 / F_TONE
    # straight lines between points 5 to 25 ps apart lose some 0.6 % of a
    # 2.44 GHz amplitude, the same at every level, so gains in dB keep it
    assert linearity.amplitude(t, v, F_TONE, a, b) == pytest.approx(0.3, rel=1e-2)


def test_phasor_floor_of_the_pair():
    # on steps drawn at random the straight-line integral leaves the empty
    # bins 70 dB under the tones, some 20 dB under the products of a pair 16 dB
    # under compression
    t = uneven_grid(200e-9, 25e-12)
    v = np.sin(2 * math.pi * F_ONE * t) + np.sin(2 * math.pi * F_TWO * t)
    a, b = 50e-9, 150e-9
    for f in linearity.FLOOR_BINS + (2 * F_ONE - F_TWO, 2 * F_TWO - F_ONE):
        assert linearity.amplitude(t, v, f, a, b) < 10 ** (-70 / 20)


def test_phasor_tells_the_tones_apart():
    t = uneven_grid(200e-9, 25e-12)
    v = 1.0 * np.sin(2 * math.pi * F_ONE * t) + 0.25 * np.sin(2 * math.pi * F_TWO * t)
    a, b = 50e-9, 150e-9
    assert linearity.amplitude(t, v, F_ONE, a, b) == pytest.approx(1.0, rel=1e-2)
    assert linearity.amplitude(t, v, F_TWO, a, b) == pytest.approx(0.25, rel=1e-2)


def test_phasor_window_outside_the_waveform():
    t = uneven_grid(20e-9, 25e-12)
    with pytest.raises(MeasureError, match="outside the waveform"):
        linearity.amplitude(t, np.sin(t), F_TONE, 10e-9, 30e-9)


def test_phasor_garbled_waveform():
    t = uneven_grid(20e-9, 25e-12)
    v = np.sin(2 * math.pi * F_TONE * t)
    v[5] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        linearity.amplitude(t, v, F_TONE, 1e-9, 10e-9)


# -----------------------------------------------------------------------------
# Compression
# -----------------------------------------------------------------------------

LEVELS = [-60.0, -58.0, -56.0, -54.0, -52.0, -50.0]


def cubic(levels, p1db):
    """Gains whose shortfall against the first step, 1 - g/g0, grows as the
    input power over that of the first step, as a third-order term makes
    it, with the 1 dB point at p1db."""
    first = 10 ** (levels[0] / 10)
    k = (1 - 10 ** (-1 / 20)) / (10 ** (p1db / 10) - first)
    return [30.0 + 20 * math.log10(1 - k * (10 ** (p / 10) - first)) for p in levels]


LONG = [-60.0 + 3 * k for k in range(8)]


def test_compression_of_a_cubic():
    gains = cubic(LONG, -44.3)
    assert linearity.compression_point(LONG, gains, [0.0] * 8) == pytest.approx(-44.3, abs=1e-6)


def test_compression_at_the_last_step():
    levels = LONG[:6]
    gains = cubic(levels, -46.5)
    assert linearity.compression_point(levels, gains, [0.0] * 6) == pytest.approx(-46.5, abs=1e-6)


def test_compression_just_past_one_db():
    gains = [30.0, 30.0, 29.1, 28.99, 28.0, 27.0]
    p = linearity.compression_point(LEVELS, gains, [0.0] * 6)
    assert -56.0 < p < -54.0


def test_compression_at_exactly_one_db_not_missed():
    gains = [30.0, 30.0, 29.5, 29.0, 28.0, 27.0]
    assert linearity.compression_point(LEVELS, gains, [0.0] * 6) == pytest.approx(-54.0)


def test_no_compression_in_range():
    gains = [30.0, 30.0, 29.9, 29.8, 29.5, 29.1]
    with pytest.raises(MeasureError, match="no compression within the input range"):
        linearity.compression_point(LEVELS, gains, [0.0] * 6)


@pytest.mark.parametrize("second", [30.21, 29.79])
def test_reference_steps_disagree(second):
    gains = [30.0, second, 29.5, 28.5, 27.0, 26.0]
    with pytest.raises(MeasureError, match="small-signal gain is not found"):
        linearity.compression_point(LEVELS, gains, [0.0] * 6)


@pytest.mark.parametrize("drift", [0.21, -0.21])
def test_unsettled_step(drift):
    gains = [30.0, 30.0, 29.5, 28.5, 27.0, 26.0]
    drifts = [0.0, 0.0, drift, 0.0, 0.0, 0.0]
    with pytest.raises(MeasureError, match="had not settled"):
        linearity.compression_point(LEVELS, gains, drifts)


def test_unsettled_step_after_the_crossing_ignored():
    drifts = [0.0] * 8
    drifts[7] = 0.5
    gains = cubic(LONG, -44.3)
    assert linearity.compression_point(LONG, gains, drifts) == pytest.approx(-44.3, abs=1e-6)


def test_too_few_steps():
    with pytest.raises(MeasureError, match="too few"):
        linearity.compression_point(LEVELS[:2], [30.0, 28.0], [0.0, 0.0])


def test_counts_differ():
    with pytest.raises(MeasureError, match="differ in count"):
        linearity.compression_point(LEVELS, [30.0] * 5, [0.0] * 6)


# -----------------------------------------------------------------------------
# Intercept
# -----------------------------------------------------------------------------

def products(level: float, iip3_lower: float, iip3_upper: float, floor_dbc=-120.0,
             drift=0.0) -> dict:
    """Output tones that grow 1 dB a dB of the pair, and the products of a
    cubic device, which grow 3 dB a dB."""
    fund = 10 ** ((level + 66.0) / 20)
    low = fund * 10 ** (-2 * (iip3_lower - level) / 20)
    up = fund * 10 ** (-2 * (iip3_upper - level) / 20)
    return dict(one=fund, two=fund, lower=low, upper=up,
                floor=fund * 10 ** (floor_dbc / 20), one_drift=drift)


def pair(iip3_lower, iip3_upper, **kw):
    levels = [-66.0, -62.0]
    # the output tones grow 1 dB a dB; the products are taken against them
    return levels, [products(x, iip3_lower, iip3_upper, **kw) for x in levels]


@pytest.mark.parametrize("lower, upper", [(-40.0, -38.0), (-38.0, -40.0)])
def test_intercept_takes_the_lesser_product(lower, upper):
    levels, prods = pair(lower, upper)
    value, notes = linearity.intercept(levels, prods)
    assert value == pytest.approx(-40.0)


# At -66 dBm a tone and an intercept of -40 dBm the products lie 52 dB under
# the tones, so the floor must lie 72 dB under them.
def test_intercept_products_just_within_the_floor_margin():
    levels, prods = pair(-40.0, -40.0, floor_dbc=-71.99)
    with pytest.raises(MeasureError, match="numerical floor"):
        linearity.intercept(levels, prods)


def test_intercept_products_just_clear_of_the_floor():
    levels, prods = pair(-40.0, -40.0, floor_dbc=-72.01)
    value, notes = linearity.intercept(levels, prods)
    assert value == pytest.approx(-40.0)


@pytest.mark.parametrize("rise", [2.3, 3.7])
def test_intercept_slope_outside_third_order(rise):
    levels, prods = pair(-40.0, -40.0)
    # the upper product at the second level rises `rise` dB a dB instead of 3
    base = prods[0]["upper"]
    prods[1]["upper"] = base * 10 ** (rise * 4.0 / 20)
    with pytest.raises(MeasureError, match="not third order"):
        linearity.intercept(levels, prods)


@pytest.mark.parametrize("drift", [0.21, -0.21])
def test_intercept_pair_not_settled(drift):
    levels, prods = pair(-40.0, -40.0, drift=drift)
    with pytest.raises(MeasureError, match="had not settled"):
        linearity.intercept(levels, prods)


def test_intercept_needs_two_levels():
    levels, prods = pair(-40.0, -40.0)
    with pytest.raises(MeasureError, match="two levels"):
        linearity.intercept(levels[:1], prods[:1])


def test_intercept_zero_product_fails():
    levels, prods = pair(-40.0, -40.0)
    prods[0]["lower"] = 0.0
    with pytest.raises(MeasureError):
        linearity.intercept(levels, prods)


# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

def test_plan_levels():
    levels = linearity.plan(-50.8)
    assert levels["start"] == -66.0
    assert levels["pair1"] == pytest.approx(-64.8) and levels["pair2"] == pytest.approx(-60.8)
    last = levels["start"] + (levels["steps"] - 1) * linearity.STEP_DB
    assert linearity.TOP_DBM - linearity.STEP_DB < last <= linearity.TOP_DBM


def test_pair_window_whole_periods():
    for f in (F_ONE, F_TWO, 2 * F_ONE - F_TWO, 2 * F_TWO - F_ONE) + linearity.FLOOR_BINS:
        cycles = f * linearity.T_PAIR_WINDOW
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_estimate_missing(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"predicted": {"ss_hot": {}}}')
    with pytest.raises(linearity.filterbench.DesignError, match="no p1db estimate"):
        linearity.estimate_dbm(path, "ss_hot")


def test_estimate_falls_back_to_tt(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"predicted": {"tt": {"p1db_dbm": -48.5}}}')
    assert linearity.estimate_dbm(path, "cold_low") == -48.5


def test_settling_least_at_low_q():
    assert linearity.settling(25.0) == linearity.SETTLE_LEAST


def test_settling_grows_with_q():
    tau = 120.0 / (math.pi * F_TONE)
    settle = linearity.settling(120.0)
    assert settle == pytest.approx((max(150e-9, 8 * tau), 6 * tau, 6 * tau))
    assert linearity.step_windows(0.0, 2, settle)[1][1] == pytest.approx(
        2 * (6 * tau + linearity.T_STEP_WINDOW))


@pytest.mark.parametrize("q", [0.0, -3.0, math.nan])
def test_settling_refuses_a_bad_q(q):
    with pytest.raises(MeasureError, match="sets no settling time"):
        linearity.settling(q)


def test_intercept_reads_each_product_against_its_tone():
    # the tone at 2.45 GHz 6 dB under the one at 2.43 GHz: the lower product
    # 2f1 - f2 is read against 2.43 GHz, the upper against 2.45 GHz
    levels, prods = pair(-40.0, -40.0)
    for p in prods:
        p["two"] *= 0.5
    value, notes = linearity.intercept(levels, prods)
    text = " ".join(notes)
    assert "intercept -40.00 dBm from the lower product, -43.01 dBm from the upper" in text
    assert value == pytest.approx(-40.0 - 3.0103, abs=1e-3)


# -----------------------------------------------------------------------------
# Drive frequency against the trapezoidal rule
# -----------------------------------------------------------------------------

def test_drive_scale_by_hand():
    # atan(x) / x as its series, x = pi f h = 0.11498 at 15 ps
    x = math.pi * F_TONE * 15e-12
    series = 1 - x ** 2 / 3 + x ** 4 / 5 - x ** 6 / 7
    assert linearity.drive_scale(15e-12) == pytest.approx(series, rel=1e-8)
    assert F_TONE * (1 - linearity.drive_scale(15e-12)) == pytest.approx(10.67e6, rel=1e-3)


def test_drive_scale_shrinks_with_the_step():
    assert linearity.drive_scale(4e-12) > linearity.drive_scale(7.5e-12) \
        > linearity.drive_scale(15e-12)


@pytest.mark.parametrize("step", [0.0, -15e-12, math.nan])
def test_drive_scale_refuses_a_bad_step(step):
    with pytest.raises(MeasureError, match="sets no drive frequency"):
        linearity.drive_scale(step)


@pytest.mark.parametrize("scale", [1.0, 0.99])
def test_pair_windows_hold_whole_periods_of_the_driven_tones(scale):
    a, b = linearity.pair_window(0.0, 1, linearity.SETTLE_LEAST, scale)
    for f in (F_ONE, F_TWO, 2 * F_ONE - F_TWO, 2 * F_TWO - F_ONE) + linearity.FLOOR_BINS:
        cycles = f * scale * (b - a)
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_step_gains_read_the_driven_tone():
    # each window holds 20 whole periods of the driven tone
    scale = linearity.drive_scale(15e-12)
    levels = [-60.0, -57.0]
    windows = linearity.step_windows(0.0, 2, linearity.SETTLE_LEAST, scale)
    for a, b in windows:
        assert (b - a) * F_TONE * scale == pytest.approx(linearity.STEP_PERIODS, abs=1e-9)
    t = np.arange(0.0, windows[-1][1] + 1e-9, 1e-12)
    amp = np.where(t < windows[0][1], 1.0, 10 ** (3 / 20)) * wake.tone_volts(-60.0) * 10.0
    v = amp * np.sin(2 * math.pi * F_TONE * scale * t)
    gains, drifts = linearity.step_gains(t, v, 0.0, levels, linearity.SETTLE_LEAST, scale)
    assert gains == pytest.approx([20.0, 20.0], abs=0.005)
    assert drifts[0] == pytest.approx(0.0, abs=0.005)


def test_trapezoidal_tank_answers_at_the_driven_frequency(tmp_path):
    # A parallel RLC tank at 2.44 GHz, Q 60, driven by a current at the
    # driven frequency with a 15 ps step, rings at R times the current, as
    # the tank does at 2.44 GHz itself.  Driven at 2.44 GHz, it stands
    # 10.7 MHz above the simulated centre, about half its half-bandwidth,
    # and reads 1 dB low.
    step, r, q = 15e-12, 1000.0, 60.0
    w0 = 2 * math.pi * F_TONE
    c = q / (w0 * r)
    l_h = 1 / (w0 ** 2 * c)
    read = {}
    for name, f in (("driven", F_TONE * linearity.drive_scale(step)), ("plain", F_TONE)):
        deck = tmp_path / f"tank_{name}.spice"
        deck.write_text("\n".join([
            f"* RLC tank driven at {f:.6g} Hz", f"I1 0 t sin(0 1m {f:.10g})",
            f"R1 t 0 {r:g}", f"C1 t 0 {c:.10g}", f"L1 t 0 {l_h:.10g}",
            ".control", "set num_threads=1", f"tran 10p 200n 0 {step:.10g}",
            "wrdata tank.txt v(t)", "quit", ".endc", ".end"]) + "\n")
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                             text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert run.returncode == 0, run.stdout + run.stderr
        t, v = np.loadtxt(tmp_path / "tank.txt", unpack=True)
        periods = math.floor(40e-9 * f)
        read[name] = linearity.amplitude(t, v, f, 200e-9 - periods / f, 200e-9)
    assert read["driven"] == pytest.approx(r * 1e-3, rel=0.01)
    assert 20 * math.log10(read["plain"] / (r * 1e-3)) < -0.8
