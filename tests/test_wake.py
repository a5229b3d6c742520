# =============================================================================
# test_wake.py  --  measures of the wake bench
# =============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from qfilter import equations, filterbench, proof, recentre, wake

ROOT = Path(__file__).resolve().parent.parent

F = 2.44e9


def ringing(q: float, amplitude: float = 0.02, periods: int = 120, points: int = 50,
            f: float = F, t0: float = 0.0):
    """A damped cosine of quality factor q, starting at t0."""
    t = t0 + np.arange(periods * points) / (points * f)
    sigma = math.pi * f / q
    return t, amplitude * np.exp(-sigma * (t - t0)) * np.sin(2 * math.pi * f * (t - t0) + 0.3)


# -----------------------------------------------------------------------------
# Crossings and period peaks
# -----------------------------------------------------------------------------

def test_rising_crossings_by_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 3.0, -2.0, -1.0, 1.0])
    assert rising_times(t, v) == pytest.approx([0.25, 3.5])


def rising_times(t, v):
    return list(wake.rising_crossings(t, v))


def test_period_peak_is_the_positive_one_not_the_larger_magnitude():
    # negative lobes twice as large must not set the peak
    t = np.linspace(0, 10 / F, 5001)
    v = np.where(np.sin(2 * math.pi * F * t) > 0, 1.0, 2.0) * np.sin(2 * math.pi * F * t)
    _, peaks = wake.period_peaks(t, v, 0.0, t[-1])
    assert peaks == pytest.approx(np.ones(len(peaks)), rel=1e-3)


# -----------------------------------------------------------------------------
# Ring-down Q_eff
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [13.0, 36.4, 80.0])
def test_ring_down_returns_q_of_a_damped_cosine(q):
    t, v = ringing(q, periods=int(3 * q))
    got, f = wake.ring_down(t, v, -1.0)
    assert got == pytest.approx(q, rel=0.01)
    assert f == pytest.approx(F, rel=1e-3)


def test_ring_down_of_two_tanks_in_both_orders():
    low, high = ringing(20.0), ringing(40.0)
    assert wake.ring_down(*low, -1.0)[0] < wake.ring_down(*high, -1.0)[0]
    assert wake.ring_down(*high, -1.0)[0] > wake.ring_down(*low, -1.0)[0]


def test_ring_down_refuses_a_growing_oscillation():
    t, v = ringing(-200.0, periods=40)
    with pytest.raises(wake.MeasureError, match="does not decay|too few"):
        wake.ring_down(t, v, -1.0)


def test_ring_down_refuses_too_few_periods():
    t, v = ringing(36.4, periods=wake.MIN_PERIODS - 2)
    with pytest.raises(wake.MeasureError, match="too few"):
        wake.ring_down(t, v, -1.0)


def test_ring_down_refuses_a_tank_under_the_floor():
    t, v = ringing(36.4, amplitude=0.5 * wake.RING_FLOOR)
    with pytest.raises(wake.MeasureError, match="under the floor"):
        wake.ring_down(t, v, -1.0)


# -----------------------------------------------------------------------------
# Gain settling
# -----------------------------------------------------------------------------

def tone(tau: float, length: float, overshoot: float = 0.0, points: int = 40):
    t = np.arange(int(length * F * points)) / (F * points)
    envelope = 1.0 - np.exp(-t / tau) + overshoot * np.exp(-t / (3 * tau)) * (1 - np.exp(-t / tau))
    return t, envelope * np.sin(2 * math.pi * F * t)


def test_gain_settling_of_a_first_order_envelope():
    tau = 10e-9
    t, v = tone(tau, 300e-9)
    expected = tau * math.log(1.0 / (1.0 - 10 ** (-1 / 20)))
    # the first period that starts inside 1 dB, so within one period
    assert wake.gain_settling(t, v, 0.0, t[-1]) == pytest.approx(expected, abs=1.0 / F)


