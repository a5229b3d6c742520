# =============================================================================
# test_equations.py  --  equation core against hand figures and bad input
# =============================================================================

import math

import pytest

from qfilter import equations as eq
from qfilter import proof

P1DB_W = 10 ** (-6.6 / 10) * 1e-3            # 0.21878 mW


# -----------------------------------------------------------------------------
# Equation (1)
# -----------------------------------------------------------------------------

def test_q_eff_of_the_paper():
    # 20 / (1 - 0.45055) = 36.4
    assert eq.q_eff(20, 1 - 20 / 36.4) == pytest.approx(36.4)
    assert eq.gmn_rp_for(20, 25) == pytest.approx(0.2)


def test_q_eff_just_under_oscillation():
    assert eq.q_eff(20, 0.999999) == pytest.approx(2e7, rel=1e-6)
    with pytest.raises(eq.EquationError, match="oscillates"):
        eq.q_eff(20, 1.0)
    with pytest.raises(eq.EquationError, match="oscillates"):
        eq.q_eff(20, 1.2)


def test_negative_gmn_rp_lowers_q():
    assert eq.q_eff(20, -1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("call, word", [
    (lambda: eq.q_eff(0, 0.5), "Q0"),
    (lambda: eq.q_eff(-20, 0.5), "Q0"),
    (lambda: eq.q_eff("20", 0.5), "Q0"),
    (lambda: eq.q_eff(20, float("nan")), "gmn"),
    (lambda: eq.tank(0, 1e-12, 20), "L"),
    (lambda: eq.tank(2e-9, -1e-12, 20), "C"),
    (lambda: eq.tank(2e-9, 1e-12, 0), "Q0"),
    (lambda: eq.nf_transversal(0.02, 50, 1, 1e10, 1e10, 0), "bandwidth"),
    (lambda: eq.nf_transversal(0.02, 50, 1, 1e10, 1e10, -1e9), "bandwidth"),
    (lambda: eq.dynamic_range(P1DB_W, 1, 36.4, 20, b_if_hz=0), "bandwidth"),
    (lambda: eq.dynamic_range(P1DB_W, 1, 36.4, 0), "Q0"),
    (lambda: eq.dynamic_range(P1DB_W, 1, 36.4, 20, reading="mine"), "reading"),
    (lambda: eq.balun(6, 2.44e9, 50, q_l=0), "inductor Q"),
    (lambda: eq.nf_tank(0.02, 50, 1, 800, gmn=1 / 800), "oscillates"),
])
def test_bad_input(call, word):
    with pytest.raises(eq.EquationError, match=word):
        call()


def test_tank():
    f0, rp = eq.tank(2e-9, 1 / ((2 * math.pi * 2.44e9) ** 2 * 2e-9), 20)
    assert f0 == pytest.approx(2.44e9)
    # Rp = Q0 w0 L = 20 * 1.53310e10 * 2e-9 = 613.24 ohm
    assert rp == pytest.approx(613.24, rel=1e-4)


# -----------------------------------------------------------------------------
# Equations (2) and (3)
# -----------------------------------------------------------------------------

def test_dynamic_range_readings_by_hand():
    # 4kT(gamma'+1) = 4 * 1.380649e-23 * 290 * 2 = 3.20311e-20 W/Hz
    # printed:  0.21878e-3 * 400 / (3.20311e-20 * 36.4)   = 7.5058e16 -> 168.75 dB
    # q_ratio:  0.21878e-3 * 20 / (3.20311e-20 * 36.4)    = 3.7529e15 -> 155.74 dB
    # squared:  0.21878e-3 * 400 / (3.20311e-20 * 1324.96) = 2.0620e15 -> 153.14 dB
    expected = {"printed": 168.75, "q_ratio": 155.74, "q_ratio_squared": 153.14}
    for reading, value in expected.items():
        dr = eq.dynamic_range(P1DB_W, 1.0, 36.4, 20.0, reading=reading)
        assert eq.db(dr) == pytest.approx(value, abs=0.01)


def test_fom_is_dr_per_mw():
    # 153.14 dB - 10 log10(15) = 141.38 dB
    dr = eq.dynamic_range(P1DB_W, 1.0, 36.4, 20.0, reading="q_ratio_squared")
    assert eq.db(eq.fom(dr, 15e-3)) == pytest.approx(141.38, abs=0.01)


def test_paper_comparison_picks_the_squared_reading():
    rows = proof.paper()
    best = proof.closest(rows)
    assert best.reading == "q_ratio_squared"
    assert best.dr_diff_db == pytest.approx(-0.26, abs=0.01)
    assert best.fom_diff_db == pytest.approx(-0.02, abs=0.01)


def test_closest_in_both_orders():
    near = proof.PaperRow("near", 153.5, 141.3)
    far = proof.PaperRow("far", 160.0, 150.0)
    assert proof.closest([near, far]) is near
    assert proof.closest([far, near]) is near
    with pytest.raises(proof.ProofError):
        proof.closest([])


# -----------------------------------------------------------------------------
# Balun
# -----------------------------------------------------------------------------

def test_balun_of_the_paper():
    # 6:1 with an inductor Q of 20: 6 / (1 + 6/20) = 4.615, the paper's 4.6:1
    bal = eq.balun(6, 2.55e9, 50, q_l=20)
    assert bal.n_eff == pytest.approx(4.615, abs=1e-3)
    # w L = 6 * 50 = 300 ohm at 2.55 GHz: L = 18.72 nH, C = 208.0 fF
    assert bal.l_h == pytest.approx(18.72e-9, rel=1e-3)
    assert bal.c_f == pytest.approx(208.0e-15, rel=1e-3)
    assert bal.r_loss == pytest.approx(15.0)
    assert bal.loss_db == pytest.approx(20 * math.log10(1.3), abs=1e-6)


def test_lossless_balun():
    bal = eq.balun(4, 2.44e9)
    assert bal.n_eff == bal.n == 4
    assert bal.loss_db == 0.0


# -----------------------------------------------------------------------------
# Noise figure estimators
# -----------------------------------------------------------------------------

def test_single_ended_tank_nf_by_hand():
    # 1 + gamma/(gm Rs) + 1/(gm^2 Rs Rp) = 1 + 0.8 + 0.04 = 1.84
    assert eq.nf_tank(25e-3, 50, 1.0, 800, differential=False) == pytest.approx(1.84)


def test_differential_tank_nf_by_hand():
    # balun 6:1, Q 20: N_eff 4.6154, R_L 15 ohm
    # 1 + 15/50 + 2 (25e-3 + 0.5e-3 + 1/800) / (25e-3^2 * 4.6154^2 * 50) = 1.3 + 0.08040
    bal = eq.balun(6, 2.44e9, 50, q_l=20)
    value = eq.nf_tank(25e-3, 50, 1.0, 800, gmn=0.5e-3, bal=bal)
    assert value == pytest.approx(1.3804, abs=1e-4)


def test_transversal_nf_at_and_off_centre():
    w0 = 2 * math.pi * 2.44e9
    assert eq.nf_transversal(25e-3, 50, 1.0, w0, w0, 1e9) == pytest.approx(1.8)
    assert eq.nf_transversal(25e-3, 50, 1.0, 1.01 * w0, w0, 1e9) > 1.8


def test_balun_for_another_source_is_refused():
    with pytest.raises(eq.EquationError, match="Rs"):
        eq.nf_tank(25e-3, 75, 1.0, 800, bal=eq.balun(6, 2.44e9, 50, q_l=20))