def test_gain_settling_waits_for_an_overshoot_to_end():
    tau = 10e-9
    plain = wake.gain_settling(*tone(tau, 400e-9), 0.0, 400e-9)
    over = wake.gain_settling(*tone(tau, 400e-9, overshoot=0.6), 0.0, 400e-9)
    assert over > plain + 5e-9


def test_gain_settling_refuses_a_tone_that_has_not_settled():
    t, v = tone(200e-9, 150e-9)
    with pytest.raises(wake.MeasureError, match="not settled"):
        wake.gain_settling(t, v, 0.0, t[-1])


# -----------------------------------------------------------------------------
# Run plan, by hand
# -----------------------------------------------------------------------------

def test_tone_volts_by_hand():
    # -30 dBm available from 50 ohm: 1 uW, 10 mV peak across the match, 20 mV open
    assert wake.tone_volts(-30.0) == pytest.approx(0.020, rel=1e-9)


def test_live_tone_takes_the_finer_step():
    # the pull (w h)^2 / 12 at the live tone's step stays under a tenth of the
    # half-bandwidth at Q_eff 25 (48.8 MHz), and at the plain step it does not
    def pull_hz(step):
        return wake.F_TONE * (2 * math.pi * wake.F_TONE * step) ** 2 / 12
    half_band = wake.F_TONE / 25 / 2
    assert pull_hz(wake.T_STEP_TONE) == pytest.approx(3.05e6, rel=0.01)
    assert pull_hz(wake.T_STEP_TONE) < half_band / 10 < pull_hz(wake.T_STEP_MAX)


def test_live_tone_run_plan(tmp_path):
    design = filterbench.load_design(ROOT / "design" / "sg13g2" / "sizes.json")
    corner = design.corners[0]
    first = recentre.Setting(corner.wake.fcode, corner.wake.vt)
    plain = wake.calibration_parameters(design, corner, 27.0, None, first, None)
    live = wake.calibration_parameters(design, corner, 27.0, -30.0, first, None)
    assert plain["t_step_max"] == wake.T_STEP_MAX and plain["tone_v_en"] == 0.0
    assert live["t_step_max"] == wake.T_STEP_TONE
    assert live["tone_v_en"] == pytest.approx(0.020, rel=1e-9)


def test_noise_amps_by_hand():
    # 27 C, G 4 mS: 4kTG = 6.63e-23 A^2/Hz; held for 600.7 ps, the sinc^2 at
    # 2.44 GHz is 0.0466, so sigma^2 = 6.63e-23 / (2 600.7p 0.0466) = 1.185e-12
    assert wake.NOISE_TS == 600.7e-12
    assert wake.noise_amps(27.0, 4e-3) == pytest.approx(1.0886e-6, rel=1e-3)


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def write_rows(path: Path, rows):
    path.write_text("".join(" ".join(f"{x:.8e}" for x in r) + "\n" for r in rows))


def test_read_waveform_takes_the_rows_the_deck_wrote(tmp_path):
    rows = [(0, 1e-9 * k, 0, 0.1 * k) for k in range(5)] + [(9, 7.0, 9, 7.0)]
    write_rows(tmp_path / "w.txt", rows)
    t, v = wake.read_waveform(tmp_path / "w.txt", 5)
    assert list(v) == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])


def test_read_waveform_keeps_a_repeated_time_once(tmp_path):
    rows = [(0, 0.0, 0, 0.0), (0, 1e-9, 0, 0.1), (0, 1e-9, 0, 0.2), (0, 2e-9, 0, 0.3)]
    write_rows(tmp_path / "w.txt", rows)
    t, v = wake.read_waveform(tmp_path / "w.txt", 4)
    assert list(t) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(v) == pytest.approx([0.0, 0.2, 0.3])


@pytest.mark.parametrize("text, count, message", [
    ("0 0 0 0\n0 1e-9 0 1\n0 2e-9 0 x\n", 3, "not numbers"),
    ("0 0 0 0\n0 1e-9 0\n0 2e-9 0 1\n", 3, "columns"),
    ("0 0 0 0\n0 1e-9 0 1\n", 3, "holds 2 rows"),
    ("0 0 0 0\n0 2e-9 0 1\n0 1e-9 0 1\n", 3, "time falls"),
])
def test_read_waveform_refuses_garbled_files(tmp_path, text, count, message):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(wake.MeasureError, match=message):
        wake.read_waveform(tmp_path / "w.txt", count)


def test_read_waveform_refuses_a_missing_file(tmp_path):
    with pytest.raises(wake.MeasureError, match="cannot read"):
        wake.read_waveform(tmp_path / "none.txt", 3)


# -----------------------------------------------------------------------------
# The ideal tank of the equation proofs, rung down in ngspice
# -----------------------------------------------------------------------------

RLC_DECK = """\
* ideal tank of the Q_eff proof, rung down from an initial voltage
Rp tank 0 {rp:.9e}
Lt tank 0 {l:.9e}
Ct tank 0 {c:.9e}
Gneg 0 tank tank 0 {gmn:.9e}
.ic v(tank)=20m
.control
set num_threads=1
tran 10p 40n 0 {tmax}
let wake_t = time
let wake_vd = v(tank)
let wake_rows = length(time)
wrdata ring.txt wake_t wake_vd
print wake_rows
quit
.endc
.end
"""


def test_ring_down_of_the_proof_tank_in_ngspice(tmp_path):
    """The ring-down measure at the wake deck's step holds the ideal RLC
    tank of the equation proofs to its Q_eff of 36.4 within 5 %."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    target = proof.Q_POINTS[0]
    gmn_rp = equations.gmn_rp_for(20.0, target)
    c = 1.0 / ((2 * math.pi * proof.TANK_F0) ** 2 * proof.TANK_L)
    _, rp = equations.tank(proof.TANK_L, c, 20.0)
    deck = tmp_path / "ring.spice"
    deck.write_text(RLC_DECK.format(rp=rp, l=proof.TANK_L, c=c, gmn=gmn_rp / rp,
                                    tmax=wake.T_STEP_MAX))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = next(int(float(line.split("=")[1])) for line in run.stdout.splitlines()
                if line.strip().startswith("wake_rows"))
    t, v = wake.read_waveform(tmp_path / "ring.txt", rows)
    q, f = wake.ring_down(t, v, 0.0)
    assert q == pytest.approx(target, rel=proof.Q_TOLERANCE)
    assert f == pytest.approx(proof.TANK_F0, rel=0.02)


NOISE_DECK = """\\
* ideal tank of the Q_eff proof, driven by the wake bench's noise source
.option seed=1
Rp tank 0 {rp:.9e} noisy=0
Lt tank 0 {l:.9e}
Ct tank 0 {c:.9e}
Vnz nz 0 dc 0 trrandom(2 {ts:.6e} 0 1 0)
Bnoise 0 tank I = {sigma:.9e} * v(nz)
.control
set num_threads=1
tran 10p 3u 0 {tmax}
meas tran v_rms rms v(tank) from=0.5u to=3u
print v_rms
quit
.endc
.end
"""


def test_noise_source_gives_kt_over_c_on_the_proof_tank(tmp_path):
    """The sampled source, held for NOISE_TS and raised by the sinc at the
    tank's frequency, gives an RLC tank sqrt(kT/C) within a quarter (a
    factor of 2 in noise power is 41 % in voltage)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    c = 1.0 / ((2 * math.pi * proof.TANK_F0) ** 2 * proof.TANK_L)
    _, rp = equations.tank(proof.TANK_L, c, 20.0)
    deck = tmp_path / "noise.spice"
    deck.write_text(NOISE_DECK.format(rp=rp, l=proof.TANK_L, c=c, ts=wake.NOISE_TS,
                                      sigma=wake.noise_amps(27.0, 1.0 / rp),
                                      tmax=wake.T_STEP_MAX))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    rms = next(float(line.split("=")[1].split()[0]) for line in run.stdout.splitlines()
               if line.strip().startswith("v_rms"))
    expected = math.sqrt(1.380649e-23 * 300.15 / c)
    assert rms == pytest.approx(expected, rel=0.25)
